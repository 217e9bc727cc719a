import glob
import os
import re
import subprocess
import tempfile
import unittest

from tekpeak import corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = sorted(glob.glob(os.path.join(ROOT, "build", "netlist", "*.spice")))
DEVICE = re.compile(r"^N\S+ \S+ \S+ \S+ \S+ ([np]mos_lvt) (.*)$")


def device_kinds(paths):
    """Every distinct (model, parameter text) of the netlists' transistors."""
    kinds = set()
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = DEVICE.match(line.strip())
                if match:
                    kinds.add((match.group(1), match.group(2)))
    return sorted(kinds)


def junctions(kinds):
    """cjst and cjdt of each kind, biased alike (nmos source at 0, pmos at vdd,
    drain and gate at mid-supply), from ngspice's show at tt."""
    with tempfile.TemporaryDirectory() as folder:
        lines = ["* junction capacitance of every device kind", corners.header("tt"),
                 "vdd vdd 0 {vdd}", "vmid mid 0 {vdd/2}"]
        for index, (model, params) in enumerate(kinds):
            source = "0" if model == "nmos_lvt" else "vdd"
            lines.append("N%d mid mid %s %s %s %s" % (index, source, source, model, params))
        lines += [".control", "op", "show all : nfin cjst cjdt", ".endc", ".end"]
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(corners.spiceinit())
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError("ngspice failed: " + run.stdout[-500:] + run.stderr[-500:])
    table = {}
    columns = None
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "device":
            names = words[1:]
            columns = [int(name[1:]) for name in names] if all(re.match(r"^n\d+$", n) for n in names) else None
        elif columns and len(words) == len(columns) + 1 and words[0] in ("nfin", "cjst", "cjdt"):
            for index, value in zip(columns, words[1:]):
                table.setdefault(index, {})[words[0]] = float(value)
    if sorted(table) != list(range(len(kinds))):
        raise RuntimeError("show printed %d of %d devices" % (len(table), len(kinds)))
    return [(kinds[index][0], table[index]) for index in range(len(kinds))]


def faults(rows):
    """Devices with a zero junction, and pairs of one model where more fins give less."""
    found = []
    for model, row in rows:
        if row["cjst"] <= 0 or row["cjdt"] <= 0:
            found.append("%s with %d fins has no junction capacitance" % (model, row["nfin"]))
    for model in ("nmos_lvt", "pmos_lvt"):
        ordered = sorted((row["nfin"], row["cjst"], row["cjdt"]) for name, row in rows if name == model)
        for (fins_a, source_a, drain_a), (fins_b, source_b, drain_b) in zip(ordered, ordered[1:]):
            if fins_b > fins_a and not (source_b > source_a and drain_b > drain_a):
                found.append("%s: %d fins give no more junction than %d" % (model, fins_b, fins_a))
    return found


class JunctionTest(unittest.TestCase):
    def test_netlists_built(self):
        self.assertGreaterEqual(len(NETLISTS), 10, "run make netlist first")

    def test_every_device_has_junctions_growing_with_fins(self):
        kinds = device_kinds(NETLISTS)
        self.assertGreater(len(kinds), 10)
        rows = junctions(kinds)
        self.assertEqual(faults(rows), [])
        fins = {row["nfin"] for model, row in rows}
        self.assertIn(1, fins)
        self.assertGreaterEqual(max(fins), 64)

    def test_device_without_geometry_is_caught(self):
        bare = [("nmos_lvt", "l=20n nfin=4"), ("nmos_lvt", "l=20n nfin=8")]
        found = faults(junctions(bare))
        self.assertEqual(sum("no junction capacitance" in line for line in found), 2)

    def test_shrinking_junction_is_caught(self):
        rows = [("nmos_lvt", {"nfin": 2, "cjst": 2e-16, "cjdt": 2e-16}),
                ("nmos_lvt", {"nfin": 4, "cjst": 1e-16, "cjdt": 3e-16})]
        self.assertEqual(len(faults(rows)), 1)
        self.assertEqual(len(faults(list(reversed(rows)))), 1)


if __name__ == "__main__":
    unittest.main()
