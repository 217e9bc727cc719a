import os
import re
import tempfile
import unittest
from unittest import mock

import numpy as np

from tekpeak import ngspice, slicer

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.7
SOURCE = {"ohm": 200.0, "farad": 5e-15, "common": 0.35}
CROSSING = 300e-12
# the block loads the source with 1 kOhm a side, so its gains of 1.2, 0.6 and 2.4 become these
GAINS = {"data": 1.0, "error": 0.5, "summer": 2.0}
ERROR_OFFSET = -3.75e-3
# trip and hysteresis of each scripted slicer at its own pins
TRIPS = {"data": (1e-3, 0.25e-3), "error": (0.5e-3, 0.75e-3)}
# staircases as the search run places them (from below and from above the data trip) and as the nominal
# run does, with two probes of warm-up: source level at the start, data pins level where the search begins
# and shift, then the levels at the active slicer's pins in mV, data search and error search
RUNS = {
    "below": ((0.0, -2e-3, 0.0), [-2.0, 0.0, 2.0, 1.5, 1.0, 0.5, 1.0, 1.5],
              [-3.0, -1.0, 1.0, 3.0, 2.5, 2.0, 1.5, 1.0, 0.5, 0.0, -0.5, 0.0, 0.5, 1.0, 1.5]),
    "above": ((0.0, 4e-3, 0.0), [4.0, 2.0, 0.0, 0.5, 1.0, 1.5, 1.0, 0.5],
              [-3.5, -1.5, 0.5, 2.5, 2.0, 1.5, 1.0, 0.5, 0.0, -0.5, 0.0, 0.5, 1.0, 1.5]),
    "warmup": ((3e-3, -2e-3, None), [3.0, -2.0, -2.0, 0.0, 2.0, 1.5, 1.0, 0.5, 1.0, 1.5],
               [-3.0, -1.0, 1.0, 3.0, 2.5, 2.0, 1.5, 1.0, 0.5, 0.0, -0.5, 0.0, 0.5, 1.0, 1.5]),
}
# every level and trip lies on a quarter of a fine step, so each reading is exact to the solver
TOLERANCE = 2e-6


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def staircase(start, first, shift, edit=None):
    """ngspice log of one run of the generated staircase on the scripted block (slicer.session_deck() with
    start, first and shift). edit changes the block's text on the way, for a broken block."""
    block = read("stair_block.spice")
    with tempfile.TemporaryDirectory() as folder:
        write(folder, ".spiceinit", "set num_threads=1\n")
        write(folder, "header.spice", "* scripted block\n.param vdd=%g crossing=%.6e period=%.6e\n"
              % (VDD, CROSSING, slicer.PERIOD))
        write(folder, "cells.spice", "* none\n")
        write(folder, "static.spice", "* none\n")
        write(folder, "held.spice", edit(block) if edit else block)
        deck = slicer.session_deck(VDD, SOURCE, {"th1": 0.0}, CROSSING, [{}], start, first,
                                   [GAINS["data"], GAINS["error"]], shift=shift)
        log, _ = ngspice.run(folder, "staircase.sp", deck)
    return log


def decided(levels, slicer_name):
    """Decisions of a scripted slicer on a sequence of levels, from a 0 before the first."""
    trip, hysteresis = TRIPS[slicer_name]
    last = 0
    found = []
    for level in levels:
        last = int(level > (trip - hysteresis if last else trip + hysteresis))
        found.append(last)
    return found


class Staircase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.logs = {name: staircase(*placing) for name, (placing, _, _) in RUNS.items()}
        cls.tables = {name: slicer.read_probes(log, 0) for name, log in cls.logs.items()}

    def test_steps_towards_each_trip(self):
        for name, (_, data, error) in RUNS.items():
            with self.subTest(run=name):
                table = self.tables[name]
                self.assertEqual(list(table[:, slicer.ACTIVE]), [0] * len(data) + [1] * len(error))
                active = table[:, slicer.ACTIVE] == 1
                np.testing.assert_allclose(1e3 * table[~active, slicer.DATA], data, atol=1e3 * TOLERANCE)
                np.testing.assert_allclose(1e3 * table[active, slicer.ERROR], error, atol=1e3 * TOLERANCE)

    def test_run_ends_once_both_slicers_flipped_both_ways(self):
        for name, (_, data, error) in RUNS.items():
            with self.subTest(run=name):
                done = re.findall(r"(?m)^done 0 (\d+) (\d) (\d) (\d) (\d)$", self.logs[name])
                self.assertEqual(done, [(str(len(data) + len(error)), "1", "1", "1", "1")])

    def test_pins_read_before_the_crossing(self):
        # a kick of 3 mV at the data pins and 2 mV at the error pins starts at the crossing
        for name, table in self.tables.items():
            with self.subTest(run=name):
                level = table[:, slicer.LEVEL]
                np.testing.assert_allclose(table[:, slicer.DATA], GAINS["data"] * level, rtol=0, atol=TOLERANCE)
                np.testing.assert_allclose(table[:, slicer.ERROR], GAINS["error"] * level + ERROR_OFFSET, rtol=0,
                                           atol=TOLERANCE)
                np.testing.assert_allclose(table[:, slicer.SUMMER], GAINS["summer"] * level, rtol=0, atol=TOLERANCE)

    def test_decisions_of_the_scripted_slicers(self):
        for run, table in self.tables.items():
            for name in slicer.SLICERS:
                with self.subTest(run=run, slicer=name):
                    column = table[:, slicer.COLUMNS[name]]
                    self.assertEqual(list(table[:, slicer.DECISIONS[name]]), decided(column, name))
            self.assertTrue(np.all(table[:, slicer.RESOLVED] == 1))

    def test_known_trips(self):
        data, error = TRIPS["data"], TRIPS["error"]
        at_summer = [GAINS["summer"] * (error[0] + sign * error[1] - ERROR_OFFSET) / GAINS["error"] for sign in (1, -1)]
        expected = {"data_after_zero": data[0] + data[1], "data_after_one": data[0] - data[1],
                    "error_after_zero": error[0] + error[1], "error_after_one": error[0] - error[1],
                    "whole_after_zero": at_summer[0], "whole_after_one": at_summer[1],
                    "resolution": slicer.FINE / 2}
        for run, table in self.tables.items():
            trips = slicer.run_trips(table)
            for name, value in expected.items():
                with self.subTest(run=run, name=name):
                    self.assertAlmostEqual(trips[name], value, delta=TOLERANCE)

    def test_cut_or_garbled_log_fails(self):
        log = self.logs["below"]
        cut = log[:log.rindex("\nfinal ")]
        with self.assertRaises(ValueError):
            slicer.read_probes(cut, 0)
        garbled = re.sub(r"(?m)^(probe 0 3 \S+ \S+ \S+) \S+", r"\1 nan", log)
        self.assertNotEqual(garbled, log)
        with self.assertRaises(ValueError):
            slicer.read_probes(garbled, 0)


class Broken(unittest.TestCase):
    def test_block_without_the_error_latch_fails(self):
        with self.assertRaises(RuntimeError):
            staircase(0.0, -2e-3, 0.0, lambda text: text.replace("xe ckp_e qx ", "xe ckp_e qx_cut "))

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.dict(os.environ, {"PATH": empty}):
            with self.assertRaises(FileNotFoundError):
                staircase(0.0, -2e-3, 0.0)


class Source(unittest.TestCase):
    def test_known_ctle_output(self):
        # the scripted CTLE drives each side from 220 Ohm and 6 fF about 0.56 V
        static = read("stair_static.spice")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, ".spiceinit", "set num_threads=1\n")
            write(folder, "header.spice", "* scripted cells\n.param vdd=%g m4=40 m6=12\n" % VDD)
            write(folder, "cells.spice", read("stair_source.spice"))
            write(folder, "static.spice", static)
            log, _ = ngspice.run(folder, "source.sp", slicer.source_deck(static))
        source = slicer.read_source(log)
        self.assertAlmostEqual(source["ohm"], 220.0, delta=0.01)
        self.assertAlmostEqual(source["farad"], 6e-15, delta=1e-19)
        self.assertAlmostEqual(source["common"], 0.56, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
