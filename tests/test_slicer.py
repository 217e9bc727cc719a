import os
import unittest

import numpy as np

from tekpeak import slicer

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


class Netlist(unittest.TestCase):
    def test_includes_and_devices(self):
        text = slicer.expanded(case("slicer_netlist/cells.spice"))
        found = slicer.devices(text, ["pair", "other"])
        self.assertEqual(found["pair"], [("nin_p", 64), ("nin_n", 16)])
        self.assertEqual(found["other"], [("nx", 4)])

    def test_missing_cell_or_file(self):
        text = slicer.expanded(case("slicer_netlist/cells.spice"))
        with self.assertRaises(ValueError):
            slicer.devices(text, ["pair", "strongarm"])
        with self.assertRaises(FileNotFoundError):
            slicer.expanded(case("slicer_netlist/none.spice"))

    def test_device_without_fins(self):
        with self.assertRaises(ValueError):
            slicer.devices(".subckt pair a vss\nNx a a vss vss nmos_lvt l=20n\n.ends\n", ["pair"])


class Draws(unittest.TestCase):
    def setUp(self):
        self.found = {cell: [("na", 1), ("nb", 16)] for _, cell in slicer.MISMATCHED + [slicer.TAP]}

    def test_sigma_scales_with_fins(self):
        table = slicer.draws(self.found, samples=4000)
        for instance in ("xlane.xeven.xsa", "xlane.xeven.xdac"):
            one = np.array([row["n.%s.na" % instance] for row in table])
            sixteen = np.array([row["n.%s.nb" % instance] for row in table])
            self.assertAlmostEqual(np.std(one), 0.015, delta=0.0008)
            self.assertAlmostEqual(np.std(sixteen), 0.015 / 4, delta=0.0002)

    def test_fixed_seed(self):
        first = slicer.draws(self.found, samples=3)
        again = slicer.draws(self.found, samples=3)
        self.assertEqual(first, again)
        self.assertNotEqual(first[0], first[1])

    def test_tap_dac_leaves_the_other_draws_alone(self):
        drawn = slicer.draws(self.found, samples=3)
        others = {cell: devices for cell, devices in self.found.items() if cell != slicer.TAP[1]}
        others[slicer.TAP[1]] = [("na", 1)]
        fewer = slicer.draws(others, samples=3)
        for row, other in zip(drawn, fewer):
            for name, value in other.items():
                if not name.startswith("n.xlane.xeven.xdac."):
                    self.assertEqual(value, row[name])
        self.assertNotEqual(drawn[0]["n.xlane.xeven.xdac.na"], drawn[0]["n.xlane.xeven.xsum.na"])

    def test_every_instance_in_the_lane(self):
        names = slicer.draws(self.found, samples=1)[0]
        self.assertEqual(len(names), 2 * (len(slicer.MISMATCHED) + 1))
        self.assertTrue(all(name.startswith("n.xlane.") for name in names))
        lines = slicer.alters({"n.xlane.xxsum.nin_p": 0.001})
        self.assertEqual(lines, ["alter n.xlane.xxsum.nin_p delvtrand=1.000000e-03"])


class Block(unittest.TestCase):
    def setUp(self):
        self.static = read("slicer_static.spice")

    def test_cut_at_the_ctle_and_the_odd_latch(self):
        text = slicer.block(self.static)
        names = [line.split()[0] for line in text.splitlines() if line[:1] and line[0] in "XV"]
        self.assertEqual(names, ["Xbias", "Xclk", "Xeven", "Xodd", "Xxdec", "Xxdac", "Xr_cp", "Xr_qo", "Vqo", "Vqbo"])
        self.assertTrue(text.startswith(".subckt slicer_block cp cn ck6_p ck6_n ck1g5 iref idle t5"))
        self.assertIn(" vdd vss croute=0.3f\n", text)
        self.assertIn(" sop son qo_odd qbo_odd ", text)
        self.assertIn("Vqo qo vdd 0\nVqbo qbo vss 0", text)
        self.assertNotIn("term to ctle", text)

    def test_held_decoder(self):
        held = {node: 1e-6 * index for index, node in enumerate(slicer.HELD)}
        text = slicer.block(self.static, held)
        self.assertTrue(text.startswith(".subckt slicer_block_held "))
        self.assertNotIn("err_dec", text)
        self.assertIn("Vth7 th7 vss dc 0.000000e+00", text)
        self.assertIn("Vth1 th1 vss dc 6.000000e-06", text)
        stepped = slicer.block(self.static, held, {node: 0.7 for node in slicer.HELD})
        self.assertTrue(stepped.startswith(".subckt slicer_block_stepped "))
        self.assertIn(" vdd vss hstep croute=0.3f", stepped)
        self.assertIn("Eth1 th1 th1_low hstep vss 6.999940e-01", stepped)
        with self.assertRaises(ValueError):
            slicer.block(self.static.replace("th7 th6 th5 th4 th3 th2 th1 vdd vss err_dec",
                                             "th6 th7 th5 th4 th3 th2 th1 vdd vss err_dec"), held)

    def test_lane_without_its_cuts_fails(self):
        with self.assertRaises(ValueError):
            slicer.block(self.static.replace("Xctle inp inn", "Xamp inp inn"))
        with self.assertRaises(ValueError):
            slicer.block(self.static.replace(" sop son qo qbo ", " sop son q1 q2 "))
        with self.assertRaises(KeyError):
            slicer.block(self.static.replace("lane_static", "lane_other"))


class Source(unittest.TestCase):
    def test_known_impedance(self):
        source = slicer.read_source(read("slicer_source.log"))
        self.assertAlmostEqual(source["ohm"], 215.353)
        admittance = 1 / complex(214.713, -7.9383)
        self.assertAlmostEqual(source["farad"], admittance.imag / (2 * np.pi * 5e9), delta=1e-20)
        self.assertAlmostEqual(source["farad"], 5.47e-15, delta=0.02e-15)
        self.assertAlmostEqual(source["common"], 0.561635)

    def test_missing_or_inductive(self):
        for name in ("slicer_source_missing.log", "slicer_source_inductive.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                slicer.read_source(read(name))


class Decoder(unittest.TestCase):
    def test_levels(self):
        held = slicer.read_held(read("slicer_decoder.log"))
        self.assertEqual(sorted(held), sorted(slicer.HELD))
        self.assertAlmostEqual(held["th1"], 9.68213e-07)
        self.assertAlmostEqual(slicer.read_held(read("slicer_decoder.log"), 32)["th1"], 0.699998)
        with self.assertRaises(ValueError):
            slicer.read_held(read("slicer_decoder.log"), 16)

    def test_missing_or_garbled(self):
        for name in ("slicer_decoder_missing.log", "slicer_decoder_garbled.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                slicer.read_held(read(name))


class Sweep(unittest.TestCase):
    def test_known_crossings(self):
        found = slicer.read_sweep(case("slicer_sweep.txt"))
        self.assertAlmostEqual(found["data"][0], 0.03, places=9)
        self.assertAlmostEqual(found["error"][0], 0.04, places=9)
        self.assertAlmostEqual(found["data"][1], 1.75, places=6)

    def test_twice_garbled_or_missing(self):
        with self.assertRaises(ValueError):
            slicer.read_sweep(case("slicer_sweep_twice.txt"))
        with self.assertRaises(ValueError):
            slicer.zero_crossing([0, 1, 2], [1, 1, 1], "flat")
        with self.assertRaises(ValueError):
            slicer.zero_crossing([0, 1, 2], [-1, np.nan, 1], "garbled")
        with self.assertRaises(FileNotFoundError):
            slicer.read_sweep(case("no_such_sweep.txt"))


class Ramp(unittest.TestCase):
    def test_flips_known_answer(self):
        levels = [0.0, 0.5, 1.0, 1.5, 1.0, 0.5]
        self.assertEqual(slicer.flips(np.array(levels) * 1e-3, [0, 0, 0, 1, 1, 0]), {"up": 3, "down": 5})

    def test_turn_against_the_ramp_is_no_flip(self):
        with self.assertRaisesRegex(ValueError, "no up and no down flip"):
            slicer.flips(np.array([0.0, 0.5, 1.0, 0.5]) * 1e-3, [1, 1, 0, 1])

    def test_repeated_level_is_no_flip(self):
        levels = np.array([0.0, 0.5, 0.55, 1.0, 0.5]) * 1e-3
        self.assertEqual(slicer.flips(levels, [0, 1, 0, 1, 0]), {"up": 1, "down": 4})

    def test_coarse_step_is_no_flip(self):
        with self.assertRaisesRegex(ValueError, "no up flip"):
            slicer.flips(np.array([0.0, 2.0, 1.5, 1.0]) * 1e-3, [0, 1, 1, 0])

    def test_reading_of_a_run(self):
        table = slicer.read_probes(read("slicer_probes.log"), 0)
        data = slicer.ramp_reading(table, "data")
        self.assertAlmostEqual(1e3 * data["up"], 1.25)
        self.assertAlmostEqual(1e3 * data["down"], 0.75)
        self.assertAlmostEqual(1e3 * data["offset"], 1.0)
        self.assertAlmostEqual(1e3 * data["hysteresis"], 0.25)
        self.assertAlmostEqual(1e3 * data["resolution"], 0.25)
        error = slicer.ramp_reading(table, "error")
        self.assertAlmostEqual(1e3 * error["up"], -5.25)
        self.assertAlmostEqual(1e3 * error["down"], -5.75)
        whole = slicer.ramp_reading(table, "error", "summer")
        self.assertAlmostEqual(1e3 * whole["offset"], -5.7)
        trips = slicer.run_trips(table)
        self.assertAlmostEqual(1e3 * trips["data_after_zero"], 1.25)
        self.assertAlmostEqual(1e3 * trips["data_after_one"], 0.75)
        self.assertAlmostEqual(1e3 * trips["whole_after_one"], -5.95)

    def test_swapped_decisions_fail(self):
        with self.assertRaises(ValueError):
            slicer.ramp_reading(slicer.read_probes(read("slicer_probes_swapped.log"), 0), "error")

    def test_short_run_fails(self):
        table = slicer.read_probes(read("slicer_probes.log"), 1)
        self.assertAlmostEqual(1e3 * slicer.ramp_reading(table, "data")["offset"], 1.0)
        with self.assertRaises(ValueError):
            slicer.ramp_reading(table, "error")

    def test_unresolved_decision_is_left_out(self):
        with self.assertRaisesRegex(ValueError, "no up flip"):
            slicer.ramp_reading(slicer.read_probes(read("slicer_probes_unresolved.log"), 0), "error")

    def test_decisions_read_before_the_next_crossing(self):
        table = slicer.read_probes(read("slicer_probes_late.log"), 0)
        self.assertAlmostEqual(1e3 * slicer.ramp_reading(table, "error")["up"], -5.25)

    def test_garbled_or_missing_records(self):
        for name in ("slicer_probes_garbled.log", "slicer_probes_missing.log", "slicer_probes_no_final.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                slicer.read_probes(read(name), 0)
        with self.assertRaises(ValueError):
            slicer.read_probes(read("slicer_probes.log"), 2)
        with self.assertRaises(ValueError):
            slicer.read_probes("no records here\n", 0)

    def test_referrals(self):
        log = "referral 0 0.09 0.0001 9\nreferral 1 0.092 -0.001 9\n"
        np.testing.assert_allclose(slicer.read_referrals(log, 2), [[0.09, 0.0001], [0.092, -0.001]])
        with self.assertRaises(ValueError):
            slicer.read_referrals(log, 3)
        with self.assertRaises(ValueError):
            slicer.read_referrals(log + "referral 1 0.1 0.0 9\n", 2)
        # a sweep that stopped early leaves the last run's values in place
        with self.assertRaises(ValueError):
            slicer.read_referrals(log.replace("-0.001 9", "-0.001 0"), 2)


def run(data, error, hysteresis=0.009, whole=0.0, resolution=0.00025):
    return {"data_after_one": data - hysteresis, "data_after_zero": data + hysteresis,
            "error_after_one": error - hysteresis, "error_after_zero": error + hysteresis,
            "whole_after_one": whole - hysteresis, "whole_after_zero": whole + hysteresis, "resolution": resolution}


class Figures(unittest.TestCase):
    def test_sigma(self):
        self.assertAlmostEqual(slicer.sigma([1.0, 3.0]), np.sqrt(2))
        with self.assertRaises(ValueError):
            slicer.sigma([1.0])
        with self.assertRaises(ValueError):
            slicer.sigma([1.0, np.nan])

    def test_known_answer(self):
        offsets = [0.002, -0.002, 0.004, -0.004]
        trips = [run(0.0005, -0.001, whole=0.003)]
        referrals = [[0.09, 0.0]]
        for offset in offsets:
            trips.append(run(0.0005 + offset, -0.001 + 2 * offset, whole=0.003 + 3 * offset))
            referrals.append([0.09 + offset, 0.0])
        trips[2]["resolution"] = 0.0003
        result = slicer.figures(trips, referrals)
        spread = 1e3 * np.std(offsets, ddof=1)
        self.assertAlmostEqual(result["data_sigma_mv"], spread)
        self.assertAlmostEqual(result["error_code0_sigma_mv"], 2 * spread)
        # the slicer and the threshold error add at mid-scale
        self.assertAlmostEqual(result["error_mid_sigma_mv"], 3 * spread)
        self.assertAlmostEqual(result["error_sigma_mv"], 3 * spread)
        self.assertAlmostEqual(result["threshold_mid_sigma_mv"], spread)
        self.assertAlmostEqual(result["whole_path_code0_sigma_mv"], 3 * spread)
        self.assertAlmostEqual(result["data_hysteresis_nominal_mv"], 9.0)
        self.assertAlmostEqual(result["threshold_mid_mv"], 90.0)
        self.assertAlmostEqual(result["resolution_mv"], 0.3)
        self.assertEqual(result["samples"], 4)

    def test_worse_of_code0_and_mid_in_both_orders(self):
        trips = [run(0, 0), run(0, 0.004), run(0, -0.004)]
        result = slicer.figures(trips, [[0.09, 0], [0.09 - 0.003, 0], [0.09 + 0.003, 0]])
        self.assertAlmostEqual(result["error_sigma_mv"], result["error_code0_sigma_mv"])
        self.assertGreater(result["error_code0_sigma_mv"], result["error_mid_sigma_mv"])
        result = slicer.figures(trips, [[0.09, 0], [0.09 + 0.003, 0], [0.09 - 0.003, 0]])
        self.assertAlmostEqual(result["error_sigma_mv"], result["error_mid_sigma_mv"])
        self.assertGreater(result["error_mid_sigma_mv"], result["error_code0_sigma_mv"])

    def test_hysteresis_worst_in_both_orders(self):
        trips = [run(0, 0), run(0, 0, hysteresis=0.012), run(0, 0, hysteresis=0.010)]
        referrals = [[0.09, 0]] * 3
        self.assertAlmostEqual(slicer.figures(trips, referrals)["data_hysteresis_worst_mv"], 12.0)
        self.assertAlmostEqual(slicer.figures(trips[:1] + trips[:0:-1], referrals)["data_hysteresis_worst_mv"], 12.0)

    def test_refuses_short_or_falling_input(self):
        with self.assertRaises(ValueError):
            slicer.figures([run(0, 0), run(0, 0.001)], [[0.09, 0]] * 2)
        with self.assertRaises(ValueError):
            slicer.figures([run(0, 0)] * 3, [[0.09, 0]] * 2)
        with self.assertRaises(ValueError):
            slicer.figures([run(0, 0)] * 3, [[0.0, 0.09]] * 3)


class NodeSets(unittest.TestCase):
    def test_lane_nodes_only(self):
        text = slicer.node_sets(case("slicer_operating.txt"))
        self.assertEqual(text.count(".nodeset"), 120)
        self.assertIn(".nodeset v(xlane.node5)=5.000000e-03", text)
        self.assertNotIn("pad_p", text)
        self.assertNotIn("#", text)
        fewer = slicer.node_sets(case("slicer_operating.txt"), skip=("xlane.node5",))
        self.assertNotIn("v(xlane.node5)=", fewer)
        self.assertIn("v(xlane.node6)=", fewer)

    def test_short_or_missing_print(self):
        with self.assertRaises(ValueError):
            slicer.node_sets(case("slicer_operating_short.txt"))
        with self.assertRaises(FileNotFoundError):
            slicer.node_sets(case("no_such_operating.txt"))


class Decks(unittest.TestCase):
    source = {"ohm": 215.0, "farad": 5.5e-15, "common": 0.56}

    def test_session_alters_each_run_after_its_reset(self):
        text = slicer.session_deck(0.7, self.source, {"th1": 0.0}, 450e-12, [{}, {"n.xlane.xxsa.na": 0.002}],
                                   0.03, 0.0, [1.75, 1.75], ".nodeset v(xlane.node1)=0.1\n", shift=0.001)
        alter = text.index("alter n.xlane.xxsa.na delvtrand=2.000000e-03")
        self.assertLess(text.rindex("reset", 0, alter), alter)
        self.assertLess(alter, text.index("let run = 1"))
        self.assertIn("slicer_block_held", text)
        self.assertIn(".include held.spice", text)
        self.assertIn("vt5 t5 0 dc {1*vdd}", text)
        self.assertIn("vh5 h5 0 dc {0*vdd}", text)
        self.assertIn("rsrc_p src_p cp 2.150000e+02", text)
        self.assertIn("csrc_n cn 0 5.500000e-15", text)
        self.assertIn("bsrc_p src_p 0 v={5.600000e-01 + v(level)/2}", text)
        self.assertLess(text.index(".nodeset v(xlane.node1)=0.1"), text.index(".control"))
        # the run's first level comes from its operating point, less the nominal's shift
        self.assertIn("let level = level + (start0 - 1.000000e-03 - y0) / gain0", text)

    def test_levels_change_between_samples(self):
        text = slicer.source_lines(self.source, 450e-12)
        first = float(text.split("(time>")[1].split(")")[0])
        guard = slicer.PERIOD / 2
        # the first level starts three quarters of a period after the edge before the first probe
        self.assertAlmostEqual(first + guard, 450e-12 - slicer.PERIOD + slicer.TRANSITION, delta=1e-16)
        # the next level's source is altered while its weight is under 1e-3
        tau = slicer.EDGE / (2 * np.arctanh(0.8))
        self.assertLess(0.5 * (1 - np.tanh((slicer.TRANSITION - slicer.DECIDE) / tau)), 1e-3)
        with self.assertRaises(ValueError):
            slicer.source_lines(self.source, 10e-12)

    def test_referral_steps_the_top_bit_at_mid(self):
        text = slicer.referral_deck(0.7, self.source, [{}, {"n.xlane.xxsa.na": 0.002}], 0.045)
        self.assertEqual(text.count("echo referral"), 2)
        self.assertEqual(text.count("alter vla dc = 4.500000e-02"), 2)
        self.assertIn("dc vhstep 0 1 0.125", text)
        self.assertIn("let x_mid = v(xlane.xsp_s)[8] - v(xlane.xsn_s)[8]", text)
        self.assertIn(" hstep slicer_block_stepped\n", text)
        self.assertLess(text.index("let x_mid = 0"), text.index("dc vhstep"))


if __name__ == "__main__":
    unittest.main()
