import os
import re
import subprocess
import tempfile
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


def bisected(probes, stall):
    """done and the bracket of one error search at the summer output after each probe (level,
    decision), from the control lines of priors._bisect run by ngspice."""
    lines = ["stall rule", "v1 1 0 1", "r1 1 0 1k", ".control", "op", "setplot const"]
    for name, value in (("slicer", 1), ("column", 2), ("width", 0.0005), ("lok", 0), ("hik", 0), ("lo", 0),
                        ("hi", 0), ("done", 0), ("seen", 0), ("lpad", 0), ("llev", 0), ("stalled", 0)):
        # ngspice does not index a vector of length one, so a second search stands idle
        lines += priors._vector(name, [value, value])
    lines += ["let %s = 0" % name for name in "m d level wide known earlier dd prev_yd prev_xe prev_pad".split()]
    for level, decision in probes:
        lines += ["let prev_ys = %.9g" % level, "let de = %d" % decision]
        lines += priors._bisect("m", "", stall)
        lines += ["let ended = done[0]", "let low = lo[0]", "let high = hi[0]", "echo probe $&ended $&low $&high"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "stall.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "stall.sp"], cwd=folder, capture_output=True, text=True)
    found = [tuple(float(word) for word in match) for match in
             re.findall(r"(?m)^probe (\S+) (\S+) (\S+)$", result.stdout)]
    if result.returncode or len(found) != len(probes):
        raise AssertionError("ngspice ran %d of %d probes: %s" % (len(found), len(probes), result.stdout[-500:]))
    return found


class Stall(unittest.TestCase):
    # a 1 at 4 mV and a 0 at 0 close the bracket, a 0 at 1 mV narrows it, and the summer then stops
    # following the pad level, so the next probes land below the bracket
    PROBES = [(0.0, 0), (0.004, 1), (0.001, 0), (0.0009, 0), (0.0008, 0), (0.00095, 0), (0.0009, 0)]

    def test_search_ends_on_the_third_probe_that_does_not_narrow(self):
        found = bisected(self.PROBES, 3)
        self.assertEqual([row[0] for row in found], [0, 0, 0, 0, 0, 1, 1])
        self.assertAlmostEqual(found[-1][1], 0.001)
        self.assertAlmostEqual(found[-1][2], 0.004)

    def test_without_the_rule_the_search_runs_on(self):
        self.assertEqual([row[0] for row in bisected(self.PROBES, None)], [0] * 7)

    def test_a_narrowing_probe_restarts_the_count(self):
        probes = self.PROBES[:5] + [(0.002, 0), (0.0015, 0), (0.0012, 0), (0.001, 0)]
        self.assertEqual([row[0] for row in bisected(probes, 3)], [0, 0, 0, 0, 0, 0, 0, 0, 1])

    def test_probes_before_both_decisions_do_not_count(self):
        probes = [(0.0, 0), (-0.001, 0), (-0.002, 0), (-0.003, 0), (0.004, 1), (0.005, 1)]
        self.assertEqual([row[0] for row in bisected(probes, 2)], [0, 0, 0, 0, 0, 0])

    def test_stall_must_be_a_whole_count(self):
        for stall in (0, 2.5, -1):
            with self.subTest(stall=stall), self.assertRaises(ValueError):
                priors._bisect("m", "", stall)


if __name__ == "__main__":
    unittest.main()
