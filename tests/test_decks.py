import glob
import os
import re
import unittest

import numpy as np

from tekpeak import bench, characterise, errortrip, lane, prbs, threshold
from tekpeak.bench import UI

# written into every run folder by bench.prepare (header.spice and cells.spice by signoff under it)
PREPARED = {"header.spice", "cells.spice", "channel.spice", "static.spice", "companion.spice", "lane.spice",
            "rx_path.spice", "routes.spice"}


def deck(name):
    with open(os.path.join(bench.DECKS, name)) as handle:
        return handle.read()


def written():
    """Every include that the lane bench writes for its decks, from made-up arguments."""
    names = set(PREPARED)
    bits = prbs.prbs7(40)
    names |= set(lane.lane_includes(bits, (3, 5, 40), 200e-12, 4e-9, 0.7))
    run = {"time": np.arange(0, 4e-9, 1e-12)}
    run["v(xlane.xeven.ap)"] = run["v(xlane.xeven.an)"] = 0.7 * (run["time"] > 1e-9)
    names |= set(lane.companion_includes(run, bits, (3, 5, 40), 200e-12, 4e-9, 0.7, 0.45))
    names |= set(characterise.tap_includes(200e-12, 0.7))
    names |= set(characterise.aperture_includes(0.7, 100e-12, 30e-12, [0.0, 1e-12], 0.45, "aperture_coarse")[0])
    names |= set(threshold.stair_includes(0.7, 450e-12, 0.03, 3e-9))
    names |= set(errortrip.trip_includes(0.7, True, (3, 5, 40), 4e-7, errortrip.fine_points(0.05, 0.01),
                                         errortrip.transient("trip_live", 17e-9), 0.45))
    names |= {"wake_run.spice", "threshold_codes.spice", "stair_run.spice"}
    return names


class LaneDecks(unittest.TestCase):
    def test_every_include_is_written(self):
        names = written()
        decks = glob.glob(os.path.join(bench.DECKS, "*.sp"))
        self.assertGreaterEqual(len(decks), 11)
        for path in decks:
            for include in re.findall(r"(?im)^\.include\s+(\S+)", open(path).read()):
                self.assertIn(include, names, "%s includes %s, which no run writes" % (os.path.basename(path), include))

    def test_output_name_must_be_a_word(self):
        self.assertIn("set output = stair_16", bench.output_name("stair_16"))
        with self.assertRaises(ValueError):
            bench.output_name("lane.txt; quit")

    def test_decks_writing_output_are_given_its_name(self):
        run = {"time": np.arange(0, 4e-9, 1e-12)}
        run["v(xlane.xeven.ap)"] = run["v(xlane.xeven.an)"] = 0.7 * (run["time"] > 1e-9)
        for name, includes in (("lane.sp", lane.lane_includes(prbs.prbs7(40), (3, 5, 40), 200e-12, 4e-9, 0.7,
                                                               idle=True, name="idle")),
                               ("companion.sp", lane.companion_includes(run, prbs.prbs7(40), (3, 5, 40), 200e-12,
                                                                        4e-9, 0.7, 0.45)),
                               ("aperture.sp", characterise.aperture_includes(0.7, 100e-12, 30e-12, [0.0], 0.45,
                                                                              "aperture_fine")[0])):
            self.assertIn("wrdata {$output}.txt", deck(name))
            self.assertEqual(len(re.findall(r"(?m)^set output = \w+$", "".join(includes.values()))), 1)
        # the staircase deck's clock run names its output in its own include; its searches print to the log
        self.assertEqual(len(re.findall(r"(?m)^set output = \w+$", threshold.clock_run())), 1)

    def test_idle_run_holds_idle_high(self):
        bits = prbs.prbs7(40)
        active = lane.lane_includes(bits, (3, 5, 40), 200e-12, 4e-9, 0.7)["lane_run.spice"]
        idle = lane.lane_includes(bits, (3, 5, 40), 200e-12, 4e-9, 0.7, idle=True, name="idle")["lane_run.spice"]
        self.assertIn("vidle idle 0 0\n", active)
        self.assertIn("vidle idle 0 {vdd}\n", idle)
        self.assertIn("set output = lane", active)
        self.assertIn("set output = idle", idle)

    def test_lane_and_companion_take_one_solver(self):
        bits = prbs.prbs7(40)
        run = {"time": np.arange(0, 4e-9, 1e-12)}
        run["v(xlane.xeven.ap)"] = run["v(xlane.xeven.an)"] = 0.7 * (run["time"] > 1e-9)
        self.assertEqual(lane.lane_includes(bits, (3, 5, 40), 200e-12, 4e-9, 0.7)["lane_solver.spice"],
                         ".options klu reltol=5e-3\n")
        sparse = lane.companion_includes(run, bits, (3, 5, 40), 200e-12, 4e-9, 0.7, 0.45, "sparse")
        self.assertEqual(sparse["lane_solver.spice"], ".options reltol=5e-3\n")
        for name in ("lane.sp", "companion.sp"):
            self.assertIn(".include lane_solver.spice", deck(name))
            self.assertNotRegex(deck(name), r"(?m)^\.options")
        with self.assertRaises(KeyError):
            lane.lane_includes(bits, (3, 5, 40), 200e-12, 4e-9, 0.7, solver="nokit")

    def test_lane_codes_in_both_orders(self):
        codes = lane.lane_includes(prbs.prbs7(40), (1, 32, 2), 200e-12, 4e-9, 0.7)["lane_codes.spice"]
        self.assertIn("vc0 c0 0 dc {1*vdd}", codes)
        self.assertIn("vc1 c1 0 dc {0*vdd}", codes)
        self.assertIn("vt5 t5 0 dc {1*vdd}", codes)
        self.assertIn("vt0 t0 0 dc {0*vdd}", codes)
        self.assertIn("vh1 h1 0 dc {1*vdd}", codes)
        self.assertIn("vh5 h5 0 dc {0*vdd}", codes)


class DeckSettings(unittest.TestCase):
    """The decks hold the sweeps and codes that the analysis reads back."""

    def test_noise_codes(self):
        loop = re.search(r"(?m)^foreach c ([\d ]+)$", deck("frontend_noise.sp"))
        self.assertEqual(tuple(int(code) for code in loop.group(1).split()), characterise.NOISE_CODES)

    def test_ac_loop_covers_every_code(self):
        loop = re.search(r"(?m)^foreach c ([\d ]+)$", deck("frontend_ac.sp"))
        self.assertEqual([int(code) for code in loop.group(1).split()], list(range(characterise.CTLE_CODES)))

    def test_tap_sweep_covers_every_code(self):
        self.assertIn("dc vcode 0 %d 0.25" % (characterise.TAP_CODES - 1), deck("frontend_dc.sp"))

    def test_compression_sweep(self):
        sweep = re.search(r"(?m)^dc vdrive (\S+) (\S+) (\S+) vcode 0 (\d+) 1$", deck("frontend_compression.sp"))
        low, high, step, last = (float(value) for value in sweep.groups())
        self.assertAlmostEqual(low, -characterise.COMPRESSION_SWEEP / 2)
        self.assertAlmostEqual(high, characterise.COMPRESSION_SWEEP / 2)
        self.assertAlmostEqual(step, characterise.COMPRESSION_STEP / 2)
        self.assertEqual(last, characterise.CTLE_CODES - 1)

    def test_tap_decks(self):
        for name, code in (("tap.sp", characterise.TIMING_TAP_CODE), ("tap_reference.sp", 0)):
            text = deck(name)
            stop = re.search(r"(?m)^tran 2p (\S+)p 0 2p$", text)
            self.assertAlmostEqual(float(stop.group(1)) * 1e-12, characterise.TIMING_STOP)
            bits = {int(bit): int(level) for bit, level in re.findall(r"(?m)^vt(\d) t\d 0 dc \{(\d)\*vdd\}$", text)}
            self.assertEqual(sum(level << bit for bit, level in bits.items()), code)
            self.assertEqual(len(bits), 6)

    def test_tap_clocks_leave_ck1g5_to_the_deck(self):
        clocks = characterise.tap_includes(200e-12, 0.7)["tap_clocks.spice"]
        self.assertNotIn("ck1g5", clocks)
        self.assertIn("vck6p ck6_p_src 0 pwl(", clocks)
        self.assertIn("vck1g5 ck1g5_src 0 {vdd}", deck("tap.sp"))

    def test_aperture_plan_alternates(self):
        includes, plan = characterise.aperture_includes(0.7, 100e-12, 30e-12, np.array([0.0, 4e-12]), 0.45, "x")
        self.assertEqual([rising for _, _, rising in plan], [True, False, True, False])
        self.assertAlmostEqual(plan[1][0] - plan[0][0], 2 * UI)
        self.assertIn("vquiet quiet 0 0.45", includes["aperture_common.spice"])


if __name__ == "__main__":
    unittest.main()
