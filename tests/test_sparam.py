import os
import tempfile
import unittest

import numpy as np

from tekpeak import sparam, transmitter

CASES = os.path.join(os.path.dirname(__file__), "cases")


class FormulaTest(unittest.TestCase):
    def test_matched_load(self):
        self.assertAlmostEqual(abs(sparam.s_parameters(1.0, np.array([0.5]))[0]), 0.0)

    def test_reflection_sign(self):
        low, high = sparam.s_parameters(1.0, np.array([1 / 3, 2 / 3]))
        self.assertAlmostEqual(low, -1 / 3)
        self.assertAlmostEqual(high, 1 / 3)

    def test_source_scale(self):
        s11, s21 = sparam.s_parameters(np.array([2.0, 0.5j]), np.array([1.0, 0.25j]), np.array([0.5, 0.125j]))
        np.testing.assert_allclose(s11, [0, 0], atol=1e-12)
        np.testing.assert_allclose(s21, [0.5, 0.5], atol=1e-12)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            sparam.s_parameters(1.0, np.array([0.5, np.nan]))
        with self.assertRaises(ValueError):
            sparam.s_parameters(1.0, np.array([0.5, 0.5]), np.array([0.5]))
        with self.assertRaises(ValueError):
            sparam.s_parameters(1.0, np.ones((2, 2)))
        with self.assertRaises(ValueError):
            sparam.s_parameters(0.0, np.array([0.5]))


class RawTest(unittest.TestCase):
    def test_known_file(self):
        data = sparam.read_raw(os.path.join(CASES, "sparam_known_raw.txt"))
        frequency, s11, s21 = sparam.from_raw(data)
        np.testing.assert_allclose(frequency, [1e9, 2e9])
        np.testing.assert_allclose(s11, [-1 / 3, -1 / 3], atol=1e-12)
        np.testing.assert_allclose(s21, [-0.5j, -0.5j], atol=1e-12)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            sparam.read_raw(os.path.join(CASES, "no_such.raw"))

    def test_truncated_file(self):
        with self.assertRaises(ValueError):
            sparam.read_raw(os.path.join(CASES, "sparam_truncated_raw.txt"))

    def test_nan_in_file(self):
        with self.assertRaises(ValueError):
            sparam.read_raw(os.path.join(CASES, "sparam_nan_raw.txt"))

    def test_missing_vector(self):
        data = sparam.read_raw(os.path.join(CASES, "sparam_known_raw.txt"))
        del data["v(p2_n)"]
        with self.assertRaises(KeyError):
            sparam.from_raw(data)


class NetworkTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def one_port(self, device):
        return sparam.measure([], device, "lin 3 1G 10G", self.folder.name, two_port=False)[1]

    def two_port(self, device, sweep="lin 3 1G 10G"):
        return sparam.measure([], device, sweep, self.folder.name)

    def test_100_ohm_load(self):
        s11 = self.one_port("rload_a p1_p 0 50\nrload_b p1_n 0 50")
        self.assertLess(np.max(np.abs(s11)), 1e-9)

    def test_50_ohm_load(self):
        s11 = self.one_port("rload_a p1_p 0 25\nrload_b p1_n 0 25")
        np.testing.assert_allclose(sparam.db(s11), -9.542, atol=1e-3)
        np.testing.assert_allclose(s11, -1 / 3, atol=1e-9)

    def test_200_ohm_floating_load(self):
        s11 = self.one_port("rload p1_p p1_n 200")
        np.testing.assert_allclose(s11, 1 / 3, atol=1e-9)

    def test_series_resistor(self):
        _, s11, s21 = self.two_port("rseries_a p1_p p2_p 50\nrseries_b p1_n p2_n 50")
        np.testing.assert_allclose(s21, 2 / 3, atol=1e-9)
        np.testing.assert_allclose(sparam.db(s21), -3.522, atol=1e-3)
        np.testing.assert_allclose(s11, 1 / 3, atol=1e-9)

    def test_shunt_capacitor_phase(self):
        # 1 pF per leg is 0.5 pF across the pair, so the pole is at 1 / (2 pi 25 ps)
        corner = 1 / (2 * np.pi * 25e-12)
        frequency, s11, s21 = self.two_port(
            "rthrough_a p1_p p2_p 1m\nrthrough_b p1_n p2_n 1m\ncshunt_a p1_p 0 1p\ncshunt_b p1_n 0 1p",
            "lin 1 %.10g %.10g" % (corner, corner))
        self.assertAlmostEqual(frequency[0], corner, delta=1.0)
        self.assertAlmostEqual(sparam.db(s21[0]), -3.010, delta=0.01)
        self.assertAlmostEqual(np.degrees(np.angle(s21[0])), -45.0, delta=0.1)
        self.assertAlmostEqual(np.degrees(np.angle(s11[0])), -135.0, delta=0.1)

    def test_failed_run(self):
        with self.assertRaises(RuntimeError):
            self.two_port("rbad p1_p")
        with self.assertRaises(RuntimeError):
            sparam.run("no vector\nr1 a 0 1\n.control\nop\nwrite x.raw v(b)\n.endc\n.end\n", self.folder.name)


class PulseTest(unittest.TestCase):
    ui = transmitter.UNIT_INTERVAL
    edge = transmitter.EDGE

    def grid(self, top=200e9, spacing=0.1e9):
        return np.arange(int(round(top / spacing)) + 1) * spacing

    def test_flat_transfer_gives_the_pulse(self):
        frequency = self.grid()
        time, response = sparam.pulse_response(frequency, 2 * np.ones(frequency.size), self.ui, self.edge, 0.5e-12)
        self.assertAlmostEqual(np.sum(response) * (time[1] - time[0]), 2 * self.ui, delta=1e-3 * self.ui)
        self.assertAlmostEqual(float(np.interp(self.ui / 2, time, response)), 2.0, delta=0.02)
        self.assertAlmostEqual(float(np.interp(0.0, time, response)), 1.0, delta=0.02)
        self.assertAlmostEqual(float(np.interp(self.ui, time, response)), 1.0, delta=0.02)
        self.assertAlmostEqual(float(np.interp(self.ui + 30e-12, time, response)), 0.0, delta=0.02)

    def test_delay_moves_later(self):
        frequency = self.grid()
        delay = 200e-12
        time, response = sparam.pulse_response(
            frequency, np.exp(-2j * np.pi * frequency * delay), self.ui, self.edge, 0.5e-12)
        self.assertAlmostEqual(float(np.interp(delay + self.ui / 2, time, response)), 1.0, delta=0.02)
        self.assertAlmostEqual(float(np.interp(self.ui / 2, time, response)), 0.0, delta=0.02)

    def test_first_order_low_pass(self):
        # compared with a direct time-domain solution of dy/dt = (x - y) / tau
        tau = 20e-12
        frequency = self.grid()
        time, response = sparam.pulse_response(
            frequency, 1 / (1 + 2j * np.pi * frequency * tau), self.ui, self.edge, 0.1e-12)
        points = transmitter.waveform([1, 0], self.edge / 1.2)
        start = self.edge / 1.2
        fine = np.arange(0, 600e-12, 0.01e-12)
        drive = np.interp(fine, [t for t, _ in points], [v for _, v in points])
        direct = np.zeros_like(fine)
        decay = np.exp(-0.01e-12 / tau)
        for i in range(1, fine.size):
            direct[i] = direct[i - 1] * decay + (1 - decay) * 0.5 * (drive[i] + drive[i - 1])
        expected = np.interp(time[time < 500e-12], fine - start, direct)
        error = np.max(np.abs(response[time < 500e-12] - expected))
        self.assertLess(error, 0.01)
        self.assertGreater(np.max(response), 0.9)

    def test_bad_input(self):
        frequency = self.grid()
        flat = np.ones(frequency.size)
        with self.assertRaises(ValueError):
            sparam.pulse_response(frequency + 1e6, flat, self.ui, self.edge, 0.5e-12)
        with self.assertRaises(ValueError):
            uneven = frequency.copy()
            uneven[5] += 1e7
            sparam.pulse_response(uneven, flat, self.ui, self.edge, 0.5e-12)
        with self.assertRaises(ValueError):
            sparam.pulse_response(frequency, flat[:-1], self.ui, self.edge, 0.5e-12)
        with self.assertRaises(ValueError):
            bad = flat.copy()
            bad[3] = np.nan
            sparam.pulse_response(frequency, bad, self.ui, self.edge, 0.5e-12)
        with self.assertRaises(ValueError):
            sparam.pulse_response(frequency, flat, self.ui, self.edge, 5e-12)
        with self.assertRaises(ValueError):
            sparam.pulse_response(frequency[:100], flat[:100], self.ui, self.edge, 0.5e-12)


if __name__ == "__main__":
    unittest.main()
