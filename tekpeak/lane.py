"""Model and lane benches: block characterisation, training on the model, and the transistor lane."""
import argparse
import os
import sys

import numpy as np

from tekpeak import bench, characterise, clocking, lanemeasure, measure, prbs, transmitter
from tekpeak.bench import UI

FILL_BITS = 30
COMPARED_BITS = 254
TAIL_BITS = 40
# latency search below one PRBS7 period, so the lock is unique
MAX_LATENCY = 120
START = 0.5e-9
# lane transient's largest step: 2 ps moved the tt eye by 1.2 % against 1 ps at half the CPU time
LANE_STEP = 2e-12
# the idle run: the lane's supply energy over IDLE_UIS unit intervals from IDLE_START, held in idle throughout
IDLE_START = 0.6e-9
IDLE_UIS = 12
EYE_OFFSETS = np.arange(-80, 81) * 1e-12

MODEL_BITS = 100000
# the lane bench trains only; the runner's long run after training is kept short
LANE_TRAINING_BITS = 4096

# band around the error threshold left out of the error-path checks: the error slicer's hysteresis
# measured by the characterisation at this corner, plus this margin for the threshold curve (its
# clocked correction holds to 1 mV) and the level read before the clock edge; and the least count of
# expected ones and of expected zeros that each check must hold
THRESHOLD_MARGIN = 0.0015
ERROR_PATH_LEAST = 8


# lane transient

def lane_includes(bits, codes, phase, stop, vdd, idle=False, name="lane"):
    """Run, clock and code includes of lane.sp: the whole lane on PRBS7 through the channel at the
    trained codes; with idle, the lane held in idle from the start (clock buffers and tails gated,
    codes held) while the data and the bench clocks run on. The run writes name.txt."""
    ctle_code, tap_code, err_code = codes
    run = ["vidle idle 0 %s" % ("{vdd}" if idle else "0"), transmitter.transmitter(bits, START).rstrip(),
           ".tran %gp %gp 0 %gp" % (LANE_STEP * 1e12, stop * 1e12, LANE_STEP * 1e12)]
    return {"lane_run.spice": "\n".join(run) + "\n" + bench.output_name(name),
            "lane_clocks.spice": bench.bench_clocks(phase, stop, vdd) + "\n",
            "lane_codes.spice": "\n".join([bench.code_sources("c", ctle_code, 4), bench.code_sources("t", tap_code, 6),
                                           bench.code_sources("h", err_code, 6)]) + "\n"}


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
    """The error-path check holds too few decisions clear of the threshold band, or too few of one
    expected value, to tell a working error path from a stuck, swapped or late one."""


def error_path_mismatches(error_bits, positions, levels, threshold, band, least=32, least_each=ERROR_PATH_LEAST):
    """Error-slicer bits that disagree with the summer voltage against the
    threshold. positions[k] is the index in error_bits of the decision whose
    summer voltage is levels[k], or -1 where it has none. Decisions within
    band of the threshold are left out. Returns (mismatches, checked, ones),
    ones being the checked decisions expected to be 1.

    A check that saw only one expected value passes a stuck, swapped or late
    error path alike, so the checked decisions must hold at least least_each
    expected ones and as many expected zeros.
    """
    error_bits = np.asarray(error_bits)
    if len(positions) != len(levels):
        raise ValueError("%d positions for %d levels" % (len(positions), len(levels)))
    if band < 0:
        raise ValueError("negative band")
    mismatches = checked = ones = 0
    for position, level in zip(positions, levels):
        if position < 0 or position >= len(error_bits) or abs(level - threshold) < band:
            continue
        expected = int(level > threshold)
        checked += 1
        ones += expected
        mismatches += int(error_bits[position] != expected)
    if checked < least:
        raise ErrorPathUnchecked("only %d error-slicer decisions clear of the threshold band" % checked)
    if min(ones, checked - ones) < least_each:
        raise ErrorPathUnchecked("the error-path check holds %d expected ones and %d expected zeros, %d of each "
                                 "are needed" % (ones, checked - ones, least_each))
    return mismatches, checked, ones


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
    """Band about the error threshold left out of the error-path checks at this corner."""
    hysteresis = figures["threshold_hysteresis_v"]
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError("the threshold's hysteresis %g V is not a size" % hysteresis)
    return THRESHOLD_MARGIN + hysteresis


def analyse(setup, bits, parameters, figures, err_code):
    data = measure.read_wrdata(os.path.join(setup.folder, "lane.txt"))
    time = data["time"]
    vdd = setup.vdd
    half = vdd / 2
    results = {}
    sent = np.array(bits[FILL_BITS:FILL_BITS + COMPARED_BITS])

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

    # error slicer against the even summer level and the threshold of its code
    threshold = float(parameters["err_threshold"][err_code])
    band = threshold_band(figures)
    positions = np.nonzero(eye["is_even"])[0] + latency
    results.update(threshold_mv=threshold * 1e3, threshold_band_mv=band * 1e3)
    try:
        mismatches, checked, ones = error_path_mismatches(errors_x.reshape(-1),
                                                          lanemeasure.even_word_index(positions),
                                                          eye["levels"][eye["is_even"]], threshold, band)
        results.update(error_path_errors=mismatches, error_path_checked=checked, error_path_ones=ones)
    except ErrorPathUnchecked as error:
        results["unchecked"] = ["error path: %s" % error]

    # supply energy over the compared bits at the summer
    t_start = START + FILL_BITS * UI + figures["summer_pulse_peak_s"]
    t_stop = t_start + COMPARED_BITS * UI
    results["energy_pj_per_bit"] = measure.energy(time, data["i(vdd)"], vdd, t_start, t_stop, COMPARED_BITS)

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
    lane = {"sent": sent, "latency": latency, "eye": eye, "threshold": threshold, "band": band,
            "nibbles": nibbles(even, odd, errors_x)}
    return results, lane


def total_errors(results):
    """The lane's errors: wrong data bits, error-path disagreements, wrong replayed words and their
    disagreeing error bits. None unless every one of the four counts is there."""
    names = ("data_errors", "error_path_errors", "replay_wrong_words", "replay_error_bits_wrong")
    if any(results.get(name) is None for name in names):
        return None
    return sum(int(results[name]) for name in names)


def replay_mismatches(words_out, sent, eye, threshold, band):
    """Words that rx_logic built from the lane's nibbles, against the bits sent and the error
    decisions expected from the even summer levels.

    Word bit 0 is the first received, and error word bit k belongs to word
    bit 2k + 1, the k-th even bit. Returns (wrong data words, error bits
    that disagree, error bits checked, expected ones among them); where the
    error bits are too few to judge (ErrorPathUnchecked), the second and
    third are None and the fourth is the reason.
    """
    if not words_out:
        raise ValueError("rx_logic built no words")
    stream = np.array([(word >> bit) & 1 for word, _ in words_out for bit in range(16)])
    _, _, latency = measure.compare(sent, stream, max_latency=MAX_LATENCY, min_bits=64)
    wrong_words = 0
    positions, levels, error_bits = [], [], []
    for index, (word, error_word) in enumerate(words_out):
        first = 16 * index - latency
        if first < 0 or first + 16 > len(sent):
            continue
        expected = sum(int(bit) << k for k, bit in enumerate(sent[first:first + 16]))
        wrong_words += int(word != expected)
        for k in range(8):
            bit_index = first + 2 * k + 1
            if not eye["is_even"][bit_index]:
                raise ValueError("error word bit %d of word %d lies on an odd-path bit" % (k, index))
            positions.append(len(error_bits))
            levels.append(eye["levels"][bit_index])
            error_bits.append((error_word >> k) & 1)
    try:
        mismatches, checked, ones = error_path_mismatches(error_bits, positions, levels, threshold, band, least=24)
    except ErrorPathUnchecked as error:
        return wrong_words, None, None, str(error)
    return wrong_words, mismatches, checked, ones


# model

def model_runner(setup):
    """The model runner built in the run folder, and the CPU seconds of the build."""
    from tekpeak import model
    before = os.times()
    runner = model.build(os.path.join(setup.folder, "model_build"))
    after = os.times()
    return model, runner, (after.children_user + after.children_system) - (before.children_user + before.children_system)


def model_eye(model, runner, setup, params, bits, codes, phase, aperture):
    figures, cpu = model.eye(runner, os.path.join(setup.folder, "model_eye"), params, list(bits), codes, phase)
    summer, edges = figures["summer"], figures["edges"]
    sent = np.array(bits[FILL_BITS:FILL_BITS + COMPARED_BITS])
    eye = summer_eye(summer["time"], summer["even"], summer["odd"], edges["ckp"], edges["ckn"], sent, aperture)
    return eye, cpu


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
    results = {"char_cpu_s": figures["cpu_s"]}
    for name, value in characterise.summary(parameters, figures).items():
        results[name] = value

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
        transmitted = prbs.prbs7(FILL_BITS + COMPARED_BITS + TAIL_BITS)
        stop = START + len(transmitted) * UI + 0.3e-9
        phase = bench_phase(trained["phase_samples"], figures["clock_pin_lag_s"])
        _, lane_cpu = setup.run("lane", "lane.sp", lane_includes(transmitted, codes, phase, stop, setup.vdd))
        lane_results, lane = analyse(setup, transmitted, parameters, figures, codes[2])
        results.update(lane_results)

        eye, eye_cpu = model_eye(model, runner, setup, params, transmitted, codes, trained["phase_samples"],
                                 parameters["clock"][1])
        save_eye(os.path.join(setup.folder, "model_eye.npz"), eye)
        results["model_eye_height_mv"] = eye["height"] * 1e3
        results["model_eye_error_pct"] = 100 * abs(eye["height"] * 1e3 - results["eye_height_mv"]) / results["eye_height_mv"]

        replayed, replay_cpu = model.replay(runner, os.path.join(setup.folder, "replay"), params, lane["nibbles"])
        wrong, mismatches, checked, ones = replay_mismatches(replayed["words"], lane["sent"], lane["eye"],
                                                             lane["threshold"], lane["band"])
        unchecked = results.pop("unchecked", [])
        results["replay_wrong_words"] = wrong
        if mismatches is None:
            unchecked.append("replayed error words: %s" % ones)
        else:
            results.update(replay_error_bits_wrong=mismatches, replay_error_bits_checked=checked,
                           replay_error_ones=ones)
        results["errors"] = total_errors(results)
        # the lane held in idle: its supply energy a UI against the active energy a bit
        idle_stop = IDLE_START + IDLE_UIS * UI + 0.1e-9
        _, idle_cpu = setup.run("idle", "lane.sp", lane_includes(transmitted, codes, phase, idle_stop, setup.vdd,
                                                                 idle=True, name="idle"))
        idle = measure.read_wrdata(os.path.join(setup.folder, "idle.txt"))
        results["idle_energy_pj_per_ui"] = measure.energy(idle["time"], idle["i(vdd)"], setup.vdd, IDLE_START,
                                                          IDLE_START + IDLE_UIS * UI, IDLE_UIS)
        results["idle_power_pct"] = 100 * results["idle_energy_pj_per_ui"] / results["energy_pj_per_bit"]
        results["tap_loop_ps"] = figures["tap_loop_s"] * 1e12
        results["cpu_s_per_ui"] = lane_cpu / (stop / UI)
        results["cpu_s"] = setup.cpu + model_cpu + eye_cpu + replay_cpu
        order = ["errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "idle_power_pct",
                 "idle_energy_pj_per_ui", "model_eye_error_pct",
                 "model_eye_height_mv", "data_errors", "error_path_errors", "error_path_checked", "error_path_ones",
                 "replay_wrong_words", "replay_error_bits_wrong", "replay_error_bits_checked", "replay_error_ones",
                 "ctle_code", "tap_code", "err_code", "phase_samples", "threshold_mv", "clock_delay_p_ps",
                 "clock_delay_n_ps", "clock_skew_ps", "clock_duty_p_pct", "clock_duty_n_pct", "tap_loop_ps",
                 "slicer_latch_ps", "coupling_offset_mv", "edge_offset_ps", "sampling_offset_ps", "cpu_s_per_ui"]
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
