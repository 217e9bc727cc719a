import math
import os
import tempfile
import unittest

import numpy as np

from tekpeak import characterise, model

DT = characterise.DT
LOG_SWEEP = np.logspace(7, 11, 81)


def one_pole(frequency, gain, pole, delay=0.0):
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def response(taps, frequency):
    """Frequency response of a FIR at sample spacing DT."""
    return np.exp(-2j * np.pi * np.outer(frequency, np.arange(len(taps))) * DT) @ taps


BAND = np.linspace(0.1e9, 40e9, 100)


def parameters():
    """A complete parameter set with distinct, simple values."""
    grid = np.linspace(-0.3, 0.3, 61)
    return {
        "corner": "tt", "samples_per_ui": 16, "channel_pulse": np.linspace(0, 0.1, 800),
        "term": [0.99, 1.0e6], "ctle_fir": [np.full(96, 0.01 * (code + 1)) for code in range(16)],
        "ctle_comp": [np.column_stack([grid, 0.8 * np.tanh(grid)]).reshape(-1) for code in range(16)],
        "summer": [1.5, 7e10, 1e-5], "tap_v": np.arange(64) * 1.5e-3, "tap_timing": [65e-12, 2e-12],
        "clock": [31e-12, 11e-12], "slicer": 0.0, "err_threshold": np.arange(64) * 3e-3, "bias": 4.3e-9,
        "noise": 1.8e-3, "jitter": 0.5e-12, "seed": 1,
    }


class ImpulseResponse(unittest.TestCase):
    def test_one_pole(self):
        gain, pole = 1.6, 8e9
        taps = characterise.impulse_response(LOG_SWEEP, one_pole(LOG_SWEEP, gain, pole))
        error = np.abs(response(taps, BAND) - one_pole(BAND, gain, pole)) / np.abs(one_pole(BAND, gain, pole))
        self.assertLess(np.max(error), 0.02)
        # the step settles as the pole's; near time 0 the fit's 40 GHz band smooths the corner
        tau = 1 / (2 * math.pi * pole)
        time = np.arange(len(taps)) * DT
        later = time > 8 * DT
        self.assertLess(np.max(np.abs(np.cumsum(taps)[later] - gain * (1 - np.exp(-time[later] / tau)))), 0.02 * gain)

    def test_delay_moves_the_response(self):
        taps = characterise.impulse_response(LOG_SWEEP, one_pole(LOG_SWEEP, 1.0, 20e9, delay=8 * DT))
        expected = one_pole(BAND, 1.0, 20e9, delay=8 * DT)
        self.assertLess(np.max(np.abs(response(taps, BAND) - expected)), 0.02)
        self.assertGreater(np.max(np.abs(response(taps, BAND) - one_pole(BAND, 1.0, 20e9, delay=4 * DT))), 0.2)

    def test_gain_scales(self):
        single = characterise.impulse_response(LOG_SWEEP, one_pole(LOG_SWEEP, 1.0, 8e9))
        double = characterise.impulse_response(LOG_SWEEP, one_pole(LOG_SWEEP, 2.0, 8e9))
        self.assertTrue(np.allclose(double, 2 * single, atol=1e-6))

    def test_short_sweep_fails(self):
        frequency = np.logspace(7, 10.5, 60)
        with self.assertRaises(ValueError):
            characterise.impulse_response(frequency, one_pole(frequency, 1.0, 8e9))

    def test_long_tail_fails(self):
        # a 100 MHz pole outlasts 96 taps
        with self.assertRaises(ValueError):
            characterise.impulse_response(LOG_SWEEP, one_pole(LOG_SWEEP, 1.0, 1e8))

    def test_garbled(self):
        transfer = one_pole(LOG_SWEEP, 1.0, 8e9)
        transfer[10] = np.nan
        with self.assertRaises(ValueError):
            characterise.impulse_response(LOG_SWEEP, transfer)
        with self.assertRaises(ValueError):
            characterise.impulse_response(LOG_SWEEP[::-1], one_pole(LOG_SWEEP[::-1], 1.0, 8e9))


class Poles(unittest.TestCase):
    def test_one_pole(self):
        gain, corner = characterise.one_pole(LOG_SWEEP, one_pole(LOG_SWEEP, 1.5, 30e9))
        self.assertAlmostEqual(gain, 1.5, delta=0.001)
        self.assertAlmostEqual(corner / 30e9, 1.0, delta=0.01)

    def test_one_pole_needs_its_corner(self):
        with self.assertRaises(ValueError):
            characterise.one_pole(LOG_SWEEP, one_pole(LOG_SWEEP, 1.5, 300e9))

    def test_high_pass(self):
        frequency = np.logspace(4, 9, 201)
        corner = 1.2e6
        transfer = 0.98 * (1j * frequency / corner) / (1 + 1j * frequency / corner)
        gain, found = characterise.high_pass(frequency, transfer)
        self.assertAlmostEqual(gain, 0.98, delta=0.001)
        self.assertAlmostEqual(found / corner, 1.0, delta=0.01)

    def test_high_pass_without_corner_fails(self):
        frequency = np.logspace(7, 9, 81)
        with self.assertRaises(ValueError):
            characterise.high_pass(frequency, 0.98 * np.ones(81, dtype=complex))


class Compression(unittest.TestCase):
    grid = np.linspace(-0.3, 0.3, 61)

    def test_known_curve(self):
        # y = 0.2 tanh(5 x) has a slope of 1 at 0, and three times the curve three times the slope
        y = 0.2 * np.tanh(5 * self.grid)
        _, _, slope = characterise.compression_curve(self.grid, y)
        self.assertAlmostEqual(slope, 1.0, delta=0.01)
        self.assertAlmostEqual(characterise.compression_curve(self.grid, 3 * y)[2], 3.0, delta=0.03)

    def test_resample_known_curve(self):
        measured = np.linspace(-0.31, 0.31, 32)
        x, y = characterise.resample_curve(measured, 0.2 * np.tanh(5 * measured), self.grid)
        self.assertLess(np.max(np.abs(y - 0.2 * np.tanh(5 * self.grid))), 1e-3)

    def test_resample(self):
        measured = np.linspace(-0.31, 0.31, 63)
        x, y = characterise.resample_curve(measured, 2 * measured, self.grid)
        self.assertTrue(np.allclose(x, self.grid))
        self.assertTrue(np.allclose(y, 2 * self.grid))

    def test_short_measurement_fails(self):
        measured = np.linspace(-0.29995, 0.29995, 61)
        with self.assertRaises(ValueError):
            characterise.resample_curve(measured, measured, self.grid)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            characterise.compression_curve(self.grid[::-1], self.grid)
        with self.assertRaises(ValueError):
            characterise.compression_curve(self.grid, -self.grid)
        with self.assertRaises(ValueError):
            characterise.compression_curve(np.linspace(-0.2, 0.2, 41), np.linspace(-0.2, 0.2, 41))
        y = self.grid.copy()
        y[5] = np.nan
        with self.assertRaises(ValueError):
            characterise.compression_curve(self.grid, y)


class Aperture(unittest.TestCase):
    offsets = np.arange(-6e-12, 26e-12, 1e-12)

    def decisions(self, instant):
        return self.offsets < instant

    def test_flip(self):
        middle, gap = characterise.flip_instant(self.offsets, self.decisions(10.3e-12))
        self.assertAlmostEqual(middle, 10.5e-12, delta=1e-15)
        self.assertAlmostEqual(gap, 1e-12, delta=1e-15)

    def test_aperture_and_offset_either_sign(self):
        slope = 4.8e-3 / 1e-12
        for offset in (2.4e-3, -2.4e-3):
            shift = offset / slope
            instant, found, _ = characterise.aperture(self.offsets, self.decisions(11e-12 - shift),
                                                      self.offsets, self.decisions(11e-12 + shift), slope)
            self.assertAlmostEqual(instant, 11e-12, delta=0.01e-12)
            self.assertAlmostEqual(found, offset, delta=0.1e-3)

    def test_no_flip_fails(self):
        with self.assertRaises(ValueError):
            characterise.flip_instant(self.offsets, np.ones(len(self.offsets), bool))

    def test_interleaved_near_the_flip(self):
        fine = np.arange(8e-12, 12e-12, 0.25e-12)
        early = fine < 10.1e-12
        early[8], early[9] = False, True
        middle, gap = characterise.flip_instant(fine, early)
        self.assertAlmostEqual(middle, 10.125e-12, delta=1e-15)
        self.assertAlmostEqual(gap, 0.75e-12, delta=1e-15)

    def test_interleaved_far_from_the_flip_fails(self):
        early = self.decisions(10e-12)
        early[3] = False
        with self.assertRaises(ValueError):
            characterise.flip_instant(self.offsets, early)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            characterise.flip_instant(self.offsets, self.decisions(10e-12)[:-1])
        with self.assertRaises(ValueError):
            characterise.flip_instant(self.offsets, self.decisions(10e-12).astype(int))


class Wake(unittest.TestCase):
    def test_one_pole_wake(self):
        time = np.arange(0, 30e-9, 20e-12)
        release, tau = 6e-9, 2e-9
        drawn = np.where(time < release, 70e-6, 70e-6 + 3.8e-3 * (1 - np.exp(-(time - release) / tau)))
        self.assertAlmostEqual(characterise.wake_time(time, drawn, release), tau * math.log(10), delta=0.05e-9)

    def test_still_moving_fails(self):
        time = np.arange(0, 30e-9, 20e-12)
        drawn = np.where(time < 6e-9, 70e-6, 70e-6 + 3.8e-3 * (1 - np.exp(-(time - 6e-9) / 10e-9)))
        with self.assertRaises(characterise.Unsettled):
            characterise.wake_time(time, drawn, 6e-9)

    def test_no_rise_fails(self):
        time = np.arange(0, 30e-9, 20e-12)
        with self.assertRaises(ValueError):
            characterise.wake_time(time, np.full(len(time), 1e-3), 6e-9)

    def test_idle_still_falling_fails(self):
        time = np.arange(0, 30e-9, 20e-12)
        falling = 70e-6 + 3e-3 * np.exp(-time / 3e-9)
        drawn = np.where(time < 6e-9, falling, 70e-6 + 3.8e-3 * (1 - np.exp(-(time - 6e-9) / 1e-9)))
        with self.assertRaises(characterise.Unsettled):
            characterise.wake_time(time, drawn, 6e-9)

    def test_stretched_span(self):
        release, stop = characterise.wake_span(5)
        self.assertAlmostEqual(release, characterise.WAKE_IDLE + 5 * (characterise.WAKE_RELEASE - characterise.WAKE_IDLE))
        self.assertAlmostEqual(stop - release, 5 * (characterise.WAKE_STOP - characterise.WAKE_RELEASE))
        self.assertIn(".tran 10p %gp 0 20p" % (stop * 1e12), characterise.wake_run(5))


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "params.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def read(self):
        with open(self.path) as handle:
            return handle.read()

    def test_format_and_round_trip(self):
        characterise.write_parameters(self.path, parameters())
        lines = [line for line in self.read().splitlines() if not line.startswith("#")]
        self.assertEqual([line.split()[0] for line in lines][:4], ["corner", "samples_per_ui", "channel_pulse", "term"])
        self.assertEqual(sum(line.startswith("ctle_fir ") for line in lines), 16)
        self.assertEqual(lines[4].split()[:3], ["ctle_fir", "0", "96"])
        back = characterise.read_parameters(self.path)
        self.assertAlmostEqual(back["clock"][1], 11e-12)
        self.assertEqual(len(back["ctle_comp"][15]), 122)

    def test_model_reads_the_file(self):
        characterise.write_parameters(self.path, parameters())
        read = model.read_params(self.path)
        self.assertEqual(read["corner"], "tt")
        self.assertAlmostEqual(read["tap_v"][63], 63 * 1.5e-3)
        self.assertAlmostEqual(read["ctle_comp"][0][0][0], -0.3)

    def test_missing_item_fails(self):
        for item in ("jitter", "ctle_fir", "err_threshold"):
            values = parameters()
            del values[item]
            with self.assertRaises(ValueError):
                characterise.write_parameters(self.path, values)

    def test_missing_line_fails_on_read(self):
        characterise.write_parameters(self.path, parameters())
        lines = self.read().splitlines()
        self.write("\n".join(line for line in lines if not line.startswith("ctle_comp 7 ")) + "\n")
        with self.assertRaises(ValueError):
            characterise.read_parameters(self.path)

    def test_repeated_unknown_and_garbled_fail_on_read(self):
        characterise.write_parameters(self.path, parameters())
        text = self.read()
        for extra in ("noise 0.002\n", "gain 2\n", "ctle_fir 3 96 " + "0.1 " * 96 + "\n"):
            self.write(text + extra)
            with self.assertRaises(ValueError):
                characterise.read_parameters(self.path)
        self.write(text.replace("bias 4.3e-09", "bias 4.3e-O9"))
        with self.assertRaises(ValueError):
            characterise.read_parameters(self.path)
        self.write(text.replace("tap_timing 6.5e-11 2e-12", "tap_timing 6.5e-11"))
        with self.assertRaises(ValueError):
            characterise.read_parameters(self.path)

    def test_garbled_values_fail_on_write(self):
        values = parameters()
        values["tap_v"] = values["tap_v"][:63]
        with self.assertRaises(ValueError):
            characterise.write_parameters(self.path, values)
        values = parameters()
        values["noise"] = float("nan")
        with self.assertRaises(ValueError):
            characterise.write_parameters(self.path, values)
        values = parameters()
        values["extra"] = 1
        with self.assertRaises(ValueError):
            characterise.write_parameters(self.path, values)


class RunCpu(unittest.TestCase):
    def test_known_ledger(self):
        found = characterise.run_cpu({"char_ac": 12.5, "threshold_dc": 3.0, "stair_16": 40.0})
        self.assertEqual(found, {"cpu_char_ac_s": 12.5, "cpu_char_threshold_dc_s": 3.0, "cpu_char_stair_16_s": 40.0})

    def test_summary_lists_every_run(self):
        figures = {"tap_loop_s": 42e-12, "threshold_offset_v": 1.7e-3, "threshold_hysteresis_v": 0.2e-3,
                   "threshold_prior_v": 0.1, "cpu_s": 15.5, "run_cpu_s": {"char_ac": 12.5, "stair_16": 3.0}}
        found = characterise.summary(parameters(), figures)
        self.assertEqual(found["cpu_char_ac_s"], 12.5)
        self.assertEqual(found["cpu_char_stair_16_s"], 3.0)
        self.assertEqual(found["char_cpu_s"], 15.5)

    def test_garbled_ledger_fails(self):
        for runs in ({"char_ac": float("nan")}, {"char_ac": -1.0}, {"char ac": 1.0}, {"char_ac": "fast"}):
            with self.subTest(runs=runs), self.assertRaises(ValueError):
                characterise.run_cpu(runs)



if __name__ == "__main__":
    unittest.main()
