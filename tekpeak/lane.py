"""Model and lane benches: block characterisation, training on the model, and the transistor lane."""
import argparse
import os
import sys

import numpy as np

from tekpeak import bench, characterise, clocking, errortrip, lanemeasure, measure, prbs, transmitter
from tekpeak.bench import UI

FILL_BITS = 30
# the compared bits are whole PRBS7 periods, at least two so that every sequence bit visits both paths
LEAST_PERIODS = 2
MOST_PERIODS = 3
# bits sent after the compared ones; the last compared bit reaches its ck1g5 word 18 UI after it is
# sent, but the odd latch's median delay takes every toggle of the run, so a shorter tail moves it
TAIL_BITS = 40
# latency search below one PRBS7 period, so the lock is unique
MAX_LATENCY = 120
START = 0.5e-9
# lane transient's fixed step, trapezoidal: 0.23 mV rms off a 1 ps run on the summer outputs (tt). A step
# that the solver chooses up to 3 or 10 ps was 1.8 to 4.3 mV rms off or stalled on iref, and gear at 2 ps
# took as many newton iterations at four times the error
LANE_STEP = 2e-12
# the idle run: the lane's supply energy over IDLE_UIS unit intervals from IDLE_START, held in idle throughout
IDLE_START = 0.6e-9
IDLE_UIS = 12
EYE_OFFSETS = np.arange(-80, 81) * 1e-12

MODEL_BITS = 100000
# the lane bench trains only; the runner's long run after training is kept short
LANE_TRAINING_BITS = 4096

# band about the error slicer's trip left out of the error-path check: the characterisation's hysteresis
# plus the margin of the level reading; and the least count of expected ones and of expected zeros.
# The margin holds the even slicer's kick through the ctle into the error summer (0.16 to 0.34 mV at
# ss_hot and tt), the aperture's 0.25 ps resolution on x's slope near the trip (up to 0.4 mV) and the
# companion's departure from the lane run, which the odd summer bounds (0.4 to 0.5 mV)
LEVEL_MARGIN = 0.001
ERROR_PATH_LEAST = 8
# the trip ramp's resolution must stay under this share of the band
TRIP_RESOLUTION_SHARE = 0.1
# the companion run stands for the lane run only while its clock pin edges fall on the lane run's
# within COMPANION_EDGE_TOLERANCE and its latches toggle within COMPANION_TOGGLE_TOLERANCE of them
COMPANION_EDGE_TOLERANCE = 0.1e-12
COMPANION_TOGGLE_TOLERANCE = 1e-12
# a clock pin edge belongs to the trunk edge within this
PIN_PAIRING = 5e-12
# the companion run ends this long after the last sampling instant it reads
COMPANION_TAIL = 0.1e-9
# the replayed strongarm outputs are straight lines within this of the lane run's
REPLAY_TOLERANCE = 0.5e-3
# the transistors' ones against the model's at the sampling instant, for the run length: the median
# ratio was 0.951 at tt and 0.942 at ss_hot
MODEL_LEVEL_SCALE = 0.92

# lane transient

SOLVERS = {"klu": ".options klu reltol=5e-3\n", "sparse": ".options reltol=5e-3\n"}


def lane_includes(bits, codes, phase, stop, vdd, idle=False, name="lane", solver="klu"):
    """Run, clock, code and solver includes of lane.sp: the whole lane on PRBS7 through the channel at
    the trained codes; with idle, the lane held in idle from the start (clock buffers and tails gated,
    codes held) while the data and the bench clocks run on. The run writes name.txt."""
    ctle_code, tap_code, err_code = codes
    run = ["vidle idle 0 %s" % ("{vdd}" if idle else "0"), transmitter.transmitter(bits, START).rstrip(),
           ".tran %gp %gp 0 %gp" % (LANE_STEP * 1e12, stop * 1e12, LANE_STEP * 1e12)]
    return {"lane_run.spice": "\n".join(run) + "\n" + bench.output_name(name),
            "lane_solver.spice": SOLVERS[solver],
            "lane_clocks.spice": bench.bench_clocks(phase, stop, vdd) + "\n",
            "lane_codes.spice": "\n".join([bench.code_sources("c", ctle_code, 4), bench.code_sources("t", tap_code, 6),
                                           bench.code_sources("h", err_code, 6)]) + "\n"}


def replay_source(name, node, time, wave):
    """Behavioural source name on node following wave within REPLAY_TOLERANCE, its times on the
    10 fs grid of the bench's sources.

    A pwl() of time in a B source sets no breakpoints. A PWL voltage source
    breaks the time step at every corner, and the companion run took 2.8
    CPU s a UI with it against 1.1 with this (ss_hot).
    """
    time, wave = lanemeasure.decimated(time, wave, REPLAY_TOLERANCE)
    grid = np.round(time * 1e14)
    kept = np.r_[True, np.diff(grid) > 0]
    pairs = ["%.2fp, %.6g" % (instant * 1e12, value) for instant, value in zip(time[kept], wave[kept])]
    rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "%s %s 0 v=pwl(time, %s)" % (name, node, ",\n+ ".join(rows))


def run_lane_deck(setup, name, deck, includes):
    """Run deck with the includes that includes(solver) gives, on klu, and on the sparse solver where
    klu finds no operating point. Returns (CPU seconds of the run that finished, its solver)."""
    try:
        return setup.run(name, deck, includes("klu"))[1], "klu"
    except RuntimeError as error:
        if "operating point" not in str(error):
            raise
    return setup.run(name, deck, includes("sparse"))[1], "sparse"


def companion_includes(lane_run, bits, codes, phase, stop, vdd, common, solver="klu"):
    """Includes of companion.sp: the lane run's stimulus, clocks, codes and solver, the level of the clock
    loads' inputs, and the lane run's even StrongARM outputs (lane_run, its read wrdata) as sources."""
    includes = lane_includes(bits, codes, phase, stop, vdd, name="companion", solver=solver)
    lines = ["vquiet quiet 0 %g" % common,
             replay_source("bap_src", "ap_src", lane_run["time"], lane_run["v(xlane.xeven.ap)"]),
             replay_source("ban_src", "an_src", lane_run["time"], lane_run["v(xlane.xeven.an)"])]
    includes["companion_drive.spice"] = "\n".join(lines) + "\n"
    return includes


def bench_phase(phase_samples, pin_lag):
    """Source delay of the bench ck6_p that puts its pin crossing phase_samples samples after a bit
    boundary of the transmitter, as the model's bench clocks are placed."""
    pin = START + phase_samples * characterise.DT
    delay = pin - bench.BENCH_EDGE / 2 - pin_lag
    return delay % (2 * UI) + 2 * UI


def words(data, prefix, times, vdd):
    """Deserialiser words [q0..q3] sampled at the given times."""
    columns = [measure.sample(data["time"], data["v(%s%d)" % (prefix, bit)], times) for bit in range(4)]
    return (np.array(columns).T > vdd / 2).astype(int)


def nibbles(even, odd, error):
    """Replay rows (even, odd, error) with q3..q0 as bits 3..0, one a ck1g5 edge."""
    weights = np.array([1, 2, 4, 8])
    return [tuple(int(value) for value in row)
            for row in zip(even @ weights, odd @ weights, error @ weights)]


class ErrorPathUnchecked(ValueError):
    """The error-path check holds too few decisions of one expected value clear of the band to tell a
    working error path from a stuck, swapped, late or offset one. check holds the counts it found."""

    def __init__(self, reason, check=None):
        super().__init__(reason)
        self.check = check


def error_path_check(decisions, data, levels, band, least_each=ERROR_PATH_LEAST):
    """Error decisions against the bits sent and the error slicer's input level less its trip, one
    entry an even decision.

    Every decision on a data zero must be 0. On a data one a decision is
    expected 1 where its level lies above band and 0 where it lies below
    -band; within the band it is left out. Returns a dict: errors (both
    parts), zero_ones (ones on data zeros), checked, ones and zeros (the
    data ones judged by level and their expected values) and the mask of
    the data ones judged.

    A stuck-at-0 path passes where no decision is expected 1 and a late or
    offset one where none lies near the trip on either side, so the data
    ones judged must hold least_each expected ones and as many zeros.
    """
    decisions = np.asarray(decisions)
    data = np.asarray(data)
    levels = np.asarray(levels, dtype=float)
    if decisions.ndim != 1 or decisions.shape != data.shape or decisions.shape != levels.shape or not len(decisions):
        raise ValueError("%s decisions, %s data bits and %s levels" % (decisions.shape, data.shape, levels.shape))
    if not (np.all(np.isin(decisions, (0, 1))) and np.all(np.isin(data, (0, 1)))):
        raise ValueError("decisions and data bits must be 0 or 1")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if not band >= 0:
        raise ValueError("the band %r is not a size" % band)
    zeros_sent = data == 0
    judged = (data == 1) & (np.abs(levels) >= band)
    expected = (levels > 0).astype(int)
    zero_ones = int(np.count_nonzero(decisions[zeros_sent] == 1))
    level_errors = int(np.count_nonzero(decisions[judged] != expected[judged]))
    ones = int(np.count_nonzero(expected[judged] == 1))
    check = {"errors": zero_ones + level_errors, "zero_ones": zero_ones, "checked": int(np.count_nonzero(judged)),
             "ones": ones, "zeros": int(np.count_nonzero(judged)) - ones, "judged": judged}
    if min(check["ones"], check["zeros"]) < least_each:
        raise ErrorPathUnchecked("the data ones clear of the band hold %d expected ones and %d expected zeros, "
                                 "%d of each are needed" % (check["ones"], check["zeros"], least_each), check)
    return check

def compared_periods(levels, positions, data, trip, band, scale=None, least=ERROR_PATH_LEAST):
    """Fewest whole PRBS7 periods, from LEAST_PERIODS to MOST_PERIODS, whose even data ones are
    predicted to hold least expected ones and least expected zeros clear of the band about trip.

    levels are the model's even summer levels at the sampling instants of
    the even bits at positions (counted from the first compared bit), with
    their data bits. The transistors' ones sit below the model's, so each
    level is scaled by scale before it is judged. Returns the periods and
    the predicted expected ones; where even MOST_PERIODS fall short, those.
    """
    scale = MODEL_LEVEL_SCALE if scale is None else scale
    levels = np.asarray(levels, dtype=float) * scale
    positions = np.asarray(positions)
    data = np.asarray(data)
    if levels.ndim != 1 or levels.shape != positions.shape or levels.shape != data.shape:
        raise ValueError("levels, positions and data bits must be equal 1-D arrays")
    if not positions.size or positions.max() < MOST_PERIODS * prbs.PERIOD - 2:
        raise ValueError("the model's levels end before %d PRBS7 periods" % MOST_PERIODS)
    for periods in range(LEAST_PERIODS, MOST_PERIODS + 1):
        inside = (positions < periods * prbs.PERIOD) & (data == 1)
        ones = int(np.count_nonzero(levels[inside] - trip >= band))
        zeros = int(np.count_nonzero(levels[inside] - trip <= -band))
        if min(ones, zeros) >= least:
            break
    return periods, ones


def summer_eye(time, even, odd, even_edges, odd_edges, sent, aperture, offsets=EYE_OFFSETS):
    """Eye of both summers read at each slicer's clock pin edge, over the decisions that belong to
    the sent bits.

    The decisions of both paths, in time order, are locked to sent; every
    path's samples at its own edges plus each offset then make its eye.
    Returns a dict with height and width (the worse path), the larger
    centre offset, per-path samples and bits, the edges of the sent bits,
    their even-path flags, and their levels at the slicer's sampling
    instant (the edge plus the aperture). The summer output after the edge
    carries the StrongARM's kickback, so that level is extrapolated from
    the quadratic through three samples over the aperture before the edge.
    """
    paths = {}
    for name, edges, wave in (("even", even_edges, even), ("odd", odd_edges, odd)):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges > time[0] - offsets[0] + aperture) & (edges < time[-1] - offsets[-1])]
        paths[name] = (edges, wave, lanemeasure.extrapolated_level(time, wave, edges, aperture))
    instants = np.concatenate([paths["even"][0], paths["odd"][0]])
    is_even = np.concatenate([np.ones(len(paths["even"][0]), bool), np.zeros(len(paths["odd"][0]), bool)])
    values = np.concatenate([paths["even"][2], paths["odd"][2]])
    order = np.argsort(instants)
    instants, is_even, values = instants[order], is_even[order], values[order]
    _, _, latency = measure.compare(sent, (values > 0).astype(int), max_latency=MAX_LATENCY, min_bits=64)
    window = slice(latency, latency + len(sent))
    if len(instants[window]) < len(sent):
        raise RuntimeError("the run ends before every sent bit is decided")
    result = {"instants": instants[window], "is_even": is_even[window], "levels": values[window]}
    heights, centres = [], []
    for name in ("even", "odd"):
        chosen = result["is_even"] == (name == "even")
        samples = measure.eye_samples(time, paths[name][1], result["instants"][chosen], offsets)
        heights.append(measure.eye(samples, np.asarray(sent)[chosen], offsets))
        centres.append(measure.eye_centre_offset(samples, np.asarray(sent)[chosen], offsets))
        result[name] = (samples, np.asarray(sent)[chosen])
    result["height"], result["width"] = measure.worse_eye(*heights)
    result["centre"] = lanemeasure.larger_offset(centres)
    return result


def save_eye(path, eye):
    """Both paths' eye samples and bits of summer_eye, as tekpeak.plots reads them."""
    np.savez(path, offsets=EYE_OFFSETS, even_values=eye["even"][0], even_bits=eye["even"][1],
             odd_values=eye["odd"][0], odd_bits=eye["odd"][1])


def threshold_band(figures):
    """Band about the error slicer's trip left out of the error-path check at this corner."""
    hysteresis = figures["threshold_hysteresis_v"]
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError("the threshold's hysteresis %g V is not a size" % hysteresis)
    return LEVEL_MARGIN + hysteresis


def trip_resolved(resolution, band, share=TRIP_RESOLUTION_SHARE):
    """Refuse a trip in place whose ramp resolution is not under share of the band."""
    if not (np.isfinite(resolution) and resolution >= 0):
        raise ValueError("the trip's resolution %r is not a size" % resolution)
    if not resolution < share * band:
        raise ValueError("the trip's resolution %.3f mV is not under %g of the band, %.3f mV"
                         % (resolution * 1e3, share, band * 1e3))


def trip_check(found, band, share=TRIP_RESOLUTION_SHARE):
    """The trip's figures once its resolution is under share of the band. A trip refused gives no
    figures and the reason, with the span, changes and step that were measured."""
    try:
        trip_resolved(found["resolution"], band, share)
    except ValueError as error:
        ramp = ("first", "second")[found["ramps"] - 1]
        return {}, ("%s, its wider flip spanning %.3f mV with %d changes on the %s ramp, whose steps are %.3f mV"
                    % (error, found["span"] * 1e3, found["turns"], ramp, found["step"] * 1e3))
    return {"error_trip_mv": found["trip"] * 1e3, "error_trip_hysteresis_mv": found["hysteresis"] * 1e3,
            "error_trip_resolution_mv": found["resolution"] * 1e3, "error_trip_turns": found["turns"],
            "error_trip_ramps": found["ramps"]}, None


def analyse(setup, bits, compared_bits, parameters, figures):
    data = measure.read_wrdata(os.path.join(setup.folder, "lane.txt"))
    time = data["time"]
    vdd = setup.vdd
    half = vdd / 2
    results = {}
    sent = np.array(bits[FILL_BITS:FILL_BITS + compared_bits])

    # deserialiser words at the rising ck1g5, where the logic captures them
    word_times = measure.crossings(time, data["v(ck1g5)"], half, "rise")
    word_times = word_times[word_times > START]
    even = words(data, "e", word_times, vdd)
    odd = words(data, "o", word_times, vdd)
    errors_x = words(data, "x", word_times, vdd)
    stream = lanemeasure.lane_stream(even, odd)
    errors, compared, latency = measure.compare(sent, stream, max_latency=MAX_LATENCY, min_bits=64)
    results.update(data_errors=errors, bits=compared)

    # summer eye at each slicer's clock pin edge
    aperture = parameters["clock"][1]
    ckp = measure.crossings(time, data["v(xlane.ckp)"], half, "rise")
    ckn = measure.crossings(time, data["v(xlane.ckn)"], half, "rise")
    eye = summer_eye(time, data["v(xlane.sep)"] - data["v(xlane.sen)"], data["v(xlane.sop)"] - data["v(xlane.son)"],
                     ckp[ckp > START], ckn[ckn > START], sent, aperture)
    results.update(eye_height_mv=eye["height"] * 1e3, eye_width_ui=eye["width"] / UI,
                   edge_offset_ps=eye["centre"] * 1e12, sampling_offset_ps=(eye["centre"] - aperture) * 1e12)

    # error decision of each even bit, and its clock pin edges
    even_bits = np.nonzero(eye["is_even"])[0]
    flat = errors_x.reshape(-1)
    indices = lanemeasure.even_word_index(even_bits + latency)
    if np.any(indices >= len(flat)):
        raise RuntimeError("the error words end before the last even bit compared")
    trunk = eye["instants"][even_bits]
    pins = {}
    for name in ("ckp_e", "ckp_x"):
        edges = measure.crossings(time, data["v(xlane.%s)" % name], half, "rise")
        pins[name] = lanemeasure.paired_edges(trunk, edges, PIN_PAIRING)

    # supply energy over the compared bits at the summer
    t_start = START + FILL_BITS * UI + figures["summer_pulse_peak_s"]
    t_stop = t_start + compared_bits * UI
    results["energy_pj_per_bit"] = measure.energy(time, data["i(vdd)"], vdd, t_start, t_stop, compared_bits)

    # coupling offset: the input's mean over the PRBS7 period from bit 30 against the next period
    results["coupling_offset_mv"] = 1e3 * lanemeasure.coupling_offset(
        time, data["v(xlane.inp)"] - data["v(xlane.inn)"], t_start, prbs.PERIOD * UI, LANE_STEP)

    # clock path and the odd slicer with its latch
    path = clocking.clock_path(time, data["v(ck6_p)"], data["v(ck6_n)"], data["v(xlane.ckp)"], data["v(xlane.ckn)"],
                               vdd, START)
    results.update(clock_delay_p_ps=path.delay_p_s * 1e12, clock_delay_n_ps=path.delay_n_s * 1e12,
                   clock_skew_ps=path.skew_s * 1e12, clock_duty_p_pct=path.duty_p_pct,
                   clock_duty_n_pct=path.duty_n_pct)
    results["slicer_latch_ps"] = 1e12 * lanemeasure.clock_to_output(time, data["v(xlane.ckn)"], data["v(xlane.qo)"],
                                                                    half, 2 * UI)

    save_eye(os.path.join(setup.folder, "eye.npz"), eye)
    lane = {"data": data, "sent": sent, "latency": latency, "eye": eye, "even_bits": even_bits,
            "error_decisions": flat[indices], "pins": pins, "ckn": ckn[ckn > START], "nibbles": nibbles(even, odd, errors_x)}
    return results, lane


def companion_levels(lane, companion, aperture, vdd):
    """Kick-free levels from the companion run at the lane run's sampling instants (clock pin edge
    plus aperture): the error summer's at the error slicer's pins (x) and the even summer's at the
    even slicer's (y) and at the trunk edges that the eye reads (y_trunk). Returns the levels and the
    companion's agreement with the lane run: the largest shift of a clock pin edge, of a latch toggle
    and of the odd summer's level at its sampling instants. Raises RuntimeError where the companion
    does not stand for the lane run."""
    data, pins = lane["data"], lane["pins"]
    time = companion["time"]
    half = vdd / 2
    shifts = []
    for name in ("ckp_e", "ckp_x"):
        edges = measure.crossings(time, companion["v(xlane.%s)" % name], half, "rise")
        shifts.append(np.max(np.abs(lanemeasure.paired_edges(pins[name], edges, PIN_PAIRING) - pins[name])))
    clock_shift = float(max(shifts))
    if clock_shift > COMPANION_EDGE_TOLERANCE:
        raise RuntimeError("the companion run's clock pin edges lie up to %.3g ps off the lane run's"
                           % (clock_shift * 1e12))
    first, last = lane["eye"]["instants"][0], time[-1] - PIN_PAIRING
    toggle_shift = 0.0
    for name in ("qe", "qo"):
        toggles = [np.sort(np.concatenate([measure.crossings(run["time"], run["v(xlane.%s)" % name], half, edge)
                                           for edge in ("rise", "fall")])) for run in (companion, data)]
        ours, theirs = (values[(values > first) & (values < last)] for values in toggles)
        matched = lanemeasure.matched_toggles(ours, theirs, COMPANION_TOGGLE_TOLERANCE)
        if len(matched) != len(ours):
            raise RuntimeError("the companion run's %s toggles before it matches the lane run's" % name)
        toggle_shift = max(toggle_shift, float(np.max(np.abs(matched - theirs[-len(matched):]))))
    instants = lane["ckn"][(lane["ckn"] > first) & (lane["ckn"] + aperture < min(time[-1], data["time"][-1]))]
    odd = [measure.sample(run["time"], run["v(xlane.sop)"] - run["v(xlane.son)"], instants + aperture)
           for run in (companion, data)]
    odd_shift = float(np.max(np.abs(odd[0] - odd[1])))
    if odd_shift > LEVEL_MARGIN:
        raise RuntimeError("the companion run's odd summer lies up to %.3g mV off the lane run's, beyond the "
                           "level margin" % (odd_shift * 1e3))
    trunk = lane["eye"]["instants"][lane["even_bits"]]
    return {"x": measure.sample(time, companion["v(xlane.xsp_s)"] - companion["v(xlane.xsn_s)"],
                                pins["ckp_x"] + aperture),
            "y": measure.sample(time, companion["v(xlane.sep)"] - companion["v(xlane.sen)"], pins["ckp_e"] + aperture),
            "y_trunk": measure.sample(time, companion["v(xlane.sep)"] - companion["v(xlane.sen)"], trunk + aperture),
            "clock_shift": clock_shift, "toggle_shift": toggle_shift, "odd_shift": odd_shift}


def error_path(lane, levels, parameters, figures, threshold, trip):
    """Error-path figures from the lane run's error decisions and the companion's levels, against the
    error slicer's trip at its pins. Without a trip (None) only the figures that do not depend on it."""
    band = threshold_band(figures)
    data = lane["sent"][lane["even_bits"]]
    table = np.asarray(parameters["err_threshold"], dtype=float)
    lsb = (table[-1] - table[0]) / (len(table) - 1)
    results = {"threshold_mv": threshold * 1e3, "threshold_band_mv": band * 1e3, "level_margin_mv": LEVEL_MARGIN * 1e3,
               "threshold_lsb_mv": lsb * 1e3, "companion_clock_shift_ps": levels["clock_shift"] * 1e12,
               "companion_toggle_shift_ps": levels["toggle_shift"] * 1e12,
               "companion_odd_shift_mv": levels["odd_shift"] * 1e3}
    mean, rms, low, high = lanemeasure.reading_error(lane["eye"]["levels"][lane["even_bits"]], levels["y_trunk"])
    results.update(quadratic_error_mean_mv=mean * 1e3, quadratic_error_rms_mv=rms * 1e3,
                   quadratic_error_low_mv=low * 1e3, quadratic_error_high_mv=high * 1e3)
    ones = data == 1
    results["ones_median_mv"] = (float(np.median(levels["y"][ones])) - threshold) * 1e3
    results["error_ones_decided"] = int(np.count_nonzero(np.asarray(lane["error_decisions"])[ones] == 1))
    if trip is None:
        return results
    try:
        check = error_path_check(lane["error_decisions"], data, levels["x"] - trip, band)
        results["error_path_errors"] = check["errors"]
    except ErrorPathUnchecked as error:
        check = error.check
        results["unchecked"] = ["error path: %s" % error]
    judged = check["judged"]
    rms, worst = lanemeasure.tracking(levels["x"][judged], levels["y"][judged], threshold)
    results.update(error_path_zero_ones=check["zero_ones"], error_path_checked=check["checked"],
                   error_path_ones=check["ones"], error_path_zeros=check["zeros"], tracking_rms_mv=rms * 1e3,
                   tracking_worst_mv=worst * 1e3, tracking_rms_lsb=rms / lsb, tracking_worst_lsb=worst / lsb)
    return results

def total_errors(results):
    """The lane's errors: wrong data bits, error-path disagreements, wrong replayed words and their
    disagreeing error bits. None unless every one of the four counts is there."""
    names = ("data_errors", "error_path_errors", "replay_wrong_words", "replay_error_bits_wrong")
    if any(results.get(name) is None for name in names):
        return None
    return sum(int(results[name]) for name in names)


def replay_mismatches(words_out, sent, is_even, levels, band):
    """Words that rx_logic built from the lane's nibbles, against the bits sent, and their error bits
    judged as error_path_check judges the lane's.

    Word bit 0 is the first received, and error word bit k belongs to word
    bit 2k + 1, the k-th even bit. levels[j] is the level of sent bit j
    (even bits only) less the trip, or None where the lane bench has no
    kick-free levels or trip. Returns (wrong data words, the check's dict);
    the check is None where its decisions are too few to judge or levels is
    None, and the reason then comes third.
    """
    if not words_out:
        raise ValueError("rx_logic built no words")
    stream = np.array([(word >> bit) & 1 for word, _ in words_out for bit in range(16)])
    _, _, latency = measure.compare(sent, stream, max_latency=MAX_LATENCY, min_bits=64)
    wrong_words = 0
    positions, error_bits = [], []
    for index, (word, error_word) in enumerate(words_out):
        first = 16 * index - latency
        if 0 <= first and first + 16 <= len(sent):
            expected = sum(int(bit) << k for k, bit in enumerate(sent[first:first + 16]))
            wrong_words += int(word != expected)
        for k in range(8):
            bit_index = first + 2 * k + 1
            if not 0 <= bit_index < len(sent):
                continue
            if not is_even[bit_index]:
                raise ValueError("error word bit %d of word %d lies on an odd-path bit" % (k, index))
            positions.append(bit_index)
            error_bits.append((error_word >> k) & 1)
    if not positions:
        raise ValueError("no replayed error bit lies within the bits compared")
    if levels is None:
        return wrong_words, None, "the lane bench has no kick-free levels or trip to judge them by"
    positions = np.array(positions)
    try:
        check = error_path_check(error_bits, np.asarray(sent)[positions], np.asarray(levels)[positions], band)
    except ErrorPathUnchecked as error:
        return wrong_words, None, str(error)
    return wrong_words, check, None

# model

def model_runner(setup):
    """The model runner built in the run folder, and the CPU seconds of the build."""
    from tekpeak import model
    before = os.times()
    runner = model.build(os.path.join(setup.folder, "model_build"))
    after = os.times()
    return model, runner, (after.children_user + after.children_system) - (before.children_user + before.children_system)


def model_eye(model, runner, setup, params, bits, compared_bits, codes, phase, aperture):
    """The model's summer eye over the compared bits, and its even summer's level at each even
    decision's sampling instant (the model has no kick)."""
    figures, cpu = model.eye(runner, os.path.join(setup.folder, "model_eye"), params, list(bits), codes, phase)
    summer, edges = figures["summer"], figures["edges"]
    sent = np.array(bits[FILL_BITS:FILL_BITS + compared_bits])
    eye = summer_eye(summer["time"], summer["even"], summer["odd"], edges["ckp"], edges["ckn"], sent, aperture)
    even = eye["instants"][eye["is_even"]] + aperture
    return eye, measure.sample(summer["time"], summer["even"], even), cpu

# benches

def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench or transistor lane bench at one corner")
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--standin", default="", help="comma list of cells to replace by stand-ins (lane, bring-up)")
    parser.add_argument("--plot", help="write the summer eye to this PNG")
    args = parser.parse_args(argv)
    standins = [cell for cell in args.standin.split(",") if cell]
    for cell in standins:
        if cell not in bench.CELLS:
            sys.exit("no cell %s" % cell)
    if standins and args.bench != "lane":
        sys.exit("stand-ins serve the lane's bring-up only")

    folder = args.folder or os.path.join(bench.ROOT, "build", args.bench, args.corner)
    setup = bench.prepare(args.corner, folder, standins)
    if standins:
        print("stand-ins: %s (bring-up only, not a signed figure)" % ", ".join(standins))
    parameters, figures = characterise.characterise(setup)
    params = os.path.join(setup.folder, "params.txt")
    results = characterise.summary(parameters, figures)

    model, runner, build_cpu = model_runner(setup)
    bits = MODEL_BITS if args.bench == "model" else LANE_TRAINING_BITS
    trained, model_cpu = model.train(runner, setup.folder, params, bits=bits)
    model_cpu += build_cpu
    # a failed training is a result of the model bench, whose long run then shows the codes left at reset
    if not trained["trained"] and args.bench == "lane":
        raise RuntimeError("training on the model ended failed, so the lane has no trained codes to run")
    codes = (trained["ctle_code"], trained["tap_code"], trained["err_code"])
    results.update(ctle_code=codes[0], tap_code=codes[1], err_code=codes[2], phase_samples=trained["phase_samples"])

    if args.bench == "model":
        results.update(errors=trained["errors"], bits=trained["bits"], idle_exit_words=trained["idle_exit_words"],
                       trained=int(trained["trained"]), model_cpu_s=model_cpu, cpu_s=setup.cpu + model_cpu)
        order = ["errors", "bits", "idle_exit_words", "trained", "ctle_code", "tap_code", "err_code", "phase_samples"]
    else:
        aperture = parameters["clock"][1]
        threshold = float(parameters["err_threshold"][codes[2]])
        band = threshold_band(figures)
        phase = bench_phase(trained["phase_samples"], figures["clock_pin_lag_s"])

        # run length from the model's levels at the trained codes, before the transient
        longest = prbs.prbs7(FILL_BITS + MOST_PERIODS * prbs.PERIOD + TAIL_BITS)
        eye, model_levels, eye_cpu = model_eye(model, runner, setup, params, longest, MOST_PERIODS * prbs.PERIOD,
                                               codes, trained["phase_samples"], aperture)
        even_bits = np.nonzero(eye["is_even"])[0]
        periods, predicted = compared_periods(model_levels, even_bits, np.array(longest[FILL_BITS:])[even_bits],
                                              threshold + float(parameters["slicer"]), band)
        compared_bits = periods * prbs.PERIOD
        transmitted = longest[:FILL_BITS + compared_bits + TAIL_BITS]
        stop = START + len(transmitted) * UI + 0.3e-9
        lane_cpu, solver = run_lane_deck(setup, "lane", "lane.sp",
                                         lambda name: lane_includes(transmitted, codes, phase, stop, setup.vdd,
                                                                    solver=name))
        results["lane_sparse_solver"] = int(solver == "sparse")
        lane_results, lane = analyse(setup, transmitted, compared_bits, parameters, figures)
        results.update(lane_results, compared_periods=periods, predicted_ones=predicted)

        # kick-free levels from the companion run, and the error path judged on them
        unchecked = []
        companion_stop = max(lane["pins"]["ckp_e"][-1], lane["pins"]["ckp_x"][-1]) + aperture + COMPANION_TAIL
        _, companion_cpu = setup.run("companion", "companion.sp",
                                     companion_includes(lane["data"], transmitted, codes, phase, companion_stop,
                                                        setup.vdd, figures["summer_common_v"], solver))
        levels = None
        try:
            companion = measure.read_wrdata(os.path.join(setup.folder, "companion.txt"))
            levels = companion_levels(lane, companion, aperture, setup.vdd)
        except RuntimeError as error:
            unchecked.append("companion run: %s" % error)

        # the error slicer's own trip, kick-free at its sampling instant, in place at the trained codes; its
        # figures are printed once its resolution check has passed
        trip = None
        try:
            found = errortrip.measure_trip(setup, codes, aperture, figures["summer_common_v"],
                                           TRIP_RESOLUTION_SHARE * band)
            results.update(error_trip_injection_na=found["current"] * 1e9, error_trip_cpu_s=found["cpu"])
            trip_figures, refused = trip_check(found, band)
            if refused:
                unchecked.append("error slicer trip unmet: %s" % refused)
            else:
                results.update(trip_figures)
                trip = found["trip"]
        except (RuntimeError, ValueError) as error:
            unchecked.append("error slicer trip: %s" % error)
        if levels is not None:
            checked = error_path(lane, levels, parameters, figures, threshold, trip)
            unchecked += checked.pop("unchecked", [])
            results.update(checked)

        if periods < MOST_PERIODS:
            eye, _, more_cpu = model_eye(model, runner, setup, params, transmitted, compared_bits, codes,
                                         trained["phase_samples"], aperture)
            eye_cpu += more_cpu
        save_eye(os.path.join(setup.folder, "model_eye.npz"), eye)
        results["model_eye_height_mv"] = eye["height"] * 1e3
        results["model_eye_error_pct"] = 100 * abs(eye["height"] * 1e3 - results["eye_height_mv"]) / results["eye_height_mv"]

        replayed, replay_cpu = model.replay(runner, os.path.join(setup.folder, "replay"), params, lane["nibbles"])
        sent_levels = None
        if levels is not None and trip is not None:
            sent_levels = np.full(len(lane["sent"]), np.nan)
            sent_levels[lane["even_bits"]] = levels["x"] - trip
        wrong, check, reason = replay_mismatches(replayed["words"], lane["sent"], lane["eye"]["is_even"],
                                                 sent_levels, band)
        results["replay_wrong_words"] = wrong
        if check is None:
            unchecked.append("replayed error words: %s" % reason)
        else:
            results.update(replay_error_bits_wrong=check["errors"], replay_error_bits_checked=check["checked"],
                           replay_error_ones=check["ones"])
        results["errors"] = total_errors(results)
        # the lane held in idle: its supply energy a UI against the active energy a bit
        idle_stop = IDLE_START + IDLE_UIS * UI + 0.1e-9
        idle_cpu, _ = run_lane_deck(setup, "idle", "lane.sp",
                                    lambda name: lane_includes(transmitted, codes, phase, idle_stop, setup.vdd,
                                                               idle=True, name="idle", solver=name))
        idle = measure.read_wrdata(os.path.join(setup.folder, "idle.txt"))
        results["idle_energy_pj_per_ui"] = measure.energy(idle["time"], idle["i(vdd)"], setup.vdd, IDLE_START,
                                                          IDLE_START + IDLE_UIS * UI, IDLE_UIS)
        results["idle_power_pct"] = 100 * results["idle_energy_pj_per_ui"] / results["energy_pj_per_bit"]
        results["tap_loop_ps"] = figures["tap_loop_s"] * 1e12
        results["cpu_s_per_ui"] = lane_cpu / (stop / UI)
        results["companion_cpu_s_per_ui"] = companion_cpu / (companion_stop / UI)
        results["cpu_s"] = setup.cpu + model_cpu + eye_cpu + replay_cpu
        order = ["errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "idle_power_pct",
                 "idle_energy_pj_per_ui", "model_eye_error_pct",
                 "model_eye_height_mv", "compared_periods", "predicted_ones", "data_errors", "error_path_errors",
                 "error_path_zero_ones", "error_path_checked", "error_path_ones", "error_path_zeros",
                 "replay_wrong_words", "replay_error_bits_wrong", "replay_error_bits_checked", "replay_error_ones",
                 "error_ones_decided", "ones_median_mv", "tracking_rms_mv", "tracking_worst_mv", "tracking_rms_lsb",
                 "tracking_worst_lsb", "quadratic_error_mean_mv", "quadratic_error_rms_mv", "quadratic_error_low_mv",
                 "quadratic_error_high_mv", "threshold_band_mv", "level_margin_mv", "threshold_lsb_mv",
                 "companion_clock_shift_ps", "companion_toggle_shift_ps", "companion_odd_shift_mv",
                 "ctle_code", "tap_code", "err_code", "phase_samples", "threshold_mv", "clock_delay_p_ps",
                 "clock_delay_n_ps", "clock_skew_ps", "clock_duty_p_pct", "clock_duty_n_pct", "tap_loop_ps",
                 "slicer_latch_ps", "coupling_offset_mv", "edge_offset_ps", "sampling_offset_ps", "cpu_s_per_ui",
                 "companion_cpu_s_per_ui"]
    order += [name for name in results if name not in order and name != "cpu_s"] + ["cpu_s"]
    if args.bench == "lane":
        # a check that could not run leaves errors unprinted, so its row fails
        for reason in unchecked:
            print("not checked, so errors is not printed: %s" % reason)
    for name in order:
        value = results.get(name)
        if value is None:
            continue
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, (int, np.integer)) else ("%.6g" % value)))
    if args.plot and args.bench == "lane":
        from tekpeak import plots
        plots.eye(os.path.join(setup.folder, "eye.npz"), args.plot, setup.corner, standins)
    return 0


if __name__ == "__main__":
    sys.exit(main())
