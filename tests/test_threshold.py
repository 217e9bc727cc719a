import os
import re
import unittest

import numpy as np

from tekpeak import bench, priors, threshold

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


class CodeTrips(unittest.TestCase):
    def table(self, name):
        with open(case(name)) as handle:
            return priors.read_records(handle.read(), 0)

    def test_known_centre_and_hysteresis(self):
        found = threshold.code_trips(self.table("threshold_code_known.log"))
        self.assertAlmostEqual(found["after_one"], 0.078, delta=0.0003)
        self.assertAlmostEqual(found["after_zero"], 0.104, delta=0.0003)
        self.assertAlmostEqual(found["centre"], 0.091, delta=0.0003)
        self.assertAlmostEqual(found["hysteresis"], 0.013, delta=0.0003)
        self.assertAlmostEqual(found["prior_plus"], 0.15)
        self.assertAlmostEqual(found["prior_minus"], 0.15)

    def test_unequal_priors_fail(self):
        with self.assertRaises(ValueError):
            threshold.code_trips(self.table("threshold_code_unequal.log"))

    def test_swapped_decisions_fail(self):
        table = self.table("threshold_code_known.log")
        probes = table[:, priors.KIND] == 1
        table[probes, priors.ERROR_DECISION] = 1 - table[probes, priors.ERROR_DECISION]
        with self.assertRaises(ValueError):
            threshold.code_trips(table)

    def test_coarse_search_fails(self):
        # the first three rounds leave brackets of 15 mV of pad level
        table = self.table("threshold_code_known.log")
        with self.assertRaises(ValueError):
            threshold.code_trips(table[table[:, priors.SLOT] < 14])


class Decks(unittest.TestCase):
    def test_clocks_and_pads(self):
        includes = threshold.stair_includes(0.7, 450e-12, 0.033, 3e-9)
        self.assertIn("vck6p ck6_p_src 0 pwl(", includes["stair_clocks.spice"])
        self.assertIn("vodd odd 0 3.300000e-02", includes["stair_pads.spice"])
        self.assertIn("rpad_p pad_src_p pad_p 50", includes["stair_pads.spice"])

    def test_search_run_holds_its_code_injection_and_servo(self):
        text = threshold.search_run(0.7, 48, 2.5e-7, 0.6, 450e-12)
        self.assertIn("iinject xlane.inn_t xlane.inp_t dc 2.5e-07", text)
        self.assertIn("vh5 h5 0 dc {1*vdd}", text)
        self.assertIn("vh4 h4 0 dc {1*vdd}", text)
        self.assertIn("vh3 h3 0 dc {0*vdd}", text)
        self.assertIn("let pad_minus = now", text)
        self.assertIn("let span[0] = %.9g" % threshold.SPAN, text)
        self.assertIn("let gain[1] = 0.6", text)
        self.assertIn("let column[0] = 2", text)
        self.assertIn("if stalled[m] > %g" % (threshold.STALL - 0.5), text)

    def test_stair_deck_includes_every_run_file(self):
        text = open(os.path.join(bench.DECKS, "threshold_stair.sp")).read()
        for name in ("stair_clocks.spice", "stair_pads.spice", "threshold_codes.spice", "stair_run.spice",
                     "static.spice"):
            self.assertIn(".include %s" % name, text)
        self.assertIn("lane_static", text)
        self.assertIn("wrdata {$output}.txt v(xlane.ckp_e)", threshold.clock_run())

    def test_dc_sweep_covers_the_input_range(self):
        start, stop, step = threshold.sweep_currents()
        self.assertAlmostEqual(start * 2 * threshold.BIAS_RESISTANCE, threshold.SWEEP_LOW)
        self.assertAlmostEqual(stop * 2 * threshold.BIAS_RESISTANCE, threshold.SWEEP_HIGH)
        text = open(os.path.join(bench.DECKS, "threshold_dc.sp")).read()
        self.assertIn("dc iinject %.6e %.6e %.6e vcode 0.25 %d.25 1" % (start, stop + step / 2, step, threshold.CODES - 1),
                      text)


if __name__ == "__main__":
    unittest.main()
