import math
import unittest

import numpy as np

from tekpeak import lanemeasure, measure

UI = 1 / 12e9


def square(time, period, delay, high=0.7, edge=10e-12):
    """Clock of the given period, first rising edge centred on delay, linear edges."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def one_pole_steps(time, starts, levels, taus):
    """Wave that steps from levels[k] to levels[k + 1] at starts[k] as a one-pole with taus[k]."""
    wave = np.full_like(time, levels[0])
    for start, before, after, tau in zip(starts, levels, levels[1:], taus):
        later = time > start
        wave[later] += (after - before) * (1 - np.exp(-(time[later] - start) / tau))
    return wave


class LaneStream(unittest.TestCase):
    def test_odd_path_first(self):
        sent = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0])
        odd = sent[0::2].reshape(-1, 4)
        even = sent[1::2].reshape(-1, 4)
        self.assertEqual(list(lanemeasure.lane_stream(even, odd)), list(sent))

    def test_even_first_words_disagree(self):
        sent = np.array([1, 0, 0, 1, 1, 1, 0, 1])
        self.assertNotEqual(list(lanemeasure.lane_stream(sent[0::2].reshape(-1, 4), sent[1::2].reshape(-1, 4))),
                            list(sent))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.lane_stream([[1, 0, 1]], [[1, 0, 1, 0]])


class EvenWordIndex(unittest.TestCase):
    def test_known_positions(self):
        self.assertEqual(list(lanemeasure.even_word_index(np.array([1, 3, 5, 17]))), [0, 1, 2, 8])

    def test_agrees_with_the_stream(self):
        generator = np.random.default_rng(7)
        even = generator.integers(0, 2, (6, 4))
        odd = generator.integers(0, 2, (6, 4))
        stream = lanemeasure.lane_stream(even, odd)
        positions = np.arange(1, len(stream), 2)
        self.assertEqual(list(stream[positions]), list(even.reshape(-1)[lanemeasure.even_word_index(positions)]))

    def test_odd_path_slot_fails(self):
        with self.assertRaises(ValueError):
            lanemeasure.even_word_index(np.array([1, 3, 4]))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.even_word_index(np.array([1.0, 3.0]))
        with self.assertRaises(ValueError):
            lanemeasure.even_word_index(np.array([-1, 3]))


class TapStep(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(lanemeasure.tap_step(-0.03, 0.05), 0.04)

    def test_wrong_sign(self):
        with self.assertRaises(ValueError):
            lanemeasure.tap_step(0.05, -0.03)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.tap_step(float("nan"), 0.05)


class TapTiming(unittest.TestCase):
    delay = 20e-12

    def case(self, rise_tau, fall_tau):
        time = np.arange(0, 1.2e-9, 0.1e-12)
        edges = 100e-12 + 2 * UI * np.arange(7)
        levels = [-0.04, 0.04, -0.04, 0.04, -0.04, 0.04, -0.04]
        taus = [rise_tau if after > before else fall_tau for before, after in zip(levels, levels[1:])]
        wave = one_pole_steps(time, edges[:-1] + self.delay, levels, taus)
        toggles = edges[:-1] + self.delay / 2
        return time, wave, edges, toggles, 0.08

    def test_one_pole_known_answer(self):
        loop, delay, tau = lanemeasure.tap_timing(*self.case(10e-12, 10e-12))
        self.assertAlmostEqual(loop, self.delay + 10e-12 * math.log(10), delta=0.1e-12)
        self.assertAlmostEqual(delay, self.delay + 10e-12 * math.log(2), delta=0.1e-12)
        self.assertAlmostEqual(tau, 10e-12, delta=0.1e-12)

    def test_slower_edge_either_order(self):
        for rise_tau, fall_tau in ((6e-12, 12e-12), (12e-12, 6e-12)):
            loop, _, tau = lanemeasure.tap_timing(*self.case(rise_tau, fall_tau))
            self.assertAlmostEqual(loop, self.delay + 12e-12 * math.log(10), delta=0.1e-12)
            self.assertAlmostEqual(tau, 9e-12, delta=0.1e-12)

    def test_steps_referred_to_their_edges(self):
        edges, half, settle, size = lanemeasure.tap_steps(*self.case(10e-12, 10e-12))
        self.assertEqual(len(edges), 6)
        self.assertTrue(np.allclose(size, [0.08, -0.08] * 3, atol=1e-4))
        self.assertTrue(np.allclose(settle - half, 10e-12 * math.log(5), atol=0.1e-12))

    def test_one_direction_fails(self):
        time, wave, edges, toggles, expected = self.case(10e-12, 10e-12)
        with self.assertRaises(ValueError):
            lanemeasure.tap_timing(time, wave, edges, toggles[:2], expected)

    def test_unsettled_step_fails(self):
        time, wave, edges, toggles, expected = self.case(10e-12, 80e-12)
        with self.assertRaises(ValueError):
            lanemeasure.tap_timing(time, wave, edges, toggles, expected)

    def test_wrong_expected_size_fails(self):
        time, wave, edges, toggles, expected = self.case(10e-12, 10e-12)
        with self.assertRaises(ValueError):
            lanemeasure.tap_timing(time, wave, edges, toggles, 2 * expected)

    def test_garbled(self):
        time, wave, edges, toggles, expected = self.case(10e-12, 10e-12)
        wave[50] = np.nan
        with self.assertRaises(ValueError):
            lanemeasure.tap_timing(time, wave, edges, toggles, expected)
        with self.assertRaises(ValueError):
            lanemeasure.tap_timing(time, wave[:-1], edges, toggles, expected)


class ExtrapolatedLevel(unittest.TestCase):
    time = np.arange(0, 200e-12, 0.25e-12)

    def test_curving_wave_known_answer(self):
        # a quadratic rising into the edge at 100 ps: the level 10 ps after it is exact
        wave = 0.02 + 4e8 * (self.time - 60e-12) - 2e18 * (self.time - 60e-12) ** 2
        level = lanemeasure.extrapolated_level(self.time, wave, [100e-12], 10e-12)
        expected = 0.02 + 4e8 * 50e-12 - 2e18 * (50e-12) ** 2
        self.assertAlmostEqual(level[0], expected, places=6)
        # a straight line over the aperture misses by 0.4 mV here
        straight = 2 * np.interp(100e-12, self.time, wave) - np.interp(90e-12, self.time, wave)
        self.assertGreater(abs(straight - expected), 0.3e-3)

    def test_twice_the_aperture_reads_another_instant(self):
        wave = 0.02 + 4e8 * (self.time - 60e-12) - 2e18 * (self.time - 60e-12) ** 2
        right = lanemeasure.extrapolated_level(self.time, wave, [100e-12], 10e-12)[0]
        doubled = lanemeasure.extrapolated_level(self.time, wave, [100e-12], 20e-12)[0]
        self.assertGreater(abs(doubled - right), 1e-3)

    def test_falling_wave_keeps_its_sign(self):
        wave = -3e8 * self.time
        level = lanemeasure.extrapolated_level(self.time, wave, [50e-12, 120e-12], 8e-12)
        np.testing.assert_allclose(level, [-3e8 * 58e-12, -3e8 * 128e-12], atol=1e-9)

    def test_garbled_input_fails(self):
        wave = 1e8 * self.time
        with self.assertRaises(ValueError):
            lanemeasure.extrapolated_level(self.time, wave, [5e-12], 10e-12)
        with self.assertRaises(ValueError):
            lanemeasure.extrapolated_level(self.time, wave, [100e-12], -1e-12)
        with self.assertRaises(ValueError):
            lanemeasure.extrapolated_level(self.time, wave, [np.nan], 10e-12)
        bad = wave.copy()
        bad[10] = np.nan
        with self.assertRaises(ValueError):
            lanemeasure.extrapolated_level(self.time, bad, [100e-12], 10e-12)


class LargerOffset(unittest.TestCase):
    def test_either_order_and_sign(self):
        self.assertEqual(lanemeasure.larger_offset([-3e-12, 5e-12]), 5e-12)
        self.assertEqual(lanemeasure.larger_offset([5e-12, -3e-12]), 5e-12)
        self.assertEqual(lanemeasure.larger_offset([-7e-12, 2e-12]), -7e-12)
        self.assertEqual(lanemeasure.larger_offset([2e-12, -7e-12]), -7e-12)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.larger_offset([])
        with self.assertRaises(ValueError):
            lanemeasure.larger_offset([1e-12, float("inf")])


class CouplingOffset(unittest.TestCase):
    def test_known_levels(self):
        time = np.arange(0, 60e-9, 10e-12)
        diff = np.where(time < 30e-9, 3e-3, 1e-3)
        self.assertAlmostEqual(lanemeasure.coupling_offset(time, diff, 10e-9, 20e-9, 10e-12), 2e-3, delta=2e-5)

    def test_decay(self):
        time = np.arange(0, 60e-9, 10e-12)
        diff = 4e-3 * np.exp(-time / 10e-9)
        expected = 4e-3 * 10e-9 / 20e-9 * (1 - np.exp(-2)) ** 2
        self.assertAlmostEqual(lanemeasure.coupling_offset(time, diff, 0, 20e-9, 10e-12), expected, delta=2e-6)

    def test_garbled(self):
        time = np.arange(0, 60e-9, 10e-12)
        with self.assertRaises(ValueError):
            lanemeasure.coupling_offset(time, np.zeros_like(time), 30e-9, 20e-9, 10e-12)
        with self.assertRaises(ValueError):
            lanemeasure.coupling_offset(time, np.zeros_like(time), 0, -20e-9, 10e-12)


class ClockDelays(unittest.TestCase):
    def test_insertion_delay(self):
        time = np.arange(0, 2e-9, 0.5e-12)
        pin = square(time, 2 * UI, 100e-12)
        out = square(time, 2 * UI, 130e-12)
        self.assertAlmostEqual(lanemeasure.insertion_delay(time, pin, out, 0.35), 30e-12, delta=0.1e-12)

    def test_insertion_delay_skips_early_edges(self):
        time = np.arange(0, 2e-9, 0.5e-12)
        pin = square(time, 2 * UI, 100e-12)
        out = square(time, 2 * UI, 130e-12) + np.where(time < 0.5e-9, 0, 0)
        out[time < 0.5e-9] = square(time[time < 0.5e-9], 2 * UI, 150e-12)
        self.assertAlmostEqual(lanemeasure.insertion_delay(time, pin, out, 0.35, after=0.5e-9), 30e-12,
                               delta=0.1e-12)

    def test_no_output_fails(self):
        time = np.arange(0, 2e-9, 0.5e-12)
        with self.assertRaises(ValueError):
            lanemeasure.insertion_delay(time, square(time, 2 * UI, 100e-12), np.zeros_like(time), 0.35)

    def test_clock_to_output(self):
        time = np.arange(0, 4e-9, 0.5e-12)
        clock = square(time, 2 * UI, 100e-12)
        output = square(time, 4 * UI, 100e-12 + 25e-12)
        self.assertAlmostEqual(lanemeasure.clock_to_output(time, clock, output, 0.35, 2 * UI), 25e-12,
                               delta=0.1e-12)

    def test_clock_to_output_too_few(self):
        time = np.arange(0, 1e-9, 0.5e-12)
        clock = square(time, 2 * UI, 100e-12)
        with self.assertRaises(ValueError):
            lanemeasure.clock_to_output(time, clock, square(time, 4 * UI, 125e-12), 0.35, 2 * UI)


if __name__ == "__main__":
    unittest.main()


class MatchedToggles(unittest.TestCase):
    REFERENCE = np.array([178.4, 743.6, 915.2, 1076.9, 1248.6, 1410.2, 1581.9]) * 1e-12
    RUN = np.array([586.1, 742.2, 919.5, 1075.5, 1252.8, 1408.8, 1586.2]) * 1e-12

    def test_start_up_toggles_dropped(self):
        # seen at ss_hot with doubled loads: the two runs start the latch in opposite states
        matched = lanemeasure.matched_toggles(self.RUN, self.REFERENCE)
        self.assertEqual(len(matched), 6)
        self.assertAlmostEqual(matched[0], 742.2e-12)

    def test_either_run_first(self):
        self.assertEqual(len(lanemeasure.matched_toggles(self.REFERENCE, self.RUN)), 6)

    def test_later_difference_fails(self):
        run = self.RUN.copy()
        run[4] += 6e-12
        with self.assertRaises(RuntimeError):
            lanemeasure.matched_toggles(run, self.REFERENCE)
        with self.assertRaises(RuntimeError):
            lanemeasure.matched_toggles(self.RUN[:-1], self.REFERENCE)

    def test_too_few_or_none_fails(self):
        with self.assertRaises(RuntimeError):
            lanemeasure.matched_toggles(self.RUN[:4], self.REFERENCE[:4])
        with self.assertRaises(RuntimeError):
            lanemeasure.matched_toggles(self.RUN + 50e-12, self.REFERENCE)
        with self.assertRaises(RuntimeError):
            lanemeasure.matched_toggles([], self.REFERENCE)
        with self.assertRaises(ValueError):
            lanemeasure.matched_toggles([np.nan, 1e-9], self.REFERENCE)

class PairedEdges(unittest.TestCase):
    def test_nearest_either_side(self):
        paired = lanemeasure.paired_edges([1.0e-9, 2.1e-9, 2.96e-9], [0.97e-9, 2.0e-9, 2.12e-9, 3.0e-9, 5e-9], 0.05e-9)
        self.assertTrue(np.allclose(paired, [0.97e-9, 2.12e-9, 3.0e-9]))

    def test_edge_too_far_fails(self):
        with self.assertRaises(RuntimeError):
            lanemeasure.paired_edges([1.0e-9, 2.0e-9], [1.0e-9, 2.2e-9], 0.1e-9)

    def test_garbled(self):
        for reference, edges in (([1.0e-9], []), ([np.nan], [1.0e-9]), ([[1.0e-9]], [1.0e-9])):
            with self.subTest(reference=reference, edges=edges), self.assertRaises(ValueError):
                lanemeasure.paired_edges(reference, edges, 1e-12)


class Decimated(unittest.TestCase):
    time = np.arange(0, 1e-9, 0.5e-12)

    def test_within_tolerance_with_few_points(self):
        wave = 0.35 + 0.35 * np.tanh((self.time - 0.4e-9) / 5e-12) + 1e-3 * np.sin(self.time / 50e-12)
        kept_time, kept_wave = lanemeasure.decimated(self.time, wave, 0.5e-3)
        self.assertLess(np.max(np.abs(np.interp(self.time, kept_time, kept_wave) - wave)), 0.5e-3 + 1e-12)
        self.assertLess(len(kept_time), len(self.time) / 5)
        self.assertEqual((kept_time[0], kept_time[-1]), (self.time[0], self.time[-1]))

    def test_straight_line_keeps_its_ends(self):
        self.assertEqual(len(lanemeasure.decimated(self.time, 2 * self.time, 1e-6)[0]), 2)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.decimated(self.time, self.time, 0)
        with self.assertRaises(ValueError):
            lanemeasure.decimated(self.time, self.time[:-1], 1e-3)


class ReadingError(unittest.TestCase):
    def test_known_spread(self):
        mean, rms, low, high = lanemeasure.reading_error([0.011, 0.018, 0.031], [0.010, 0.020, 0.030])
        self.assertAlmostEqual(mean, 0.0, delta=1e-12)
        self.assertAlmostEqual(rms, math.sqrt(2e-6), delta=1e-12)
        self.assertAlmostEqual(low, -0.002)
        self.assertAlmostEqual(high, 0.001)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            lanemeasure.reading_error([0.01, 0.02], [0.01])
        with self.assertRaises(ValueError):
            lanemeasure.reading_error([0.01, np.nan], [0.01, 0.02])
        with self.assertRaises(ValueError):
            lanemeasure.reading_error([], [])


class Tracking(unittest.TestCase):
    def test_known_answer_and_worst_of_either_sign(self):
        even = np.array([0.10, 0.12, 0.14])
        for offsets in ([0.001, -0.003, 0.0], [0.003, -0.001, 0.0]):
            rms, worst = lanemeasure.tracking(even - 0.1 + np.array(offsets), even, 0.1)
            self.assertAlmostEqual(rms, math.sqrt(10e-6 / 3), delta=1e-12)
            self.assertAlmostEqual(worst, 0.003, delta=1e-12)

    def test_threshold_sign(self):
        # an error summer that adds the threshold tracks y - h by 2 h
        rms, worst = lanemeasure.tracking([0.15, 0.16], [0.10, 0.11], 0.05)
        self.assertAlmostEqual(worst, 0.1, delta=1e-12)

