import unittest

import numpy as np

from tekpeak import clocking

VDD = 0.7
PERIOD = 1 / 6e9
EDGE = 15e-12
STEP = 0.25e-12
STOP = 2.2e-9
PS = 1e-12


def clock(time, rises, falls):
    """Trapezoid clock whose vdd/2 crossings are exactly at rises and falls."""
    points = [(0.0, 0.0 if rises[0] < falls[0] else VDD)]
    for when, low, high in sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls]):
        points += [(when - EDGE / 2, low), (when + EDGE / 2, high)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def pins(count, first=0.1e-9):
    rises = first + PERIOD * np.arange(count)
    return rises, rises + PERIOD / 2


class KnownClocks(unittest.TestCase):
    """ckp 30 ps behind ck6_p at 48 % duty, ckn 33 ps behind ck6_n at 51 %."""

    def setUp(self):
        self.time = np.arange(0, STOP, STEP)
        count = 12
        p_rise, p_fall = pins(count)
        self.ck6_p = clock(self.time, p_rise, p_fall)
        self.ck6_n = clock(self.time, p_fall, p_rise + PERIOD)
        out_p = p_rise + 30 * PS
        self.ckp = clock(self.time, out_p, out_p + 0.48 * PERIOD)
        out_n = p_fall + 33 * PS
        self.ckn = clock(self.time, out_n, out_n + 0.51 * PERIOD)

    def path(self, **change):
        traces = dict(ck6_p=self.ck6_p, ck6_n=self.ck6_n, ckp=self.ckp, ckn=self.ckn)
        traces.update(change)
        return clocking.clock_path(self.time, vdd=VDD, start=0.3e-9, **traces)

    def test_delays(self):
        path = self.path()
        self.assertAlmostEqual(path.delay_p_s / PS, 30.0, delta=0.05)
        self.assertAlmostEqual(path.delay_n_s / PS, 33.0, delta=0.05)

    def test_skew_sign(self):
        self.assertAlmostEqual(self.path().skew_s / PS, 3.0, delta=0.05)
        swapped = self.path(ckp=self.ckn, ckn=self.ckp, ck6_p=self.ck6_n, ck6_n=self.ck6_p)
        self.assertAlmostEqual(swapped.skew_s / PS, -3.0, delta=0.05)

    def test_duty(self):
        path = self.path()
        self.assertAlmostEqual(path.duty_p_pct, 48.0, delta=0.02)
        self.assertAlmostEqual(path.duty_n_pct, 51.0, delta=0.02)

    def test_inverted_output_reads_the_other_half(self):
        inverted = self.path(ckp=VDD - self.ckp)
        self.assertAlmostEqual(inverted.duty_p_pct, 52.0, delta=0.02)

    def test_cycles_after_start(self):
        self.assertGreaterEqual(self.path().cycles, 8)

    def test_missing_trace(self):
        with self.assertRaises(ValueError):
            self.path(ckn=None)
        with self.assertRaises(ValueError):
            clocking.clock_path(None, self.ck6_p, self.ck6_n, self.ckp, self.ckn, VDD, 0.3e-9)

    def test_short_trace(self):
        with self.assertRaises(ValueError):
            self.path(ckp=self.ckp[:-10])

    def test_not_finite(self):
        broken = self.ckn.copy()
        broken[3000] = np.nan
        with self.assertRaises(ValueError):
            self.path(ckn=broken)

    def test_stuck_clock(self):
        with self.assertRaises(ValueError):
            self.path(ckp=np.zeros_like(self.ckp))

    def test_glitch(self):
        broken = self.ckp.copy()
        low = pins(12)[0][6] + 30 * PS + 0.75 * PERIOD
        index = np.searchsorted(self.time, low)
        self.assertLess(self.ckp[index], VDD / 2)
        broken[index:index + 8] = VDD
        with self.assertRaises(ValueError):
            self.path(ckp=broken)

    def test_bad_arguments(self):
        with self.assertRaises(ValueError):
            clocking.clock_path(self.time, self.ck6_p, self.ck6_n, self.ckp, self.ckn, 0.0, 0.3e-9)
        with self.assertRaises(ValueError):
            clocking.clock_path(self.time, self.ck6_p, self.ck6_n, self.ckp, self.ckn, VDD, 3e-9)
        with self.assertRaises(ValueError):
            clocking.clock_path(self.time[::-1], self.ck6_p, self.ck6_n, self.ckp, self.ckn, VDD, 0.3e-9)

    def test_start_leaves_too_few_edges(self):
        with self.assertRaises(ValueError):
            clocking.clock_path(self.time, self.ck6_p, self.ck6_n, self.ckp, self.ckn, VDD, 1.9e-9)


class WorstCycle(unittest.TestCase):
    """One cycle differs from the rest; the figure is that cycle's, wherever it sits."""

    def setUp(self):
        self.time = np.arange(0, STOP, STEP)
        self.count = 12
        self.p_rise, self.p_fall = pins(self.count)
        self.ck6_p = clock(self.time, self.p_rise, self.p_fall)
        self.ck6_n = clock(self.time, self.p_fall, self.p_rise + PERIOD)

    def run_clocks(self, delay_p, delay_n, duty_p, duty_n):
        out_p = self.p_rise + np.asarray(delay_p)
        out_n = self.p_fall + np.asarray(delay_n)
        ckp = clock(self.time, out_p, out_p + np.asarray(duty_p) * PERIOD)
        ckn = clock(self.time, out_n, out_n + np.asarray(duty_n) * PERIOD)
        return clocking.clock_path(self.time, self.ck6_p, self.ck6_n, ckp, ckn, VDD, 0.3e-9)

    def odd_one(self, normal, odd, where):
        values = np.full(self.count, normal)
        values[where] = odd
        return values

    def test_skew_both_orders(self):
        for odd_skew, normal_skew in ((-2.5, 1.0), (2.5, -1.0)):
            for where in (3, 8):
                delay_n = self.odd_one(30 + normal_skew, 30 + odd_skew, where) * PS
                path = self.run_clocks(np.full(self.count, 30 * PS), delay_n, 0.5, 0.5)
                self.assertAlmostEqual(path.skew_s / PS, odd_skew, delta=0.05, msg="cycle %d" % where)

    def test_duty_both_orders(self):
        for odd_duty, normal_duty in ((0.512, 0.495), (0.488, 0.505)):
            for where in (3, 8):
                duty = self.odd_one(normal_duty, odd_duty, where)
                path = self.run_clocks(30 * PS, 30 * PS, duty, 0.5)
                self.assertAlmostEqual(path.duty_p_pct, 100 * odd_duty, delta=0.05, msg="cycle %d" % where)
                path = self.run_clocks(30 * PS, 30 * PS, 0.5, duty)
                self.assertAlmostEqual(path.duty_n_pct, 100 * odd_duty, delta=0.05, msg="cycle %d" % where)

    def test_edges_before_start_are_ignored(self):
        delay_p = self.odd_one(30, 45, 0) * PS
        path = self.run_clocks(delay_p, 30 * PS, 0.5, 0.5)
        self.assertAlmostEqual(path.delay_p_s / PS, 30.0, delta=0.05)


if __name__ == "__main__":
    unittest.main()
