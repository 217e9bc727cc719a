import os
import re
import shutil
import tempfile
import unittest

import numpy as np

from tekpeak import bench

UI = bench.UI


def pwl_points(text):
    pairs = re.findall(r"([-0-9.e]+)p ([-0-9.e]+)", text)
    return np.array([[float(t) * 1e-12, float(v)] for t, v in pairs])


class CodeBits(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(bench.code_bits(5, 4), [0, 1, 0, 1])
        self.assertEqual(bench.code_bits(32, 6), [1, 0, 0, 0, 0, 0])

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            bench.code_bits(16, 4)
        with self.assertRaises(ValueError):
            bench.code_bits(-1, 4)


class ClockSource(unittest.TestCase):
    def test_edges_and_period(self):
        points = pwl_points(bench.clock_pwl(100e-12, UI - 15e-12, 2 * UI, 2e-9, 0.7))
        times, values = points[:, 0], points[:, 1]
        self.assertTrue(np.all(np.diff(times) >= 0))
        rising = [t for t, v, t2, v2 in zip(times, values, times[1:], values[1:]) if v == 0 and v2 == 0.7]
        self.assertAlmostEqual(rising[0], 100e-12, delta=0.01e-12)
        self.assertAlmostEqual(rising[1] - rising[0], 2 * UI, delta=0.02e-12)
        self.assertAlmostEqual(max(values), 0.7)

    def test_inverted_clock_starts_high(self):
        points = pwl_points(bench.clock_pwl(100e-12, UI - 15e-12, 2 * UI, 1e-9, 0.7, low_first=False))
        self.assertAlmostEqual(points[0, 1], 0.7)
        falling = points[np.argmax(points[:, 1] < 0.35), 0]
        self.assertAlmostEqual(falling, 115e-12, delta=0.01e-12)

    def test_delay_inside_first_edge_moves_a_period(self):
        points = pwl_points(bench.clock_pwl(5e-12, UI - 15e-12, 2 * UI, 1e-9, 0.7))
        self.assertGreater(points[1, 0], 2 * UI)


class StaticLane(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        bench.write_routed(self.folder, "0.2f")
        self.netlist = os.path.join(bench.ROOT, "tests", "cases", "deser4_netlist.spice")

    def test_no_deserialiser_or_clock_buffer(self):
        text = bench.static_lane(self.folder, self.netlist)
        self.assertEqual(len(re.findall(r"(?im)^\.subckt", text)), 6)
        self.assertNotRegex(text, r"(?im)^x.*\sdeser4\s*$")
        self.assertEqual(len(re.findall(r"(?im)^x\S*\s.*\sdeser4_front\s*$", text)), 2)
        unclocked = bench.subckt(text, "lane_unclocked")
        self.assertNotIn("deser4_front", unclocked + bench.subckt(text, "rx_path_unclocked"))
        self.assertRegex(unclocked, r"(?im)^x.*\srx_path_unclocked\s")
        self.assertNotRegex(unclocked, r"(?im)^x.*\sclkbuf\s*$")
        self.assertRegex(bench.subckt(text, "lane_static"), r"(?im)^x.*\sclkbuf\s*$")
        self.assertRegex(bench.subckt(text, "lane_static"), r"(?im)^x.*\srx_path_static\s")

    def test_routes_kept(self):
        lane = open(bench.os.path.join(bench.ROOT, "spice", "lane.spice")).read()
        static = bench.subckt(bench.static_lane(self.folder, self.netlist), "lane_static")
        routes = [line for line in lane.splitlines() if re.match(r"Xr_\S+ .* route ", line)]
        self.assertGreater(len(routes), 20)
        for line in routes:
            self.assertIn(line, static)
        self.assertIn(".subckt route a b vss", bench.static_lane(self.folder, self.netlist))

    def test_deserialiser_front(self):
        front = bench.deser4_front(open(self.netlist).read())
        names = [line.split()[0] for line in front.splitlines()[1:-1]]
        self.assertEqual(names, ["xck1", "xck2", "xck3", "Cw_ck6", "Cw_cka", "Cw_d"])
        self.assertTrue(front.startswith(".subckt deser4_front d ck6 vdd vss\n"))

    def test_deserialiser_front_missing_stage(self):
        text = open(self.netlist).read().replace("xck3 ", "xck9 ")
        with self.assertRaises(ValueError):
            bench.deser4_front(text)


class CompanionLane(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        bench.write_routed(self.folder, "0.2f")
        netlist = os.path.join(bench.ROOT, "tests", "cases", "deser4_netlist.spice")
        self.static = bench.static_lane(self.folder, netlist)
        self.text = bench.companion_lane(self.static)

    def test_held_strongarms_and_their_clock_loads(self):
        held = bench.subckt(self.text, "rx_path_held")
        self.assertIn("\nXsa sp_s sn_s vss ap_held an_held vdd vss strongarm\n", held)
        self.assertIn("\nXsa_load quiet quiet clk ap_load an_load vdd vss strongarm\n", held)
        self.assertRegex(held, r"(?m)^Rap_src ap_src ap \{10\*rscale\}$")
        self.assertRegex(held, r"(?m)^Xsr an_l ap_l q qb vdd vss srlatch$")
        top = bench.subckt(self.text, "lane_companion")
        self.assertIn("\nXxsa xsp_s xsn_s vss xap xan vdd vss strongarm\n", top)
        self.assertIn("\nXxsa_load quiet quiet ckp_x xap_load xan_load vdd vss strongarm\n", top)
        self.assertRegex(top, r"(?m)^Xeven .* quiet ap_src an_src vdd vss rx_path_held$")
        self.assertRegex(top, r"(?m)^Xodd .* vdd vss rx_path_static$")
        self.assertRegex(top, r"(?m)^\+ e3 .* x0 quiet ap_src an_src vdd vss croute=0\.2f$")

    def test_everything_else_is_the_static_lane(self):
        static = bench.subckt(self.static, "lane_static").splitlines()
        companion = bench.subckt(self.text, "lane_companion").splitlines()
        changed = [line for line in companion if line not in static]
        self.assertEqual(len(changed), 5)
        self.assertEqual(len(companion), len(static) + 1)

    def test_missing_strongarm_fails(self):
        with self.assertRaises(ValueError):
            bench.companion_lane(self.static.replace("Xxsa xsp_s", "Xxsa2 xsp_s"))


class Routed(unittest.TestCase):
    SOURCE = (".subckt top a b vss croute=0.2f\nXp a b vss path croute={croute}\nCa a vss {15*croute*cscale}\n.ends\n"
              ".subckt path a b vss\n+ croute=0.2f\nCb b vss {6*croute*cscale}\n.ends\n")

    def test_doubled_unit_on_every_subcircuit(self):
        text = bench.routed(self.SOURCE, "0.4f")
        self.assertEqual(len(re.findall(r"croute=0\.4f\s*$", text, re.M)), 2)
        self.assertNotIn("croute=0.2f", text)
        # the instances and the route loads keep their expressions
        self.assertIn("Xp a b vss path croute={croute}", text)
        self.assertIn("{15*croute*cscale}", text)

    def test_drawn_unit_leaves_the_text(self):
        text = bench.routed(self.SOURCE, "0.2f")
        self.assertEqual(text.split("\n", 1)[1], self.SOURCE)

    def test_subcircuit_without_the_drawn_default_fails(self):
        with self.assertRaises(ValueError):
            bench.routed(self.SOURCE.replace("+ croute=0.2f", "+ croute=0.3f"), "0.4f")

    def test_garbled_unit_fails(self):
        for unit in ("0.4", "double", "0.4ff", ""):
            with self.assertRaises(ValueError):
                bench.routed(self.SOURCE, unit)

    def test_lane_sources_take_the_switch(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        bench.write_routed(folder, "0.4f")
        for name in bench.ROUTED:
            self.assertRegex(open(os.path.join(folder, name)).read(), r"(?m)croute=0\.4f\s*$")
        self.assertIn(".param croute=0.4f", open(os.path.join(folder, "routes.spice")).read())


class SweptCode(unittest.TestCase):
    def level(self, text, bit, code):
        expression = re.search(r"(?m)^bt%d t%d 0 v=\{vdd\}\*(.*)$" % (bit, bit), text).group(1)
        expression = expression.replace("v(code)", repr(code)).replace("floor", "np.floor")
        return eval(expression)

    def test_whole_codes(self):
        text = bench.swept_code("t", 6, "code")
        for code in (0, 1, 5, 31, 32, 63):
            self.assertEqual([self.level(text, bit, code) for bit in range(6)],
                             [(code >> bit) & 1 for bit in range(6)])

    def test_ramps_between_codes(self):
        text = bench.swept_code("t", 6, "code")
        self.assertAlmostEqual(self.level(text, 0, 0.25), 0.25)
        self.assertAlmostEqual(self.level(text, 0, 1.5), 0.5)
        self.assertAlmostEqual(self.level(text, 5, 31.75), 0.75)
        self.assertAlmostEqual(self.level(text, 4, 31.75), 0.25)


class SetupLedger(unittest.TestCase):
    def test_a_repeated_run_adds_its_cpu(self):
        # ngspice's CPU is stood in for by unequal fixed figures, so a run that kept only its last CPU shows
        taken = iter([2.0, 5.0, 7.0])
        original = bench.ngspice.run_deck
        bench.ngspice.run_deck = lambda folder, deck, log: ("", next(taken))
        try:
            with tempfile.TemporaryDirectory() as folder:
                setup = bench.Setup(folder, "tt", 0.7)
                setup.run("wake", "wake.sp")
                setup.run("wake", "wake.sp")
                setup.run("noise", "frontend_noise.sp")
        finally:
            bench.ngspice.run_deck = original
        self.assertEqual(setup.runs, {"wake": 7.0, "noise": 7.0})
        self.assertEqual(setup.cpu, 14.0)

if __name__ == "__main__":
    unittest.main()
