import os
import tempfile
import unittest

import numpy as np

from tekpeak import priors, slicer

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
        self.found = {cell: [("na", 1), ("nb", 16)] for _, cell in slicer.MISMATCHED}

    def test_sigma_scales_with_fins(self):
        table = slicer.draws(self.found, samples=4000)
        one = np.array([row["n.xlane.xeven.xsa.na"] for row in table])
        sixteen = np.array([row["n.xlane.xxsa.nb"] for row in table])
        self.assertAlmostEqual(np.std(one), 0.015, delta=0.0008)
        self.assertAlmostEqual(np.std(sixteen), 0.015 / 4, delta=0.0002)

    def test_fixed_seed(self):
        first = slicer.draws(self.found, samples=3)
        again = slicer.draws(self.found, samples=3)
        self.assertEqual(first, again)
        self.assertNotEqual(first[0], first[1])

    def test_every_instance_in_the_lane(self):
        names = slicer.draws(self.found, samples=1)[0]
        self.assertEqual(len(names), 2 * len(slicer.MISMATCHED))
        self.assertTrue(all(name.startswith("n.xlane.") for name in names))
        lines = slicer.alters({"n.xlane.xxsum.nin_p": 0.001})
        self.assertEqual(lines, ["alter n.xlane.xxsum.nin_p delvtrand=1.000000e-03"])


class Injection(unittest.TestCase):
    def test_known_crossing(self):
        self.assertAlmostEqual(slicer.read_injection(case("slicer_injection.txt")), 3.1e-7, delta=1e-12)

    def test_garbled_flat_or_missing(self):
        for name in ("slicer_injection_garbled.txt", "slicer_injection_no_crossing.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                slicer.read_injection(case(name))
        with self.assertRaises(FileNotFoundError):
            slicer.read_injection(case("no_such_injection.txt"))


class Runs(unittest.TestCase):
    def setUp(self):
        self.table = priors.read_records(read("priors_known.log"), 0)

    def test_placing_from_the_nominal(self):
        centres, shifts = slicer.nominal_placing(self.table)
        self.assertEqual(len(centres), 4)
        self.assertAlmostEqual(centres[0], (0.05 + 0.05078125) / 2, places=6)
        # the warm-up probe meets the data pins at 0.6 pad - 40 mV and the error pins at 0.6 pad - 30 mV
        self.assertAlmostEqual(shifts[0][0], 0.6 * centres[0] - 0.04, places=6)
        self.assertAlmostEqual(shifts[3][0], 0.6 * centres[0] - 0.03, places=6)
        self.assertAlmostEqual(shifts[2][1], 0.6, places=4)

    def test_run_trips(self):
        trips = slicer.run_trips(self.table)
        self.assertAlmostEqual(trips["data_after_one"], -0.010, delta=0.0003)
        self.assertAlmostEqual(trips["data_after_zero"], 0.008, delta=0.0003)
        self.assertAlmostEqual(trips["error_after_one"], -0.012, delta=0.0003)
        self.assertAlmostEqual(trips["error_after_zero"], 0.011, delta=0.0003)
        self.assertAlmostEqual(trips["whole_after_one"], -0.012 - 0.011, delta=0.0003)

    def test_run_with_a_wrong_prior_fails(self):
        with self.assertRaises(ValueError):
            slicer.run_trips(priors.read_records(read("priors_wrong_prior.log"), 0))

    def test_referrals(self):
        log = "referral 0 0.09 0.0001\nreferral 1 0.092 -0.001\n"
        np.testing.assert_allclose(slicer.read_referrals(log, 2), [[0.09, 0.0001], [0.092, -0.001]])
        with self.assertRaises(ValueError):
            slicer.read_referrals(log, 3)
        with self.assertRaises(ValueError):
            slicer.read_referrals(log + "referral 1 0.1 0.0\n", 2)


def run(data, error, hysteresis=0.009, whole=0.0):
    return {"data_after_one": data - hysteresis, "data_after_zero": data + hysteresis,
            "error_after_one": error - hysteresis, "error_after_zero": error + hysteresis,
            "whole_after_one": whole - hysteresis, "whole_after_zero": whole + hysteresis}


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

    def test_short_or_missing_print(self):
        with self.assertRaises(ValueError):
            slicer.node_sets(case("slicer_operating_short.txt"))
        with self.assertRaises(FileNotFoundError):
            slicer.node_sets(case("no_such_operating.txt"))


class Decks(unittest.TestCase):
    def test_session_alters_each_run_after_its_reset(self):
        searches = slicer.searches_from([0.02, 0.05, 0.015, 0.045], slicer.SPAN, [0.6] * 4)
        text = slicer.session_deck(0.7, 450e-12, searches, [{}, {"n.xlane.xxsa.na": 0.002}], {0: (0.0, 0.6)})
        alter = text.index("alter n.xlane.xxsa.na delvtrand=2.000000e-03")
        self.assertLess(text.rindex("reset", 0, alter), alter)
        self.assertLess(alter, text.index("let run = 1"))
        self.assertIn("lane_static", text)
        self.assertIn("vh5 h5 0 dc {0*vdd}", text)
        self.assertNotIn(".nodeset", text)
        text = slicer.session_deck(0.7, 450e-12, searches, [{}], {}, ".nodeset v(xlane.node1)=0.1\n")
        self.assertLess(text.index(".nodeset v(xlane.node1)=0.1"), text.index(".control"))

    def test_referral_holds_the_tap_off_and_steps_the_code(self):
        text = slicer.referral_deck(0.7, [{}, {"n.xlane.xxsa.na": 0.002}], 3e-7)
        self.assertEqual(text.count("echo referral"), 2)
        self.assertEqual(text.count("alter iinject dc = 3.000000e-07"), 2)
        self.assertIn("alter vt5 dc = 0", text)
        self.assertIn("alter vh5 dc = 0.7", text)
        self.assertIn("alter vh4 dc = 0\n", text)
        self.assertLess(text.index("alter vt5 dc = 0"), text.index("\nop\n"))
        self.assertNotIn("print all", text)
        self.assertIn("print all > nominal.txt", slicer.referral_deck(0.7, [{}], 3e-7, printed="nominal.txt"))
        # both results exist in the constants plot before the first operating point
        self.assertLess(text.index("let x_mid = 0"), text.index("\nop\n"))


if __name__ == "__main__":
    unittest.main()
