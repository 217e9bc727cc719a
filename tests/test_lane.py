import os
import re
import tempfile
import unittest

import numpy as np

from tekpeak import lane, prbs

UI = lane.UI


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
        with self.assertRaises(lane.ErrorPathUnchecked):
            lane.error_path_mismatches([0] * 48, self.positions, levels, self.threshold, 0.01)

    def test_every_level_above_threshold_fails(self):
        levels = [level + 0.2 for level in self.levels]
        with self.assertRaises(lane.ErrorPathUnchecked):
            lane.error_path_mismatches([1] * 48, self.positions, levels, self.threshold, 0.01)

    def test_least_count_of_each(self):
        # seven expected ones against a least count of eight
        levels = [0.10] * 7 + [-0.05] * 41
        with self.assertRaises(lane.ErrorPathUnchecked):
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
        with self.assertRaises(ValueError) as caught:
            lane.error_path_mismatches(self.expected(), self.positions[:5], self.levels, self.threshold, 0.01)
        # a garbled input is an error of the bench, not a check that could not judge
        self.assertNotIsInstance(caught.exception, lane.ErrorPathUnchecked)


class TotalErrors(unittest.TestCase):
    COUNTS = {"data_errors": 1, "error_path_errors": 2, "replay_wrong_words": 3, "replay_error_bits_wrong": 4}

    def test_sum_of_the_four_counts(self):
        self.assertEqual(lane.total_errors(dict(self.COUNTS)), 10)
        self.assertEqual(lane.total_errors({name: 0 for name in self.COUNTS}), 0)

    def test_a_check_that_could_not_run_leaves_no_total(self):
        for name in self.COUNTS:
            counts = dict(self.COUNTS)
            counts[name] = None
            self.assertIsNone(lane.total_errors(counts))
            del counts[name]
            self.assertIsNone(lane.total_errors(counts))


class ThresholdBand(unittest.TestCase):
    def test_band_is_hysteresis_plus_margin(self):
        self.assertAlmostEqual(lane.threshold_band({"threshold_hysteresis_v": 0.0025}), 0.0025 + lane.THRESHOLD_MARGIN)
        self.assertAlmostEqual(lane.threshold_band({"threshold_hysteresis_v": 0.0}), lane.THRESHOLD_MARGIN)

    def test_missing_or_garbled_hysteresis_fails(self):
        with self.assertRaises(KeyError):
            lane.threshold_band({})
        for value in (float("nan"), -0.001):
            with self.subTest(value=value), self.assertRaises(ValueError):
                lane.threshold_band({"threshold_hysteresis_v": value})


if __name__ == "__main__":
    unittest.main()


class BenchPhase(unittest.TestCase):
    def test_pin_edge_lands_on_the_model_phase(self):
        lag = 1.3e-12
        for phase in (-0.47, 0.0, 5.25, 31.5):
            delay = lane.bench_phase(phase, lag)
            pin = delay + lane.bench.BENCH_EDGE / 2 + lag
            offset = (pin - lane.START - phase * UI / 16) / (2 * UI)
            self.assertAlmostEqual(offset, round(offset), delta=1e-9)
            self.assertGreater(delay, lane.bench.BENCH_EDGE)


class Nibbles(unittest.TestCase):
    def test_q3_is_bit_3(self):
        even = np.array([[1, 0, 0, 0], [0, 0, 0, 1]])
        odd = np.array([[0, 1, 0, 0], [1, 1, 1, 1]])
        error = np.array([[0, 0, 1, 0], [0, 0, 0, 0]])
        self.assertEqual(lane.nibbles(even, odd, error), [(1, 2, 4), (8, 15, 0)])


def eye_case(sent, height, early=0.0):
    """Summer waveforms that peak at +-height/2 on each path's decision instants, sent bit by bit,
    with the clock edges early before the peaks."""
    time = np.arange(0, 2e-9 + (len(sent) + 20) * UI, 1e-12)
    instants = 2e-9 + np.arange(len(sent) + 10) * UI
    levels = np.where(np.r_[sent, np.zeros(10, int)] == 1, 1.0, -1.0) * height / 2
    wave = np.interp(time, instants, levels)
    return time, wave, instants[1::2] - early, instants[0::2] - early


class SummerEye(unittest.TestCase):
    sent = np.array(prbs.prbs7(254))

    def test_known_height(self):
        time, wave, even_edges, odd_edges = eye_case(self.sent, 0.1)
        eye = lane.summer_eye(time, wave, wave, even_edges, odd_edges, self.sent, 5e-12)
        self.assertAlmostEqual(eye["height"], 0.1, delta=2e-3)
        self.assertAlmostEqual(eye["centre"], 0.0, delta=1e-12)
        self.assertEqual(int(np.sum(eye["is_even"])), 127)

    def test_read_at_the_clock_edge(self):
        time, wave, even_edges, odd_edges = eye_case(self.sent, 0.1, early=20e-12)
        eye = lane.summer_eye(time, wave, wave, even_edges, odd_edges, self.sent, 5e-12)
        self.assertAlmostEqual(eye["centre"], 20e-12, delta=1e-12)
        self.assertLess(eye["height"], 0.08)

    def test_levels_at_the_sampling_instant(self):
        time, wave, even_edges, odd_edges = eye_case(self.sent, 0.1, early=20e-12)
        eye = lane.summer_eye(time, wave, wave, even_edges, odd_edges, self.sent, 8e-12)
        expected = np.interp(eye["instants"] + 8e-12, time, wave)
        self.assertLess(np.max(np.abs(eye["levels"] - expected)), 1e-4)
        self.assertGreater(np.max(np.abs(eye["levels"] - np.interp(eye["instants"], time, wave))), 0.005)

    def test_worse_path_either_order(self):
        time, wave, even_edges, odd_edges = eye_case(self.sent, 0.1)
        small = wave / 2
        for even, odd in ((wave, small), (small, wave)):
            eye = lane.summer_eye(time, even, odd, even_edges, odd_edges, self.sent, 5e-12)
            self.assertAlmostEqual(eye["height"], 0.05, delta=1e-3)

    def test_short_run_fails(self):
        time, wave, even_edges, odd_edges = eye_case(self.sent, 0.1)
        with self.assertRaises((RuntimeError, ValueError)):
            lane.summer_eye(time[:len(time) // 2], wave[:len(time) // 2], wave[:len(time) // 2], even_edges,
                            odd_edges, self.sent, 5e-12)


class Replay(unittest.TestCase):
    sent = np.array(prbs.prbs7(254))

    def setUp(self):
        # even-path flags and summer levels of the sent bits, odd path first in each pair
        self.eye = {"is_even": np.arange(len(self.sent)) % 2 == 1,
                    "levels": np.where(self.sent == 1, 0.1, -0.1) + 0.05 * np.cos(np.arange(len(self.sent)))}
        self.threshold = 0.11

    def words(self, latency=4, error_shift=0, invert_error=False):
        words = []
        for index in range(len(self.sent) // 16 + 1):
            first = 16 * index - latency
            bits = [self.sent[k] if 0 <= k < len(self.sent) else 0 for k in range(first, first + 16)]
            word = sum(int(bit) << k for k, bit in enumerate(bits))
            errors = 0
            for k in range(8):
                position = first + 2 * k + 1 - 2 * error_shift
                if 0 <= position < len(self.sent):
                    decided = int(self.eye["levels"][position] > self.threshold)
                    errors |= (decided ^ int(invert_error)) << k
            words.append((word, errors))
        return words

    def test_clean(self):
        wrong, mismatches, checked, ones = lane.replay_mismatches(self.words(), self.sent, self.eye, self.threshold, 0.01)
        self.assertEqual((wrong, mismatches), (0, 0))
        self.assertGreater(checked, 100)
        self.assertGreater(ones, 8)

    def test_wrong_data_word(self):
        words = self.words()
        words[5] = (words[5][0] ^ 0x0100, words[5][1])
        self.assertEqual(lane.replay_mismatches(words, self.sent, self.eye, self.threshold, 0.01)[0], 1)

    def test_swapped_and_late_error_words(self):
        for words in (self.words(invert_error=True), self.words(error_shift=1)):
            _, mismatches, _, _ = lane.replay_mismatches(words, self.sent, self.eye, self.threshold, 0.01)
            self.assertGreater(mismatches, 8)

    def test_no_words_fails(self):
        with self.assertRaises(ValueError):
            lane.replay_mismatches([], self.sent, self.eye, self.threshold, 0.01)

    def test_error_bits_on_odd_path_fail(self):
        # a word that starts on an even-path bit pairs the paths the wrong way round
        with self.assertRaises(ValueError):
            lane.replay_mismatches(self.words(latency=3), self.sent, self.eye, self.threshold, 0.01)
