import os
import re
import tempfile
import unittest

import numpy as np

from tekpeak import lane, transmitter

UI = lane.UI


def write_response(folder, code, frequency, response):
    with open(os.path.join(folder, "ac_code%d.txt" % code), "w") as handle:
        handle.write(" frequency hr hi\n")
        for f, h in zip(frequency, response):
            handle.write(" %.9e %.9e %.9e\n" % (f, h.real, h.imag))


def cursor_response(frequency, delay, post, pre=0.0):
    """A delayed pulse with one post-cursor and one pre-cursor, band-limited to 40 GHz."""
    shift = np.exp(-2j * np.pi * frequency * delay)
    taps = 1 + post * np.exp(-2j * np.pi * frequency * UI) + pre * np.exp(2j * np.pi * frequency * UI)
    return shift * taps * np.exp(-(frequency / 40e9) ** 2)


def pwl_points(text):
    pairs = re.findall(r"([-0-9.e]+)p ([-0-9.e]+)", text)
    return np.array([[float(t) * 1e-12, float(v)] for t, v in pairs])


class CodeBits(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(lane.code_bits(5, 4), [0, 1, 0, 1])
        self.assertEqual(lane.code_bits(32, 6), [1, 0, 0, 0, 0, 0])

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            lane.code_bits(16, 4)
        with self.assertRaises(ValueError):
            lane.code_bits(-1, 4)


class ClockSource(unittest.TestCase):
    def test_edges_and_period(self):
        points = pwl_points(lane.clock_pwl(100e-12, UI - 15e-12, 2 * UI, 2e-9, 0.7))
        times, values = points[:, 0], points[:, 1]
        self.assertTrue(np.all(np.diff(times) >= 0))
        rising = [t for t, v, t2, v2 in zip(times, values, times[1:], values[1:]) if v == 0 and v2 == 0.7]
        self.assertAlmostEqual(rising[0], 100e-12, delta=0.01e-12)
        self.assertAlmostEqual(rising[1] - rising[0], 2 * UI, delta=0.02e-12)
        self.assertAlmostEqual(max(values), 0.7)

    def test_inverted_clock_starts_high(self):
        points = pwl_points(lane.clock_pwl(100e-12, UI - 15e-12, 2 * UI, 1e-9, 0.7, low_first=False))
        self.assertAlmostEqual(points[0, 1], 0.7)
        falling = points[np.argmax(points[:, 1] < 0.35), 0]
        self.assertAlmostEqual(falling, 115e-12, delta=0.01e-12)

    def test_delay_inside_first_edge_moves_a_period(self):
        points = pwl_points(lane.clock_pwl(5e-12, UI - 15e-12, 2 * UI, 1e-9, 0.7))
        self.assertGreater(points[1, 0], 2 * UI)


class PickCodes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.frequency = np.arange(0, 3841) * lane.SWEEP_STEP

    def test_cursors_known_pulse(self):
        write_response(self.folder, 0, self.frequency, cursor_response(self.frequency, 600e-12, 0.3, 0.1))
        peak_time, main, post, pre = lane.cursors(self.folder, 0)
        self.assertAlmostEqual(main, 1.0, delta=0.03)
        self.assertAlmostEqual(post[0], 0.3, delta=0.03)
        self.assertAlmostEqual(pre[0], 0.1, delta=0.03)
        self.assertAlmostEqual(peak_time, 600e-12 + UI / 2, delta=6e-12)

    def test_best_code_has_least_residual_either_order(self):
        for best_code in (3, 12):
            for code in range(16):
                pre = 0.02 if code == best_code else 0.15
                write_response(self.folder, code, self.frequency,
                               cursor_response(self.frequency, 600e-12, 0.2, pre))
            best, table = lane.pick_codes(self.folder, 0.0016)
            self.assertEqual(best["code"], best_code)
            self.assertEqual(len(table), 16)
            self.assertAlmostEqual(best["post1"], 0.2 * 2 * transmitter.SWING, delta=0.01)
            self.assertEqual(best["tap_code"], int(round(best["post1"] / 0.0016)))

    def test_missing_code_fails(self):
        write_response(self.folder, 0, self.frequency, cursor_response(self.frequency, 600e-12, 0.2))
        with self.assertRaises(FileNotFoundError):
            lane.pick_codes(self.folder, 0.0016)

    def test_early_peak_fails(self):
        write_response(self.folder, 0, self.frequency, cursor_response(self.frequency, 100e-12, 0.2))
        with self.assertRaises(RuntimeError):
            lane.cursors(self.folder, 0)


class ErrorPath(unittest.TestCase):
    levels = [0.10, 0.02, -0.08, 0.15, 0.04, 0.09] * 8
    positions = list(range(48))
    threshold = 0.06

    def expected(self):
        return [int(level > self.threshold) for level in self.levels]

    def test_clean(self):
        self.assertEqual(lane.error_path_mismatches(self.expected(), self.positions, self.levels,
                                                    self.threshold, 0.01), (0, 48, 24))

    def test_swapped_polarity(self):
        swapped = [1 - bit for bit in self.expected()]
        mismatches, checked, _ = lane.error_path_mismatches(swapped, self.positions, self.levels,
                                                            self.threshold, 0.01)
        self.assertEqual((mismatches, checked), (48, 48))

    def test_late_nibble(self):
        late = [0] + self.expected()[:-1]
        mismatches, _, _ = lane.error_path_mismatches(late, self.positions, self.levels, self.threshold, 0.01)
        self.assertGreater(mismatches, 20)

    def test_band_and_missing_positions_skip(self):
        positions = [-1 if k % 6 == 1 else k for k in self.positions]
        _, checked, ones = lane.error_path_mismatches(self.expected(), positions, self.levels, self.threshold, 0.025)
        self.assertEqual((checked, ones), (32, 24))

    def test_every_level_below_threshold_fails(self):
        # a stuck-at-0 error path agrees with every decision here, so the check must refuse to judge it
        levels = [level - 0.2 for level in self.levels]
        with self.assertRaises(ValueError):
            lane.error_path_mismatches([0] * 48, self.positions, levels, self.threshold, 0.01)

    def test_every_level_above_threshold_fails(self):
        levels = [level + 0.2 for level in self.levels]
        with self.assertRaises(ValueError):
            lane.error_path_mismatches([1] * 48, self.positions, levels, self.threshold, 0.01)

    def test_least_count_of_each(self):
        # seven expected ones against a least count of eight
        levels = [0.10] * 7 + [-0.05] * 41
        with self.assertRaises(ValueError):
            lane.error_path_mismatches([int(level > self.threshold) for level in levels], self.positions, levels,
                                       self.threshold, 0.01)
        levels = [0.10] * 8 + [-0.05] * 40
        self.assertEqual(lane.error_path_mismatches([int(level > self.threshold) for level in levels],
                                                    self.positions, levels, self.threshold, 0.01), (0, 48, 8))

    def test_too_few_fails(self):
        with self.assertRaises(ValueError):
            lane.error_path_mismatches(self.expected()[:10], self.positions[:10], self.levels[:10],
                                       self.threshold, 0.01)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            lane.error_path_mismatches(self.expected(), self.positions[:5], self.levels, self.threshold, 0.01)


if __name__ == "__main__":
    unittest.main()
