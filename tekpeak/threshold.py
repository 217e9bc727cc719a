"""Error threshold of every err_code, measured in place at one corner.

The threshold is the even summer's differential output at which the error
slicer's decision turns from 0 to 1, with the real CTLE driving the even,
odd and error summers and every slicer on its summer. The curve comes from
DC operating points, with the trip taken where the error summer's outputs
cross. Clocked staircases at three codes then give the curve's offset and
gain in operation: the clocked trip differs from the DC one by an offset and
a gain (at ss_hot about -3 mV at code 16 and +3.5 mV at code 48), and the
middle code must lie on the line through the outer two.
"""
import argparse
import os
import shutil
import sys

import numpy as np

from tekpeak import bench, corners, measure

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "err_summer", "err_dec", "err_dac", "strongarm", "srlatch"]
CODES = 64
UI = 1 / 12e9

# differential input from a current through the term's two 160 kOhm bias resistors
BIAS_RESISTANCE = 160e3
SWEEP_LOW = -0.03
SWEEP_HIGH = 0.45
SWEEP_STEP = 0.01

CHECK_CODES = (16, 32, 48)
# staircase about the dc threshold, one step per ckp period, its step given at the even summer output;
# each ramp's 24 steps of 0.7 mV span +-8.1 mV, past the clocked trip's distance from the dc curve (3.7 mV
# at the crossing of ss_hot devices with fast passives)
STAIR_STEPS = 24
STAIR_STEP = 0.0007
STAIR_SETTLE = 2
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


def pads(level):
    """The far end's sources behind 50 Ohm and the pad capacitance."""
    return "vpad_p pad_src_p 0 %s\nvpad_n pad_src_n 0 %s\n" % level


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


def stair_levels(step, steps=STAIR_STEPS):
    """Pad levels of the staircase, centred on 0: a ramp up in steps of step,
    then the same ramp down. A slicer's trip moves with its last decisions
    (at ss_hot by about 2.5 mV), so the up ramp, decided 0 until it trips,
    finds the trip after zeros and the down ramp the trip after ones; their
    mean is the threshold that random data sees."""
    up = (np.arange(steps) - (steps - 1) / 2) * step
    return np.concatenate([up, up[::-1]])


def ramp_trips(levels, decisions, steps=STAIR_STEPS):
    """Threshold and hysteresis from the up ramp and the down ramp of a
    staircase: the mean of their trips, and half the up trip less the down
    trip."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != (2 * steps,) or decisions.shape != (2 * steps,):
        raise ValueError("a staircase has %d levels and decisions, not %d" % (len(levels), 2 * steps))
    # the levels are read at the summer output, where the last decision's kickback leaves a trace, so
    # only the direction of each half is checked, not every step
    if not levels[steps - 1] > levels[0] or not levels[-1] < levels[steps]:
        raise ValueError("the staircase does not ramp up and then down")
    up = stair_threshold(levels[:steps], decisions[:steps])
    down = stair_threshold(levels[steps:], decisions[steps:])
    return (up + down) / 2, (up - down) / 2


def stair_start():
    """Time of the staircase's first clock edge, which threshold_stair.sp holds."""
    return STAIR_SETTLE * 2 * UI


def stair_includes(err_code, current, pad_step):
    """Clocked staircase about the dc threshold of err_code: the injection holds the input near it
    and the pads add one step of pad_step each ckp period. Returns the includes of threshold_stair.sp
    and the count of levels."""
    period = 2 * UI
    start = stair_start()
    edge = 15e-12
    levels = stair_levels(pad_step)
    # clock edge k at start + k periods samples level k; each step lands in the low half before it
    times, values = [0.0], [0.0]
    for index, level in enumerate(levels):
        at = start + (index - 0.45) * period
        times += [at, at + edge]
        values += [values[-1], level]
    plus = "pwl(" + " ".join("%.2fp %.6g" % (t * 1e12, 0.35 + v / 2) for t, v in zip(times, values)) + ")"
    minus = "pwl(" + " ".join("%.2fp %.6g" % (t * 1e12, 0.35 - v / 2) for t, v in zip(times, values)) + ")"
    run = ("iinject inn inp dc %g\n" % current + code_sources("h", err_code, 6) + "\n"
           + bench.output_name("stair_%d" % err_code))
    return {"stair_pads.spice": pads((plus, minus)), "stair_run.spice": run}, len(levels)


def stair_threshold(levels, decisions, least=3):
    """Threshold from decisions taken at known input levels: the midpoint
    between the highest level decided 0 and the lowest decided 1. Every 0
    must lie below every 1, and each side needs least decisions."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise ValueError("levels and decisions must be sequences of one length")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is not 0 or 1")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if len(zeros) < least or len(ones) < least:
        raise ValueError("the staircase has %d decisions of 0 and %d of 1, %d of each are needed"
                         % (len(zeros), len(ones), least))
    if zeros.max() >= ones.min():
        raise ValueError("a level of %.4g V decided 0 lies above one of %.4g V decided 1" % (zeros.max(), ones.min()))
    return (zeros.max() + ones.min()) / 2


def stair_check(setup, ctle_code, tap_code, err_code, current, pad_step):
    """Threshold and hysteresis at one code from the clocked staircase."""
    includes, count = stair_includes(err_code, current, pad_step)
    includes["threshold_codes.spice"] = codes_include(ctle_code, tap_code)
    setup.run("stair_%d" % err_code, "threshold_stair.sp", includes)
    start = stair_start()
    data = measure.read_wrdata(os.path.join(setup.folder, "stair_%d.txt" % err_code))
    time = data["time"]
    edges = measure.crossings(time, data["v(ck)"], setup.vdd / 2, "rise")
    edges = edges[edges > start - UI / 2]
    if len(edges) < count:
        raise RuntimeError("the staircase at code %d has %d clock edges for %d levels" % (err_code, len(edges), count))
    edges = edges[:count]
    levels = measure.sample(time, data["v(sp,sn)"], edges)
    decisions = (measure.sample(time, data["v(xq)"], edges + UI) > setup.vdd / 2).astype(int)
    return ramp_trips(levels, decisions)


def measure_curve(setup, ctle_code=0, tap_code=32, check_codes=CHECK_CODES):
    """Thresholds of all codes in volts of the even summer output from dc
    operating points, the clocked staircase thresholds at check_codes, the
    clocked correction (offset at code 0, slope per code) of the dc curve,
    and the staircases' hysteresis at check_codes. Raises when the middle check code lies off the correction. The
    model takes the corrected curve."""
    setup.run("threshold_dc", "threshold_dc.sp", {"threshold_codes.spice": codes_include(ctle_code, tap_code)})
    scale, even, error = read_sweep(os.path.join(setup.folder, "threshold_dc.txt"))
    curve = dc_thresholds(even, error)
    checks, hysteresis = {}, {}
    rscale = float(corners.corners(crossings=True)[setup.corner].get("params", {}).get("rscale", 1.0))
    for code in check_codes:
        # injection that puts the even summer at the dc threshold of this code, and the pad step that moves it
        # by STAIR_STEP there; the ctle input takes the pad step whole through the coupling capacitors
        current = float(np.interp(curve[code], even[code], scale[code]))
        slope = float(np.interp(current, (scale[code][1:] + scale[code][:-1]) / 2,
                                np.diff(even[code]) / np.diff(scale[code])))
        slope /= 2 * BIAS_RESISTANCE * rscale
        if slope <= 0:
            raise RuntimeError("the even summer falls with its input at code %d" % code)
        checks[code], hysteresis[code] = stair_check(setup, ctle_code, tap_code, code, current,
                                                     STAIR_STEP / slope / PAD_DIVIDER)
    return curve, checks, clocked_correction(curve, checks), hysteresis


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
    dc, checks, correction, hysteresis = measure_curve(setup, args.ctle_code, args.tap_code)
    curve = corrected(dc, correction)
    figures = curve_figures(curve)
    print("err_threshold_v = " + " ".join("%.6g" % value for value in curve))
    print("clocked_offset_mv = %.3f" % (correction[0] * 1e3))
    print("clocked_slope_uv_per_code = %.3f" % (correction[1] * 1e6))
    for code, value in checks.items():
        print("dc_code%d_mv = %.3f" % (code, dc[code] * 1e3))
        print("staircase_code%d_mv = %.3f" % (code, value * 1e3))
        print("hysteresis_code%d_mv = %.3f" % (code, hysteresis[code] * 1e3))
    print("threshold_code0_mv = %.3f" % (curve[0] * 1e3))
    print("threshold_code32_mv = %.3f" % (curve[32] * 1e3))
    print("threshold_code63_mv = %.3f" % (curve[63] * 1e3))
    print("threshold_lsb_mv = %.4f" % (figures["lsb"] * 1e3))
    print("threshold_step_max_lsb = %.4f" % figures["step_max_lsb"])
    print("threshold_step_min_lsb = %.4f" % figures["step_min_lsb"])
    print("threshold_monotonic = %d" % figures["monotonic"])
    print("cpu_s = %.1f" % setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
