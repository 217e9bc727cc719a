"""Error slicer trip in place, at the trained codes.

The lane without deserialisers runs on its clock buffer and routes at the trained codes, with a
current into the term's bias resistors that puts the error summer output near zero and the pads
on a slow ramp, up and then down, through the error slicer's trip. A live run gives the error
decisions, and a run with the even data and error StrongARMs held in reset (lane_companion) gives
the kick-free level at the error slicer pins at each clock pin edge plus the aperture, which is the
level that the lane's companion run gives the error-path check. The even and odd latches hold 1
throughout, as on the data ones that the check judges. A ramp whose flips are too coarse for the check
is followed by a second ramp over them, in as many periods and so in finer steps.
"""
import os

import numpy as np

from tekpeak import bench, measure, threshold
from tekpeak.priors import PERIOD

CLOCK_PHASE = 50e-12
# injection sweep of the dc run, in amps
SWEEP = (0.0, 2e-6, 2.5e-8)
# calibration: a held run on a wide ramp of the pad source that finds the pad level of zero at the
# error slicer pins; the clocked lane sits about 20 mV below the dc solution there
WIDE = 0.12
WIDE_PERIODS = 16
# the fine ramp spans SPAN either side of that level at the error slicer pins, in RAMP_PERIODS each way,
# so that consecutive decisions lie 0.19 mV apart there and a clean flip resolves to about 0.1 mV. The
# wide ramp's line puts the ramp's centre 0.3 mV under zero at the pins, and the trip sat 0.89 mV above
# that centre (+0.56 mV at the pins) at tt
SPAN = 0.0025
RAMP_PERIODS = 26
RAMP_START = 1.0e-9
LEAD = 0.3e-9
TAIL = 0.2e-9
# the decision is read from the latch this far into the period after its edge
READ_AFTER = 0.75 * PERIOD
# the held run's clock pin edges fall on the live run's within this
EDGE_TOLERANCE = 0.1e-12
# decisions that turn back about a flip, all within this many steps of the first ramp, make one flip at
# the middle of their span; at doubled loads at ss_hot they turned back over three probes 0.17 mV apart.
# The second ramp, which spans only the first one's flips, takes any number of changes
TURN_STEPS = 3
NODES = ("v(xlane.ckp_x)", "v(xlane.xsp_s)", "v(xlane.xsn_s)", "v(xlane.qx)", "v(xlane.qe)", "v(xlane.qo)")


def lane_instance(held, vdd, common=None):
    """trip_lane.spice: lane_static, or lane_companion with its held latch driven to 1 and its clock
    loads' inputs at common; both latches start at 1."""
    ports = "xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0\n"
    start = ".nodeset v(xlane.qo)=%g v(xlane.qbo)=0 v(xlane.qe)=%g v(xlane.qbe)=0\n" % (vdd, vdd)
    if not held:
        return ports + "+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static\n" + start
    return (ports + "+ 0 0 0 0 0 0 0 0 0 0 0 0 quiet ap_src an_src vdd 0 lane_companion\n"
            + "vquiet quiet 0 %g\nvap ap_src 0 {vdd}\nvan an_src 0 0\n" % common + start)


def codes_include(codes, current):
    ctle_code, tap_code, err_code = codes
    return ("\n".join([threshold.code_sources("c", ctle_code, 4), threshold.code_sources("t", tap_code, 6),
                       threshold.code_sources("h", err_code, 6)])
            + "\niinject xlane.inn_t xlane.inp_t dc %.6g\n" % current)


def pad_ramp(points):
    """trip_pads.spice: the ramp node, a PWL of (time, differential pad source level)."""
    pairs = " ".join("%.4fp %.6g" % (time * 1e12, level) for time, level in points)
    return "vramp ramp 0 pwl(%s)\n" % pairs


def wide_points(stop_periods=WIDE_PERIODS, wide=WIDE):
    return [(0.0, 0.0), (LEAD, -wide), (RAMP_START, -wide), (RAMP_START + stop_periods * PERIOD, wide)]


def fine_points(centre, span, periods=RAMP_PERIODS):
    """Pad source levels of the fine ramp: held at centre - span from LEAD, up to centre + span and down
    again over periods each way from RAMP_START."""
    return [(0.0, 0.0), (LEAD, centre - span), (RAMP_START, centre - span),
            (RAMP_START + periods * PERIOD, centre + span), (RAMP_START + 2 * periods * PERIOD, centre - span)]


def transient(name, stop):
    return (bench.output_name(name) + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            + "save %s\ntran 2p %.4fp 0 2p\nwrdata {$output}.txt %s\n.endc\n" % (" ".join(NODES), stop * 1e12,
                                                                                   " ".join(NODES)))


def dc_sweep(name, sweep=SWEEP):
    return (bench.output_name(name) + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            + "dc iinject %g %g %g\nlet x = v(xlane.xsp_s) - v(xlane.xsn_s)\nwrdata {$output}.txt x\n.endc\n"
            % sweep)


def trip_includes(vdd, held, codes, current, points, run_text, common=None):
    """Includes of error_trip.sp: the lane instance, bench clocks to the ramp's end, codes and
    injection, the pad ramp (at rest where points is empty) and the analysis."""
    points = points or [(0.0, 0.0), (PERIOD, 0.0)]
    stop = max(points[-1][0] + TAIL, 2 * PERIOD)
    return {"trip_lane.spice": lane_instance(held, vdd, common),
            "trip_clocks.spice": bench.bench_clocks(CLOCK_PHASE, stop, vdd, ck1g5=False) + "\n",
            "trip_codes.spice": codes_include(codes, current), "trip_pads.spice": pad_ramp(points),
            "trip_run.spice": run_text}


def zero_current(current, level):
    """Current where the error summer output crosses zero upwards, linearly interpolated, and the
    slope there. Exactly one crossing, with no downward one, is accepted."""
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if current.ndim != 1 or current.shape != level.shape or len(current) < 2:
        raise ValueError("the sweep needs two or more points of current and level")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(level))):
        raise ValueError("a sweep value is not finite")
    if np.any(np.diff(current) <= 0):
        raise ValueError("the sweep's current does not rise")
    rising = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    falling = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise ValueError("the error summer output crosses zero upwards %d times and downwards %d times"
                         % (len(rising), len(falling)))
    index = rising[0]
    slope = (level[index + 1] - level[index]) / (current[index + 1] - current[index])
    return float(current[index] - level[index] / slope), float(slope)


def pad_at(points, times):
    points = np.asarray(points, dtype=float)
    return np.interp(times, points[:, 0], points[:, 1])


def ramp_line(pads, levels):
    """Gain from the pad source to the error slicer pins and the level there at pad level 0, from a
    straight line through the levels of a wide ramp."""
    pads = np.asarray(pads, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if pads.ndim != 1 or pads.shape != levels.shape or len(pads) < 3:
        raise ValueError("the wide ramp needs three or more levels")
    if not (np.all(np.isfinite(pads)) and np.all(np.isfinite(levels))):
        raise ValueError("a wide ramp value is not finite")
    gain, offset = np.polyfit(pads, levels, 1)
    if not gain > 0:
        raise ValueError("the error slicer pins fall with the pad level (gain %g)" % gain)
    return float(gain), float(offset)


def centre_level(pads, levels):
    """Pad source level of zero at the error slicer pins, and the gain from the pad source there, from
    a straight line through the levels of a wide ramp. The zero must lie on the ramp."""
    gain, offset = ramp_line(pads, levels)
    pads = np.asarray(pads, dtype=float)
    centre = -offset / gain
    if not pads.min() <= centre <= pads.max():
        raise ValueError("zero at the error slicer pins lies at pad level %.1f mV, outside the wide ramp"
                         % (centre * 1e3))
    return float(centre), float(gain)


def ramp_trip(levels, decisions, turn_steps=TURN_STEPS):
    """Trip and hysteresis from decisions on a ramp up and then down.

    levels are the kick-free levels at the sampling instants and decisions
    the error decisions there. The ramp turns at the highest level. Up to
    it the decisions must go from 0 to 1, and after it from 1 to 0, each
    side's levels rising or falling throughout. A side changes once, or
    turns back and forth within turn_steps steps of the ramp (None for any
    number). Each flip's level is the middle of the span from the level
    before its first change to the level after its last. Returns a dict:
    trip (mean of the two flips), hysteresis (the flip after zeros less the
    one after ones, over 2), rise, fall, spans (each side's span, low and
    high), span (the wider), resolution (half of it), turns (the most
    changes on one side) and step (the median step of the ramp).
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 4:
        raise ValueError("the ramp needs four or more levels, each with a decision")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a ramp level is not finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("ramp decisions must be 0 or 1")
    top = int(np.argmax(levels))
    sides = {"rise": (levels[:top + 1], decisions[:top + 1], (0, 1)),
             "fall": (levels[top:], decisions[top:], (1, 0))}
    flips = {}
    spans = {}
    turns = 0
    for name, (side, decided, (before, after)) in sides.items():
        step = np.diff(side)
        if not len(step) or (np.any(step <= 0) if name == "rise" else np.any(step >= 0)):
            raise ValueError("the ramp's levels do not %s throughout its %s side" % (name, name))
        changes = np.nonzero(np.diff(decided))[0]
        if not len(changes) or decided[0] != before or decided[-1] != after:
            raise ValueError("on its %s side the ramp's decisions change %d times, from %d to %d"
                             % (name, len(changes), decided[0], decided[-1]))
        first, last = changes[0], changes[-1]
        if turn_steps is not None and last - first > turn_steps - 1:
            raise ValueError("on its %s side the ramp's decisions change %d times over %d steps, more than %d"
                             % (name, len(changes), last - first + 1, turn_steps))
        flips[name] = (side[first] + side[last + 1]) / 2
        spans[name] = tuple(sorted((float(side[first]), float(side[last + 1]))))
        turns = max(turns, len(changes))
    span = max(high - low for low, high in spans.values())
    return {"trip": float((flips["rise"] + flips["fall"]) / 2), "hysteresis": float((flips["rise"] - flips["fall"]) / 2),
            "rise": float(flips["rise"]), "fall": float(flips["fall"]), "spans": spans, "span": float(span),
            "resolution": float(span / 2), "turns": int(turns), "step": float(np.median(np.abs(np.diff(levels))))}


def refine_window(first):
    """Levels at the error slicer pins that the second ramp spans: both flips of the first ramp, with
    one of its steps to spare either side."""
    lows, highs = zip(*first["spans"].values())
    return min(lows) - first["step"], max(highs) + first["step"]


def joined(first, second):
    """The second ramp's trip, refused where one of its flips leaves the first ramp's span of that side
    widened by a step of each ramp. Adds ramps (2) and the first ramp's resolution."""
    spare = first["step"] + second["step"]
    for name in ("rise", "fall"):
        low, high = first["spans"][name]
        inner_low, inner_high = second["spans"][name]
        if inner_low < low - spare or inner_high > high + spare:
            raise ValueError("the second ramp's %s flip spans %.3f to %.3f mV, outside the first ramp's %.3f to "
                             "%.3f mV and a step of each ramp" % (name, inner_low * 1e3, inner_high * 1e3,
                                                                  low * 1e3, high * 1e3))
    return dict(second, ramps=2, first_resolution=first["resolution"])


def read_edges(path, vdd, first):
    data = measure.read_wrdata(path)
    edges = measure.crossings(data["time"], data["v(xlane.ckp_x)"], vdd / 2, "rise")
    edges = edges[(edges > first) & (edges + PERIOD < data["time"][-1])]
    if len(edges) < 4:
        raise ValueError("%s holds %d clock pin edges after %.3g ns" % (path, len(edges), first * 1e9))
    return data, edges


def pin_level(data, instants):
    return measure.sample(data["time"], data["v(xlane.xsp_s)"] - data["v(xlane.xsn_s)"], instants)


def ramp_run(setup, run, name, current, points, aperture):
    """A live and a held run on one pad ramp: the pad source levels, the kick-free levels at the error
    slicer pins and the error decisions at the sampling instants, and the CPU time."""
    stop = points[-1][0] + TAIL
    cpu = run(name + "_live", False, current, points, transient(name + "_live", stop))
    cpu += run(name + "_held", True, current, points, transient(name + "_held", stop))
    live, live_edges = read_edges(os.path.join(setup.folder, name + "_live.txt"), setup.vdd, RAMP_START)
    held, held_edges = read_edges(os.path.join(setup.folder, name + "_held.txt"), setup.vdd, RAMP_START)
    if len(live_edges) != len(held_edges) or np.max(np.abs(live_edges - held_edges)) > EDGE_TOLERANCE:
        raise RuntimeError("the held %s run's clock pin edges do not fall on the live run's" % name)
    decisions = (measure.sample(live["time"], live["v(xlane.qx)"], live_edges + READ_AFTER) > setup.vdd / 2)
    for node in ("v(xlane.qe)", "v(xlane.qo)"):
        if np.any(measure.sample(live["time"], live[node], live_edges + READ_AFTER) < setup.vdd / 2):
            raise RuntimeError("%s decided 0 on the ramp, where the tap must hold one state" % node)
    instants = held_edges + aperture
    return pad_at(points, instants), pin_level(held, instants), decisions.astype(int), cpu


def measure_trip(setup, codes, aperture, common, limit):
    """The error slicer's trip at its pins in place, kick-free at its sampling instant, at the trained
    codes: a dict of ramp_trip() and the injection, the ramp's centre and gain, the ramps run and the
    CPU time. A first ramp whose resolution is not under limit is followed by a second one."""
    def run(name, held, current, points, text):
        includes = trip_includes(setup.vdd, held, codes, current, points, text, common)
        return setup.run(name, "error_trip.sp", includes)[1]

    cpu = run("trip_dc", False, 0.0, [], dc_sweep("trip_dc"))
    sweep = measure.read_wrdata(os.path.join(setup.folder, "trip_dc.txt"))
    current, slope = zero_current(sweep["i-sweep"], sweep["x"])

    # the clocked lane sits 17 to 31 mV below the dc solution at the pins, so the first wide ramp moves the
    # injection onto the clocked zero and the second places the fine ramp
    wide = wide_points()
    for name in ("trip_wide_dc", "trip_wide"):
        cpu += run(name, True, current, wide, transient(name, wide[-1][0] + TAIL))
        data, edges = read_edges(os.path.join(setup.folder, name + ".txt"), setup.vdd, RAMP_START)
        edges = edges[edges + aperture < wide[-1][0]]
        pads, levels = pad_at(wide, edges + aperture), pin_level(data, edges + aperture)
        if name == "trip_wide_dc":
            current -= ramp_line(pads, levels)[1] / slope
    centre, gain = centre_level(pads, levels)

    pads, levels, decisions, ramp_cpu = ramp_run(setup, run, "trip", current, fine_points(centre, SPAN / gain),
                                                 aperture)
    cpu += ramp_cpu
    result = dict(ramp_trip(levels, decisions), ramps=1)

    # a flip that turned back, or one too coarse for limit, is ramped again over the first ramp's flips,
    # placed by a line through the first ramp's own levels
    if not result["resolution"] < limit:
        low, high = refine_window(result)
        line_gain, offset = ramp_line(pads, levels)
        points = fine_points(((low + high) / 2 - offset) / line_gain, (high - low) / 2 / line_gain)
        _, levels, decisions, ramp_cpu = ramp_run(setup, run, "trip_second", current, points, aperture)
        cpu += ramp_cpu
        result = joined(result, ramp_trip(levels, decisions, turn_steps=None))
    result.update(current=current, centre=centre, gain=gain, cpu=cpu)
    return result
