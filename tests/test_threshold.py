import os
import re
import unittest

import numpy as np

from tekpeak import bench, threshold

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


class ReadSweep(unittest.TestCase):
    def test_known_file(self):
        scale, even, error = threshold.read_sweep(case("threshold_sweep_known.txt"), codes=2)
        self.assertEqual(even.shape, (2, 5))
        self.assertAlmostEqual(scale[1, 2], 0.5e-6)
        np.testing.assert_allclose(even[0] - error[0], -0.005, atol=1e-9)
        np.testing.assert_allclose(even[1] - error[1], 0.09, atol=1e-9)

    def test_refuses_broken_files(self):
        for name in ("threshold_sweep_nan.txt", "threshold_sweep_garbled.txt", "threshold_sweep_truncated.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                threshold.read_sweep(case(name), codes=2)

    def test_refuses_wrong_code_count(self):
        with self.assertRaises(ValueError):
            threshold.read_sweep(case("threshold_sweep_known.txt"), codes=3)

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            threshold.read_sweep(case("no_such_sweep.txt"), codes=2)


class DcThresholds(unittest.TestCase):
    def test_known_answer_from_file(self):
        _, even, error = threshold.read_sweep(case("threshold_sweep_known.txt"), codes=2)
        values = threshold.dc_thresholds(even, error)
        np.testing.assert_allclose(values, [-0.005, 0.09], atol=1e-9)

    def test_gain_between_the_summers(self):
        # error summer at half the even summer's gain: the trip lies where 0.5 y = h, at y = 2 h
        y = np.linspace(-0.05, 0.3, 36)
        values = threshold.dc_thresholds([y], [0.5 * y - 0.04])
        self.assertAlmostEqual(values[0], 0.08, places=9)

    def test_inverted_error_summer_is_refused(self):
        y = np.linspace(-0.05, 0.3, 36)
        with self.assertRaises(ValueError):
            threshold.dc_thresholds([y], [0.04 - y])

    def test_no_crossing_is_refused(self):
        y = np.linspace(-0.05, 0.3, 36)
        with self.assertRaises(ValueError):
            threshold.dc_thresholds([y], [y - 0.5])

    def test_two_crossings_are_refused(self):
        y = np.linspace(-0.05, 0.3, 36)
        with self.assertRaises(ValueError):
            threshold.dc_thresholds([y], [(y - 0.05) * (y - 0.2)])


class StairThreshold(unittest.TestCase):
    def test_known_answer(self):
        levels = 0.1 + 0.001 * np.arange(8)
        decisions = (levels > 0.1035).astype(int)
        self.assertAlmostEqual(threshold.stair_threshold(levels, decisions), 0.1035, places=9)

    def test_order_of_levels_does_not_matter(self):
        levels = 0.1 + 0.001 * np.arange(8)
        decisions = (levels > 0.1035).astype(int)
        value = threshold.stair_threshold(levels[::-1], decisions[::-1])
        self.assertAlmostEqual(value, 0.1035, places=9)

    def test_swapped_decisions_are_refused(self):
        levels = 0.1 + 0.001 * np.arange(8)
        with self.assertRaises(ValueError):
            threshold.stair_threshold(levels, (levels < 0.1035).astype(int))

    def test_one_sided_staircase_is_refused(self):
        levels = 0.1 + 0.001 * np.arange(8)
        with self.assertRaises(ValueError):
            threshold.stair_threshold(levels, (levels > 0.1065).astype(int))

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            threshold.stair_threshold([0.1, 0.2, np.nan], [0, 1, 1], least=1)
        with self.assertRaises(ValueError):
            threshold.stair_threshold([0.1, 0.2, 0.3], [0, 2, 1], least=1)
        with self.assertRaises(ValueError):
            threshold.stair_threshold([0.1, 0.2], [0, 1, 1], least=1)


class CurveFigures(unittest.TestCase):
    def test_known_lsb_and_steps(self):
        curve = 0.0034 * np.arange(64)
        curve[33:] += 0.0017
        figures = threshold.curve_figures(curve)
        self.assertAlmostEqual(figures["lsb"], (0.0034 * 63 + 0.0017) / 63)
        self.assertAlmostEqual(figures["step_max_lsb"], 0.0051 / figures["lsb"])
        self.assertEqual(figures["monotonic"], 1)

    def test_a_fall_is_not_monotonic(self):
        curve = 0.0034 * np.arange(64)
        curve[40] = curve[38]
        figures = threshold.curve_figures(curve)
        self.assertEqual(figures["monotonic"], 0)
        self.assertLess(figures["step_min_lsb"], 0)

    def test_refuses_short_or_falling_curves(self):
        with self.assertRaises(ValueError):
            threshold.curve_figures(np.arange(63) * 0.003)
        with self.assertRaises(ValueError):
            threshold.curve_figures(-0.003 * np.arange(64))
        curve = 0.003 * np.arange(64)
        curve[5] = np.nan
        with self.assertRaises(ValueError):
            threshold.curve_figures(curve)


class ClockedCorrection(unittest.TestCase):
    def test_known_offset_and_slope(self):
        curve = 0.0034 * np.arange(64)
        # offset 1 mV at code 0, 50 uV per code
        checks = {code: curve[code] + 0.0010 + 50e-6 * code for code in (16, 32, 48)}
        offset, slope = threshold.clocked_correction(curve, checks)
        self.assertAlmostEqual(offset, 0.0010, places=9)
        self.assertAlmostEqual(slope, 50e-6, places=12)
        moved = threshold.corrected(curve, (offset, slope))
        self.assertAlmostEqual(moved[63] - curve[63], 0.0010 + 63 * 50e-6, places=9)

    def test_falling_offset_keeps_its_sign(self):
        curve = 0.0034 * np.arange(64)
        checks = {16: curve[16] + 0.003, 32: curve[32], 48: curve[48] - 0.003}
        offset, slope = threshold.clocked_correction(curve, checks)
        self.assertAlmostEqual(slope, -0.006 / 32, places=12)
        self.assertAlmostEqual(offset, 0.006, places=9)

    def test_middle_code_off_the_line_in_both_directions(self):
        curve = 0.0034 * np.arange(64)
        for miss in (0.0015, -0.0015):
            with self.subTest(miss=miss), self.assertRaises(ValueError):
                threshold.clocked_correction(curve, {16: curve[16], 32: curve[32] + miss, 48: curve[48]})

    def test_two_codes_are_not_enough(self):
        curve = 0.0034 * np.arange(64)
        with self.assertRaises(ValueError):
            threshold.clocked_correction(curve, {16: curve[16], 48: curve[48]})

    def test_a_lost_staircase_fails(self):
        curve = 0.0034 * np.arange(64)
        with self.assertRaises(ValueError):
            threshold.clocked_correction(curve, {16: curve[16], 32: np.nan, 48: curve[48]})


class Staircase(unittest.TestCase):
    def test_levels_ramp_up_then_down(self):
        levels = threshold.stair_levels(0.001, steps=4)
        np.testing.assert_allclose(levels, [-0.0015, -0.0005, 0.0005, 0.0015, 0.0015, 0.0005, -0.0005, -0.0015])

    def test_known_threshold_and_hysteresis(self):
        levels = threshold.stair_levels(0.001, steps=12)
        # trips after zeros at +2 mV and after ones at -1 mV: threshold +0.5 mV, hysteresis 1.5 mV
        decisions = np.concatenate([levels[:12] > 0.002, levels[12:] > -0.001]).astype(int)
        value, hysteresis = threshold.ramp_trips(levels, decisions, steps=12)
        self.assertAlmostEqual(value, 0.0005, places=9)
        self.assertAlmostEqual(hysteresis, 0.0015, places=9)

    def test_ramps_in_the_wrong_order_are_refused(self):
        levels = threshold.stair_levels(0.001, steps=12)
        levels = np.concatenate([levels[12:], levels[:12]])
        decisions = (levels > 0).astype(int)
        with self.assertRaises(ValueError):
            threshold.ramp_trips(levels, decisions, steps=12)

    def test_a_ramp_that_never_trips_is_refused(self):
        levels = threshold.stair_levels(0.001, steps=12)
        decisions = np.concatenate([np.zeros(12), levels[12:] > 0]).astype(int)
        with self.assertRaises(ValueError):
            threshold.ramp_trips(levels, decisions, steps=12)

    def test_short_staircase_is_refused(self):
        with self.assertRaises(ValueError):
            threshold.ramp_trips([0.0, 0.001], [0, 1], steps=12)


class Decks(unittest.TestCase):
    def test_staircase_steps_land_before_their_edges(self):
        includes, count = threshold.stair_includes(16, 1e-7, 0.001)
        start = threshold.stair_start()
        self.assertEqual(count, 2 * threshold.STAIR_STEPS)
        self.assertIn("vh4 h4 0 dc {1*vdd}", includes["stair_run.spice"])
        self.assertIn("vh5 h5 0 dc {0*vdd}", includes["stair_run.spice"])
        self.assertIn("set output = stair_16", includes["stair_run.spice"])
        plus = includes["stair_pads.spice"].split("vpad_p pad_src_p 0 pwl(")[1].split(")")[0].split()
        times = np.array([float(word[:-1]) for word in plus[0::2]]) * 1e-12
        period = 2 * threshold.UI
        edges = start + period * np.arange(count)
        # every level change ends at least a quarter period before the edge that samples it
        for edge in edges:
            before = times[times < edge]
            self.assertGreater(edge - before.max(), period / 4)

    def test_staircase_deck_clocks_every_level(self):
        text = open(os.path.join(bench.DECKS, "threshold_stair.sp")).read()
        period = 2 * threshold.UI
        start = threshold.stair_start()
        clock = re.search(r"(?m)^vck ck_src 0 pulse\(0 \{vdd\} (\S+)p 15.00p 15.00p (\S+)p (\S+)p\)", text)
        self.assertIsNotNone(clock)
        self.assertAlmostEqual(float(clock.group(1)) * 1e-12, start - 7.5e-12, delta=0.01e-12)
        self.assertAlmostEqual(float(clock.group(3)) * 1e-12, period, delta=0.01e-12)
        stop = re.search(r"(?m)^\.tran 2p (\S+)p 0 2p", text)
        self.assertAlmostEqual(float(stop.group(1)) * 1e-12, start + 2 * threshold.STAIR_STEPS * period, delta=0.01e-12)

    def test_dc_sweep_covers_the_input_range(self):
        start, stop, step = threshold.sweep_currents()
        self.assertAlmostEqual(start * 2 * threshold.BIAS_RESISTANCE, threshold.SWEEP_LOW)
        self.assertAlmostEqual(stop * 2 * threshold.BIAS_RESISTANCE, threshold.SWEEP_HIGH)
        text = open(os.path.join(bench.DECKS, "threshold_dc.sp")).read()
        self.assertIn("dc iinject %.6e %.6e %.6e vcode 0.25 %d.25 1" % (start, stop + step / 2, step, threshold.CODES - 1),
                      text)


if __name__ == "__main__":
    unittest.main()
