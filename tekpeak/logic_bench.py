"""Self-checking bench of rx_logic closed around the lane model at tt."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from tekpeak import channel, model

ROOT = model.ROOT
PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt_analytic.txt")

# special channels, each a stated change to the tt file
SHORT_LOSS_DB = 8.0
SHORT_BAND = (30e9, 45e9)
BROKEN_SCALE = 0.01
QUIET_OFFSET = 0.002

SHORT_RUN_BITS = 4000
TAP_TOLERANCE = 2
IDLE_EXIT_LIMIT = 64
RESET_VALUES = {0: 0x0000, 1: 0x0000, 2: 0x0000, 3: 0x0000, 4: 0x0000, 5: 0x0200, 6: 0x0008, 7: 0x0000, 8: 0x0000}
MANUAL_PATTERN = 0xb5a7
READBACK = {2: 0xb5a7, 5: 0x0123, 6: 0x0005, 7: 0x000c}


def leg_transfer(line, frequency):
    abcd = channel.ladder_abcd(line, frequency)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    reference = channel.IMPEDANCE
    return 1 / (a + b / reference + reference * (c + d / reference))


def shorter_channel(pulse, loss_db=SHORT_LOSS_DB):
    """The pulse filtered by the channel model's transfer at loss_db over its transfer at the nominal loss,
    both between 50 ohm ends, rolled off between SHORT_BAND so that the division adds no numerical noise."""
    pulse = np.asarray(pulse, dtype=float)
    count = 8 * len(pulse)
    frequency = np.fft.rfftfreq(count, model.UNIT_INTERVAL / model.SAMPLES_PER_UI)
    frequency[0] = 1.0
    ratio = leg_transfer(channel.design(loss_db), frequency) / leg_transfer(channel.design(), frequency)
    ratio[0] = ratio[0].real
    low, high = SHORT_BAND
    window = np.clip((high - frequency) / (high - low), 0.0, 1.0)
    ratio *= 0.5 * (1 - np.cos(np.pi * window))
    return list(np.fft.irfft(np.fft.rfft(pulse, count) * ratio, count)[:len(pulse)])


def variants(params):
    """Parameter sets of the special cases with the comment that states each change."""
    short = dict(params, channel_pulse=shorter_channel(params["channel_pulse"]))
    broken = dict(params, channel_pulse=[BROKEN_SCALE * value for value in params["channel_pulse"]])
    quiet = dict(params, noise=[0.0], slicer=[QUIET_OFFSET])
    return {
        "short": (short, "channel_pulse filtered to the channel model at %g dB instead of 14 dB" % SHORT_LOSS_DB),
        "broken": (broken, "channel_pulse scaled by %g, a channel that cannot be calibrated" % BROKEN_SCALE),
        "quiet": (quiet, "noise 0 and a data slicer offset of %g V, so 0 V reads as 0" % QUIET_OFFSET),
    }


def runs(folder, paths):
    """Model runs of the bench: name -> (mode, parameter file, run items)."""
    short_bits = {"bits": SHORT_RUN_BITS}
    return {
        "nominal": ("train", paths["tt"], {"bits": 100000}),
        "transmitter_off": ("train", paths["tt"], dict(short_bits, transmitter="off")),
        "transmitter_off_quiet": ("train", paths["quiet"], dict(short_bits, transmitter="off")),
        "short_score": ("train", paths["short"], short_bits),
        "short_eye": ("train", paths["short"], dict(short_bits, tap_share=0)),
        "broken": ("train", paths["broken"], short_bits),
        "registers": ("registers", paths["tt"], {}),
    }


def codes_at_reset(result):
    return result["ctle_code"] == 0 and result["tap_code"] == 0 and result["err_code"] == 0


def ended_failed(result):
    problems = []
    if not result["training_ended"]:
        problems.append("training never ended")
    if result["trained"] or not result["failed"]:
        problems.append("status trained %d failed %d" % (result["trained"], result["failed"]))
    if not codes_at_reset(result):
        problems.append("codes %d, %d, %d" % (result["ctle_code"], result["tap_code"], result["err_code"]))
    return problems


# cases: each returns (passed, reason)

def case_nominal(results):
    result = results["nominal"]
    problems = []
    if not (result["trained"] and result["training_ended"]) or result["failed"]:
        problems.append("status trained %d failed %d" % (result["trained"], result["failed"]))
    if not result["prbs_locked"]:
        problems.append("PRBS7 checker not locked")
    if result["errors"] or result["bits"] < 100000:
        problems.append("%d errors in %d bits" % (result["errors"], result["bits"]))
    if problems:
        return False, ", ".join(problems)
    return True, "trained at ctle %d, tap %d, error threshold %d, 0 errors in %d bits, checker locked" % (
        result["ctle_code"], result["tap_code"], result["err_code"], result["bits"])


def case_transmitter_off(results):
    problems = ended_failed(results["transmitter_off"])
    if problems:
        return False, "transmitter off: " + ", ".join(problems)
    return True, "transmitter off ends failed with codes at reset"


def case_transmitter_off_quiet(results):
    problems = ended_failed(results["transmitter_off_quiet"])
    if problems:
        return False, "transmitter off, no noise, slicer reading 0 V as 0: " + ", ".join(problems)
    return True, "transmitter off with no noise and every decision 0 ends failed with codes at reset"


def case_tap_rail(results):
    result = results["short_score"]
    over = [code for code, row in enumerate(result["codes"]) if row["post1_mv"] < 0]
    if not over:
        return False, "no code over-equalizes on the %g dB channel, so the case cannot fail" % SHORT_LOSS_DB
    wrong = ["code %d tap %d rail %d" % (code, result["codes"][code]["tap"], result["codes"][code]["rail"])
             for code in over if result["codes"][code]["tap"] != 0 or not result["codes"][code]["rail"]]
    problems = []
    if wrong:
        problems.append("over-equalized codes not held at tap 0: " + ", ".join(wrong))
    if not result["trained"] or result["failed"]:
        problems.append("training ended trained %d failed %d" % (result["trained"], result["failed"]))
    if problems:
        return False, "; ".join(problems)
    return True, "codes %s over-equalize, each held at tap 0 with its rail flag, and training ends trained" % (
        ", ".join(str(code) for code in over))


def case_tap_post_cursor(results):
    rows = results["nominal"]["codes"]
    off = ["code %d tap %d against %d" % (code, row["tap"], row["post1_code"]) for code, row in enumerate(rows)
           if abs(row["tap"] - row["post1_code"]) > TAP_TOLERANCE]
    if off:
        return False, "trained tap more than %d LSB from the model's first post-cursor: %s" % (
            TAP_TOLERANCE, ", ".join(off))
    return True, "trained tap within %d LSB of the model's first post-cursor at every code" % TAP_TOLERANCE


def case_score(results):
    score, eye = results["short_score"], results["short_eye"]
    problems = []
    for name, result in (("score", score), ("eye", eye)):
        if not result["trained"]:
            problems.append("%s training did not end trained" % name)
    if problems:
        return False, ", ".join(problems)
    if score["ctle_code"] == eye["ctle_code"]:
        return False, "eye and score both pick ctle code %d" % score["ctle_code"]
    if score["tap_code"] >= eye["tap_code"]:
        return False, "score picks ctle %d with tap %d, not below the eye pick's ctle %d tap %d" % (
            score["ctle_code"], score["tap_code"], eye["ctle_code"], eye["tap_code"])
    return True, "eye alone picks ctle %d (tap %d), the score picks ctle %d (tap %d)" % (
        eye["ctle_code"], eye["tap_code"], score["ctle_code"], score["tap_code"])


def case_broken(results):
    result = results["broken"]
    problems = ended_failed(result)
    if problems:
        return False, ", ".join(problems)
    return True, "ends failed after %d word clocks with codes at reset" % result["training_words"]


def case_idle_exit(results):
    result = results["nominal"]
    problems = []
    if result["idle_exit_words"] > IDLE_EXIT_LIMIT:
        problems.append("%d word clocks to error-free data" % result["idle_exit_words"])
    if result["retrained"]:
        problems.append("codes moved or training ran after idle")
    if problems:
        return False, ", ".join(problems)
    return True, "error-free %d word clocks after idle, codes held" % result["idle_exit_words"]


def case_registers(results):
    result = results["registers"]
    problems = []
    for address, value in RESET_VALUES.items():
        if result["reset_%d" % address] != value:
            problems.append("register %d resets to 0x%04x" % (address, result["reset_%d" % address]))
    for address, value in READBACK.items():
        if result["readback_%d" % address] != value:
            problems.append("register %d reads back 0x%04x" % (address, result["readback_%d" % address]))
    if result["readonly_1"] != RESET_VALUES[1]:
        problems.append("status took a write")
    if result["manual_codes"] != MANUAL_PATTERN or result["manual_ports"] != MANUAL_PATTERN:
        problems.append("manual codes drive 0x%04x, ports 0x%04x" % (result["manual_codes"], result["manual_ports"]))
    if not result["idle_port"] or not result["idle_control"] & 0x4:
        problems.append("idle bit does not reach the idle port")
    if result["released_codes"] != 0 or result["released_idle_port"]:
        problems.append("clearing control leaves codes 0x%04x, idle %d" % (result["released_codes"],
                                                                          result["released_idle_port"]))
    if problems:
        return False, ", ".join(problems)
    return True, "reset values, read back, read-only status, manual codes and idle as specified"


CASES = [
    ("nominal_training", case_nominal),
    ("transmitter_off", case_transmitter_off),
    ("transmitter_off_no_noise", case_transmitter_off_quiet),
    ("tap_rail_held", case_tap_rail),
    ("tap_against_post_cursor", case_tap_post_cursor),
    ("score_against_eye", case_score),
    ("calibration_impossible", case_broken),
    ("idle_exit", case_idle_exit),
    ("register_access", case_registers),
]


def reset_test(folder):
    """Unknown outputs after reset in the Icarus reset test of the logic; None when it cannot run."""
    result = subprocess.run(["make", "--no-print-directory", "-C", ROOT, "logic-reset",
                             "LOGIC_BUILD=" + os.path.join(folder, "logic")], capture_output=True, text=True)
    with open(os.path.join(folder, "reset_test.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = re.findall(r"(?m)^reset_unknowns = (\d+)$", result.stdout)
    if len(found) != 1:
        return None
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic closed around the lane model at tt")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "logic_bench"))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", args.folder)
    if "SIGNOFF_DIR" not in os.environ and os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder, exist_ok=True)

    paths = {"tt": PARAMS}
    params = model.read_params(PARAMS)
    for name, (values, change) in variants(params).items():
        paths[name] = os.path.join(folder, "params_%s.txt" % name)
        model.write_params(values, paths[name], ["%s with %s" % (os.path.relpath(PARAMS, ROOT), change)])

    runner = model.build(os.path.join(folder, "model"))
    plan = runs(folder, paths)
    results = {}
    cpu = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(model.run, runner, os.path.join(folder, name), mode, params_path,
                                     **dict(items, **({"trace": os.path.join(folder, name, "trace.txt")}
                                                      if mode == "train" else {})))
                   for name, (mode, params_path, items) in plan.items()}
        for name, future in futures.items():
            results[name], seconds = future.result()
            cpu += seconds

    failures = 0
    for name, check in CASES:
        passed, reason = check(results)
        failures += not passed
        print("%s %s: %s" % ("PASS" if passed else "FAIL", name, reason))

    unknowns = reset_test(folder)
    if unknowns is None:
        print("the Icarus reset test of the logic did not run, see %s" % os.path.join(folder, "reset_test.log"))
        return 1
    print("model runs took %.1f CPU seconds" % cpu)
    print("failures = %d" % failures)
    print("cases = %d" % len(CASES))
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
