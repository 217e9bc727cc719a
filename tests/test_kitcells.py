import os
import re
import subprocess
import sys
import tempfile
import unittest

from tekpeak import corners, kitcells

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASE = os.path.join(HERE, "cases", "kit_format.sp")
JUNCTIONS_3 = "asej={3 *27n*34n} adej={3 *27n*34n} psej={2*(3 *27n+34n)} pdej={2*(3 *27n+34n)}"
JUNCTIONS_2 = "asej={2 *27n*34n} adej={2 *27n*34n} psej={2*(2 *27n+34n)} pdej={2*(2 *27n+34n)}"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist", "asap7sc7p5t_28_L.sp")
FLOP = "DFFHQNx1_ASAP7_75t_L"


def read(path):
    with open(path) as handle:
        return handle.read()


def body_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


class ConversionTest(unittest.TestCase):
    def setUp(self):
        self.text = kitcells.extract(read(CASE), ["TWOINV_nokit"])
        self.lines = body_lines(self.text)

    def test_devices_renamed_and_cleaned(self):
        devices = [line for line in self.lines if line.split()[0].upper().startswith("N")]
        self.assertEqual([line.split()[0] for line in devices], ["NM0", "NM1", "NM2", "NM3"])
        self.assertEqual(devices[1], "NM1 N_M1_d A VDD VDD pmos_lvt l=2e-08 nfin=3 " + JUNCTIONS_3)
        self.assertEqual(devices[2], "NM2 Y N_MID_2 VSS VSS nmos_lvt l=2e-08 nfin=2 " + JUNCTIONS_2)
        self.assertFalse([line for line in self.lines if line.split()[0].upper().startswith("M")])
        self.assertNotIn("$", self.text)
        self.assertNotIn("W=", self.text.upper().replace("NFIN", ""))

    def test_parasitics_kept_and_scaled(self):
        self.assertIn("c1 1 vss c={5e-16*cscale}", self.lines)
        self.assertIn("c2 2 vss c={2.5e-17*cscale}", self.lines)
        self.assertIn("cc_1 N_MID_1 A c={7.56212e-18*cscale}", self.lines)
        self.assertIn("r1 3 1 r={4.5*rscale}", self.lines)
        self.assertIn("r_short N_M1_d N_M0_d r={1e-05*rscale}", self.lines)

    def test_only_called_cells_and_clean_names(self):
        names = [line.split()[1] for line in self.lines if line.startswith(".subckt")]
        self.assertEqual(names, ["TWOINV_nokit", "PM_TWOINV_nokit_MID"])
        self.assertNotIn("%", self.text)
        calls = [line.split()[-1] for line in self.lines if line.lower().startswith("x")]
        self.assertEqual(calls, ["PM_TWOINV_nokit_MID"])
        self.assertEqual(self.text.count(".subckt"), self.text.count(".ends"))

    def test_missing_cell_fails(self):
        with self.assertRaises(KeyError):
            kitcells.extract(read(CASE), ["TWOINV_nokit", "ABSENT_nokit"])

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            kitcells.extract(read(CASE).replace("nfin=2 ", "", 1), ["TWOINV_nokit"])
        with self.assertRaises(ValueError):
            kitcells.extract(read(CASE).replace("r_short", "d_short", 1), ["TWOINV_nokit"])
        with self.assertRaises(ValueError):
            kitcells.extract(read(CASE).replace(".ends\n\n.subckt LONE", "\n.subckt LONE", 1), ["LONE_nokit"])

    def test_command_fails_on_missing_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "top.spice")
            with open(netlist, "w") as handle:
                handle.write(".subckt top a y vdd vss\nx1 vss vdd a y ABSENT_nokit\n.ends\n")
            result = subprocess.run([sys.executable, "-m", "tekpeak.kitcells", CASE, netlist,
                                     os.path.join(folder, "out.spice")], cwd=ROOT,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("ABSENT_nokit", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))

    def test_instantiated_skips_own_subcircuits(self):
        netlist = (".subckt top a y vdd vss\nx1 vss vdd a m inner\nx2 vss vdd m y LONE_nokit\n.ends\n"
                   ".subckt inner vss vdd a y\nx3 vss vdd a y TWOINV_nokit\n.ends\n")
        self.assertEqual(kitcells.instantiated(netlist), ["LONE_nokit", "TWOINV_nokit"])


class KitFlopTest(unittest.TestCase):
    def test_flop_converts_whole(self):
        kit = read(KIT)
        text = kitcells.extract(kit, [FLOP])
        source = kitcells.subcircuits(kit)[FLOP.lower()]["body"]
        kit_devices = sum(1 for words in source if words[0][0] == "M")
        devices = [line for line in body_lines(text) if line.startswith("NM")]
        self.assertEqual(kit_devices, 24)
        self.assertEqual(len(devices), kit_devices)
        self.assertTrue(all(re.search(r" l=2e-08 nfin=(\d+) asej=\{\1 \*27n\*34n\} adej=\{\1 \*27n\*34n\} psej=\{2\*\(\1 \*27n\+34n\)\} pdej=\{2\*\(\1 \*27n\+34n\)\}$", line) for line in devices))

    def test_flop_toggles_in_ngspice(self):
        # QN fed back to D halves the clock, so QN changes once per rising edge
        text = kitcells.extract(read(KIT), [FLOP])
        period = 166.667
        deck = ["flop toggle", ".include header.spice", ".include kit.spice",
                "vdd vdd 0 {vdd}",
                "vclk clk 0 pulse(0 {vdd} 100p 15p 15p 68.3p %gp)" % period,
                "xf 0 vdd clk qn qn %s" % FLOP, "cq qn 0 1f",
                ".tran 1p 1200p uic", ".options klu"]
        for edge in range(2, 6):
            at = 100 + 7.5 + edge * period + 0.75 * period
            deck.append(".meas tran level%d find v(qn) at=%gp" % (edge, at))
        deck.append(".meas tran tclk when v(clk)='vdd/2' rise=4")
        deck.append(".meas tran tq when v(qn)='vdd/2' cross=1 td=%gp" % (100 + 3 * period))
        deck.append(".end")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "header.spice"), "w") as handle:
                handle.write(corners.header("tt"))
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(corners.spiceinit())
            with open(os.path.join(folder, "kit.spice"), "w") as handle:
                handle.write(text)
            with open(os.path.join(folder, "toggle.sp"), "w") as handle:
                handle.write("\n".join(deck) + "\n")
            result = subprocess.run(["ngspice", "-b", "toggle.sp"], cwd=folder,
                                    capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
        levels = [float(values["level%d" % edge]) for edge in range(2, 6)]
        high = [level > 0.35 for level in levels]
        for level in levels:
            self.assertTrue(level < 0.07 or level > 0.63, levels)
        self.assertEqual(high, [high[0], not high[0], high[0], not high[0]])
        delay = float(values["tq"]) - float(values["tclk"])
        self.assertGreater(delay, 20e-12)
        self.assertLess(delay, 80e-12)


if __name__ == "__main__":
    unittest.main()
