"""Memory of the data and error StrongARMs on the lane's own clock.

Each slicer decides levels held for a whole ckp period on its real summer,
fed from the pads through the term and the CTLE, and clocked by clkbuf
through the lane's routes (lane_static). A probe follows two decisions of
+150 mV or of -150 mV at the slicer's own input, and a bisection over
transients finds the probe level at which the decision turns, once after
each sign. A probe's level is read at the slicer's input where its clock pin
passes 90 % of vdd, close to the slicer's sampling instant, so that the
summer's own settling from the prior (the error summer's is the slower) is
not counted as the slicer's memory. The calibration and the alternating input
are read where the pin passes 10 % of vdd on its way up, before any kick.
"""
import argparse
import os
import sys

import numpy as np

from tekpeak import bench, measure, transmitter

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "history.sp")
UI = bench.UI
PERIOD = 2 * UI
STEP = 2e-12

# codes: ctle flat, no tap current, and an error threshold low enough that +-150 mV at the error
# slicer's input lies inside the summer's swing at every corner
CTLE_CODE = 0
TAP_CODE = 0
ERROR_CODE = 8

# first rising ck6_p at the source; each held level starts half a period before its edge
PHASE = 150e-12
PRIOR = 0.150
PRIORS = 2
LEAD_IN = 4
ALTERNATE = 0.005
# alternating run on each slicer, and the decisions left out at its start
ALTERNATE_CYCLES = 12
ALTERNATE_SETTLE = 2
# the read alternating level must lie this close to its aim, or the run does not test +-5 mV
ALTERNATE_TOLERANCE = 0.0015
ALTERNATE_RUNS = 3

# bisection of each probe at the slicer's input, to 0.16 mV. Every corner's trips lie within 0.11 mV of
# zero, and trip() refuses one outside the bracket.
BRACKET = 0.005
HALVINGS = 6
# a decided 0 may lie this far above a decided 1 (the level read differs from run to run)
OVERLAP = 0.05e-3

# calibration: source differential levels, in an order whose running sum stays near zero
CALIBRATION_SPAN = 0.42
CALIBRATION_POINTS = 21

# probe levels read where the clock pin rises through SAMPLE of vdd, other levels where it rises
# through BEFORE; decisions read this long before the next vdd/2 crossing
SAMPLE = 0.9
BEFORE = 0.1
READ_BEFORE = 5e-12
# a latch output between these fractions of vdd is an unresolved decision
UNRESOLVED = (0.2, 0.8)

SLICERS = {
    "data": {"clock": "v(xlane.ckp_e)", "plus": "v(xlane.xeven.sp_s)", "minus": "v(xlane.xeven.sn_s)",
             "q": "v(xlane.qe)"},
    "error": {"clock": "v(xlane.ckp_x)", "plus": "v(xlane.xsp_s)", "minus": "v(xlane.xsn_s)",
              "q": "v(xlane.qx)"},
}
VECTORS = ["v(ck6_p)"] + [name for slicer in SLICERS.values() for name in slicer.values()] + ["v(xlane.ckn_o)"]


# measurement

def slicer_samples(time, clock, plus, minus, q, vdd, sample=SAMPLE, phase=PHASE, period=PERIOD,
                   read_before=READ_BEFORE):
    """Level and decision of every clock edge of one slicer.

    Returns a dict from the symbol index k (the level held for the bench edge at phase + k periods)
    to (level, decision). The level is plus - minus where the clock pin rises through the fraction
    sample of vdd, the first such crossing after its vdd/2 crossing for a fraction above one half
    and the last before it otherwise, and the decision is the latch output read_before the next
    vdd/2 crossing, so the last edge makes none. A latch output that lies
    inside UNRESOLVED there is no decision, and is given as None. An edge outside the first half
    period after its bench edge or a missing or garbled trace is refused.
    """
    time = np.asarray(time, dtype=float)
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    traces = {}
    for name, values in (("clock", clock), ("plus", plus), ("minus", minus), ("q", q)):
        if values is None:
            raise ValueError("%s is missing" % name)
        traces[name] = measure._waveform(time, values)[1]
    edges = measure.crossings(time, traces["clock"], vdd / 2, "rise")
    if not 0 < sample < 1:
        raise ValueError("sample must be a fraction of vdd")
    samples_at = measure.crossings(time, traces["clock"], sample * vdd, "rise")
    if len(edges) < 2:
        raise ValueError("the clock has %d rising edges, two or more are needed" % len(edges))
    samples = {}
    for edge, following in zip(edges[:-1], edges[1:]):
        index = int(np.floor((edge - phase) / period))
        lag = edge - phase - index * period
        if not 0 < lag < period / 2:
            raise ValueError("clock edge at %g s lies %g s after its bench edge" % (edge, lag))
        if index in samples:
            raise ValueError("two clock edges for symbol %d" % index)
        if sample > 0.5:
            at = samples_at[(samples_at > edge) & (samples_at < following)][:1]
        else:
            at = samples_at[(samples_at < edge) & (samples_at > edge - period / 2)][-1:]
        if len(at) == 0:
            raise ValueError("clock edge at %g s does not pass %g of vdd" % (edge, sample))
        level = measure.sample(time, traces["plus"] - traces["minus"], at)[0]
        latched = measure.sample(time, traces["q"], [following - read_before])[0]
        unresolved = UNRESOLVED[0] * vdd < latched < UNRESOLVED[1] * vdd
        samples[index] = (float(level), None if unresolved else int(latched > vdd / 2))
    return samples


def trip(levels, decisions, resolution, overlap=OVERLAP):
    """Trip level between the highest level decided 0 and the lowest decided 1.

    Refused when no level was decided one way or the other (the trip lies outside the search),
    when a 0 lies more than overlap above a 1, or when the two lie more than resolution apart.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise ValueError("levels and decisions must be 1-D arrays of one length")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise ValueError("every probe decided %d, the trip lies outside the search" % decisions[0])
    low, high = zeros.max(), ones.min()
    if low - high > overlap:
        raise ValueError("%.3f mV decided 0 above %.3f mV decided 1" % (1e3 * low, 1e3 * high))
    if high - low > resolution:
        raise ValueError("the trip is bracketed only to %.3f mV" % (1e3 * (high - low)))
    return float((low + high) / 2)


def memory(trips):
    """Worst size of the trip after +150 mV less the trip after -150 mV, over the slicers, and the
    slicer it belongs to. trips maps a slicer name to (after_plus, after_minus)."""
    if not trips:
        raise ValueError("no slicer trips")
    worst_name, worst = None, -1.0
    for name, pair in sorted(trips.items()):
        after_plus, after_minus = (float(value) for value in pair)
        if not (np.isfinite(after_plus) and np.isfinite(after_minus)):
            raise ValueError("%s trip is not finite" % name)
        size = abs(after_plus - after_minus)
        if size > worst:
            worst_name, worst = name, size
    return worst, worst_name


def alternating_wrong(levels, decisions, aim=ALTERNATE, tolerance=ALTERNATE_TOLERANCE):
    """Count of decisions that differ from the sign of their level, and the count judged. An
    unresolved decision (None) counts as wrong. Every level must alternate in sign and lie within
    tolerance of +-aim, or the run is refused."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.array([-1 if decision is None else decision for decision in decisions])
    unresolved = decisions == -1
    decisions = np.where(unresolved, 1 - (levels > 0), decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must be 1-D arrays of one length, two or more")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    if np.any(np.abs(np.abs(levels) - aim) > tolerance):
        worst = levels[np.argmax(np.abs(np.abs(levels) - aim))]
        raise ValueError("level %.2f mV is not within %.2f mV of +-%.2f mV"
                         % (1e3 * worst, 1e3 * tolerance, 1e3 * aim))
    if np.any(np.sign(levels[1:]) == np.sign(levels[:-1])):
        raise ValueError("the levels do not alternate")
    return int(np.sum(decisions != (levels > 0))), int(levels.size)


def source_for(sources, levels, target):
    """Source level that gives target at the slicer's input, by linear interpolation of a
    calibration (sources and the levels they gave). The levels must rise with the source and
    reach the target."""
    sources = np.asarray(sources, dtype=float)
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(sources)
    sources, levels = sources[order], levels[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the slicer level does not rise with the source")
    if not levels[0] <= target <= levels[-1]:
        raise ValueError("%.1f mV lies outside the reach of the source, %.1f to %.1f mV"
                         % (1e3 * target, 1e3 * levels[0], 1e3 * levels[-1]))
    return float(np.interp(target, levels, sources))


# stimulus

def calibration_sources(span=CALIBRATION_SPAN, points=CALIBRATION_POINTS):
    """0, +d, -d, +2d, -2d, ... up to +-span."""
    steps = np.linspace(0, span, (points + 1) // 2)
    order = [0.0]
    for step in steps[1:]:
        order += [step, -step]
    return order


def calibration_plan():
    """Symbols of the calibration run: a lead-in of both signs at half the span, whose first
    decisions the clock buffer's start disturbs, then the calibration levels. Returns the source
    levels and the index of the first calibration level."""
    lead = [CALIBRATION_SPAN / 2, -CALIBRATION_SPAN / 2] * (LEAD_IN // 2)
    return lead + calibration_sources(), len(lead)


def run_includes(sources, vdd, name):
    """Includes of history.sp: bench clocks, and the pads held at sources[k] (differential, at the
    transmitter's source) for the ck6_p edge at PHASE + k periods, with the transient to one period
    past the last."""
    stop = PHASE + len(sources) * PERIOD + PERIOD / 2
    points = transmitter.waveform(list(sources), PHASE - PERIOD / 2, unit_interval=PERIOD)
    run = []
    for side, sign in (("p", 0.5), ("n", -0.5)):
        run += ["vtx_%s tx_source_%s 0 %s" % (side, side, transmitter.pwl(points, sign, transmitter.COMMON_MODE)),
                "rtx_%s tx_source_%s pad_%s %g" % (side, side, side, transmitter.SOURCE_RESISTANCE),
                "ctx_%s pad_%s 0 %g" % (side, side, transmitter.PAD_CAPACITANCE)]
    run.append(".tran %gp %gp 0 %gp" % (STEP * 1e12, stop * 1e12, STEP * 1e12))
    codes = "\n".join([bench.code_sources("c", CTLE_CODE, 4), bench.code_sources("t", TAP_CODE, 6),
                       bench.code_sources("h", ERROR_CODE, 6)])
    return {"history_clocks.spice": bench.bench_clocks(PHASE, stop, vdd, ck1g5=False) + "\n",
            "history_run.spice": "\n".join(run) + "\n" + bench.output_name(name),
            "history_codes.spice": codes + "\n"}


def lead_in(maps):
    """Decisions of both signs on both slicers before the first symbol that is read."""
    return [maps["data"](PRIOR), maps["data"](-PRIOR)] * (LEAD_IN // 2)


def probe_plan(maps, probes):
    """Symbols of one bisection run: for each slicer and sign, PRIORS decisions of that sign and
    then the probe. probes maps (slicer, sign) to the probe level. Returns the source levels and a
    dict from (slicer, sign) to the probe's symbol index."""
    sources = lead_in(maps)
    where = {}
    for slicer in SLICERS:
        for sign in (1, -1):
            sources += [maps[slicer](sign * PRIOR)] * PRIORS
            where[(slicer, sign)] = len(sources)
            sources.append(maps[slicer](probes[(slicer, sign)]))
    return sources, where


def alternating_plan(maps):
    """Symbols of the alternating run: +-5 mV on the data slicer, then on the error slicer. Returns
    the source levels and, for each slicer, the symbol indices that are judged with their aims."""
    sources = lead_in(maps)
    judged = {}
    for slicer in SLICERS:
        aims = [ALTERNATE * (1 if k % 2 == 0 else -1) for k in range(ALTERNATE_CYCLES)]
        judged[slicer] = [(len(sources) + k, aims[k]) for k in range(ALTERNATE_SETTLE, ALTERNATE_CYCLES)]
        sources += [maps[slicer](aim) for aim in aims]
    return sources, judged


# runs

def read_run(path, vdd, sample=SAMPLE):
    """Each slicer's samples from the file that history.sp writes, levels read at sample."""
    data = measure.read_wrdata(path)
    missing = [vector for vector in ["time"] + VECTORS if vector not in data]
    if missing:
        raise ValueError("%s lacks %s" % (path, ", ".join(missing)))
    found = {}
    for slicer, nodes in SLICERS.items():
        found[slicer] = slicer_samples(data["time"], data[nodes["clock"]], data[nodes["plus"]],
                                       data[nodes["minus"]], data[nodes["q"]], vdd, sample)
    return found


def run(setup, name, sources, sample=SAMPLE):
    """One transient of history.sp; returns each slicer's samples, levels read at sample."""
    setup.run(name, DECK, run_includes(sources, setup.vdd, name))
    return read_run(os.path.join(setup.folder, name + ".txt"), setup.vdd, sample)


def read(samples, slicer, index):
    if index not in samples[slicer]:
        raise ValueError("%s slicer made no decision on symbol %d" % (slicer, index))
    return samples[slicer][index]


def calibrate(setup):
    """Maps from each slicer's input level to the source level, from a staircase of held levels."""
    sources, first = calibration_plan()
    samples = run(setup, "calibration", sources, BEFORE)
    maps = {}
    for slicer in SLICERS:
        levels = [read(samples, slicer, index)[0] for index in range(first, len(sources))]
        maps[slicer] = (lambda target, levels=levels: source_for(sources[first:], levels, target))
    return maps


def search(setup, maps):
    """Bisection of the four probes, all in each run. Returns, for each (slicer, sign), the trip
    and every prior level read at the slicer's input at the probes' instant (SAMPLE), where the
    slicer's own kick has taken part of the 150 mV set before it, and the reason for each trip that
    trip() refused, which then has no trip."""
    brackets = {(slicer, sign): [-BRACKET, BRACKET] for slicer in SLICERS for sign in (1, -1)}
    seen = {key: ([], []) for key in brackets}
    priors = {key: [] for key in brackets}
    for step in range(HALVINGS):
        probes = {key: sum(bracket) / 2 for key, bracket in brackets.items()}
        sources, where = probe_plan(maps, probes)
        samples = run(setup, "probe_%d" % step, sources)
        for (slicer, sign), index in where.items():
            level, decision = read(samples, slicer, index)
            # a probe that the slicer leaves unresolved for a whole period sits on its trip
            for judged in ((0, 1) if decision is None else (decision,)):
                seen[(slicer, sign)][0].append(level)
                seen[(slicer, sign)][1].append(judged)
            for before in range(1, PRIORS + 1):
                prior_level, prior_decision = read(samples, slicer, index - before)
                if prior_decision != (sign > 0):
                    raise ValueError("%s slicer decided %s on a prior of %.1f mV"
                                     % (slicer, prior_decision, 1e3 * prior_level))
                priors[(slicer, sign)].append(prior_level)
            brackets[(slicer, sign)][1 if decision is None else decision] = probes[(slicer, sign)]
    resolution = 2 * BRACKET / 2 ** HALVINGS * 1.5
    trips, refused = {}, {}
    for key, (levels, decisions) in seen.items():
        try:
            trips[key] = trip(levels, decisions, resolution)
        except ValueError as error:
            refused[key] = str(error)
    return trips, priors, refused


def alternate(setup, maps):
    """Wrong decisions and decisions judged of the alternating run. A level read off its aim (the
    summer's input to the slicer moves with the slicer's own state) is corrected at its source
    and the run repeated, up to ALTERNATE_RUNS runs."""
    sources, judged = alternating_plan(maps)
    for attempt in range(ALTERNATE_RUNS):
        samples = run(setup, "alternating_%d" % attempt, sources, BEFORE)
        pairs = {slicer: [read(samples, slicer, index) for index, _ in plan] for slicer, plan in judged.items()}
        off = [abs(level - aim) for slicer, plan in judged.items() for (level, _), (_, aim) in zip(pairs[slicer], plan)]
        if max(off) <= ALTERNATE_TOLERANCE or attempt == ALTERNATE_RUNS - 1:
            break
        for slicer, plan in judged.items():
            gain = ALTERNATE / (maps[slicer](ALTERNATE) - maps[slicer](0.0))
            for (level, _), (index, aim) in zip(pairs[slicer], plan):
                sources[index] += (aim - level) / gain
    wrong, count = 0, 0
    for slicer in judged:
        slicer_wrong, slicer_count = alternating_wrong([level for level, _ in pairs[slicer]],
                                                       [decision for _, decision in pairs[slicer]])
        wrong += slicer_wrong
        count += slicer_count
    return wrong, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="StrongARM memory after decisions of either sign, on the lane's clock")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    setup = bench.prepare(args.corner, args.folder or os.path.join(ROOT, "build", "history", args.corner))

    maps = calibrate(setup)
    trips, priors, refused = search(setup, maps)
    wrong, judged = alternate(setup, maps)

    # a trip refused leaves its slicer's memory and the worst unprinted, so the memory row fails
    for (slicer, sign), reason in sorted(refused.items()):
        print("unmet, so memory_mv is not printed: %s slicer trip after %+.0f mV: %s"
              % (slicer, sign * PRIOR * 1e3, reason))
    print("error_code = %d" % ERROR_CODE)
    for slicer in SLICERS:
        for sign, name in ((1, "plus"), (-1, "minus")):
            if (slicer, sign) in trips:
                print("%s_trip_after_%s_mv = %.4f" % (slicer, name, 1e3 * trips[(slicer, sign)]))
        if (slicer, 1) in trips and (slicer, -1) in trips:
            print("%s_memory_mv = %.4f" % (slicer, 1e3 * abs(trips[(slicer, 1)] - trips[(slicer, -1)])))
        print("%s_prior_least_mv = %.1f" % (slicer, 1e3 * min(min(abs(v) for v in priors[(slicer, sign)])
                                                              for sign in (1, -1))))
    if not refused:
        worst, _ = memory({slicer: (trips[(slicer, 1)], trips[(slicer, -1)]) for slicer in SLICERS})
        print("memory_mv = %.4f" % (1e3 * worst))
    print("alternating_wrong = %d" % wrong)
    print("alternating_judged = %d" % judged)
    print("cpu_s = %.1f" % setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
