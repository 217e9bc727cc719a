import math
import unittest

from tekpeak import budget


class Boost(unittest.TestCase):
    def test_no_degeneration_no_boost(self):
        self.assertAlmostEqual(budget.boost_db(0.0, 20e-12), 0.0, places=12)

    def test_hand_worked_code(self):
        # x = 1 with w tau = 1: |1 + j| / |1 + j/2| = 1.2649, 2.041 dB
        tau = 1 / (2 * math.pi * budget.NYQUIST)
        self.assertAlmostEqual(budget.boost_db(1.0, tau), 2.041, delta=1e-3)

    def test_top_code_holds_the_pole_at_tt(self):
        r_s = sum(r for r, _ in budget.segments(15))
        c_s = sum(1 / c for _, c in budget.segments(15)) ** -1 + budget.fixed_capacitance()
        x = budget.CORNERS["tt"]["gm"] * r_s / 2
        self.assertAlmostEqual((1 + x) / (2 * math.pi * r_s * c_s) / budget.POLE, 1.0, places=9)

    def test_every_corner_computed_and_rising(self):
        table = budget.boost_table()
        self.assertEqual(set(table), {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"})
        for boosts in table.values():
            self.assertEqual(len(boosts), 16)
            self.assertTrue(all(step > 0 for step in budget.steps(boosts)))

    def test_slow_corner_boosts_more(self):
        table = budget.boost_table()
        self.assertGreater(table["ss_cold"][15], table["tt"][15])
        self.assertGreater(table["tt"][15], table["ff_hot"][15])


class Power(unittest.TestCase):
    def test_sum(self):
        self.assertAlmostEqual(budget.power_mw(), 8.474, delta=1e-3)
        self.assertAlmostEqual(budget.energy_pj_per_bit(), 0.706, delta=1e-3)


class Garbled(unittest.TestCase):
    def test_code(self):
        for code in (-1, 16, 3.0, True, "7"):
            with self.assertRaises(ValueError):
                budget.code_boost_db(code, "tt")

    def test_corner(self):
        with self.assertRaises(KeyError):
            budget.code_boost_db(3, "nokit")

    def test_degeneration(self):
        for x, tau in ((-0.5, 1e-11), (1.0, float("nan")), (1.0, -1e-12)):
            with self.assertRaises(ValueError):
                budget.boost_db(x, tau)


if __name__ == "__main__":
    unittest.main()
