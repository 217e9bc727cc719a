import os
import unittest

import numpy as np

from tekpeak import priors

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Records(unittest.TestCase):
    def test_known_log(self):
        table = priors.read_records(read("priors_known.log"), 0)
        self.assertEqual(table.shape, (58, 11))
        self.assertEqual(table[3, priors.SEARCH], 0)
        self.assertAlmostEqual(table[3, priors.ERROR], 0.0)
        self.assertEqual(table[3, priors.ERROR_DECISION], 1)

    def test_garbled_missing_or_absent_run(self):
        for name in ("priors_garbled.log", "priors_missing.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                priors.read_records(read(name), 0)
        with self.assertRaises(ValueError):
            priors.read_records(read("priors_known.log"), 1)
        with self.assertRaises(ValueError):
            priors.read_records("done 0 29\n")


class Trips(unittest.TestCase):
    def setUp(self):
        self.table = priors.read_records(read("priors_known.log"), 0)

    def test_known_trips(self):
        # levels are 0.6 pad less 40 mV at the data pins and less 30 mV at the error pins
        for slicer, sign, level in (("data", 1, -0.010), ("data", -1, 0.008), ("error", 1, -0.012),
                                    ("error", -1, 0.011)):
            with self.subTest(slicer=slicer, sign=sign):
                found = priors.trip(self.table, slicer, sign, gap=0.0006)
                self.assertAlmostEqual(found["slope"], 0.6, places=4)
                self.assertLess(abs(found["level"] - level), found["gap"] / 2 + 1e-6)
                self.assertGreater(found["gap"], 0)

    def test_trip_follows_a_wandering_level(self):
        # the summer wanders down between slots 3 and 5, so a pad level decided 0 lies above one decided 1
        table = priors.read_records(read("priors_wander.log"), 0)
        found = priors.trip(table, "data", 1)
        self.assertAlmostEqual(found["level"], -0.010)
        self.assertAlmostEqual(found["gap"], 0.002)
        with self.assertRaises(ValueError):
            priors.trip(table, "data", 1, gap=0.001)

    def test_trip_at_the_summer_output(self):
        found = priors.trip(self.table, "error", 1, level="summer")
        self.assertAlmostEqual(found["level"], -0.012 - 0.011, delta=found["gap"] / 2 + 1e-6)

    def test_after_one_and_after_zero_are_not_mixed(self):
        one = priors.trip(self.table, "data", 1)["level"]
        zero = priors.trip(self.table, "data", -1)["level"]
        self.assertAlmostEqual((zero - one) / 2, 0.009, delta=0.0005)

    def test_swapped_decisions_fail(self):
        with self.assertRaises(ValueError):
            priors.trip(priors.read_records(read("priors_swapped.log"), 0), "data", 1)

    def test_wide_bracket_fails(self):
        with self.assertRaises(ValueError):
            priors.trip(self.table, "data", 1, gap=1e-4)

    def test_one_sided_search_fails(self):
        table = self.table.copy()
        table[:, priors.DATA_DECISION] = 1
        with self.assertRaises(ValueError):
            priors.trip(table, "data", 1)


class Priors(unittest.TestCase):
    def test_priors_take_their_sign(self):
        priors.check_priors(priors.read_records(read("priors_known.log"), 0))
        with self.assertRaises(ValueError):
            priors.check_priors(priors.read_records(read("priors_wrong_prior.log"), 0))
        # the data slicer alone is judged only where asked
        priors.check_priors(priors.read_records(read("priors_wrong_prior.log"), 0), ("data",))

    def test_sizes_in_both_orders(self):
        table = priors.read_records(read("priors_known.log"), 0)
        plus, minus, worst = priors.prior_sizes(table)
        self.assertAlmostEqual(plus, 0.33)
        self.assertAlmostEqual(minus, 0.39)
        self.assertAlmostEqual(worst, 0.06)
        flipped = table.copy()
        flipped[:, priors.ERROR] *= -1
        flipped[:, priors.SIGN] *= -1
        plus, minus, worst = priors.prior_sizes(flipped)
        self.assertAlmostEqual(plus, 0.39)
        self.assertAlmostEqual(minus, 0.33)
        self.assertAlmostEqual(worst, 0.06)

    def test_sizes_need_both_signs(self):
        table = priors.read_records(read("priors_known.log"), 0)
        with self.assertRaises(ValueError):
            priors.prior_sizes(table[table[:, priors.SIGN] > 0])


class Clock(unittest.TestCase):
    def test_known_edges(self):
        edges = priors.pin_edges(os.path.join(CASES, "stair_clock.txt"), 0.7)
        self.assertAlmostEqual(edges[0], 112.8e-12 + priors.SETTLE_EDGES * priors.PERIOD, delta=0.05e-12)
        self.assertTrue(np.allclose(np.diff(edges), priors.PERIOD, atol=0.05e-12))

    def test_wrong_period_or_missing_file(self):
        with self.assertRaises(ValueError):
            priors.pin_edges(os.path.join(CASES, "stair_clock_wrong_period.txt"), 0.7)
        with self.assertRaises(FileNotFoundError):
            priors.pin_edges(os.path.join(CASES, "no_such_clock.txt"), 0.7)


class Sources(unittest.TestCase):
    def test_masks_open_in_turn(self):
        text = priors.pad_sources(600e-12, 0.2)
        values = {}
        for name in ("mask_prior", "mask_probe", "mask_odd"):
            line = [line for line in text.splitlines() if line.startswith("b%s " % name)][0]
            expression = line.split("v={", 1)[1].rsplit("}", 1)[0]
            expression = expression.replace("tanh", "np.tanh").replace("floor", "np.floor")
            values[name] = lambda time, expression=expression: eval(expression)
        centre = 600e-12 + priors.SLOT_LAG
        for time, expected in ((centre, (1, 0, 0)), (centre + priors.UI, (0, 0, 1)),
                               (centre + priors.PERIOD, (0, 1, 0)), (centre + 2 * priors.PERIOD, (1, 0, 0)),
                               (0.0, (0, 0, 0))):
            got = tuple(values[name](time) for name in ("mask_prior", "mask_probe", "mask_odd"))
            np.testing.assert_allclose(got, expected, atol=1e-3)

    def test_first_slot_before_the_run_is_refused(self):
        with self.assertRaises(ValueError):
            priors.pad_sources(20e-12, 0.2)

    def test_search_arguments(self):
        with self.assertRaises(ValueError):
            priors.Search("x", "odd", 1, 0.0, 0.01, 0.001, 0.6)
        with self.assertRaises(ValueError):
            priors.Search("x", "data", 1, 0.0, 0.0, 0.01, 0.6)
        with self.assertRaises(ValueError):
            priors.Search("x", "data", 1, 0.0, 0.01, 0.001, -0.6)
        with self.assertRaises(ValueError):
            priors.Search("x", "data", 1, 0.0, 0.01, 0.001, 0.6, level="odd")

    def test_control_moves_centres_after_the_warmup(self):
        searches = [priors.Search("a", "data", 1, 0.02, 0.01, 0.003, 0.6),
                    priors.Search("b", "error", -1, 0.05, 0.01, 0.003, 0.6, level="summer")]
        lines = priors.control(3, searches, 500e-12, 0.7, 0.6, 4e-12, warmup=2, shifts={1: (0.001, 0.5)})
        text = "\n".join(lines)
        self.assertIn("let centre[1] = centre[1] - (xe - 1.000000e-03) / 5.000000e-01", text)
        self.assertIn("if k = 3", text)
        self.assertNotIn("centre[0] = centre[0] -", text)
        self.assertIn("let run = 3", text)
        self.assertIn("let column[1] = 2", text)
        self.assertIn("let next_pad = lpad[i] + (target - llev[i]) / gain[i]", text)
        opened = sum(line.split()[0] in ("if", "while") for line in text.splitlines() if line.strip())
        closed = sum(line.strip() == "end" for line in text.splitlines())
        self.assertEqual(opened, closed)


if __name__ == "__main__":
    unittest.main()
