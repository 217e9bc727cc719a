import os
import tempfile
import unittest

import numpy as np

from tekpeak import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_tt_analytic.txt")
TRAIN_OUTPUT = os.path.join(CASES, "model_train_output.txt")


class ParameterFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with open(PARAMS) as handle:
            cls.text = handle.read()

    def replaced(self, name, line):
        lines = [line if row.split()[:1] == [name] else row for row in self.text.splitlines()]
        return "\n".join(lines) + "\n"

    def test_known_file(self):
        params = model.parse_params(self.text)
        self.assertEqual(params["corner"], "tt")
        self.assertEqual(len(params["channel_pulse"]), 48 * 16)
        self.assertEqual(sorted(params["ctle_fir"]), list(range(16)))
        self.assertEqual(len(params["ctle_fir"][15]), 96)
        self.assertAlmostEqual(params["summer"][0], 1.48)
        self.assertAlmostEqual(params["tap_v"][63], 0.0991, places=6)
        self.assertEqual(params["clock"], [26.8e-12, 5e-12])
        self.assertEqual(params["seed"], 1)

    def test_round_trip(self):
        params = model.parse_params(self.text)
        again = model.parse_params(model.format_params(params))
        self.assertEqual(again["channel_pulse"], params["channel_pulse"])
        self.assertEqual(again["ctle_comp"][3], params["ctle_comp"][3])

    def test_missing_item(self):
        text = "\n".join(row for row in self.text.splitlines() if not row.startswith("jitter"))
        with self.assertRaisesRegex(model.ParameterError, "missing jitter"):
            model.parse_params(text)

    def test_missing_code(self):
        text = "\n".join(row for row in self.text.splitlines() if not row.startswith("ctle_fir 7 "))
        with self.assertRaisesRegex(model.ParameterError, r"ctle_fir codes \[7\]"):
            model.parse_params(text)

    def test_repeated_item(self):
        with self.assertRaisesRegex(model.ParameterError, "twice"):
            model.parse_params(self.text + "noise 0.002\n")

    def test_unknown_item(self):
        with self.assertRaisesRegex(model.ParameterError, "unknown"):
            model.parse_params(self.text + "gain 2\n")

    def test_garbled_value(self):
        with self.assertRaisesRegex(model.ParameterError, "not a number"):
            model.parse_params(self.replaced("summer", "summer 1.48x 1.5e10 0"))
        with self.assertRaisesRegex(model.ParameterError, "not finite"):
            model.parse_params(self.replaced("bias", "bias nan"))

    def test_count_mismatch(self):
        pulse = model.parse_params(self.text)["channel_pulse"]
        line = "channel_pulse %d %s" % (len(pulse) + 1, " ".join("%g" % value for value in pulse))
        with self.assertRaisesRegex(model.ParameterError, "count"):
            model.parse_params(self.replaced("channel_pulse", line))

    def test_short_pulse(self):
        line = "channel_pulse 16 " + " ".join(["0.01"] * 16)
        with self.assertRaisesRegex(model.ParameterError, "48 UI"):
            model.parse_params(self.replaced("channel_pulse", line))

    def test_compression_range(self):
        line = "ctle_comp 0 3 -0.2 -0.2 0 0 0.3 0.3"
        with self.assertRaisesRegex(model.ParameterError, "span"):
            model.parse_params(self.replaced("ctle_comp", line))


class RunnerOutput(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with open(TRAIN_OUTPUT) as handle:
            cls.text = handle.read()

    def test_known_answer(self):
        figures = model.parse_output("train", self.text)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["bits"], 100000)
        self.assertEqual(figures["idle_exit_words"], 2)
        self.assertEqual(figures["trained"], 1)
        self.assertEqual(len(figures["codes"]), 16)
        self.assertEqual(figures["codes"][0]["post1_code"], 63)
        self.assertAlmostEqual(figures["codes"][3]["post1_mv"], 60.632)
        self.assertEqual(figures["corner"], "tt")

    def test_missing_figure(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("idle_exit_words"))
        with self.assertRaisesRegex(model.RunError, "idle_exit_words"):
            model.parse_output("train", text)

    def test_missing_code_line(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("code 9 "))
        with self.assertRaisesRegex(model.RunError, "codes"):
            model.parse_output("train", text)

    def test_garbled_figure(self):
        with self.assertRaisesRegex(model.RunError, "garbled"):
            model.parse_output("train", self.text.replace("errors = 0", "errors = 0x"))
        with self.assertRaisesRegex(model.RunError, "garbled"):
            model.parse_output("train", self.text.replace("phase_samples = ", "phase_samples = nan"))

    def test_repeated_figure(self):
        with self.assertRaisesRegex(model.RunError, "twice"):
            model.parse_output("train", self.text + "errors = 3\n")

    def test_unknown_line(self):
        with self.assertRaisesRegex(model.RunError, "unexpected"):
            model.parse_output("train", self.text + "%Warning: something\n")

    def test_wrong_mode(self):
        with self.assertRaises(model.RunError):
            model.parse_output("eye", self.text)

    def test_replay_words(self):
        text = "word = 0x3040 error_word = 0x0f\nword = 0x4f14 error_word = 0x00\nnibble_lines = 4\nsamples_run = 10\n"
        figures = model.parse_output("replay", text)
        self.assertEqual(figures["words"], [(0x3040, 0x0f), (0x4f14, 0x00)])
        with self.assertRaises(model.RunError):
            model.parse_output("replay", text.replace("0x4f14", "0x4f1g"))

    def test_register_hex(self):
        lines = ["%s = 0x0000" % name for name, kind in model.REGISTER_FIGURES.items() if kind == "hex"]
        lines += ["idle_port = 1", "released_idle_port = 0", "samples_run = 5"]
        figures = model.parse_output("registers", "\n".join(lines).replace("reset_5 = 0x0000", "reset_5 = 0x0200"))
        self.assertEqual(figures["reset_5"], 512)
        with self.assertRaisesRegex(model.RunError, "garbled"):
            model.parse_output("registers", "\n".join(lines).replace("reset_5 = 0x0000", "reset_5 = 512"))


class EyeDumps(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_summer_known(self):
        path = self.write("summer.txt", "time even odd\n0 0.1 -0.1\n5.2e-12 0.2 -0.05\n")
        data = model.read_summer(path)
        self.assertEqual(list(data["even"]), [0.1, 0.2])
        self.assertEqual(data["odd"][1], -0.05)

    def test_summer_garbled(self):
        with self.assertRaises(ValueError):
            model.read_summer(self.write("a.txt", "time even odd\n0 0.1\n"))
        with self.assertRaises(model.RunError):
            model.read_summer(self.write("b.txt", "time odd even\n0 0.1 0.2\n1e-12 0.1 0.2\n"))
        with self.assertRaises(model.RunError):
            model.read_summer(self.write("c.txt", "time even odd\n1e-12 0.1 0.2\n1e-12 0.1 0.2\n"))

    def test_edges(self):
        path = self.write("edges.txt", "clock time\nckp 3.1e-11\nckn 1.14e-10\nckp 1.98e-10\nckn 2.8e-10\n")
        edges = model.read_edges(path)
        self.assertTrue(np.allclose(edges["ckp"], [3.1e-11, 1.98e-10]))
        self.assertTrue(np.allclose(edges["ckn"], [1.14e-10, 2.8e-10]))

    def test_edges_garbled(self):
        for text in ("ckp 1e-11\n", "clock time\nckq 1e-11\nckn 2e-11\n", "clock time\nckp 2e-11\nckp 1e-11\nckn 3e-11\n",
                     "clock time\nckp 1e-11\n", "clock time\nckp x\nckn 1e-11\n"):
            with self.assertRaises(model.RunError, msg=text):
                model.read_edges(self.write("edges.txt", text))


class RunDescription(unittest.TestCase):
    def test_written_items(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            model.write_run(path, {"mode": "eye", "codes": [12, 8, 26], "phase": "1.5", "trace": None})
            with open(path) as handle:
                self.assertEqual(handle.read(), "mode eye\ncodes 12 8 26\nphase 1.5\n")
            with self.assertRaises(model.RunError):
                model.write_run(path, {"params": "a file"})
            with self.assertRaises(model.RunError):
                model.write_run(path, {"codes": []})


class Trace(unittest.TestCase):
    def test_known_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trace.txt")
            text = "# comment\ntrain 1 2 0 0 32\ntrain 1 16 0 1 33\nscan 1 -8.25 -12.5 -11.0\n"
            with open(path, "w") as handle:
                handle.write(text)
            trace = model.read_trace(path)
            self.assertEqual(trace["train"][1], (1, 16, 0, 1, 33))
            self.assertEqual(trace["scan"][0], (1, -8.25, -12.5, -11.0))
            for bad in (text + "train 1 2 0 0\n", text + "scan 1 x 1 2\n", text + "step 1 2 3\n",
                        "train 1 2 0 0 32\n"):
                with open(path, "w") as handle:
                    handle.write(bad)
                with self.assertRaises(model.RunError, msg=bad):
                    model.read_trace(path)


if __name__ == "__main__":
    unittest.main()
