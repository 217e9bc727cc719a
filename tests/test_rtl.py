import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from tekpeak.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / name for name in (ROOT / "rtl" / "rx_logic.f").read_text().split()]
BENCHES = ROOT / "tests" / "rtl"
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError("%s is not installed" % name)
    return path


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures


def simulate(top, files, folder, plusargs=()):
    """Compile with Icarus, run, and return the run and its printed figures."""
    binary = Path(folder) / (top + ".vvp")
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", top] + [str(f) for f in files],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise AssertionError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run([tool("vvp"), "-n", str(binary)] + list(plusargs), capture_output=True, text=True)
    return run, figures_of(run.stdout)


def copy_with_patch(patch, folder):
    """Copy the logic and its benches into folder and apply patch there."""
    for part in ("rtl", "benches/logic", "tests/rtl"):
        shutil.copytree(ROOT / part, Path(folder) / part)
    applied = subprocess.run([tool("patch"), "-p1", "-d", str(folder), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise AssertionError("patch did not apply:\n" + applied.stdout + applied.stderr)
    return [Path(folder) / name for name in (ROOT / "rtl" / "rx_logic.f").read_text().split()]


class RtlTestCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="rx_logic_")
        self.addCleanup(shutil.rmtree, self.folder, True)

    def assertClean(self, run, figures):
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("failures", figures, run.stdout)
        self.assertEqual(figures["failures"], 0, run.stdout)


class WordStageTest(RtlTestCase):
    def test_datasheet_pairing(self):
        run, figures = simulate("word_tb", [ROOT / "rtl" / "rx_word.sv", BENCHES / "word_tb.sv"], self.folder)
        self.assertClean(run, figures)
        self.assertGreater(figures["words_checked"], 190)


class PrbsCheckerTest(RtlTestCase):
    def test_checker(self):
        bits = prbs7(127 * 16)
        words = Path(self.folder) / "prbs_words.hex"
        words.write_text("".join("%04x\n" % sum(bits[16 * w + j] << j for j in range(16)) for w in range(127)))
        run, figures = simulate("prbs_tb", [ROOT / "rtl" / "rx_prbs7.sv", BENCHES / "prbs_tb.sv"], self.folder,
                                ["+words=" + str(words)])
        self.assertClean(run, figures)
        self.assertEqual(figures["lock_words"], 3)
        self.assertEqual(figures["injected_errors"], 5)
        self.assertEqual(figures["zero_unlocked_words"], 100)
        self.assertEqual(figures["one_unlocked_words"], 100)
        self.assertEqual(figures["saturated_errors"], 65535)

    def test_missing_sequence_fails(self):
        run, _ = simulate("prbs_tb", [ROOT / "rtl" / "rx_prbs7.sv", BENCHES / "prbs_tb.sv"], self.folder,
                          ["+words=" + str(Path(self.folder) / "absent.hex")])
        self.assertNotEqual(run.returncode, 0)


class RegisterTest(RtlTestCase):
    def test_registers(self):
        run, figures = simulate("regs_tb", SOURCES + [BENCHES / "regs_tb.sv"], self.folder)
        self.assertClean(run, figures)


class TrainingTest(RtlTestCase):
    def train(self, mode, sources=SOURCES, benches=BENCHES, extra=()):
        return simulate("train_tb", sources + [benches / "lane_standin.sv", benches / "train_tb.sv"], self.folder,
                        ["+mode=%d" % mode] + list(extra))

    def test_prbs_channel(self):
        run, figures = self.train(0)
        self.assertClean(run, figures)
        self.assertEqual(figures["trained"], 1)
        self.assertLessEqual(figures["training_words"], 20000)
        self.assertLessEqual(figures["idle_exit_words"], 64)

    def test_transmitter_off(self):
        run, figures = self.train(1)
        self.assertClean(run, figures)
        self.assertEqual(figures["failed"], 1)

    def test_data_not_prbs7(self):
        run, figures = self.train(2)
        self.assertClean(run, figures)
        self.assertEqual(figures["failed"], 1)

    def test_time_out_ends_adaptation(self):
        run, figures = self.train(0, extra=["+timeout=21"])
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertEqual(figures["timeout"], 21)
        self.assertEqual(figures["trained"] + figures["failed"], 1, run.stdout)
        self.assertNotIn("failed: training ends within its bound", run.stdout)
        # without convergence the taps stop short of the post-cursors
        self.assertIn("failed: tap of code 0 within 2 LSB", run.stdout)

    # listed miss: with few cursors and 1 mV of noise the decisions fall in clusters, and the
    # sign-sign tap settles anywhere in the gap around the threshold, up to 4 LSB from the post-cursor
    @unittest.expectedFailure
    def test_clustered_channel(self):
        run, figures = self.train(3)
        self.assertEqual(figures.get("trained"), 1, run.stdout)
        self.assertClean(run, figures)

    def test_tap_pairing_fault_is_seen(self):
        sources = copy_with_patch(ROOT / "tests" / "faults" / "rx_train_tap_pairing.patch", self.folder)
        run, figures = self.train(0, sources, Path(self.folder) / "tests" / "rtl")
        self.assertGreater(figures.get("failures", 0), 0, run.stdout)


class ResetTest(RtlTestCase):
    def test_no_unknown_output(self):
        run, figures = simulate("reset_tb", SOURCES + [ROOT / "benches" / "logic" / "reset_tb.sv"], self.folder)
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertEqual(figures["reset_unknowns"], 0)

    def test_register_without_reset_fails(self):
        sources = copy_with_patch(ROOT / "tests" / "cases" / "reset_idle_unreset.patch", self.folder)
        run, figures = simulate("reset_tb", sources + [Path(self.folder) / "benches" / "logic" / "reset_tb.sv"],
                                self.folder)
        self.assertNotEqual(run.returncode, 0)
        self.assertGreater(figures["reset_unknowns"], 0)


class SynthesisTest(RtlTestCase):
    def test_lint_clean(self):
        lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "rx_logic"]
                              + [str(f) for f in SOURCES], capture_output=True, text=True)
        self.assertEqual(lint.returncode, 0, lint.stderr)
        self.assertNotIn("%Warning", lint.stderr)

    def synthesise(self, sources, top):
        tool("yosys")
        return subprocess.run(["make", "-s", "-C", str(ROOT), "logic-synth", "RTL_SOURCES=" + " ".join(sources),
                               "LOGIC_TOP=" + top, "LOGIC_BUILD=" + self.folder], capture_output=True, text=True)

    def test_no_latch(self):
        run = self.synthesise([str(f.relative_to(ROOT)) for f in SOURCES], "rx_logic")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_latch_is_refused(self):
        run = self.synthesise(["tests/cases/latch_case.sv"], "latch_case")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("latch", (Path(self.folder) / "synth.log").read_text().lower())


if __name__ == "__main__":
    unittest.main()
