import os
import tempfile
import unittest

import numpy as np

from tekpeak import errortrip


def triangle(low, high, steps):
    up = np.linspace(low, high, steps + 1)
    return np.concatenate([up, up[-2::-1]])


class RampTrip(unittest.TestCase):
    def decide(self, levels, rise, fall):
        # after zeros the slicer turns at rise, after ones at fall
        decisions, last = [], 0
        for level in levels:
            last = int(level > (rise if last == 0 else fall))
            decisions.append(last)
        return np.array(decisions)

    def test_known_trip_and_hysteresis(self):
        levels = triangle(-0.004, 0.004, 80)
        result = errortrip.ramp_trip(levels, self.decide(levels, 0.0011, 0.0003))
        self.assertAlmostEqual(result["trip"], 0.0007, delta=0.06e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.0004, delta=0.06e-3)
        self.assertAlmostEqual(result["resolution"], 0.05e-3, places=9)
        self.assertGreater(result["rise"], result["fall"])

    def test_negative_trip_keeps_its_sign(self):
        levels = triangle(-0.004, 0.004, 80)
        result = errortrip.ramp_trip(levels, self.decide(levels, -0.0012, -0.0016))
        self.assertAlmostEqual(result["trip"], -0.0014, delta=0.06e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.0002, delta=0.06e-3)

    def test_unequal_flips_in_both_orders(self):
        levels = triangle(-0.004, 0.004, 80)
        wide = errortrip.ramp_trip(levels, self.decide(levels, 0.002, -0.001))
        narrow = errortrip.ramp_trip(levels, self.decide(levels, 0.001, -0.002))
        self.assertAlmostEqual(wide["trip"], 0.0005, delta=0.06e-3)
        self.assertAlmostEqual(narrow["trip"], -0.0005, delta=0.06e-3)
        self.assertAlmostEqual(wide["hysteresis"], narrow["hysteresis"], delta=0.01e-3)

    def test_inverted_decisions_are_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, 1 - self.decide(levels, 0.0005, 0.0005))

    def test_a_ramp_that_misses_the_trip_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        for rise in (0.005, -0.005):
            with self.subTest(rise=rise), self.assertRaises(ValueError):
                errortrip.ramp_trip(levels, self.decide(levels, rise, rise))

    def test_chatter_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = self.decide(levels, 0.0005, 0.0005)
        first = int(np.nonzero(decisions)[0][0])
        decisions[first + 2] = 0
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, decisions)

    def test_a_flip_that_turns_back_within_three_steps(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = self.decide(levels, 0.0005, 0.0005)
        first = int(np.nonzero(decisions)[0][0])
        plain = errortrip.ramp_trip(levels, decisions)
        self.assertEqual(plain["turns"], 1)
        # 0 1 0 1 about the rising flip: its span runs from the last 0 before it to the first 1 after it
        decisions[first + 1] = 0
        turned = errortrip.ramp_trip(levels, decisions)
        self.assertEqual(turned["turns"], 3)
        self.assertAlmostEqual(turned["rise"], (levels[first - 1] + levels[first + 2]) / 2, places=12)
        self.assertAlmostEqual(turned["fall"], plain["fall"], places=12)
        self.assertAlmostEqual(turned["resolution"], 1.5 * 0.1e-3, places=9)
        self.assertAlmostEqual(turned["trip"], plain["trip"] + 0.05e-3, places=9)
        # a 1 0 1 0 about the falling flip: the span starts two steps above the plain flip
        decisions = self.decide(levels, 0.0005, 0.0005)
        last = int(np.nonzero(decisions)[0][-1])
        decisions[last - 1] = 0
        back = errortrip.ramp_trip(levels, decisions)
        self.assertAlmostEqual(back["fall"], (levels[last - 2] + levels[last + 1]) / 2, places=12)
        self.assertAlmostEqual(back["trip"], plain["trip"] + 0.05e-3, places=9)
        self.assertAlmostEqual(back["rise"], plain["rise"], places=12)

    def test_levels_that_do_not_turn_once_are_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = self.decide(levels, 0.0005, 0.0005)
        levels[5] = levels[3]
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, decisions)

    def test_garbled_input_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = self.decide(levels, 0.0, 0.0)
        broken = levels.copy()
        broken[10] = np.nan
        for args in ((broken, decisions), (levels, decisions[:-1]), (levels, decisions * 2), ([], [])):
            with self.subTest(args=len(args[0])), self.assertRaises(ValueError):
                errortrip.ramp_trip(*args)


class ZeroCurrent(unittest.TestCase):
    def test_known_crossing_and_slope(self):
        current = np.arange(0, 2.01e-6, 2.5e-8)
        current_at_zero, slope = errortrip.zero_current(current, 0.28e6 * (current - 0.4e-6))
        self.assertAlmostEqual(current_at_zero, 0.4e-6, delta=1e-12)
        self.assertAlmostEqual(slope, 0.28e6, delta=1.0)

    def test_falling_or_no_crossing_is_refused(self):
        current = np.arange(0, 2.01e-6, 2.5e-8)
        for level in (0.28e6 * (0.4e-6 - current), 0.28e6 * current + 0.01,
                      np.cos(current * 4e6)):
            with self.assertRaises(ValueError):
                errortrip.zero_current(current, level)

    def test_garbled_sweep_is_refused(self):
        current = np.arange(0, 2.01e-6, 2.5e-8)
        level = 0.28e6 * (current - 0.4e-6)
        broken = level.copy()
        broken[3] = np.inf
        for args in ((current, broken), (current[::-1], level), (current[:-1], level)):
            with self.assertRaises(ValueError):
                errortrip.zero_current(*args)


class CentreLevel(unittest.TestCase):
    def test_known_centre_and_gain(self):
        pads = np.linspace(-0.12, 0.12, 16)
        centre, gain = errortrip.centre_level(pads, 0.39 * (pads - 0.052))
        self.assertAlmostEqual(centre, 0.052, places=9)
        self.assertAlmostEqual(gain, 0.39, places=9)

    def test_line_gives_the_level_at_pad_zero(self):
        pads = np.linspace(-0.12, 0.12, 16)
        gain, offset = errortrip.ramp_line(pads, 0.39 * pads - 0.0686)
        self.assertAlmostEqual(gain, 0.39, places=9)
        self.assertAlmostEqual(offset, -0.0686, places=9)
        gain, offset = errortrip.ramp_line(pads, 0.39 * pads + 0.0686)
        self.assertAlmostEqual(offset, 0.0686, places=9)

    def test_falling_pins_or_a_centre_off_the_ramp_are_refused(self):
        pads = np.linspace(-0.12, 0.12, 16)
        for levels in (0.39 * (0.052 - pads), 0.39 * (pads - 0.2)):
            with self.assertRaises(ValueError):
                errortrip.centre_level(pads, levels)

    def test_garbled_ramp_is_refused(self):
        pads = np.linspace(-0.12, 0.12, 16)
        levels = 0.39 * pads
        levels[2] = np.nan
        with self.assertRaises(ValueError):
            errortrip.centre_level(pads, levels)


class Includes(unittest.TestCase):
    def test_live_and_held_runs(self):
        points = errortrip.fine_points(0.05, 0.01)
        live = errortrip.trip_includes(0.7, False, (1, 32, 2), 4e-7, points, errortrip.transient("trip_live", 17e-9))
        held = errortrip.trip_includes(0.7, True, (1, 32, 2), 4e-7, points, errortrip.transient("trip_held", 17e-9),
                                       0.45)
        self.assertIn("lane_static", live["trip_lane.spice"])
        self.assertNotIn("lane_companion", live["trip_lane.spice"])
        self.assertIn("lane_companion", held["trip_lane.spice"])
        self.assertIn("vquiet quiet 0 0.45", held["trip_lane.spice"])
        for includes in (live, held):
            self.assertEqual("".join(includes.values()).count("set output = "), 1)
            self.assertIn("v(xlane.qe)=0.7", includes["trip_lane.spice"])
        codes = live["trip_codes.spice"]
        self.assertIn("vc0 c0 0 dc {1*vdd}", codes)
        self.assertIn("vc3 c3 0 dc {0*vdd}", codes)
        self.assertIn("vt5 t5 0 dc {1*vdd}", codes)
        self.assertIn("vh1 h1 0 dc {1*vdd}", codes)
        self.assertIn("vh0 h0 0 dc {0*vdd}", codes)
        self.assertIn("iinject xlane.inn_t xlane.inp_t dc 4e-07", codes)

    def test_dc_run_keeps_the_pads_at_rest(self):
        includes = errortrip.trip_includes(0.7, False, (1, 32, 2), 0.0, [], errortrip.dc_sweep("trip_dc"))
        self.assertIn("pwl(0.0000p 0 166.6667p 0)", includes["trip_pads.spice"])
        self.assertIn("dc iinject 0 2e-06 2.5e-08", includes["trip_run.spice"])


class Ramps(unittest.TestCase):
    def test_fine_ramp_turns_at_the_top(self):
        points = errortrip.fine_points(0.05, 0.01, periods=48)
        times = np.array([errortrip.RAMP_START + k * errortrip.PERIOD for k in (0, 24, 48, 72, 96)])
        np.testing.assert_allclose(errortrip.pad_at(points, times), [0.04, 0.05, 0.06, 0.05, 0.04], atol=1e-12)

    def test_dc_sweep_output_reads_back(self):
        text = "\n".join([" i-sweep x", " 0.0 -0.1", " 1e-6 0.1"]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trip_dc.txt")
            with open(path, "w") as handle:
                handle.write(text)
            from tekpeak import measure
            sweep = measure.read_wrdata(path)
        current, _ = errortrip.zero_current(sweep["i-sweep"], sweep["x"])
        self.assertAlmostEqual(current, 0.5e-6, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
