import os
import re
import unittest

from tekpeak import bench

BLOCKS = os.path.join(bench.ROOT, "benches", "blocks")
CLOCKED = ("clkbuf.sp", "srlatch.sp", "deser4.sp")


def read(path):
    with open(path) as handle:
        return handle.read()


def clock_lines(text):
    """The clock route and ckn dummy lines of a netlist."""
    return [line for line in text.splitlines() if re.match(r"(Xr_ck\S*|Xdum_\S+) ", line)]


class ClockTree(unittest.TestCase):
    """The block decks' clock routes and dummy are the lane top's."""

    def test_same_lines_as_the_lane(self):
        lane = clock_lines(bench.subckt(read(os.path.join(bench.ROOT, "spice", "lane.spice")), "lane"))
        tree = clock_lines(bench.subckt(read(os.path.join(BLOCKS, "clock_tree.spice")), "clock_tree"))
        self.assertGreaterEqual(len(lane), 9)
        self.assertEqual(tree, lane)

    def test_both_trunks_end_in_the_same_load(self):
        lane = bench.subckt(read(os.path.join(bench.ROOT, "spice", "lane.spice")), "lane")
        spurs = {}
        for line in clock_lines(lane):
            words = line.split()
            if words[0].startswith("Xr_ck") and words[1] in ("ckp", "ckn"):
                spurs.setdefault(words[1], []).append(" ".join(words[4:]))
        self.assertEqual(sorted(spurs["ckp"]), sorted(spurs["ckn"]))
        self.assertEqual(len(spurs["ckp"]), 2)


class ClockedDecks(unittest.TestCase):
    def test_decks_take_the_clock_tree_and_rc_routes(self):
        for name in CLOCKED:
            text = read(os.path.join(BLOCKS, name))
            self.assertRegex(text, r"(?m)^xtree ckp ckn ckp_e ckp_x ckn_o vdd 0 clock_tree ", name)
            self.assertNotRegex(text, r"(?im)^c\S*\s+\S+\s+\S+\s+\{\s*\d+\*croute\*cscale\}", name)
            self.assertNotRegex(text, r"(?im)^\.param .*croute=", name)
            self.assertIn(".include ../../spice/routes.spice", text)

    def test_slicer_pins_measured(self):
        text = read(os.path.join(BLOCKS, "clkbuf.sp"))
        loop = re.search(r"(?m)^foreach pin (.*)$", text).group(1).split()
        self.assertEqual(loop, ["ckp", "ckp_e", "ckp_x", "ckn", "ckn_o"])
        follows = [int(index) for index in re.findall(r"(?m)^let follows_n\[(\d)\] = 1$", text)]
        self.assertEqual([loop[index] for index in follows], ["ckn", "ckn_o"])


if __name__ == "__main__":
    unittest.main()
