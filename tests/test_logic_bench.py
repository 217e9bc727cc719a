import copy
import os
import unittest

import numpy as np

from tekpeak import logic_bench, model

PARAMS = os.path.join(os.path.dirname(__file__), "cases", "model_tt_analytic.txt")
OUTPUT = os.path.join(os.path.dirname(__file__), "cases", "model_train_output.txt")


def train_result(**changes):
    with open(OUTPUT) as handle:
        result = model.parse_output("train", handle.read())
    result.update(changes)
    return result


def registers_result(**changes):
    result = {"reset_%d" % address: value for address, value in logic_bench.RESET_VALUES.items()}
    result.update({"readback_%d" % address: value for address, value in logic_bench.READBACK.items()})
    result.update(readonly_1=0, manual_codes=logic_bench.MANUAL_PATTERN, manual_ports=logic_bench.MANUAL_PATTERN,
                  idle_control=0x000d, idle_port=1, released_codes=0, released_idle_port=0)
    result.update(changes)
    return result


class ShorterChannel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.pulse = np.array(model.read_params(PARAMS)["channel_pulse"])
        cls.short = np.array(logic_bench.shorter_channel(cls.pulse))

    def test_nominal_loss_keeps_the_pulse(self):
        same = np.array(logic_bench.shorter_channel(self.pulse, 14.0))
        self.assertLess(np.max(np.abs(same - self.pulse)), 0.01 * np.max(self.pulse))

    def test_less_loss_raises_the_peak(self):
        self.assertGreater(self.short.max(), 1.3 * self.pulse.max())
        self.assertLess(self.short.max(), 2.0 * self.pulse.max())
        self.assertLess(abs(np.argmax(self.short) - np.argmax(self.pulse)), 16)

    def test_variants_state_their_change(self):
        params = model.read_params(PARAMS)
        sets = logic_bench.variants(params)
        self.assertEqual(sorted(sets), ["broken", "quiet", "short"])
        broken, _ = sets["broken"]
        self.assertAlmostEqual(max(broken["channel_pulse"]), 0.01 * max(params["channel_pulse"]))
        quiet, reason = sets["quiet"]
        self.assertEqual(quiet["noise"], [0.0])
        self.assertIn("offset", reason)
        self.assertEqual(params["noise"], [1e-3])


class Cases(unittest.TestCase):
    def test_nominal(self):
        self.assertTrue(logic_bench.case_nominal({"nominal": train_result()})[0])
        self.assertFalse(logic_bench.case_nominal({"nominal": train_result(errors=1)})[0])
        self.assertFalse(logic_bench.case_nominal({"nominal": train_result(bits=99984)})[0])
        self.assertFalse(logic_bench.case_nominal({"nominal": train_result(prbs_locked=0)})[0])

    def test_failed_with_reset_codes(self):
        good = train_result(trained=0, failed=1, ctle_code=0, tap_code=0, err_code=0)
        self.assertTrue(logic_bench.case_broken({"broken": good})[0])
        for change in ({"trained": 1, "failed": 0}, {"tap_code": 3}, {"training_ended": 0}):
            result = dict(good, **change)
            self.assertFalse(logic_bench.case_broken({"broken": result})[0], change)
            self.assertFalse(logic_bench.case_transmitter_off({"transmitter_off": result})[0], change)

    def test_tap_rail(self):
        result = train_result()
        for code in (13, 14, 15):
            result["codes"][code].update(post1_mv=-3.0, tap=0, rail=1)
        self.assertTrue(logic_bench.case_tap_rail({"short_score": result})[0])
        broken = copy.deepcopy(result)
        broken["codes"][14]["tap"] = 2
        self.assertFalse(logic_bench.case_tap_rail({"short_score": broken})[0])
        broken = copy.deepcopy(result)
        broken["codes"][15]["rail"] = 0
        self.assertFalse(logic_bench.case_tap_rail({"short_score": broken})[0])
        self.assertFalse(logic_bench.case_tap_rail({"short_score": dict(result, trained=0, failed=1)})[0])
        self.assertFalse(logic_bench.case_tap_rail({"short_score": train_result()})[0])

    def test_tap_against_post_cursor(self):
        result = train_result()
        for row in result["codes"]:
            row["tap"] = row["post1_code"]
        self.assertTrue(logic_bench.case_tap_post_cursor({"nominal": result})[0])
        for offset in (3, -3):
            broken = copy.deepcopy(result)
            broken["codes"][6]["tap"] += offset
            self.assertFalse(logic_bench.case_tap_post_cursor({"nominal": broken})[0], offset)
        result["codes"][6]["tap"] += 2
        self.assertTrue(logic_bench.case_tap_post_cursor({"nominal": result})[0])

    def test_score_against_eye(self):
        eye = train_result(ctle_code=0, tap_code=40)
        score = train_result(ctle_code=7, tap_code=1)
        self.assertTrue(logic_bench.case_score({"short_score": score, "short_eye": eye})[0])
        self.assertFalse(logic_bench.case_score({"short_score": eye, "short_eye": eye})[0])
        self.assertFalse(logic_bench.case_score({"short_score": eye, "short_eye": score})[0])

    def test_idle_exit(self):
        self.assertTrue(logic_bench.case_idle_exit({"nominal": train_result(idle_exit_words=64)})[0])
        self.assertFalse(logic_bench.case_idle_exit({"nominal": train_result(idle_exit_words=65)})[0])
        self.assertFalse(logic_bench.case_idle_exit({"nominal": train_result(retrained=1)})[0])

    def test_registers(self):
        self.assertTrue(logic_bench.case_registers({"registers": registers_result()})[0])
        for change in ({"reset_5": 0}, {"readback_6": 0x0008}, {"readonly_1": 0xffff}, {"manual_ports": 0},
                       {"idle_port": 0}, {"released_codes": 0xb5a7}):
            self.assertFalse(logic_bench.case_registers({"registers": registers_result(**change)})[0], change)


if __name__ == "__main__":
    unittest.main()
