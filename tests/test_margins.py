import os
import shutil
import tempfile
import unittest

from tekpeak import margins

CASES = os.path.join(os.path.dirname(__file__), "cases", "margins")
CONFIG = os.path.join(CASES, "signoff", "config.toml")


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Rows(unittest.TestCase):
    def test_included_and_own_rows(self):
        limits = margins.rows(CONFIG)
        self.assertEqual(limits["eye"][:2], ("min", 35.0))
        self.assertEqual(limits["errors"][:2], ("max", 0.0))
        self.assertEqual(limits["kick"][:2], ("max", 0.5))

    def test_missing_config_fails(self):
        with self.assertRaises(OSError):
            margins.rows(os.path.join(CASES, "signoff", "nothing.toml"))


class Margin(unittest.TestCase):
    def test_signs(self):
        # an eye of 50 mV against at least 35 is 15 mV inside; 2 errors against at most 0 is 2 outside
        self.assertAlmostEqual(margins.margin("min", 35.0, 50.0), 15.0)
        self.assertAlmostEqual(margins.margin("max", 0.0, 2.0), -2.0)
        self.assertAlmostEqual(margins.margin("max", 0.5, 0.2), 0.3)
        self.assertIsNone(margins.margin("min", 35.0, None))


class Table(unittest.TestCase):
    def setUp(self):
        self.limits = margins.rows(CONFIG)

    def test_known_margins_and_change(self):
        estimated = {("eye", "tt"): 128.0, ("eye", "ss_hot"): 77.6, ("errors", "tt"): 0.0}
        doubled = {("eye", "tt"): 120.0, ("eye", "ss_hot"): 30.0, ("errors", "tt"): 3.0}
        lines = {(line["row"], line["corner"]): line for line in margins.table(self.limits, estimated, doubled)}
        hot = lines[("eye", "ss_hot")]
        self.assertAlmostEqual(hot["margin_estimated"], 42.6)
        self.assertAlmostEqual(hot["margin_doubled"], -5.0)
        self.assertAlmostEqual(hot["change"], -47.6)
        self.assertEqual(hot["limit"], "at least 35")
        self.assertAlmostEqual(lines[("errors", "tt")]["margin_doubled"], -3.0)
        self.assertEqual(lines[("errors", "tt")]["limit"], "at most 0")

    def test_runs_in_either_order(self):
        one = {("eye", "tt"): 128.0}
        two = {("eye", "tt"): 120.0}
        forward = margins.table(self.limits, one, two)[0]
        backward = margins.table(self.limits, two, one)[0]
        self.assertAlmostEqual(forward["change"], -backward["change"])
        self.assertAlmostEqual(forward["margin_estimated"], backward["margin_doubled"])

    def test_value_missing_from_one_run(self):
        line = margins.table(self.limits, {("eye", "tt"): 128.0}, {})[0]
        self.assertIsNone(line["doubled"])
        self.assertIsNone(line["margin_doubled"])
        self.assertIsNone(line["change"])

    def test_row_without_limit_fails(self):
        with self.assertRaises(ValueError):
            margins.table(self.limits, {("nothing", "tt"): 1.0}, {})


class BenchValues(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.limits = {"eye": ("min", 35.0, "mV", "", "lane.eye_mv", ["ss_hot"]),
                       "errors": ("max", 0.0, "errors", "", "lane.errors", None),
                       "kick": ("max", 0.5, "mV", "", "kickback.shift_mv", None)}
        write(self.folder, "lane/ss_hot/command.log", "eye_mv = 77.6\nerrors = 3\n")
        write(self.folder, "lane/tt/command.log", "eye_mv = 128\nnot checked, so errors is not printed\n")
        write(self.folder, "kickback/tt/run.log", "shift_mv = 0.002\n")

    def test_logs_at_the_row_corners(self):
        found = margins.bench_values(self.limits, self.folder)
        self.assertEqual(found[("eye", "ss_hot")], 77.6)
        self.assertNotIn(("eye", "tt"), found)
        self.assertEqual(found[("errors", "ss_hot")], 3.0)
        self.assertIsNone(found[("errors", "tt")])
        self.assertEqual(found[("kick", "tt")], 0.002)

    def test_missing_log_or_garbled_figure_fails(self):
        os.remove(os.path.join(self.folder, "kickback/tt/run.log"))
        with self.assertRaises(OSError):
            margins.bench_values(self.limits, self.folder)
        write(self.folder, "kickback/tt/run.log", "shift_mv = lots\n")
        with self.assertRaises(ValueError):
            margins.bench_values(self.limits, self.folder)


class Written(unittest.TestCase):
    def test_rst_holds_every_line(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        limits = margins.rows(CONFIG)
        lines = margins.table(limits, {("eye", "tt"): 128.0, ("errors", "tt"): 0.0},
                              {("eye", "tt"): 120.0, ("errors", "tt"): 3.0})
        path = os.path.join(folder, "table.rst")
        margins.write_rst(path, lines, "runs A and B")
        text = open(path).read()
        self.assertIn("runs A and B", text.splitlines()[0])
        self.assertEqual(text.count("   * - "), 1 + len(lines))
        self.assertIn("-3", text)
        self.assertIn("at least 35 mV", text)


class LaneFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def log(self, run, corner, skip=None, scale=1.0):
        text = "".join("%s = %g\n" % (name, scale * (index + 1))
                       for index, (name, _) in enumerate(margins.LANE_FIGURES) if name != skip)
        write(self.folder, os.path.join(run, "lane", corner, "command.log"), "lane bench\n" + text)

    def test_change_between_runs(self):
        self.log("est", "tt")
        self.log("dbl", "tt", scale=2.0)
        lines = margins.lane_figures(os.path.join(self.folder, "est"), os.path.join(self.folder, "dbl"), ["tt"])
        self.assertEqual(len(lines), len(margins.LANE_FIGURES))
        first = lines[0]
        self.assertEqual(first["row"], "lane." + margins.LANE_FIGURES[0][0])
        self.assertAlmostEqual(first["estimated"], 1.0)
        self.assertAlmostEqual(first["change"], 1.0)
        self.assertAlmostEqual(lines[3]["change"], 4.0)

    def test_figure_of_a_stopped_bench_is_none_and_a_missing_log_fails(self):
        self.log("est", "tt")
        self.log("dbl", "tt", skip="tap_loop_ps")
        lines = margins.lane_figures(os.path.join(self.folder, "est"), os.path.join(self.folder, "dbl"), ["tt"])
        self.assertIsNone(lines[0]["doubled"])
        self.assertIsNone(lines[0]["change"])
        self.assertAlmostEqual(lines[1]["change"], 0.0)
        with self.assertRaises(OSError):
            margins.lane_figures(os.path.join(self.folder, "est"), os.path.join(self.folder, "dbl"), ["ss_hot"])


if __name__ == "__main__":
    unittest.main()
