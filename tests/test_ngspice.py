import unittest

from tekpeak import ngspice

STEPPING = ["Note: Starting dynamic gmin stepping",
            "Warning: singular matrix:  check node xlane.xodd.itap",
            "", "Note: Dynamic gmin stepping completed"]


class BadLines(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(ngspice.bad_lines("No. of Data Rows : 81\nNote: Simulation executed\n"), [])

    def test_singular_inside_completed_stepping(self):
        self.assertEqual(ngspice.bad_lines("\n".join(STEPPING)), [])

    def test_singular_inside_completed_source_stepping(self):
        lines = ["Note: Starting source stepping", STEPPING[1], "Note: Source stepping completed"]
        self.assertEqual(ngspice.bad_lines("\n".join(lines)), [])
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines[:2]))), 1)

    def test_singular_in_stepping_that_never_completes(self):
        self.assertEqual(len(ngspice.bad_lines("\n".join(STEPPING[:2]))), 1)
        self.assertEqual(len(ngspice.bad_lines("\n".join(STEPPING[:2] + STEPPING[:1] + STEPPING[3:]))), 1)

    def test_singular_inside_stepping_chain_that_completes(self):
        lines = ["Warning: singular matrix:  check node xlane.xxsa.eqd", "Note: Starting dynamic gmin stepping",
                 "Warning: singular matrix:  check node xlane.xodd.xdes.xo3.clkb", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Warning: singular matrix:  check node xlane.xodd.itap",
                 "Warning: True gmin stepping failed", "Note: Starting source stepping",
                 "Warning: singular matrix:  check node xlane.xodd.xdes.xs4.pd5", "Note: Source stepping completed"]
        self.assertEqual(ngspice.bad_lines("\n".join(lines)), [])
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines[:-1]))), 4)
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines[:3] + lines[4:]))), 2)

    def test_singular_outside_stepping(self):
        self.assertEqual(len(ngspice.bad_lines("\n".join(STEPPING + [STEPPING[1]]))), 1)
        self.assertEqual(len(ngspice.bad_lines(STEPPING[1])), 1)

    def test_singular_that_starts_completed_stepping(self):
        lines = ["Warning: singular matrix:  check node iref", ""] + STEPPING
        self.assertEqual(ngspice.bad_lines("\n".join(lines)), [])

    def test_singular_that_starts_stepping_that_never_completes(self):
        lines = ["Warning: singular matrix:  check node iref", ""] + STEPPING[:2]
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines))), 2)

    def test_singular_before_an_analysis_without_stepping(self):
        lines = ["Warning: singular matrix:  check node iref", "No. of Data Rows : 81"] + STEPPING
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines))), 1)

    def test_other_failures_inside_stepping(self):
        lines = STEPPING[:1] + ["doAnalyses: TRAN:  Timestep too small; time = 2e-10"] + STEPPING[3:]
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines))), 1)
        lines = STEPPING[:1] + ["Error: no such vector"] + STEPPING[3:]
        self.assertEqual(len(ngspice.bad_lines("\n".join(lines))), 1)


class InternalNodes(unittest.TestCase):
    def test_internal_only_is_left_out(self):
        self.assertEqual(ngspice.bad_lines("Warning: singular matrix:  check nodes n.xlane.xclk.ndum_p#t and vdd#branch"),
                         [])
        self.assertEqual(ngspice.bad_lines("Warning: singular matrix:  check node n.xlane.xclk.ndum_p#di"), [])

    def test_circuit_node_voids(self):
        self.assertEqual(len(ngspice.bad_lines("Warning: singular matrix:  check node iref")), 1)
        self.assertEqual(len(ngspice.bad_lines(
            "Warning: singular matrix:  check nodes xlane.xodd.itap and n.xlane.xclk.ndum_p#t")), 1)


if __name__ == "__main__":
    unittest.main()
