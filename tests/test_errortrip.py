import os
import re
import tempfile
import unittest

import numpy as np

from tekpeak import errortrip, lane


def triangle(low, high, steps):
    up = np.linspace(low, high, steps + 1)
    return np.concatenate([up, up[-2::-1]])


def memory_decisions(levels, after_zero, after_one):
    """Decisions of a slicer that trips at after_zero after a 0 and at after_one after a 1; with
    after_one above after_zero it turns back and forth between the two."""
    decisions, last = [], 0
    for level in levels:
        last = int(level > (after_zero if last == 0 else after_one))
        decisions.append(last)
    return np.array(decisions)


class RampTrip(unittest.TestCase):
    def test_known_trip_and_hysteresis(self):
        levels = triangle(-0.004, 0.004, 80)
        result = errortrip.ramp_trip(levels, memory_decisions(levels, 0.0011, 0.0003))
        self.assertAlmostEqual(result["trip"], 0.0007, delta=0.06e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.0004, delta=0.06e-3)
        self.assertAlmostEqual(result["resolution"], 0.05e-3, places=9)
        self.assertGreater(result["rise"], result["fall"])

    def test_negative_trip_keeps_its_sign(self):
        levels = triangle(-0.004, 0.004, 80)
        result = errortrip.ramp_trip(levels, memory_decisions(levels, -0.0012, -0.0016))
        self.assertAlmostEqual(result["trip"], -0.0014, delta=0.06e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.0002, delta=0.06e-3)

    def test_unequal_flips_in_both_orders(self):
        levels = triangle(-0.004, 0.004, 80)
        wide = errortrip.ramp_trip(levels, memory_decisions(levels, 0.002, -0.001))
        narrow = errortrip.ramp_trip(levels, memory_decisions(levels, 0.001, -0.002))
        self.assertAlmostEqual(wide["trip"], 0.0005, delta=0.06e-3)
        self.assertAlmostEqual(narrow["trip"], -0.0005, delta=0.06e-3)
        self.assertAlmostEqual(wide["hysteresis"], narrow["hysteresis"], delta=0.01e-3)

    def test_inverted_decisions_are_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, 1 - memory_decisions(levels, 0.0005, 0.0005))

    def test_a_ramp_that_misses_the_trip_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        for rise in (0.005, -0.005):
            with self.subTest(rise=rise), self.assertRaises(ValueError):
                errortrip.ramp_trip(levels, memory_decisions(levels, rise, rise))

    def test_chatter_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = memory_decisions(levels, 0.0005, 0.0005)
        first = int(np.nonzero(decisions)[0][0])
        decisions[first + 2] = 0
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, decisions)

    def test_a_flip_that_turns_back_within_three_steps(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = memory_decisions(levels, 0.0005, 0.0005)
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
        decisions = memory_decisions(levels, 0.0005, 0.0005)
        last = int(np.nonzero(decisions)[0][-1])
        decisions[last - 1] = 0
        back = errortrip.ramp_trip(levels, decisions)
        self.assertAlmostEqual(back["fall"], (levels[last - 2] + levels[last + 1]) / 2, places=12)
        self.assertAlmostEqual(back["trip"], plain["trip"] + 0.05e-3, places=9)
        self.assertAlmostEqual(back["rise"], plain["rise"], places=12)

    def test_levels_that_do_not_turn_once_are_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = memory_decisions(levels, 0.0005, 0.0005)
        levels[5] = levels[3]
        with self.assertRaises(ValueError):
            errortrip.ramp_trip(levels, decisions)

    def test_garbled_input_is_refused(self):
        levels = triangle(-0.004, 0.004, 80)
        decisions = memory_decisions(levels, 0.0, 0.0)
        broken = levels.copy()
        broken[10] = np.nan
        for args in ((broken, decisions), (levels, decisions[:-1]), (levels, decisions * 2), ([], [])):
            with self.subTest(args=len(args[0])), self.assertRaises(ValueError):
                errortrip.ramp_trip(*args)


class DoubledLoadPattern(unittest.TestCase):
    # the first ramp: 2.5 mV either side of zero at the pins in 26 steps each way, 0.192 mV apart
    levels = triangle(-0.0025, 0.0025, 26)
    step = 0.005 / 26

    def test_clean_flip_is_half_a_step(self):
        result = errortrip.ramp_trip(self.levels, memory_decisions(self.levels, 0.0005, 0.0005))
        self.assertEqual(result["turns"], 1)
        self.assertAlmostEqual(result["resolution"], self.step / 2, places=12)
        self.assertAlmostEqual(result["span"], self.step, places=12)
        self.assertAlmostEqual(result["step"], self.step, places=12)
        self.assertAlmostEqual(result["trip"], 0.0005, delta=self.step / 2)
        self.assertEqual(result["spans"]["rise"], (self.levels[15], self.levels[16]))
        lane.trip_resolved(result["resolution"], 1.16e-3)

    def test_zero_one_zero_one_about_the_flip(self):
        decisions = memory_decisions(self.levels, 0.0005, 0.0005)
        # 0 at 0.385 mV, 1 at 0.577, 0 at 0.769 and 1 at 0.962 on the rising side
        decisions[17] = 0
        self.assertEqual(list(decisions[15:19]), [0, 1, 0, 1])
        result = errortrip.ramp_trip(self.levels, decisions)
        self.assertEqual(result["turns"], 3)
        self.assertAlmostEqual(result["rise"], (self.levels[15] + self.levels[18]) / 2, places=12)
        self.assertAlmostEqual(result["resolution"], 1.5 * self.step, places=12)
        self.assertAlmostEqual(result["resolution"], 0.288e-3, delta=0.001e-3)
        self.assertEqual(result["spans"]["rise"], (self.levels[15], self.levels[18]))
        self.assertEqual(result["spans"]["fall"], (self.levels[37], self.levels[36]))
        for band in (1.16e-3, 1.52e-3):
            with self.subTest(band=band), self.assertRaises(ValueError):
                lane.trip_resolved(result["resolution"], band)

    def test_window_of_the_second_ramp(self):
        decisions = memory_decisions(self.levels, 0.0005, 0.0005)
        decisions[17] = 0
        result = errortrip.ramp_trip(self.levels, decisions)
        low, high = errortrip.refine_window(result)
        self.assertAlmostEqual(low, self.levels[15] - self.step, places=12)
        self.assertAlmostEqual(high, self.levels[18] + self.step, places=12)

    def test_window_spans_both_flips_in_either_order(self):
        # a fall flip 1 mV under the rise flip widens the window downwards, and the other way round
        for after_zero, after_one in ((0.0010, 0.0000), (0.0000, 0.0010)):
            with self.subTest(after_zero=after_zero):
                levels = triangle(-0.0025, 0.0025, 26)
                decisions = memory_decisions(levels, after_zero, after_one)
                if after_one > after_zero:
                    # a steady turn-back is refused on the first ramp, so plant the two flips by hand
                    decisions = (levels > 0.0).astype(int)
                    decisions[27:] = (levels[27:] > 0.001).astype(int)
                result = errortrip.ramp_trip(levels, decisions)
                low, high = errortrip.refine_window(result)
                flips = sorted((result["rise"], result["fall"]))
                self.assertLess(low, flips[0] - self.step)
                self.assertGreater(high, flips[1] + self.step)
                self.assertLess(high - low, abs(after_zero - after_one) + 4 * self.step)


class SecondRamp(unittest.TestCase):
    levels = triangle(-0.0025, 0.0025, 26)
    step = 0.005 / 26

    def first(self, after_zero=None, after_one=None):
        if after_zero is None:
            decisions = memory_decisions(self.levels, 0.0005, 0.0005)
            decisions[17] = 0
        else:
            decisions = memory_decisions(self.levels, after_zero, after_one)
        return errortrip.ramp_trip(self.levels, decisions)

    def second(self, after_zero, after_one, window=None, first=None):
        low, high = window or errortrip.refine_window(first or self.first())
        levels = triangle(low, high, 26)
        return errortrip.ramp_trip(levels, memory_decisions(levels, after_zero, after_one), turn_steps=None), levels

    def test_refinement_joins_both_ramps(self):
        second, levels = self.second(0.0006, 0.0007)
        fine = levels[1] - levels[0]
        self.assertLess(fine, self.step / 4)
        result = errortrip.joined(self.first(), second)
        self.assertEqual(result["ramps"], 2)
        self.assertAlmostEqual(result["first_resolution"], 1.5 * self.step, places=12)
        # alternation between 0.6 and 0.7 mV on both sides, so the flips sit in its middle
        self.assertAlmostEqual(result["rise"], 0.00065, delta=fine)
        self.assertAlmostEqual(result["fall"], 0.00065, delta=fine)
        self.assertAlmostEqual(result["hysteresis"], 0.0, delta=fine)
        self.assertGreaterEqual(result["turns"], 3)
        self.assertGreater(result["resolution"], 0.05e-3)
        self.assertLess(result["resolution"], 0.05e-3 + fine)
        lane.trip_resolved(result["resolution"], 1.16e-3)

    def test_clean_second_ramp_keeps_its_hysteresis_sign(self):
        second, levels = self.second(0.0007, 0.0006)
        fine = levels[1] - levels[0]
        result = errortrip.joined(self.first(), second)
        self.assertEqual(result["turns"], 1)
        self.assertAlmostEqual(result["trip"], 0.00065, delta=fine)
        self.assertAlmostEqual(result["hysteresis"], 0.00005, delta=fine)
        self.assertAlmostEqual(result["resolution"], fine / 2, delta=1e-9)

    def test_second_flip_off_the_first_ramp_is_refused(self):
        # the second ramp finds its flips 1 mV under the first one's span
        second, _ = self.second(-0.0005, -0.0005, window=(-0.0015, 0.0015))
        with self.assertRaises(ValueError):
            errortrip.joined(self.first(), second)
        second, _ = self.second(0.0015, 0.0015, window=(0.0, 0.003))
        with self.assertRaises(ValueError):
            errortrip.joined(self.first(), second)

    def test_wide_turn_back_at_the_finest_step_is_refused_with_its_span(self):
        # a slicer that turns back between 0.45 and 0.85 mV on both ramps
        first = self.first(0.00045, 0.00085)
        self.assertGreaterEqual(first["turns"], 3)
        second, levels = self.second(0.00045, 0.00085, first=first)
        result = errortrip.joined(first, second)
        self.assertAlmostEqual(result["span"], 0.0004, delta=levels[1] - levels[0])
        self.assertAlmostEqual(result["trip"], 0.00065, delta=levels[1] - levels[0])
        figures, reason = lane.trip_check(result, 1.52e-3)
        self.assertEqual(figures, {})
        self.assertIn("spanning %.3f mV" % (result["span"] * 1e3), reason)
        self.assertIn("second ramp", reason)
        self.assertIn("not under 0.1 of the band, 1.520 mV", reason)


class SlicerSetup:
    """Runs of error_trip.sp on a lane that puts gain times the pad source level at the error slicer
    pins, bent by curve times its square, plus slope times the injection less its clocked zero, and
    an error slicer that trips at after_zero after a 0 and at after_one after a 1 on the level at its
    clock pin edge plus the aperture. Its dc sweep puts the zero at dc_zero. The bend leaves a line
    through the wide ramp about 0.3 mV off at pad level 0, as in the lane."""
    vdd = 0.7
    common = 0.45
    clock_lag = 20e-12
    edge = 10e-12

    def __init__(self, folder, after_zero, after_one, aperture, gain=0.4, curve=0.0625, slope=3e4,
                 dc_zero=0.5e-6, clocked_zero=0.8e-6):
        self.folder, self.after_zero, self.after_one, self.aperture = folder, after_zero, after_one, aperture
        self.gain, self.curve, self.slope = gain, curve, slope
        self.dc_zero, self.clocked_zero = dc_zero, clocked_zero
        self.runs = []

    def run(self, name, deck, includes):
        self.runs.append(name)
        path = os.path.join(self.folder, name + ".txt")
        sweep = re.search(r"dc iinject (\S+) (\S+) (\S+)", includes["trip_run.spice"])
        if sweep:
            current = np.arange(float(sweep.group(1)), float(sweep.group(2)) + 1e-12, float(sweep.group(3)))
            np.savetxt(path, np.column_stack([current, self.slope * (current - self.dc_zero)]),
                       header="i-sweep x", comments="")
            return "log", 1.0
        stop = float(re.search(r"tran 2p (\S+)p", includes["trip_run.spice"]).group(1)) * 1e-12
        current = float(re.search(r"iinject \S+ \S+ dc (\S+)", includes["trip_codes.spice"]).group(1))
        pairs = re.findall(r"(\S+)p (\S+)", re.search(r"pwl\((.*)\)", includes["trip_pads.spice"]).group(1))
        points = [(float(time) * 1e-12, float(level)) for time, level in pairs]
        time = np.arange(0.0, stop, 2e-12)
        pads = errortrip.pad_at(points, time)
        level = self.gain * pads + self.curve * pads ** 2 + self.slope * (current - self.clocked_zero)
        phase = (time - errortrip.CLOCK_PHASE - self.clock_lag) % errortrip.PERIOD
        clock = self.vdd * np.where(phase < errortrip.PERIOD / 2, np.clip(phase / self.edge, 0, 1),
                                    np.clip(1 - (phase - errortrip.PERIOD / 2) / self.edge, 0, 1))
        decided = np.zeros_like(time)
        if "lane_static" in includes["trip_lane.spice"]:
            last = 0
            edges = errortrip.CLOCK_PHASE + self.clock_lag + self.edge / 2 + errortrip.PERIOD * np.arange(
                int(stop / errortrip.PERIOD) + 1)
            for edge in edges:
                at = np.interp(edge + self.aperture, time, level)
                last = int(at > (self.after_zero if last == 0 else self.after_one))
                decided[time >= edge + 20e-12] = last * self.vdd
        columns = [time, clock, self.common + level / 2, self.common - level / 2, decided,
                   np.full_like(time, self.vdd), np.full_like(time, self.vdd)]
        np.savetxt(path, np.column_stack(columns), header="time " + " ".join(errortrip.NODES), comments="")
        return "log", 2.0


class MeasureTrip(unittest.TestCase):
    aperture = 13e-12

    def measure(self, after_zero, after_one, limit):
        with tempfile.TemporaryDirectory() as folder:
            setup = SlicerSetup(folder, after_zero, after_one, self.aperture)
            result = errortrip.measure_trip(setup, (1, 32, 2), self.aperture, setup.common, limit)
        return result, setup

    def test_first_ramp_alone_where_it_resolves(self):
        result, setup = self.measure(0.00055, 0.00045, 0.116e-3)
        self.assertEqual(result["ramps"], 1)
        self.assertNotIn("trip_second_live", setup.runs)
        # the wide ramp's line takes the bend's mean over +-120 mV, 0.0625 * 0.0048 V
        self.assertAlmostEqual(result["current"], setup.clocked_zero - 0.3e-3 / setup.slope, delta=0.2e-9)
        self.assertAlmostEqual(result["gain"], setup.gain, delta=0.002)
        self.assertAlmostEqual(result["trip"], 0.0005, delta=0.1e-3)
        self.assertAlmostEqual(result["resolution"], 0.0025 / 26, delta=0.002e-3)
        self.assertEqual(result["cpu"], 1.0 + 4 * 2.0)

    def test_second_ramp_where_the_first_does_not_resolve(self):
        result, setup = self.measure(0.00055, 0.00045, 0.05e-3)
        self.assertEqual(result["ramps"], 2)
        self.assertEqual(setup.runs[-2:], ["trip_second_live", "trip_second_held"])
        self.assertAlmostEqual(result["trip"], 0.0005, delta=0.02e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.00005, delta=0.02e-3)
        self.assertLess(result["resolution"], 0.02e-3)
        self.assertEqual(result["cpu"], 1.0 + 6 * 2.0)

    def test_turn_back_resolved_on_the_second_ramp(self):
        # alternation between 0.56 and 0.78 mV: 0, 1, 0, 1 on the first ramp's levels of 0.38, 0.57, 0.76
        # and 0.96 mV
        result, _ = self.measure(0.00056, 0.00078, 0.116e-3)
        self.assertEqual(result["ramps"], 2)
        self.assertAlmostEqual(result["first_resolution"], 1.5 * 0.005 / 26, delta=0.002e-3)
        self.assertGreaterEqual(result["turns"], 3)
        self.assertAlmostEqual(result["trip"], 0.00067, delta=0.02e-3)
        self.assertAlmostEqual(result["hysteresis"], 0.0, delta=0.02e-3)
        self.assertGreater(result["resolution"], 0.11e-3)
        self.assertLess(result["resolution"], 0.11e-3 + result["step"])
        self.assertLess(result["step"], 0.005 / 26 / 4)
        figures, reason = lane.trip_check(result, 1.52e-3)
        self.assertIsNone(reason)
        self.assertAlmostEqual(figures["error_trip_mv"], 0.67, delta=0.02)
        self.assertEqual(figures["error_trip_ramps"], 2)
        self.assertIsNotNone(lane.trip_check(result, 1.16e-3)[1])

    def test_wide_turn_back_stays_wide(self):
        result, _ = self.measure(0.00045, 0.00085, 0.116e-3)
        self.assertEqual(result["ramps"], 2)
        self.assertAlmostEqual(result["span"], 0.4e-3, delta=0.05e-3)
        self.assertIsNotNone(lane.trip_check(result, 1.16e-3)[1])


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
