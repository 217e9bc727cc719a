import os
import re
import tempfile
import unittest

import numpy as np

from tekpeak import lane, prbs

UI = lane.UI


def error_path_case(sent=None, shift=0.0):
    """Even data bits of two PRBS7 periods (odd path first), the error slicer's input level of each
    (data ones spread over +-40 mV about the trip, data zeros near -200 mV) and a slicer that decides
    on it exactly."""
    sent = np.array(prbs.prbs7(254)) if sent is None else sent
    data = sent[1::2]
    spread = np.cos(np.arange(len(data)) * 2.0)
    levels = np.where(data == 1, 0.04 * spread + shift, -0.2 + 0.02 * spread)
    return data, levels, (levels > 0).astype(int)


class ErrorPathCheck(unittest.TestCase):
    band = 0.002

    def setUp(self):
        self.data, self.levels, self.clean = error_path_case()
        ones = self.data == 1
        self.expected_ones = int(np.count_nonzero(ones & (self.levels >= self.band)))
        self.expected_zeros = int(np.count_nonzero(ones & (self.levels <= -self.band)))
        self.data_zeros = int(np.count_nonzero(self.data == 0))

    def check(self, decisions, levels=None):
        return lane.error_path_check(decisions, self.data, self.levels if levels is None else levels, self.band)

    def test_clean_passes(self):
        check = self.check(self.clean)
        self.assertEqual((check["errors"], check["zero_ones"]), (0, 0))
        self.assertEqual((check["ones"], check["zeros"]), (self.expected_ones, self.expected_zeros))
        self.assertEqual(check["checked"], self.expected_ones + self.expected_zeros)
        self.assertGreaterEqual(min(check["ones"], check["zeros"]), lane.ERROR_PATH_LEAST)

    def test_swapped_error_path_fails(self):
        check = self.check(1 - self.clean)
        self.assertEqual(check["zero_ones"], self.data_zeros)
        self.assertEqual(check["errors"], self.data_zeros + self.expected_ones + self.expected_zeros)

    def test_nibble_one_cycle_late_fails(self):
        late = np.r_[0, self.clean[:-1]]
        check = self.check(late)
        after_one = int(np.count_nonzero((self.data[1:] == 0) & (self.clean[:-1] == 1)))
        self.assertGreater(after_one, 8)
        self.assertEqual(check["zero_ones"], after_one)
        self.assertGreater(check["errors"], after_one)

    def test_stuck_at_zero_fails(self):
        check = self.check(np.zeros(len(self.clean), int))
        self.assertEqual((check["errors"], check["zero_ones"]), (self.expected_ones, 0))

    def test_stuck_at_one_fails(self):
        check = self.check(np.ones(len(self.clean), int))
        self.assertEqual(check["errors"], self.data_zeros + self.expected_zeros)

    def test_slicer_tripping_9_mv_off_fails(self):
        ones = self.data == 1
        for trip in (0.009, -0.009):
            with self.subTest(trip=trip):
                check = self.check((self.levels > trip).astype(int))
                between = ones & (np.abs(self.levels) >= self.band) & ((self.levels > 0) != (self.levels > trip))
                self.assertGreater(int(np.count_nonzero(between)), 4)
                self.assertEqual(check["errors"], int(np.count_nonzero(between)))
        # inside the band a decision is not judged
        self.assertEqual(self.check((self.levels > self.band * 0.9).astype(int))["errors"], 0)

    def test_one_on_a_data_zero_counts_whatever_its_level(self):
        decisions = self.clean.copy()
        levels = self.levels.copy()
        zero = int(np.nonzero(self.data == 0)[0][3])
        levels[zero] = 0.05
        decisions[zero] = 1
        self.assertEqual(self.check(decisions, levels)["zero_ones"], 1)

    def test_too_few_expected_ones_refuses(self):
        # the ones sit 36 mV lower, so that six clear the band above the trip
        data, levels, decisions = error_path_case(shift=-0.036)
        with self.assertRaises(lane.ErrorPathUnchecked) as caught:
            lane.error_path_check(decisions, data, levels, self.band)
        self.assertLess(caught.exception.check["ones"], lane.ERROR_PATH_LEAST)
        data, levels, decisions = error_path_case(shift=0.037)
        with self.assertRaises(lane.ErrorPathUnchecked):
            lane.error_path_check(decisions, data, levels, self.band)

    def test_stuck_path_with_one_value_only_refuses(self):
        levels = np.where(self.data == 1, -0.05, -0.2)
        with self.assertRaises(lane.ErrorPathUnchecked):
            lane.error_path_check(np.zeros(len(levels), int), self.data, levels, self.band)

    def test_garbled_fails(self):
        for decisions, data, levels, band in ((self.clean[:-1], self.data, self.levels, self.band),
                                              (self.clean, self.data, np.r_[self.levels[:-1], np.nan], self.band),
                                              (self.clean * 2, self.data, self.levels, self.band),
                                              (self.clean, self.data, self.levels, -0.001),
                                              ([], [], [], self.band)):
            with self.subTest(band=band), self.assertRaises(ValueError) as caught:
                lane.error_path_check(decisions, data, levels, band)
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
        self.assertAlmostEqual(lane.threshold_band({"threshold_hysteresis_v": 0.0025}), 0.0025 + lane.LEVEL_MARGIN)
        self.assertAlmostEqual(lane.threshold_band({"threshold_hysteresis_v": 0.0}), lane.LEVEL_MARGIN)

    def test_missing_or_garbled_hysteresis_fails(self):
        with self.assertRaises(KeyError):
            lane.threshold_band({})
        for value in (float("nan"), -0.001):
            with self.subTest(value=value), self.assertRaises(ValueError):
                lane.threshold_band({"threshold_hysteresis_v": value})


class TripResolution(unittest.TestCase):
    def test_under_a_tenth_of_the_band_passes(self):
        lane.trip_resolved(0.099e-3, 1.16e-3)
        lane.trip_resolved(0.0, 1.16e-3)

    def test_a_tenth_or_more_fails(self):
        for resolution in (0.116e-3, 0.2e-3):
            with self.subTest(resolution=resolution), self.assertRaises(ValueError):
                lane.trip_resolved(resolution, 1.16e-3)

    def test_band_and_resolution_not_swapped(self):
        with self.assertRaises(ValueError):
            lane.trip_resolved(1.16e-3, 0.099e-3)

    def test_garbled_resolution_fails(self):
        for resolution in (float("nan"), -0.01e-3):
            with self.subTest(resolution=resolution), self.assertRaises(ValueError):
                lane.trip_resolved(resolution, 1.16e-3)


class TripCheck(unittest.TestCase):
    def found(self, resolution, turns, step, ramps):
        return {"trip": 0.52e-3, "hysteresis": -0.03e-3, "resolution": resolution, "span": 2 * resolution,
                "turns": turns, "step": step, "ramps": ramps}

    def test_clean_flip_prints_its_figures(self):
        figures, reason = lane.trip_check(self.found(0.0962e-3, 1, 0.1923e-3, 1), 1.16e-3)
        self.assertIsNone(reason)
        expected = {"error_trip_mv": 0.52, "error_trip_hysteresis_mv": -0.03, "error_trip_resolution_mv": 0.0962,
                    "error_trip_turns": 1, "error_trip_ramps": 1}
        self.assertEqual(sorted(figures), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, places=9)

    def test_doubled_load_pattern_is_refused_at_both_bands_with_its_span(self):
        # 0, 1, 0, 1 about the flip on the first ramp's 0.192 mV steps
        for band in (1.16e-3, 1.52e-3):
            with self.subTest(band=band):
                figures, reason = lane.trip_check(self.found(0.2884e-3, 3, 0.1923e-3, 1), band)
                self.assertEqual(figures, {})
                self.assertIn("resolution 0.288 mV is not under 0.1 of the band, %.3f mV" % (band * 1e3), reason)
                self.assertIn("spanning 0.577 mV with 3 changes on the first ramp, whose steps are 0.192 mV",
                              reason)

    def test_second_ramp_passes_or_is_refused_by_the_band(self):
        found = self.found(0.13e-3, 5, 0.037e-3, 2)
        self.assertEqual(lane.trip_check(found, 1.52e-3)[0]["error_trip_ramps"], 2)
        figures, reason = lane.trip_check(found, 1.16e-3)
        self.assertEqual(figures, {})
        self.assertIn("spanning 0.260 mV with 5 changes on the second ramp", reason)

    def test_garbled_resolution_is_refused(self):
        with self.assertRaises(KeyError):
            lane.trip_check({"trip": 0.5e-3}, 1.16e-3)
        figures, reason = lane.trip_check(self.found(float("nan"), 1, 0.19e-3, 1), 1.16e-3)
        self.assertEqual(figures, {})
        self.assertIn("not a size", reason)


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
    band = 0.002

    def setUp(self):
        # odd path first in each pair; the error slicer's levels of the even bits as in error_path_case
        self.is_even = np.arange(len(self.sent)) % 2 == 1
        _, even_levels, _ = error_path_case(self.sent)
        self.levels = np.full(len(self.sent), np.nan)
        self.levels[self.is_even] = even_levels

    def words(self, latency=4, error_shift=0, invert_error=False):
        words = []
        for index in range(len(self.sent) // 16 + 2):
            first = 16 * index - latency
            bits = [self.sent[k] if 0 <= k < len(self.sent) else 0 for k in range(first, first + 16)]
            word = sum(int(bit) << k for k, bit in enumerate(bits))
            errors = 0
            for k in range(8):
                position = first + 2 * k + 1 - 2 * error_shift
                if 0 <= position < len(self.sent):
                    decided = int(self.levels[position] > 0)
                    errors |= (decided ^ int(invert_error)) << k
            words.append((word, errors))
        return words

    def replay(self, words):
        return lane.replay_mismatches(words, self.sent, self.is_even, self.levels, self.band)

    def test_clean(self):
        wrong, check, reason = self.replay(self.words())
        self.assertEqual((wrong, check["errors"], reason), (0, 0, None))
        # every even bit compared is judged, those of part-filled words too
        self.assertEqual(check["checked"],
                         int(np.count_nonzero((self.sent[1::2] == 1) & (np.abs(self.levels[1::2]) >= self.band))))

    def test_wrong_data_word(self):
        words = self.words()
        words[5] = (words[5][0] ^ 0x0100, words[5][1])
        self.assertEqual(self.replay(words)[0], 1)

    def test_swapped_and_late_error_words(self):
        for words in (self.words(invert_error=True), self.words(error_shift=1)):
            _, check, _ = self.replay(words)
            self.assertGreater(check["zero_ones"], 8)

    def test_too_few_expected_ones_is_a_reason(self):
        self.levels[self.is_even] -= 0.036
        wrong, check, reason = self.replay(self.words())
        self.assertIsNone(check)
        self.assertIn("expected ones", reason)

    def test_missing_levels_are_a_reason(self):
        words = self.words()
        words[5] = (words[5][0] ^ 0x0100, words[5][1])
        wrong, check, reason = lane.replay_mismatches(words, self.sent, self.is_even, None, self.band)
        self.assertEqual(wrong, 1)
        self.assertIsNone(check)
        self.assertIn("kick-free levels", reason)

    def test_no_words_fails(self):
        with self.assertRaises(ValueError):
            self.replay([])

    def test_error_bits_on_odd_path_fail(self):
        # a word that starts on an even-path bit pairs the paths the wrong way round
        with self.assertRaises(ValueError):
            self.replay(self.words(latency=3))


def square(time, period, delay, high=0.7, edge=10e-12):
    """Clock of the given period, first rising edge centred on delay, linear edges."""
    phase = np.mod(time - delay + edge / 2, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


class CompanionLevels(unittest.TestCase):
    """A lane run and its companion on one time grid: the pins rise at known instants, the summers are
    slow sines whose level at each pin edge plus the aperture is known, and the companion's summers
    lack a kick that the lane run's carry after each edge."""
    aperture = 8e-12
    time = np.arange(0, 2.2e-9, 0.2e-12)
    period = 2 * UI

    def waves(self, pin_delay=0.0, toggle_delay=0.0, kick=0.0, odd_offset=0.0):
        time = self.time
        ckp = square(time, self.period, 0.3e-9)
        kicked = kick * (np.mod(time - 0.3e-9 - 1e-12, self.period) < 20e-12)
        latch = square(time, 4 * self.period, 0.3e-9 + 30e-12 + toggle_delay)
        return {"time": time, "v(xlane.ckp_e)": square(time, self.period, 0.3e-9 + 1e-12 + pin_delay),
                "v(xlane.ckp_x)": square(time, self.period, 0.3e-9 + 2e-12 + pin_delay), "v(xlane.ckp)": ckp,
                "v(xlane.sep)": 0.05 * np.sin(time / 150e-12) + kicked, "v(xlane.sen)": 0 * time,
                "v(xlane.xsp_s)": 0.05 * np.sin(time / 150e-12) - 0.02 + kicked, "v(xlane.xsn_s)": 0 * time,
                "v(xlane.sop)": 0.04 * np.cos(time / 100e-12) + odd_offset, "v(xlane.son)": 0 * time,
                "v(xlane.qe)": latch, "v(xlane.qo)": square(time, 4 * self.period, 0.3e-9 + UI + 30e-12)}

    def lane_run(self):
        data = self.waves(kick=-0.01)
        trunk = lane.measure.crossings(self.time, data["v(xlane.ckp)"], 0.35, "rise")[1:-1]
        pins = {name: lane.measure.crossings(self.time, data["v(xlane.%s)" % name], 0.35, "rise")[1:-1]
                for name in ("ckp_e", "ckp_x")}
        ckn = trunk + UI
        return {"data": data, "pins": pins, "ckn": ckn, "eye": {"instants": trunk}, "even_bits": np.arange(len(trunk))}

    def test_known_levels(self):
        lane_run = self.lane_run()
        levels = lane.companion_levels(lane_run, self.waves(), self.aperture, 0.7)
        instants = lane_run["pins"]["ckp_x"] + self.aperture
        self.assertTrue(np.allclose(levels["x"], 0.05 * np.sin(instants / 150e-12) - 0.02, atol=2e-5))
        instants = lane_run["pins"]["ckp_e"] + self.aperture
        self.assertTrue(np.allclose(levels["y"], 0.05 * np.sin(instants / 150e-12), atol=2e-5))
        self.assertTrue(np.allclose(lane_run["pins"]["ckp_x"] - lane_run["pins"]["ckp_e"], 1e-12, atol=0.05e-12))
        self.assertLess(levels["clock_shift"], 0.02e-12)
        self.assertLess(levels["odd_shift"], 1e-6)

    def test_moved_clock_pins_fail(self):
        with self.assertRaises(RuntimeError):
            lane.companion_levels(self.lane_run(), self.waves(pin_delay=0.2e-12), self.aperture, 0.7)

    def test_odd_summer_off_beyond_the_margin_fails(self):
        lane.companion_levels(self.lane_run(), self.waves(odd_offset=0.9 * lane.LEVEL_MARGIN), self.aperture, 0.7)
        with self.assertRaises(RuntimeError):
            lane.companion_levels(self.lane_run(), self.waves(odd_offset=1.2 * lane.LEVEL_MARGIN), self.aperture, 0.7)

    def test_latch_toggling_apart_fails(self):
        with self.assertRaises(RuntimeError):
            lane.companion_levels(self.lane_run(), self.waves(toggle_delay=3e-12), self.aperture, 0.7)


class ErrorPathFigures(unittest.TestCase):
    def setUp(self):
        sent = np.array(prbs.prbs7(254))
        data, self.x, self.decisions = error_path_case(sent)
        self.threshold = 0.1
        self.table = np.arange(64) * 0.0025
        even_bits = np.arange(1, len(sent), 2)
        # the quadratic reading lies 1 mV under the kick-free level, and the error summer tracks y - h
        # with 0.5 mV more gain than its own
        y = self.x * 1.0125 + self.threshold
        self.lane_run = {"sent": sent, "even_bits": even_bits, "error_decisions": self.decisions,
                    "eye": {"levels": np.zeros(len(sent))}}
        self.lane_run["eye"]["levels"][even_bits] = y - 0.001
        self.levels = {"x": self.x, "y": y, "y_trunk": y, "clock_shift": 0.01e-12, "toggle_shift": 0.2e-12,
                       "odd_shift": 0.1e-3}
        self.parameters = {"err_threshold": self.table}
        self.trip = 0.0
        self.figures = {"threshold_hysteresis_v": 0.0015}

    def test_known_figures(self):
        results = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, self.trip)
        self.assertEqual((results["error_path_errors"], results["error_path_zero_ones"]), (0, 0))
        self.assertAlmostEqual(results["quadratic_error_mean_mv"], -1.0, delta=1e-9)
        self.assertAlmostEqual(results["threshold_lsb_mv"], 2.5, delta=1e-9)
        self.assertAlmostEqual(results["threshold_band_mv"], 1.5 + lane.LEVEL_MARGIN * 1e3, delta=1e-9)
        judged = (self.lane_run["sent"][1::2] == 1) & (np.abs(self.x) >= 0.0015 + lane.LEVEL_MARGIN)
        worst = np.max(np.abs(self.x[judged] * 0.0125))
        self.assertAlmostEqual(results["tracking_worst_mv"], worst * 1e3, delta=1e-9)
        self.assertAlmostEqual(results["tracking_worst_lsb"], worst / 0.0025, delta=1e-9)
        ones = self.lane_run["sent"][1::2] == 1
        self.assertAlmostEqual(results["ones_median_mv"], np.median(self.levels["y"][ones] - self.threshold) * 1e3)
        self.assertEqual(results["error_ones_decided"], int(np.count_nonzero(self.x[ones] > 0)))

    def test_slicer_trip_moves_the_check(self):
        # a 12 mV trip of the error slicer makes the exact decisions on x disagree
        self.trip = 0.012
        results = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, self.trip)
        band = 0.0015 + lane.LEVEL_MARGIN
        ones = self.lane_run["sent"][1::2] == 1
        between = int(np.count_nonzero(ones & (self.x > 0) & (self.x <= 0.012 - band)))
        self.assertGreater(between, 2)
        self.assertEqual(results["error_path_errors"], between)

    def test_slicer_trip_below_zero_moves_the_check_the_other_way(self):
        self.trip = -0.012
        results = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, self.trip)
        band = 0.0015 + lane.LEVEL_MARGIN
        ones = self.lane_run["sent"][1::2] == 1
        between = int(np.count_nonzero(ones & (self.x <= 0) & (self.x >= -0.012 + band)))
        self.assertGreater(between, 2)
        self.assertEqual(results["error_path_errors"], between)

    def test_without_a_trip_only_the_figures_that_do_not_need_it(self):
        found = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, self.trip)
        results = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, None)
        for name in ("error_path_errors", "error_path_zero_ones", "error_path_checked", "tracking_rms_mv",
                     "tracking_worst_lsb", "unchecked"):
            self.assertNotIn(name, results)
        for name in ("threshold_mv", "threshold_band_mv", "companion_clock_shift_ps", "companion_odd_shift_mv",
                     "quadratic_error_rms_mv", "ones_median_mv", "error_ones_decided"):
            self.assertEqual(results[name], found[name])
        self.assertIsNone(lane.total_errors(dict(results, data_errors=0, replay_wrong_words=0,
                                                 replay_error_bits_wrong=0)))

    def test_too_few_ones_leaves_no_count(self):
        self.levels["x"] = np.where(self.lane_run["sent"][1::2] == 1, self.x - 0.036, self.x)
        results = lane.error_path(self.lane_run, self.levels, self.parameters, self.figures, self.threshold, self.trip)
        self.assertNotIn("error_path_errors", results)
        self.assertIn("expected ones", results["unchecked"][0])
        self.assertIsNone(lane.total_errors(dict(results, data_errors=0, replay_wrong_words=0,
                                                 replay_error_bits_wrong=0)))


class ComparedPeriods(unittest.TestCase):
    def case(self, ones_per_period):
        """Even positions of three periods, data ones, and model levels: ones_per_period ones well above
        the trip in each period, the other ones and the zeros well under it."""
        positions = np.arange(1, 3 * prbs.PERIOD, 2)
        data = np.array(prbs.prbs7(3 * prbs.PERIOD))[positions]
        levels = np.where(data == 1, 0.05, -0.2)
        for period in range(3):
            chosen = np.nonzero((data == 1) & (positions // prbs.PERIOD == period))[0][:ones_per_period]
            levels[chosen] = 0.2
        return levels, positions, data

    def test_grows_by_whole_periods(self):
        self.assertEqual(lane.compared_periods(*self.case(4), 0.1, 0.002, scale=1.0), (2, 8))
        self.assertEqual(lane.compared_periods(*self.case(3), 0.1, 0.002, scale=1.0), (3, 9))
        self.assertEqual(lane.compared_periods(*self.case(2), 0.1, 0.002, scale=1.0), (3, 6))

    def test_scale_lowers_the_ones(self):
        # at 0.45 of the model's levels the ones at 0.2 V fall under the 0.1 V trip
        self.assertEqual(lane.compared_periods(*self.case(4), 0.1, 0.002, scale=0.45)[1], 0)

    def test_short_model_run_fails(self):
        levels, positions, data = self.case(4)
        inside = positions < 2 * prbs.PERIOD
        with self.assertRaises(ValueError):
            lane.compared_periods(levels[inside], positions[inside], data[inside], 0.1, 0.002)


class ReplaySource(unittest.TestCase):
    def test_follows_the_wave_on_the_grid(self):
        time = np.arange(0, 1e-9, 0.37e-12)
        wave = 0.35 + 0.35 * np.tanh((time - 0.5e-9) / 4e-12)
        text = lane.replay_source("bap_src", "ap_src", time, wave)
        self.assertTrue(text.startswith("bap_src ap_src 0 v=pwl(time, "))
        pairs = re.findall(r"([-0-9.e]+)p, ([-0-9.e]+)", text)
        times = np.array([float(t) * 1e-12 for t, _ in pairs])
        values = np.array([float(v) for _, v in pairs])
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertLess(np.max(np.abs(np.interp(time, times, values) - wave)), lane.REPLAY_TOLERANCE + 1e-4)
        self.assertLess(len(times), 200)


class FakeSetup:
    """Runs that fail on the solvers named, with the given message, and log the solver of each run."""
    def __init__(self, failing, message="ngspice failed: ['Error: The operating point could not be simulated']"):
        self.failing, self.message, self.solvers = failing, message, []

    def run(self, name, deck, includes):
        solver = "klu" if "klu" in includes["lane_solver.spice"] else "sparse"
        self.solvers.append(solver)
        if solver in self.failing:
            raise RuntimeError(self.message)
        return "log", {"klu": 10.0, "sparse": 14.0}[solver]


class LaneDeckSolver(unittest.TestCase):
    def includes(self, solver):
        return {"lane_solver.spice": lane.SOLVERS[solver]}

    def test_klu_when_it_runs(self):
        setup = FakeSetup(())
        self.assertEqual(lane.run_lane_deck(setup, "lane", "lane.sp", self.includes), (10.0, "klu"))
        self.assertEqual(setup.solvers, ["klu"])

    def test_sparse_after_an_operating_point_that_klu_misses(self):
        setup = FakeSetup(("klu",))
        self.assertEqual(lane.run_lane_deck(setup, "lane", "lane.sp", self.includes), (14.0, "sparse"))
        self.assertEqual(setup.solvers, ["klu", "sparse"])

    def test_other_failures_and_a_second_miss_stop_the_run(self):
        with self.assertRaises(RuntimeError):
            lane.run_lane_deck(FakeSetup(("klu",), "ngspice failed: ['timestep too small']"), "lane", "lane.sp",
                               self.includes)
        with self.assertRaises(RuntimeError):
            lane.run_lane_deck(FakeSetup(("klu", "sparse")), "lane", "lane.sp", self.includes)


if __name__ == "__main__":
    unittest.main()
