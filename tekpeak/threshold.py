"""Error threshold of every err_code, measured in place at one corner.

The threshold is the even summer's differential output at which the error
slicer's decision turns from 0 to 1, with the real CTLE driving the even,
odd and error summers and every slicer on its summer. The curve comes from
DC operating points, with the trip taken where the error summer's outputs
cross. Clocked searches at three codes in the lane without deserialisers,
on its clock buffer and routes, then give the curve's offset and gain in
operation, and the middle code must lie on the line through the outer two.
At each of those codes every probe follows a decision of each sign, of one
size at the error slicer pins: the largest that the summer reaches on both
sides of the threshold at that code, which is the error summer's reach on
its short side (the positive side at every check code, where the summer
saturates). The centre is the mean of the trips after a 0 and after a 1,
and the hysteresis half their difference.
"""
import argparse
import os
import shutil
import sys

import numpy as np

from tekpeak import bench, corners, priors

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "err_summer", "err_dec", "err_dac", "strongarm", "srlatch",
         "deser4", "clkbuf"]
CODES = 64
UI = 1 / 12e9

# differential input from a current through the term's two 160 kOhm bias resistors
BIAS_RESISTANCE = 160e3
# at ff_hot the error summer of code 60 did not cross zero within 250 mV
SWEEP_LOW = -0.03
SWEEP_HIGH = 0.45
SWEEP_STEP = 0.01

CHECK_CODES = (16, 32, 48)
# searches at each check code, in the lane without deserialisers on its clock buffer (tekpeak.priors).
# Each probe follows a prior of either sign, at the pad level PRIOR (source, differential) on the side
# that reaches less far at the error slicer pins, which is where the summer saturates, and on the other
# side at the level that gives the same size there (scaled onto it over the warm-up pairs).
PRIOR = 0.6
PRIOR_TOLERANCE = 0.1
WARMUP = 10
PAIRS = 40
STEP = 4e-12
# step about the dc threshold and the width it is searched to, at the even summer output; the trips
# after a 0 and after a 1 lay 15 to 16 mV either side of their mean at ss_hot
SPAN = 0.016
WIDTH = 0.0005
# widest gap at the summer output between the levels decided 0 and 1, and the largest overlap
GAP = 0.001
OVERLAP = 0.0005
# a search ends after this many probes in a row that leave its bracket as wide as it was; where the
# summer stops following the pad level, further probes only repeat the last level until PAIRS are spent
STALL = 3
# the odd slots sit this far above the probes at the even summer output, so that the odd slicer decides
# 1 after either even decision and the summers' tap is the same at every probe
ODD_ABOVE = 0.02
CLOCK_PHASE = 50e-12
CLOCK_STOP = 1.2e-9
CLOCK_OUTPUT = "stair_clock"
# the middle check code's clocked trip must lie this close to the line through the outer two
CHECK_TOLERANCE = 1.0e-3
# the term's 50 Ohm per side halves the source's swing at the pads
PAD_DIVIDER = 0.5


def code_bits(value, width=6):
    if not 0 <= value < (1 << width):
        raise ValueError("code %d does not fit %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_sources(prefix, value, width):
    return "\n".join("v%s%d %s%d 0 dc {%d*vdd}" % (prefix, bit, prefix, bit, level)
                     for bit, level in zip(reversed(range(width)), code_bits(value, width)))


def codes_include(ctle_code, tap_code):
    """ctle and tap codes of threshold_dc.sp and threshold_stair.sp, the front end in place: term,
    bias, ctle, both data summers with their slicers and the error path."""
    return code_sources("c", ctle_code, 4) + "\n" + code_sources("t", tap_code, 6) + "\n"


def sweep_currents():
    """Injected currents of the dc sweep, as start, stop and step."""
    scale = 1 / (2 * BIAS_RESISTANCE)
    return SWEEP_LOW * scale, SWEEP_HIGH * scale, SWEEP_STEP * scale


def read_sweep(path, codes=CODES):
    """The dc sweep file as (scale, even, error), each of shape (codes, points)."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError("%s is empty" % path)
    if rows[0] != ["i-sweep", "v(sp,sn)", "v(xp,xn)"]:
        raise ValueError("%s does not start with the header of the threshold sweep" % path)
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError("%s holds a word that is not a number" % path) from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError("%s has rows of the wrong width" % path)
    if not np.all(np.isfinite(data)):
        raise ValueError("%s holds a value that is not finite" % path)
    if len(data) == 0 or len(data) % codes:
        raise ValueError("%s has %d rows, not a whole sweep for each of %d codes" % (path, len(data), codes))
    points = len(data) // codes
    scale = data[:, 0].reshape(codes, points)
    if not np.allclose(scale, scale[0]) or np.any(np.diff(scale[0]) <= 0):
        raise ValueError("%s does not repeat one rising sweep for every code" % path)
    return scale, data[:, 1].reshape(codes, points), data[:, 2].reshape(codes, points)


def dc_thresholds(even, error):
    """Even summer output where the error summer output crosses 0 upwards,
    one value per row, linearly interpolated. A row with no crossing, or
    with more than one, is an error."""
    even = np.asarray(even, dtype=float)
    error = np.asarray(error, dtype=float)
    if even.shape != error.shape or even.ndim != 2 or even.shape[1] < 2:
        raise ValueError("even and error must be arrays of one shape, one row per code")
    values = []
    for code, (y, e) in enumerate(zip(even, error)):
        rising = np.nonzero((e[:-1] < 0) & (e[1:] >= 0))[0]
        falling = np.nonzero((e[:-1] >= 0) & (e[1:] < 0))[0]
        if len(rising) != 1 or len(falling):
            raise ValueError("the error summer output of code %d crosses 0 upwards %d times and downwards %d times"
                             % (code, len(rising), len(falling)))
        index = rising[0]
        fraction = -e[index] / (e[index + 1] - e[index])
        values.append(y[index] + fraction * (y[index + 1] - y[index]))
    return np.array(values)


def stair_includes(vdd, first_edge, odd_level, stop):
    """Clocks and pads of threshold_stair.sp: the bench clocks into the lane's clock buffer, and the
    pads' slot masks with the odd slots at odd_level."""
    return {"stair_clocks.spice": bench.bench_clocks(CLOCK_PHASE, stop, vdd, ck1g5=False) + "\n",
            "stair_pads.spice": priors.pad_sources(first_edge, odd_level)}


def clock_run(name=CLOCK_OUTPUT):
    """Control block of the calibration run: the pads at rest, the ckp crossings at the slicer pins."""
    return (bench.output_name(name) + "iinject xlane.inn_t xlane.inp_t dc 0\n" + code_sources("h", 0, 6) + "\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\nsave v(xlane.ckp_e)\n"
            + "tran 4p %gp 0 4p\nwrdata {$output}.txt v(xlane.ckp_e)\n.endc\n" % (CLOCK_STOP * 1e12))


def search_run(vdd, err_code, current, gain, first_edge):
    """Injection, threshold code and control block of one code's searches: the error slicer after
    priors of each sign, each probe preceded by a prior of equal size at the error slicer pins.
    gain is the pad level's gain to the even summer output at the code's threshold."""
    searches = [priors.Search("after_one", "error", 1, 0.0, SPAN, WIDTH, gain, "summer"),
                priors.Search("after_zero", "error", -1, 0.0, SPAN, WIDTH, gain, "summer")]
    lines = priors.control(0, searches, first_edge, vdd, PRIOR, STEP, warmup=WARMUP, pairs=PAIRS, servo=True,
                           stall=STALL)
    return ("iinject xlane.inn_t xlane.inp_t dc %g\n" % current + code_sources("h", err_code, 6) + "\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n")


def code_trips(table):
    """Centre and hysteresis of one code's searches at the even summer output, and the priors' sizes
    at the error slicer pins. The centre is the mean of the trips after a 0 and after a 1, the
    hysteresis half the trip after a 0 less the trip after a 1. Priors of the two signs that differ
    by more than PRIOR_TOLERANCE of their mean are an error."""
    priors.check_priors(table, ("error",))
    after_one = priors.trip(table, "error", 1, level="summer", gap=GAP, overlap=OVERLAP)["level"]
    after_zero = priors.trip(table, "error", -1, level="summer", gap=GAP, overlap=OVERLAP)["level"]
    plus, minus, worst = priors.prior_sizes(table)
    if worst > PRIOR_TOLERANCE * (plus + minus) / 2:
        raise ValueError("priors of %.1f and %.1f mV differ by up to %.1f mV" % (1e3 * plus, 1e3 * minus, 1e3 * worst))
    return {"centre": (after_one + after_zero) / 2, "hysteresis": (after_zero - after_one) / 2,
            "after_one": after_one, "after_zero": after_zero, "prior_plus": plus, "prior_minus": minus}


def first_edge(setup):
    """First ckp crossing at the even slicer pins that the searches time their slots from."""
    includes = stair_includes(setup.vdd, CLOCK_STOP / 2, 0.0, CLOCK_STOP)
    includes["stair_run.spice"] = clock_run()
    setup.run(CLOCK_OUTPUT, "threshold_stair.sp", includes)
    return float(priors.pin_edges(os.path.join(setup.folder, CLOCK_OUTPUT + ".txt"), setup.vdd)[0])


def stair_check(setup, ctle_code, tap_code, err_code, current, gain, edge):
    """Centre, hysteresis and prior sizes at one code from its searches after priors."""
    stop = edge + (2 * PAIRS + 2) * priors.PERIOD
    includes = stair_includes(setup.vdd, edge, ODD_ABOVE / gain, stop)
    includes["threshold_codes.spice"] = codes_include(ctle_code, tap_code)
    includes["stair_run.spice"] = search_run(setup.vdd, err_code, current, gain, edge)
    log, _ = setup.run("stair_%d" % err_code, "threshold_stair.sp", includes)
    return code_trips(priors.read_records(log, 0))


def measure_curve(setup, ctle_code=0, tap_code=32, check_codes=CHECK_CODES):
    """Thresholds of all codes in volts of the even summer output from dc operating points, the
    clocked thresholds at check_codes (dicts of code_trips()), and the clocked correction (offset
    at code 0, slope per code) of the dc curve. Raises when the middle check code lies off the
    correction. The model takes the corrected curve."""
    setup.run("threshold_dc", "threshold_dc.sp", {"threshold_codes.spice": codes_include(ctle_code, tap_code)})
    scale, even, error = read_sweep(os.path.join(setup.folder, "threshold_dc.txt"))
    curve = dc_thresholds(even, error)
    rscale = float(corners.corners(crossings=True)[setup.corner].get("params", {}).get("rscale", 1.0))
    edge = first_edge(setup)
    checks = {}
    for code in check_codes:
        # injection that puts the even summer at the dc threshold of this code, and the gain from the pad
        # source there; the ctle input takes the pads' swing whole through the coupling capacitors
        current = float(np.interp(curve[code], even[code], scale[code]))
        slope = float(np.interp(current, (scale[code][1:] + scale[code][:-1]) / 2,
                                np.diff(even[code]) / np.diff(scale[code])))
        slope /= 2 * BIAS_RESISTANCE * rscale
        if slope <= 0:
            raise RuntimeError("the even summer falls with its input at code %d" % code)
        checks[code] = stair_check(setup, ctle_code, tap_code, code, current, slope * PAD_DIVIDER, edge)
    centres = {code: item["centre"] for code, item in checks.items()}
    return curve, checks, clocked_correction(curve, centres)


def clocked_correction(curve, checks, tolerance=CHECK_TOLERANCE):
    """Offset at code 0 and slope per code of the clocked thresholds against
    the dc curve, from the line through the lowest and highest check codes.
    Every other check code's clocked offset must lie within tolerance of
    that line."""
    if len(checks) < 3:
        raise ValueError("the staircase needs three check codes, it has %d" % len(checks))
    codes = sorted(checks)
    offsets = {code: checks[code] - curve[code] for code in codes}
    if not all(np.isfinite(value) for value in offsets.values()):
        raise ValueError("a staircase threshold is not finite")
    low, high = codes[0], codes[-1]
    slope = (offsets[high] - offsets[low]) / (high - low)
    offset = offsets[low] - slope * low
    for code in codes[1:-1]:
        miss = offsets[code] - (offset + slope * code)
        if abs(miss) > tolerance:
            raise ValueError("the clocked threshold of code %d lies %.2f mV off the line through codes %d and %d, "
                             "more than %g mV" % (code, 1e3 * miss, low, high, 1e3 * tolerance))
    return float(offset), float(slope)


def corrected(curve, correction):
    """The dc curve moved by the clocked offset and slope."""
    offset, slope = correction
    return np.asarray(curve, dtype=float) + offset + slope * np.arange(len(curve))


def curve_figures(curve):
    """LSB, largest and smallest step (in LSB) and monotonicity of a curve."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
        raise ValueError("a threshold curve has %d finite values" % CODES)
    lsb = (curve[-1] - curve[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the threshold falls from code 0 to code %d" % (CODES - 1))
    steps = np.diff(curve) / lsb
    return {"lsb": lsb, "step_max_lsb": float(steps.max()), "step_min_lsb": float(steps.min()),
            "monotonic": int(np.all(steps > 0))}


def prepare(corner, folder):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(corners.header(corner, crossings=True))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corners.spiceinit())
    parts = []
    for cell in CELLS:
        path = os.path.join(ROOT, "build", "netlist", cell + ".spice")
        if not os.path.exists(path):
            raise FileNotFoundError("%s is missing, run make netlist" % path)
        parts.append(open(path).read())
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(parts))
    with open(os.path.join(folder, "static.spice"), "w") as handle:
        handle.write(bench.static_lane())
    return bench.Setup(folder, corner, float(corners.corners(crossings=True)[corner]["vdd"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="error threshold of every err_code, in place")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--ctle-code", type=int, default=0)
    parser.add_argument("--tap-code", type=int, default=32)
    args = parser.parse_args(argv)
    folder = args.folder or os.path.join(ROOT, "build", "threshold", args.corner)
    setup = prepare(args.corner, folder)
    dc, checks, correction = measure_curve(setup, args.ctle_code, args.tap_code)
    curve = corrected(dc, correction)
    figures = curve_figures(curve)
    print("err_threshold_v = " + " ".join("%.6g" % value for value in curve))
    print("clocked_offset_mv = %.3f" % (correction[0] * 1e3))
    print("clocked_slope_uv_per_code = %.3f" % (correction[1] * 1e6))
    for code, item in checks.items():
        print("dc_code%d_mv = %.3f" % (code, dc[code] * 1e3))
        for name in ("centre", "after_one", "after_zero", "hysteresis", "prior_plus", "prior_minus"):
            print("%s_code%d_mv = %.3f" % (name, code, item[name] * 1e3))
    print("threshold_code0_mv = %.3f" % (curve[0] * 1e3))
    print("threshold_code32_mv = %.3f" % (curve[32] * 1e3))
    print("threshold_code63_mv = %.3f" % (curve[63] * 1e3))
    print("threshold_lsb_mv = %.4f" % (figures["lsb"] * 1e3))
    print("threshold_step_max_lsb = %.4f" % figures["step_max_lsb"])
    print("threshold_step_min_lsb = %.4f" % figures["step_min_lsb"])
    print("threshold_monotonic = %d" % figures["monotonic"])
    for name, cpu in setup.runs.items():
        print("cpu_%s_s = %.1f" % (name, cpu))
    print("cpu_s = %.1f" % setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
