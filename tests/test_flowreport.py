import json
import os
import shutil
import tempfile
import unittest

from tekpeak import flowreport

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class CornerFigures(unittest.TestCase):
    def test_known_figures(self):
        figures = flowreport.corner_figures(case("timing_slow.log"), "slow")
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.0123)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0210)
        self.assertAlmostEqual(figures["derate_pct"], 5.0)

    def test_negative_slack_kept(self):
        text = case("timing_slow.log").replace("hold_slack_ns = 0.0210", "hold_slack_ns = -0.0310")
        self.assertAlmostEqual(flowreport.corner_figures(text, "slow")["hold_slack_ns"], -0.031)

    def test_smaller_derate_kept(self):
        for name in ("late_derate_pct", "early_derate_pct"):
            text = case("timing_slow.log").replace("%s = 5.00" % name, "%s = 2.50" % name)
            self.assertAlmostEqual(flowreport.corner_figures(text, "slow")["derate_pct"], 2.5)

    def test_missing_figure_fails(self):
        text = case("timing_slow.log").replace("early_derate_pct = 5.00\n", "")
        with self.assertRaises(ValueError):
            flowreport.corner_figures(text, "slow")

    def test_wrong_corner_fails(self):
        with self.assertRaises(ValueError):
            flowreport.corner_figures(case("timing_fast.log"), "slow")

    def test_unconstrained_fails(self):
        text = case("timing_fast.log").replace("setup_slack_ns = 0.4500", "setup_slack_ns = 1e+27")
        with self.assertRaises(ValueError):
            flowreport.corner_figures(text, "fast")

    def test_garbled_value_fails(self):
        text = case("timing_fast.log").replace("hold_slack_ns = 0.0040", "hold_slack_ns = 0.00x40")
        with self.assertRaises(ValueError):
            flowreport.corner_figures(text, "fast")


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        slow = {"setup_slack_ns": 0.012, "hold_slack_ns": 0.021, "derate_pct": 5.0}
        fast = {"setup_slack_ns": 0.450, "hold_slack_ns": 0.004, "derate_pct": 2.5}
        for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            figures = flowreport.worst(corners)
            self.assertAlmostEqual(figures["setup_slack_ns"], 0.012)
            self.assertAlmostEqual(figures["hold_slack_ns"], 0.004)
            self.assertAlmostEqual(figures["derate_pct"], 2.5)

    def test_no_corner_fails(self):
        with self.assertRaises(ValueError):
            flowreport.worst({})


class Report(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.logs = os.path.join(self.work, "logs", "asap7", "rx_logic", "base")
        os.makedirs(self.logs)
        for corner in flowreport.CORNERS:
            shutil.copy(os.path.join(CASES, "timing_%s.log" % corner), self.work)

    def tearDown(self):
        shutil.rmtree(self.work)

    def route(self, metrics):
        with open(os.path.join(self.logs, "5_2_route.json"), "w") as handle:
            json.dump(metrics, handle)

    def test_known_report(self):
        self.route({flowreport.ROUTE_METRIC: 3})
        corners, figures = flowreport.report(self.work)
        self.assertEqual(figures["route_violations"], 3)
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.0123)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0040)
        self.assertEqual(sorted(corners), ["fast", "slow"])

    def test_missing_route_metric_fails(self):
        self.route({"detailedroute__route__wirelength": 100})
        with self.assertRaises(ValueError):
            flowreport.report(self.work)

    def test_missing_route_log_fails(self):
        with self.assertRaises(ValueError):
            flowreport.report(self.work)

    def test_missing_corner_fails(self):
        self.route({flowreport.ROUTE_METRIC: 0})
        os.remove(os.path.join(self.work, "timing_fast.log"))
        with self.assertRaises(OSError):
            flowreport.report(self.work)


if __name__ == "__main__":
    unittest.main()
