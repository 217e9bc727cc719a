import math
import os
import tempfile
import unittest

import numpy as np

from tekpeak import measure
from tekpeak.prbs import prbs7

CASES = os.path.join(os.path.dirname(__file__), "cases")
TRAN = os.path.join(CASES, "rc_step_tran.txt")
AC = os.path.join(CASES, "rc_step_ac.txt")

# circuit of rc_step.sp, a 0.7 V ramp from 1 ns to 1.01 ns into 1 kohm and 1 pF
TAU = 1e-9
STEP = 0.7
T_STEP = 1.005e-9


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        with open(TRAN) as handle:
            self.lines = handle.read().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def garbled(self, lines):
        path = os.path.join(self.folder.name, "garbled.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_transient(self):
        data = measure.read_wrdata(TRAN)
        self.assertEqual(list(data), ["time", "v(in)", "v(out)", "i(vin)"])
        self.assertEqual(len(data["time"]), 137)
        self.assertAlmostEqual(data["time"][-1], 6e-9, delta=1e-15)
        expected = STEP * (1 - math.exp(-(6e-9 - T_STEP) / TAU))
        self.assertAlmostEqual(data["v(out)"][-1], expected, delta=1e-4)
        self.assertAlmostEqual(data["i(vin)"][-1], -(STEP - data["v(out)"][-1]) / 1e3, delta=1e-9)

    def test_sweep_is_complex(self):
        data = measure.read_wrdata(AC)
        self.assertEqual(list(data), ["frequency", "v(out)"])
        self.assertTrue(np.iscomplexobj(data["v(out)"]))
        index = int(np.argmin(abs(data["frequency"] - 1e8)))
        response = 1 / (1 + 2j * math.pi * data["frequency"][index] * TAU)
        self.assertAlmostEqual(abs(data["v(out)"][index]), abs(response), delta=1e-6)
        self.assertAlmostEqual(np.angle(data["v(out)"][index]), np.angle(response), delta=1e-6)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            measure.read_wrdata(os.path.join(self.folder.name, "absent.txt"))

    def test_empty_file(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled([""]))

    def test_header_only(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled(self.lines[:1]))

    def test_no_header(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled(self.lines[1:]))

    def test_short_row(self):
        lines = list(self.lines)
        lines[40] = " ".join(lines[40].split()[:-1])
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled(lines))

    def test_non_number(self):
        lines = list(self.lines)
        words = lines[40].split()
        words[2] = "0.5e-3x"
        lines[40] = " ".join(words)
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled(lines))

    def test_nan(self):
        lines = list(self.lines)
        words = lines[40].split()
        words[2] = "nan"
        lines[40] = " ".join(words)
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.garbled(lines))

    def test_scale_per_vector(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(os.path.join(CASES, "rc_step_scales.txt"))


class Crossings(unittest.TestCase):
    def setUp(self):
        self.frequency = 1e9
        self.phase = 0.3
        self.t = np.arange(0, 3.0001e-9, 1e-12)
        self.v = np.sin(2 * math.pi * self.frequency * self.t - self.phase)

    def test_sine_edges(self):
        period = 1 / self.frequency
        delay = self.phase / (2 * math.pi) * period
        rises = measure.crossings(self.t, self.v, 0.0, "rise")
        falls = measure.crossings(self.t, self.v, 0.0, "fall")
        np.testing.assert_allclose(rises, delay + period * np.arange(3), atol=1e-15)
        np.testing.assert_allclose(falls, delay + period * (np.arange(3) + 0.5), atol=1e-15)

    def test_level(self):
        period = 1 / self.frequency
        delay = (self.phase + math.pi / 6) / (2 * math.pi) * period
        rises = measure.crossings(self.t, self.v, 0.5, "rise")
        np.testing.assert_allclose(rises, delay + period * np.arange(3), atol=2e-14)

    def test_ramp(self):
        self.assertEqual(list(measure.crossings([0, 1, 2], [0, 2, 4], 1, "rise")), [0.5])
        self.assertEqual(len(measure.crossings([0, 1, 2], [0, 2, 4], 1, "fall")), 0)
        self.assertEqual(list(measure.crossings([0, 1, 2], [4, 2, 0], 3, "fall")), [0.5])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.crossings(self.t, self.v, 0, "both")
        with self.assertRaises(ValueError):
            measure.crossings(self.t, self.v[:-1], 0, "rise")
        with self.assertRaises(ValueError):
            measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, "rise")
        with self.assertRaises(ValueError):
            measure.crossings([0, 2, 1], [0, 1, 2], 0.5, "rise")
        with self.assertRaises(ValueError):
            measure.crossings([], [], 0.5, "rise")


class Sample(unittest.TestCase):
    def test_values(self):
        values = measure.sample([0, 1, 2], [0, 10, 30], [0, 0.5, 1.5, 2])
        np.testing.assert_allclose(values, [0, 5, 20, 30])

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            measure.sample([0, 1, 2], [0, 10, 30], [-0.1])
        with self.assertRaises(ValueError):
            measure.sample([0, 1, 2], [0, 10, 30], 2.1)


class Compare(unittest.TestCase):
    def setUp(self):
        self.sent = prbs7(254)

    def received(self, latency, flips=()):
        bits = [1, 0, 1][:latency] + [0] * max(latency - 3, 0) + list(self.sent)
        for index in flips:
            bits[index] ^= 1
        return bits

    def test_latency_and_errors(self):
        self.assertEqual(measure.compare(self.sent, self.received(3, [10, 200]), 6), (2, 254, 3))

    def test_latency_at_both_ends(self):
        self.assertEqual(measure.compare(self.sent, self.received(0, [5]), 6), (1, 254, 0))
        self.assertEqual(measure.compare(self.sent, self.received(6, [50]), 6), (1, 254, 6))

    def test_short_received(self):
        received = self.received(2)[:100]
        self.assertEqual(measure.compare(self.sent, received, 6), (0, 98, 2))

    def test_inverted(self):
        self.assertEqual(measure.compare(self.sent, [1 - bit for bit in self.sent], 0), (254, 254, 0))

    def test_ambiguous(self):
        with self.assertRaises(ValueError):
            measure.compare([0, 1] * 40, [0, 1] * 40, 2)
        with self.assertRaises(ValueError):
            measure.compare(self.sent, self.received(1), 128)

    def test_too_short(self):
        with self.assertRaises(ValueError):
            measure.compare(self.sent[:20], self.sent[:20], 4)
        with self.assertRaises(ValueError):
            measure.compare(self.sent[:5], self.sent[:5], 8, min_bits=1)

    def test_bad_input(self):
        for sent, received in (([], self.sent), (self.sent, []), (self.sent, [0, 1, 2] * 40),
                               (self.sent, [0.5] * 100), (self.sent, ["1"] * 100), (self.sent, [None] * 100),
                               ([self.sent], [self.sent])):
            with self.assertRaises(ValueError):
                measure.compare(sent, received, 4)
        with self.assertRaises(ValueError):
            measure.compare(self.sent, self.sent, -1)
        with self.assertRaises(ValueError):
            measure.compare(self.sent, self.sent, 2.0)


class Interleave(unittest.TestCase):
    def setUp(self):
        self.stream = prbs7(24)

    def words(self, bits):
        return [bits[k:k + 4] for k in range(0, len(bits), 4)]

    def test_even_first(self):
        even = self.words(self.stream[0::2])
        odd = self.words(self.stream[1::2])
        self.assertEqual(list(measure.interleave(even, odd, "even")), self.stream)

    def test_odd_first(self):
        even = self.words(self.stream[1::2])
        odd = self.words(self.stream[0::2])
        self.assertEqual(list(measure.interleave(even, odd, "odd")), self.stream)

    def test_order(self):
        self.assertEqual(list(measure.interleave([[1, 1, 0, 0]], [[0, 1, 0, 1]])), [1, 0, 1, 1, 0, 0, 0, 1])
        self.assertEqual(list(measure.interleave([[1, 1, 0, 0]], [[0, 1, 0, 1]], "odd")), [0, 1, 1, 1, 0, 0, 1, 0])

    def test_bad_input(self):
        for even, odd, first in (([[1, 0, 1, 0]], [[1, 0, 1, 0]] * 2, "even"),
                                 ([[1, 0, 1]], [[1, 0, 1]], "even"),
                                 ([[1, 0, 1, 0], [1, 0]], [[1, 0, 1, 0]] * 2, "even"),
                                 ([[1, 0, 2, 0]], [[1, 0, 1, 0]], "even"),
                                 ([], [], "even"),
                                 ([[1, 0, 1, 0]], [[1, 0, 1, 0]], "first")):
            with self.assertRaises(ValueError):
                measure.interleave(even, odd, first)


class Eye(unittest.TestCase):
    def setUp(self):
        # height 0.1 - 0.04 |x - 0.25|, open from -2.25 to 2.75
        self.offsets = np.arange(-4.0, 5.0)
        self.bits = [1, 0, 1, 1, 0]
        half = (0.1 - 0.04 * abs(self.offsets - 0.25)) / 2
        self.values = np.stack([half, -half - 0.01, half + 0.02, half + 0.05, -half], axis=1)

    def test_height_and_width(self):
        height, width = measure.eye(self.values, self.bits, self.offsets)
        self.assertAlmostEqual(height, 0.09, delta=1e-12)
        self.assertAlmostEqual(width, 5.0, delta=1e-12)

    def test_centre(self):
        self.assertAlmostEqual(measure.eye_centre_offset(self.values, self.bits, self.offsets), 0.25, delta=1e-12)
        self.assertAlmostEqual(measure.eye_centre_offset(self.values[::-1], self.bits, -self.offsets[::-1]),
                               -0.25, delta=1e-12)

    def test_inverted_bits(self):
        height, width = measure.eye(self.values, [1 - bit for bit in self.bits], self.offsets)
        self.assertLess(height, 0)
        self.assertEqual(width, 0.0)
        with self.assertRaises(ValueError):
            measure.eye_centre_offset(self.values, [1 - bit for bit in self.bits], self.offsets)

    def test_contiguous(self):
        heights = np.array([0.05, 0.05, -0.01, 0.02, 0.04, 0.02, -0.02, 0.05])
        offsets = np.arange(-4.0, 4.0)
        values = np.stack([heights / 2, -heights / 2], axis=1)
        height, width = measure.eye(values, [1, 0], offsets)
        self.assertAlmostEqual(height, 0.04, delta=1e-12)
        self.assertAlmostEqual(width, (1 + 0.02 / 0.04) - (-2 + 0.01 / 0.03), delta=1e-12)

    def test_scan_too_narrow(self):
        with self.assertRaises(ValueError):
            measure.eye(self.values[3:6], self.bits, self.offsets[3:6])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.eye(self.values, [1, 1, 1, 1, 1], self.offsets)
        with self.assertRaises(ValueError):
            measure.eye(self.values, self.bits[:-1], self.offsets)
        with self.assertRaises(ValueError):
            measure.eye(self.values, self.bits, self.offsets + 0.5)
        with self.assertRaises(ValueError):
            measure.eye(self.values, self.bits, self.offsets[::-1])
        with self.assertRaises(ValueError):
            measure.eye(self.values[:-1], self.bits, self.offsets)
        values = self.values.copy()
        values[2, 1] = float("nan")
        with self.assertRaises(ValueError):
            measure.eye(values, self.bits, self.offsets)

    def test_samples(self):
        t = np.array([0.0, 10.0])
        values = measure.eye_samples(t, 2 * t, [2.0, 5.0, 7.0], [-1.0, 0.0, 1.0])
        np.testing.assert_allclose(values, [[2, 8, 12], [4, 10, 14], [6, 12, 16]])
        with self.assertRaises(ValueError):
            measure.eye_samples(t, 2 * t, [2.0, 9.5], [-1.0, 0.0, 1.0])

    def test_worse_of_two_paths(self):
        self.assertEqual(measure.worse_eye((0.09, 5.0), (0.05, 6.0)), (0.05, 5.0))
        self.assertEqual(measure.worse_eye((0.05, 6.0), (0.09, 5.0)), (0.05, 5.0))
        self.assertEqual(measure.worse_eye((-0.02, 0.0), (0.09, 5.0)), (-0.02, 0.0))
        self.assertEqual(measure.worse_eye((0.09, 5.0), (-0.02, 0.0)), (-0.02, 0.0))
        with self.assertRaises(ValueError):
            measure.worse_eye((0.09,), (0.05, 6.0))
        with self.assertRaises(ValueError):
            measure.worse_eye((0.09, 5.0), (float("nan"), 6.0))


class Energy(unittest.TestCase):
    def test_constant_current(self):
        t = np.arange(0, 10.01e-9, 0.3e-9)
        current = np.full_like(t, -1e-3)
        result = measure.energy(t, current, 0.7, 1.05e-9, 2.05e-9, 12)
        self.assertAlmostEqual(result, 0.7 * 1e-3 * 1e-9 / 12 * 1e12, delta=1e-12)

    def test_ramp_current(self):
        t = np.arange(0, 10.01e-9, 0.3e-9)
        current = -1e-3 * t / 1e-9
        self.assertAlmostEqual(measure.energy(t, current, 0.7, 1e-9, 3e-9, 1), 0.7 * 4e-12 * 1e12, delta=1e-9)

    def test_rc_case(self):
        data = measure.read_wrdata(TRAN)
        expected = STEP * 1e-12 * data["v(out)"][-1] * 1e12
        result = measure.energy(data["time"], data["i(vin)"], STEP, 0.0, 6e-9, 1)
        self.assertAlmostEqual(result, expected, delta=expected * 1e-3)

    def test_bad_input(self):
        t = np.linspace(0, 1e-9, 11)
        current = np.full_like(t, -1e-3)
        for start, stop, bits in ((-1e-12, 1e-9, 1), (0, 1.1e-9, 1), (5e-10, 5e-10, 1), (0, 1e-9, 0),
                                  (0, 1e-9, -4), (0, 1e-9, 2.5)):
            with self.assertRaises(ValueError):
                measure.energy(t, current, 0.7, start, stop, bits)
        with self.assertRaises(ValueError):
            measure.energy(t, -current, 0.7, 0, 1e-9, 1)
        with self.assertRaises(ValueError):
            measure.energy(t, current[:-1], 0.7, 0, 1e-9, 1)


class SettleTime(unittest.TestCase):
    def test_rc_case(self):
        data = measure.read_wrdata(TRAN)
        result = measure.settle_time(data["time"], data["v(out)"], T_STEP, STEP, 0.0)
        self.assertAlmostEqual(result, TAU * math.log(10), delta=2e-12)
        result = measure.settle_time(data["time"], data["v(out)"], T_STEP, STEP, 0.0, fraction=0.5)
        self.assertAlmostEqual(result, TAU * math.log(2), delta=2e-12)

    def test_falling(self):
        t = np.arange(0, 200e-12, 0.1e-12)
        v = np.where(t < 5e-12, 0.3, -0.1 + 0.4 * np.exp(-(t - 5e-12) / 10e-12))
        result = measure.settle_time(t, v, 5e-12, -0.1, 0.3)
        self.assertAlmostEqual(result, 10e-12 * math.log(10), delta=0.05e-12)

    def test_last_crossing(self):
        t = [0, 1, 2, 3, 4, 5]
        v = [0, 0.95, 0.85, 0.92, 1.0, 1.0]
        self.assertAlmostEqual(measure.settle_time(t, v, 0, 1, 0), 2 + 0.05 / 0.07, delta=1e-12)
        self.assertAlmostEqual(measure.settle_time(t, v, 0, 1, 0, t_stop=1.25), 0.9 / 0.95, delta=1e-12)

    def test_bad_input(self):
        t = [0, 1, 2, 3, 4, 5]
        v = [0, 0.95, 0.85, 0.92, 1.0, 1.0]
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 0, 1)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 2, 0)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 1, 1)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 1, 0, fraction=1.0)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 6, 1, 0)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 1, 0, t_stop=2.2)
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0, 1, 0, t_stop=6)


if __name__ == "__main__":
    unittest.main()


class Bathtub(unittest.TestCase):
    def test_known_rate_without_jitter(self):
        # an eye of 2 x 4.753 sigma leaves Q(4.753) = 1.0e-6 to its worst pattern
        rates = measure.bathtub([0.0, 1.0, 2.0], [2 * 4.753e-3, 2 * 4.753e-3, 0.0], 1e-3, 0.0)
        self.assertAlmostEqual(rates[0] / 1.0e-6, 1.0, delta=0.01)
        # a closed eye decides at random
        self.assertAlmostEqual(rates[2], 0.5)

    def test_factor_of_two_in_noise(self):
        one = measure.bathtub([0.0, 1.0], [8e-3, 8e-3], 1e-3, 0.0)[0]
        two = measure.bathtub([0.0, 1.0], [8e-3, 8e-3], 2e-3, 0.0)[0]
        self.assertAlmostEqual(one / 3.17e-5, 1.0, delta=0.01)   # Q(4)
        self.assertAlmostEqual(two / 0.0228, 1.0, delta=0.01)    # Q(2)

    def test_jitter_raises_the_rate_on_a_slope(self):
        phases = np.linspace(-10, 10, 81)
        heights = 20e-3 - np.abs(phases) * 1e-3
        still = measure.bathtub(phases, heights, 1e-3, 0.0)
        shaken = measure.bathtub(phases, heights, 1e-3, 2.0)
        centre = 40
        self.assertGreater(shaken[centre], still[centre])
        # a bathtub: lowest in the middle, rising to both sides, alike both ways
        self.assertEqual(int(np.argmin(shaken)), centre)
        self.assertAlmostEqual(shaken[centre - 20], shaken[centre + 20], places=12)
        self.assertGreater(shaken[centre - 20], shaken[centre])

    def test_edge_of_the_scan_counts_as_closed(self):
        rates = measure.bathtub(np.arange(11.0), np.full(11, 20e-3), 1e-3, 0.5)
        # the jitter nodes below the first phase fall outside the scan and decide at random
        roots, weights = np.polynomial.hermite.hermgauss(9)
        self.assertAlmostEqual(rates[0], 0.5 * weights[roots < 0].sum() / np.sqrt(np.pi), places=9)
        self.assertLess(rates[5], 1e-12)

    def test_garbled_input_fails(self):
        for phases, heights, noise, jitter in (([0, 1], [1], 1e-3, 0), ([1, 0], [1, 1], 1e-3, 0),
                                               ([0, 1], [1, np.nan], 1e-3, 0), ([0, 1], [1, 1], 0.0, 0),
                                               ([0, 1], [1, 1], 1e-3, -1), ([0], [1], 1e-3, 0)):
            with self.assertRaises(ValueError):
                measure.bathtub(phases, heights, noise, jitter)
