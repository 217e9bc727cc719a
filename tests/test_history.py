import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from tekpeak import history

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "history_known.txt")
VDD = 0.7


def known_columns():
    with open(KNOWN) as handle:
        names = handle.readline().split()
    data = np.loadtxt(KNOWN, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def known_lines():
    with open(KNOWN) as handle:
        return handle.read().splitlines()


def known_levels(slicer):
    """The levels and decisions that tests/cases/history_case.py writes, less the last symbol."""
    from tests.cases import history_case
    return history_case.LEVELS[slicer][:-1], history_case.DECISIONS[slicer][:-1]


class Samples(unittest.TestCase):
    def test_known_run(self):
        found = history.read_run(KNOWN, VDD)
        for slicer in ("data", "error"):
            levels, decisions = known_levels(slicer)
            self.assertEqual(sorted(found[slicer]), list(range(len(levels))))
            for index, (level, decision) in found[slicer].items():
                self.assertAlmostEqual(level, levels[index], delta=1e-5)
                self.assertEqual(decision, decisions[index])

    def test_level_read_after_the_kick(self):
        # the case adds a 20 mV kick while the pin rises from 20 to 80 % of vdd
        found = history.read_run(KNOWN, VDD)
        self.assertAlmostEqual(found["data"][2][0], 0.003, delta=1e-5)

    def test_level_read_before_the_kick(self):
        found = history.read_run(KNOWN, VDD, history.BEFORE)
        self.assertAlmostEqual(found["error"][3][0], 0.002, delta=1e-5)
        late = history.read_run(KNOWN, VDD, 0.3)
        self.assertAlmostEqual(late["error"][3][0], 0.042, delta=1e-5)

    def test_swapped_inputs_swap_the_sign(self):
        column = known_columns()
        swapped = history.slicer_samples(column["time"], column["v(xlane.ckp_e)"], column["v(xlane.xeven.sn_s)"],
                                         column["v(xlane.xeven.sp_s)"], column["v(xlane.qe)"], VDD)
        self.assertAlmostEqual(swapped[0][0], -0.15, delta=1e-5)

    def test_unresolved_decision_is_none(self):
        column = known_columns()
        q = column["v(xlane.qe)"].copy()
        q[column["time"] > 0.6e-9] = VDD / 2
        found = history.slicer_samples(column["time"], column["v(xlane.ckp_e)"], column["v(xlane.xeven.sp_s)"],
                                       column["v(xlane.xeven.sn_s)"], q, VDD)
        self.assertEqual(found[1][1], 0)
        self.assertIsNone(found[3][1])

    def test_missing_or_garbled_file_is_refused(self):
        lines = known_lines()
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "missing.txt")
            header = lines[0].split()
            keep = [index for index, name in enumerate(header) if name != "v(xlane.qx)"]
            with open(missing, "w") as handle:
                handle.write("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
            with self.assertRaises(ValueError):
                history.read_run(missing, VDD)
            garbled = os.path.join(folder, "garbled.txt")
            with open(garbled, "w") as handle:
                handle.write("\n".join(lines[:40] + [lines[40].replace(lines[40].split()[3], "1.2x-3")] + lines[41:]))
            with self.assertRaises(ValueError):
                history.read_run(garbled, VDD)
            with self.assertRaises(FileNotFoundError):
                history.read_run(os.path.join(folder, "none.txt"), VDD)

    def test_missing_trace_is_refused(self):
        time = np.linspace(0, 1e-9, 100)
        with self.assertRaises(ValueError):
            history.slicer_samples(time, None, time, time, time, VDD)


class Trip(unittest.TestCase):
    def test_known_trip(self):
        levels = [0.0, 0.004, 0.002, 0.001, 0.0015]
        decisions = [0, 1, 1, 0, 1]
        self.assertAlmostEqual(history.trip(levels, decisions, 0.6e-3), 0.00125)

    def test_trip_outside_the_search(self):
        with self.assertRaises(ValueError):
            history.trip([0.001, 0.002], [1, 1], 1e-3)
        with self.assertRaises(ValueError):
            history.trip([0.001, 0.002], [0, 0], 1e-3)

    def test_overlap_and_wide_bracket(self):
        with self.assertRaises(ValueError):
            history.trip([0.002, 0.001], [0, 1], 1e-3)
        with self.assertRaises(ValueError):
            history.trip([0.0, 0.004], [0, 1], 1e-3)

    def test_garbled_input(self):
        with self.assertRaises(ValueError):
            history.trip([0.0, float("nan")], [0, 1], 1e-3)
        with self.assertRaises(ValueError):
            history.trip([0.0, 0.001], [0, 2], 1e-3)
        with self.assertRaises(ValueError):
            history.trip([], [], 1e-3)


class Memory(unittest.TestCase):
    def test_worst_in_both_orders(self):
        first = {"data": (-0.0003, 0.0005), "error": (-0.009, 0.008)}
        second = {"data": (-0.009, 0.008), "error": (-0.0003, 0.0005)}
        self.assertAlmostEqual(history.memory(first)[0], 0.017)
        self.assertEqual(history.memory(first)[1], "error")
        self.assertAlmostEqual(history.memory(second)[0], 0.017)
        self.assertEqual(history.memory(second)[1], "data")

    def test_a_size_whatever_the_sign(self):
        self.assertAlmostEqual(history.memory({"data": (0.002, -0.001)})[0], 0.003)
        self.assertAlmostEqual(history.memory({"data": (-0.002, 0.001)})[0], 0.003)

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            history.memory({})
        with self.assertRaises(ValueError):
            history.memory({"data": (float("nan"), 0.0)})
        with self.assertRaises(ValueError):
            history.memory({"data": (0.001,)})


class Alternating(unittest.TestCase):
    def test_known_count(self):
        levels = [0.005, -0.005, 0.0051, -0.0049, 0.005, -0.005]
        self.assertEqual(history.alternating_wrong(levels, [1, 0, 1, 0, 1, 0]), (0, 6))
        self.assertEqual(history.alternating_wrong(levels, [1, 1, 1, 1, 1, 1]), (3, 6))
        self.assertEqual(history.alternating_wrong(levels, [0, 1, 0, 1, 0, 1]), (6, 6))
        self.assertEqual(history.alternating_wrong(levels, [1, 0, None, 0, 1, None]), (2, 6))

    def test_levels_off_their_aim_or_not_alternating(self):
        with self.assertRaises(ValueError):
            history.alternating_wrong([0.005, -0.001, 0.005, -0.005], [1, 0, 1, 0])
        with self.assertRaises(ValueError):
            history.alternating_wrong([0.005, 0.005, -0.005, 0.005], [1, 1, 0, 1])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            history.alternating_wrong([0.005, float("nan")], [1, 0])
        with self.assertRaises(ValueError):
            history.alternating_wrong([0.005, -0.005], [1, 0.5])
        with self.assertRaises(ValueError):
            history.alternating_wrong([0.005], [1])


class Calibration(unittest.TestCase):
    def test_known_source(self):
        sources = [0.0, 0.1, -0.1, 0.2, -0.2]
        levels = [0.001, 0.21, -0.19, 0.35, -0.33]
        self.assertAlmostEqual(history.source_for(sources, levels, 0.001), 0.0)
        self.assertAlmostEqual(history.source_for(sources, levels, 0.1055), 0.05)
        self.assertAlmostEqual(history.source_for(sources, levels, -0.26), -0.15)

    def test_out_of_reach_or_not_rising(self):
        with self.assertRaises(ValueError):
            history.source_for([0.0, 0.1], [0.0, 0.1], 0.15)
        with self.assertRaises(ValueError):
            history.source_for([0.0, 0.1, 0.2], [0.0, 0.1, 0.05], 0.02)

    def test_calibration_order_stays_balanced(self):
        sources = history.calibration_sources(0.4, 9)
        self.assertEqual(len(sources), 9)
        self.assertAlmostEqual(sum(sources), 0.0)
        self.assertTrue(all(abs(value) <= 0.4 + 1e-12 for value in sources))
        self.assertLess(max(abs(sum(sources[:k])) for k in range(1, 10)), 0.41)


class Plans(unittest.TestCase):
    def setUp(self):
        self.maps = {"data": lambda level: level * 2, "error": lambda level: level * 2 + 0.05}

    def test_calibration_starts_after_its_lead_in(self):
        sources, first = history.calibration_plan()
        self.assertEqual(first, history.LEAD_IN)
        self.assertEqual(sources[first:], history.calibration_sources())
        self.assertAlmostEqual(sum(sources[:first]), 0.0)

    def test_probe_follows_its_priors(self):
        probes = {("data", 1): 0.001, ("data", -1): 0.002, ("error", 1): 0.003, ("error", -1): 0.004}
        sources, where = history.probe_plan(self.maps, probes)
        for (slicer, sign), index in where.items():
            self.assertAlmostEqual(sources[index], self.maps[slicer](probes[(slicer, sign)]))
            for before in range(1, history.PRIORS + 1):
                self.assertAlmostEqual(sources[index - before], self.maps[slicer](sign * history.PRIOR))

    def test_alternating_plan(self):
        sources, judged = history.alternating_plan(self.maps)
        for slicer, plan in judged.items():
            self.assertEqual(len(plan), history.ALTERNATE_CYCLES - history.ALTERNATE_SETTLE)
            aims = [aim for _, aim in plan]
            self.assertTrue(all(a == -b for a, b in zip(aims[:-1], aims[1:])))
            for index, aim in plan:
                self.assertAlmostEqual(sources[index], self.maps[slicer](aim))

    def test_run_includes(self):
        includes = history.run_includes([0.0, 0.1, -0.1], 0.7, "probe_0")
        self.assertIn("set output = probe_0", includes["history_run.spice"])
        self.assertIn("vh3 h3 0 dc {1*vdd}", includes["history_codes.spice"])
        self.assertIn("vc0 c0 0 dc {0*vdd}", includes["history_codes.spice"])
        self.assertIn("rtx_p tx_source_p pad_p 50", includes["history_run.spice"])


class Slicers:
    """A stand-in for history.run: each slicer's level is its source, and it decides 1 above a trip
    that moves by memory / 2 with the sign of the symbol before."""

    def __init__(self, trips, memory):
        self.trips, self.memory, self.runs = trips, memory, 0

    def __call__(self, setup, name, sources, sample=history.SAMPLE):
        self.runs += 1
        found = {}
        for slicer in history.SLICERS:
            found[slicer] = {}
            for index, level in enumerate(sources):
                before = np.sign(sources[index - 1]) if index else 0.0
                found[slicer][index] = (level, int(level > self.trips[slicer] + before * self.memory[slicer] / 2))
        return found


class Search(unittest.TestCase):
    MAPS = {"data": lambda level: level, "error": lambda level: level}

    def search(self, trips, memory):
        stand_in = Slicers(trips, memory)
        original = history.run
        history.run = stand_in
        try:
            return history.search(None, self.MAPS) + (stand_in.runs,)
        finally:
            history.run = original

    def test_known_trips_in_both_orders(self):
        # the error slicer's memory has the other sign, so a swapped pair of trips would show
        found, priors, refused, runs = self.search({"data": 0.3e-3, "error": -1.2e-3},
                                                   {"data": 0.4e-3, "error": -0.2e-3})
        self.assertEqual(refused, {})
        self.assertEqual(runs, history.HALVINGS)
        resolution = 2 * history.BRACKET / 2 ** history.HALVINGS
        self.assertLess(resolution, 0.2e-3)
        for (slicer, sign), level in ((("data", 1), 0.5e-3), (("data", -1), 0.1e-3), (("error", 1), -1.3e-3),
                                      (("error", -1), -1.1e-3)):
            with self.subTest(slicer=slicer, sign=sign):
                self.assertAlmostEqual(found[(slicer, sign)], level, delta=resolution)
                self.assertEqual(len(priors[(slicer, sign)]), history.PRIORS * history.HALVINGS)
        pairs = {slicer: (found[(slicer, 1)], found[(slicer, -1)]) for slicer in history.SLICERS}
        worst, name = history.memory(pairs)
        self.assertEqual(name, "data")
        self.assertAlmostEqual(worst, 0.4e-3, delta=2 * resolution)

    def test_trip_beyond_the_bracket_is_refused(self):
        for trip, decided in ((1.5 * history.BRACKET, 0), (-1.5 * history.BRACKET, 1)):
            with self.subTest(trip=trip):
                found, _, refused, _ = self.search({"data": trip, "error": 0.2e-3}, {"data": 0.0, "error": 0.0})
                self.assertEqual(sorted(refused), [("data", -1), ("data", 1)])
                self.assertIn("every probe decided %d" % decided, refused[("data", 1)])
                self.assertEqual(sorted(found), [("error", -1), ("error", 1)])
                self.assertAlmostEqual(found[("error", 1)], 0.2e-3, delta=2 * history.BRACKET / 2 ** history.HALVINGS)


class SlowSlicers(Slicers):
    """Slicers that leave a probe unresolved (None) where it lies within slow of its trip, as the data
    slicer did after -150 mV at ss_hot with doubled wire loads."""

    def __init__(self, trips, memory, slow):
        super().__init__(trips, memory)
        self.slow = slow

    def __call__(self, setup, name, sources, sample=history.SAMPLE):
        found = super().__call__(setup, name, sources, sample)
        for slicer, samples in found.items():
            for index, (level, decision) in samples.items():
                before = np.sign(sources[index - 1]) if index else 0.0
                if abs(level - self.trips[slicer] - before * self.memory[slicer] / 2) < self.slow[slicer]:
                    samples[index] = (level, None)
        return found


class UnresolvedProbes(unittest.TestCase):
    def test_probes_left_unresolved_apart_are_refused(self):
        # the data slicer's search after -150 mV at ss_hot with doubled loads: unresolved at -0.078 and
        # -0.342 mV, decided 0 at -1.662, -0.606 and -0.474 mV and 1 at +0.451 mV
        levels = [0.451e-3, -1.662e-3, -0.606e-3, -0.078e-3, -0.078e-3, -0.342e-3, -0.342e-3, -0.474e-3]
        decisions = [1, 0, 0, 0, 1, 0, 1, 0]
        resolution = 2 * history.BRACKET / 2 ** history.HALVINGS * 1.5
        with self.assertRaisesRegex(ValueError, "-0.078 mV decided 0 above -0.342 mV decided 1"):
            history.trip(levels, decisions, resolution)

    def test_search_names_the_refused_trip_and_keeps_the_others(self):
        stand_in = SlowSlicers({"data": 0.0, "error": 0.3e-3}, {"data": 0.0, "error": 0.0},
                               {"data": 0.3e-3, "error": 0.0})
        original = history.run
        history.run = stand_in
        try:
            found, _, refused = history.search(None, Search.MAPS)
        finally:
            history.run = original
        self.assertEqual(sorted(refused), [("data", -1), ("data", 1)])
        self.assertIn("decided 0 above", refused[("data", 1)])
        self.assertAlmostEqual(found[("error", -1)], 0.3e-3, delta=2 * history.BRACKET / 2 ** history.HALVINGS)


class Report(unittest.TestCase):
    class Setup:
        cpu = 12.5

    def report(self, trips, refused):
        priors = {key: [0.14, 0.13] for key in ((slicer, sign) for slicer in history.SLICERS for sign in (1, -1))}
        replaced = {"calibrate": lambda setup: None, "search": lambda setup, maps: (trips, priors, refused),
                    "alternate": lambda setup, maps: (0, 20)}
        originals = {name: getattr(history, name) for name in replaced}
        prepare = history.bench.prepare
        history.bench.prepare = lambda corner, folder: self.Setup()
        for name, function in replaced.items():
            setattr(history, name, function)
        out = io.StringIO()
        try:
            with contextlib.redirect_stdout(out):
                history.main(["--corner", "ss_hot", "--folder", "unused"])
        finally:
            history.bench.prepare = prepare
            for name, function in originals.items():
                setattr(history, name, function)
        return out.getvalue().splitlines()

    def test_every_trip_gives_the_memory(self):
        trips = {("data", 1): 0.3e-3, ("data", -1): -0.4e-3, ("error", 1): 0.1e-3, ("error", -1): 0.2e-3}
        lines = self.report(trips, {})
        self.assertIn("memory_mv = 0.7000", lines)
        self.assertIn("data_memory_mv = 0.7000", lines)
        self.assertIn("error_memory_mv = 0.1000", lines)
        self.assertIn("alternating_wrong = 0", lines)
        self.assertFalse([line for line in lines if line.startswith("unmet")])

    def test_refused_trip_is_printed_unmet_and_leaves_the_memory_out(self):
        trips = {("data", 1): 0.3e-3, ("error", 1): 0.1e-3, ("error", -1): 0.2e-3}
        lines = self.report(trips, {("data", -1): "-0.078 mV decided 0 above -0.342 mV decided 1"})
        self.assertEqual(lines[0], "unmet, so memory_mv is not printed: data slicer trip after -150 mV: "
                                   "-0.078 mV decided 0 above -0.342 mV decided 1")
        names = [line.split(" = ")[0] for line in lines[1:]]
        self.assertNotIn("memory_mv", names)
        self.assertNotIn("data_memory_mv", names)
        self.assertNotIn("data_trip_after_minus_mv", names)
        for name in ("data_trip_after_plus_mv", "error_memory_mv", "alternating_wrong", "alternating_judged",
                     "cpu_s"):
            self.assertIn(name, names)


if __name__ == "__main__":
    unittest.main()
