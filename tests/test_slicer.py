import os
import tempfile
import unittest

import numpy as np

from tekpeak import slicer

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


class Netlist(unittest.TestCase):
    def test_includes_and_devices(self):
        text = slicer.expanded(case("slicer_netlist/cells.spice"))
        found = slicer.devices(text, ["pair", "other"])
        self.assertEqual(found["pair"], [("nin_p", 64), ("nin_n", 16)])
        self.assertEqual(found["other"], [("nx", 4)])

    def test_missing_cell_or_file(self):
        text = slicer.expanded(case("slicer_netlist/cells.spice"))
        with self.assertRaises(ValueError):
            slicer.devices(text, ["pair", "strongarm"])
        with self.assertRaises(FileNotFoundError):
            slicer.expanded(case("slicer_netlist/none.spice"))

    def test_device_without_fins(self):
        with self.assertRaises(ValueError):
            slicer.devices(".subckt pair a vss\nNx a a vss vss nmos_lvt l=20n\n.ends\n", ["pair"])


class Draws(unittest.TestCase):
    def setUp(self):
        self.found = {cell: [("na", 1), ("nb", 16)] for _, cell in slicer.MISMATCHED}

    def test_sigma_scales_with_fins(self):
        table = slicer.draws(self.found, samples=4000)
        one = np.array([row["n.xsa.na"] for row in table])
        sixteen = np.array([row["n.xsa.nb"] for row in table])
        self.assertAlmostEqual(np.std(one), 0.015, delta=0.0008)
        self.assertAlmostEqual(np.std(sixteen), 0.015 / 4, delta=0.0002)

    def test_fixed_seed(self):
        first = slicer.draws(self.found, samples=3)
        again = slicer.draws(self.found, samples=3)
        self.assertEqual(first, again)
        self.assertNotEqual(first[0], first[1])

    def test_copies_repeat_the_error_path(self):
        lines = slicer.alters({"n.xerr.nin_p": 0.001, "n.xsa.ninp": -0.002})
        self.assertIn("alter n.xerr.nin_p delvtrand=1.000000e-03", lines)
        self.assertIn("alter n.xerr_mid.nin_p delvtrand=1.000000e-03", lines)
        self.assertIn("alter n.xsa.ninp delvtrand=-2.000000e-03", lines)
        self.assertEqual(len(lines), 3)


class Searches(unittest.TestCase):
    def test_known_log(self):
        trips, levels = slicer.read_searches(read("slicer_search_known.log"), 2)
        self.assertAlmostEqual(trips[1, 0], (0.0510539 + 0.0512102) / 2)
        self.assertAlmostEqual(trips[0, 2], (0.141788 + 0.141944) / 2)
        self.assertAlmostEqual(levels[1, 1], (-0.00299311 - 0.0028679) / 2)
        self.assertAlmostEqual(levels[0, 0], (-0.000133932 + 2.31687e-05) / 2)

    def test_refused_logs(self):
        names = ("slicer_search_unconverged.log", "slicer_search_missing.log", "slicer_search_wide.log",
                 "slicer_search_lost.log")
        for name in names:
            with self.subTest(name=name), self.assertRaises(ValueError):
                slicer.read_searches(read(name), 2)

    def test_repeated_result(self):
        text = read("slicer_search_known.log") + "search 1 d 0.0510539 0.0512102 1 -0.0001 -0.00001\n"
        with self.assertRaises(ValueError):
            slicer.read_searches(text, 2)


class Referral(unittest.TestCase):
    def write(self, folder, seeds, garble=None, drop=0):
        path = os.path.join(folder, "referral.txt")
        with open(path, "w") as handle:
            for seed in range(seeds):
                handle.write(" v-sweep v(sp,sn) v(xp,xn) v(mp,mn) v(xd)\n")
                for step in range(slicer.STEPS):
                    even = 0.001 * seed + 0.0001 * step
                    error = -0.0034 * min(max(step - 3, 0), 63) + 0.002 * seed
                    mid = error - 0.11 - 0.001 * seed
                    if step == 68:
                        even, mid = even + 0.1, mid + 0.095
                    handle.write(" %d %.8e %.8e %.8e 0.04\n" % (step, even, error, mid))
        with open(path) as handle:
            lines = handle.readlines()
        if garble is not None:
            lines[garble] = lines[garble].replace("e-", "x-", 1)
        with open(path, "w") as handle:
            handle.writelines(lines[:len(lines) - drop])
        return path

    def test_known(self):
        with tempfile.TemporaryDirectory() as folder:
            table, transfer = slicer.read_referral_sweeps(self.write(folder, 2), 2)
        self.assertEqual(table.shape, (2, 7))
        self.assertEqual(transfer.shape, (2, 64))
        # h_mid, y_zero, y_mid, even high and low, error high and low of seed 1
        np.testing.assert_allclose(table[1], [0.111, 0.001, 0.0011, 0.0012, 0.1078, -0.109, -0.2282], atol=1e-9)
        self.assertAlmostEqual(transfer[1, 63] - transfer[1, 0], -0.0034 * 63)

    def test_garbled_or_short_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                slicer.read_referral_sweeps(self.write(folder, 2, garble=5), 2)
            with self.assertRaises(ValueError):
                slicer.read_referral_sweeps(self.write(folder, 2, drop=1), 2)
            with self.assertRaises(FileNotFoundError):
                slicer.read_referral_sweeps(os.path.join(folder, "none.txt"), 2)


class Figures(unittest.TestCase):
    def test_dnl_known_answer(self):
        codes = np.arange(64.0)
        h = 0.003 * codes
        h[8:] += 0.0015
        transfer = np.array([0.2 - h])
        lsb = (h[-1] - h[0]) / 63
        self.assertAlmostEqual(slicer.worst_dnl(transfer)[0], abs(0.0045 / lsb - 1))

    def test_dnl_refuses_a_falling_dac(self):
        with self.assertRaises(ValueError):
            slicer.worst_dnl(np.array([0.003 * np.arange(64.0)]))

    def test_sigma(self):
        self.assertAlmostEqual(slicer.sigma([1.0, 3.0]), np.sqrt(2))
        with self.assertRaises(ValueError):
            slicer.sigma([1.0])
        with self.assertRaises(ValueError):
            slicer.sigma([1.0, np.nan])

    def test_figures_known_answer(self):
        offsets = [0.002, -0.002, 0.004, -0.004]
        levels = [[0.0, -0.0008, 0.0001]]
        referral = [[0.111, -0.0008, 0.111, -0.05, 0.05, -0.048, 0.048]]
        for offset in offsets:
            levels.append([offset, -0.0008 + 2 * offset, 0.0001 + offset])
            referral.append([0.111 + 2 * offset, -0.0008 + 4 * offset, 0.111 + 5 * offset,
                             -0.05, 0.05, -0.048 - offset, 0.048 + offset])
        h = 0.0034 * np.arange(64.0)
        transfer = np.array([0.3 - h for _ in levels])
        result = slicer.figures(np.array(levels), np.array(referral), transfer)
        spread = 1e3 * np.std(offsets, ddof=1)
        self.assertAlmostEqual(result["data_sigma_mv"], spread)
        self.assertAlmostEqual(result["error_code0_sigma_mv"], 2 * spread)
        # the slicer and the threshold error add at mid-scale
        self.assertAlmostEqual(result["error_mid_sigma_mv"], 3 * spread)
        self.assertAlmostEqual(result["error_sigma_mv"], 3 * spread)
        self.assertAlmostEqual(result["whole_path_code0_sigma_mv"], 4 * spread)
        self.assertAlmostEqual(result["whole_path_mid_sigma_mv"], 5 * spread)
        self.assertAlmostEqual(result["tap_difference_sigma_mv"], spread)
        self.assertAlmostEqual(result["tap_mv"], 50.0)
        self.assertEqual(result["samples"], 4)

    def test_worse_of_code0_and_mid_in_both_orders(self):
        referral = np.array([[0.11, 0, 0.11, -0.05, 0.05, -0.05, 0.05]] * 3)
        levels = np.array([[0, 0, 0], [0, 0.004, 0.001], [0, -0.004, -0.001]])
        h = 0.0034 * np.arange(64.0)
        transfer = np.array([0.3 - h for _ in levels])
        result = slicer.figures(levels, referral, transfer)
        self.assertAlmostEqual(result["error_sigma_mv"], result["error_code0_sigma_mv"])
        self.assertGreater(result["error_code0_sigma_mv"], result["error_mid_sigma_mv"])
        result = slicer.figures(levels[:, [0, 2, 1]], referral, transfer)
        self.assertAlmostEqual(result["error_sigma_mv"], result["error_mid_sigma_mv"])
        self.assertGreater(result["error_mid_sigma_mv"], result["error_code0_sigma_mv"])


class Warnings(unittest.TestCase):
    def test_warnings_inside_completed_stepping(self):
        log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node iref\n" \
              "Note: Dynamic gmin stepping completed\n"
        self.assertTrue(slicer.stepping_warnings_only(log))

    def test_unfinished_stepping_or_other_failure(self):
        log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node iref\n"
        self.assertFalse(slicer.stepping_warnings_only(log))
        log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node iref\n"
               "Note: Dynamic gmin stepping completed\nError: measure failed\n")
        self.assertFalse(slicer.stepping_warnings_only(log))
        self.assertFalse(slicer.stepping_warnings_only("Note: Dynamic gmin stepping completed\n"))


class Stimulus(unittest.TestCase):
    def test_decoder_levels(self):
        lines, pins = slicer.therm_sources("m", 32)
        levels = dict((line.split()[0][1:], line.split()[-1]) for line in lines)
        self.assertEqual(pins.split()[0], "m_th7")
        self.assertEqual(levels["m_th4"], "{1*vdd}")
        self.assertEqual(levels["m_th5"], "{0*vdd}")
        self.assertEqual(levels["m_b2"], "{0*vdd}")
        lines, _ = slicer.therm_sources("z", 13)
        levels = dict((line.split()[0][1:], line.split()[-1]) for line in lines)
        self.assertEqual([levels["z_th1"], levels["z_th2"], levels["z_b2"], levels["z_b1"], levels["z_b0"]],
                         ["{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}", "{1*vdd}"])

    def test_first_crossing(self):
        x = np.linspace(-0.05, 0.05, 11)
        self.assertAlmostEqual(slicer.first_crossing(x, 2 * (x - 0.013)), 0.013)
        with self.assertRaises(ValueError):
            slicer.first_crossing(x, 0.013 - x)


if __name__ == "__main__":
    unittest.main()
