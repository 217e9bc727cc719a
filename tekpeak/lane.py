"""Transistor lane bench: PRBS7 through the channel at one corner."""
import argparse
import os
import re
import shutil
import sys

import numpy as np

from tekpeak import channel, corners, measure, ngspice, prbs, sparam, transmitter

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "strongarm", "err_strongarm",
         "srlatch", "deser4", "clkbuf"]
UI = transmitter.UNIT_INTERVAL
FILL_BITS = 30
COMPARED_BITS = 254
TAIL_BITS = 40
# latency search below one PRBS7 period, so the lock is unique
MAX_LATENCY = 120
START = 0.5e-9
IREF = 20e-6
STEP = 1e-12
# lane transient's largest step: 2 ps moved the tt eye by 1.2 % against 1 ps at half the CPU time
LANE_STEP = 2e-12

# front-end sweep for the pulse response, uniform from 0 Hz
SWEEP_STEP = 25e6
SWEEP_POINTS = 3840

# error threshold scale at code 63, and the band around it left out of the error-path check
THRESHOLD_FULL_SCALE = 0.160
THRESHOLD_BAND = 0.010
ERROR_PATH_LEAST = 8

LANE_PINS = ("pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 "
             "h5 h4 h3 h2 h1 h0 e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd 0")


class Setup:
    def __init__(self, folder, corner, vdd):
        self.folder = folder
        self.corner = corner
        self.vdd = vdd
        self.cpu = 0.0

    def run(self, name, text):
        log, cpu = ngspice.run(self.folder, name + ".sp", text)
        self.cpu += cpu
        return log, cpu


def prepare(args):
    """Run folder with header, cells, channel and .spiceinit."""
    signoff = "SIGNOFF_DIR" in os.environ
    if signoff:
        if args.standin:
            sys.exit("stand-ins are a bring-up aid and never run under signoff")
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for source, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                             (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
            target = os.path.join(folder, name)
            if not (os.path.exists(target) and os.path.samefile(source, target)):
                shutil.copyfile(source, target)
    else:
        corner = args.corner
        vdd = float(corners.corners()[corner]["vdd"])
        folder = args.folder or os.path.join(ROOT, "build", "lane", corner)
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(corners.header(corner))
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cell_library(args.standin))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corners.spiceinit())
    with open(os.path.join(folder, "channel.spice"), "w") as handle:
        handle.write(channel.subcircuit(channel.design()))
    return Setup(folder, corner, vdd)


def cell_library(standins):
    behave = open(os.path.join(ROOT, "spice", "standin", "behave.spice")).read()
    parts = []
    for cell in CELLS:
        if cell in standins:
            parts.append(subckt(behave, cell))
            continue
        path = os.path.join(ROOT, "build", "netlist", cell + ".spice")
        if not os.path.exists(path):
            raise FileNotFoundError("%s is missing, run make netlist" % path)
        parts.append(open(path).read())
    if "deser4" in standins:
        parts.append(subckt(behave, "bflop"))
    return "\n".join(parts)


def subckt(text, name):
    match = re.search(r"(?ims)^\.subckt %s .*?^\.ends" % re.escape(name), text)
    if not match:
        raise KeyError("no stand-in for %s" % name)
    return match.group(0) + "\n"


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError("code %d does not fit %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_sources(prefix, value, width):
    lines = []
    for bit, level in zip(reversed(range(width)), code_bits(value, width)):
        lines.append("v%s%d %s%d 0 dc {%d*vdd}" % (prefix, bit, prefix, bit, level))
    return "\n".join(lines)


def alter_code(prefix, value, width, vdd):
    return ["alter v%s%d dc = %g" % (prefix, bit, level * vdd)
            for bit, level in zip(reversed(range(width)), code_bits(value, width))]


def includes():
    return "\n".join([
        ".include header.spice",
        ".include cells.spice",
        ".include %s" % os.path.join(ROOT, "spice", "rx_path.spice"),
        ".include %s" % os.path.join(ROOT, "spice", "lane.spice"),
        ".include channel.spice",
    ]) + "\n"


# supply, bias current, idle held low
SUPPLIES = "vdd vdd 0 {vdd}\niref vdd iref %g\nvidle idle 0 0" % IREF


# front end: response per ctle code, tap step

def frontend_deck(vdd):
    lines = ["* front-end response per ctle code and summer tap step", includes()]
    lines += [
        SUPPLIES,
        "vsp src_p 0 dc %g ac 0.5" % transmitter.COMMON_MODE,
        "vsn src_n 0 dc %g ac -0.5" % transmitter.COMMON_MODE,
        "rsp src_p tx_p %g" % transmitter.SOURCE_RESISTANCE,
        "rsn src_n tx_n %g" % transmitter.SOURCE_RESISTANCE,
        "ctp tx_p 0 %g" % transmitter.PAD_CAPACITANCE,
        "ctn tx_n 0 %g" % transmitter.PAD_CAPACITANCE,
        "xch tx_p tx_n pad_p pad_n 0 channel",
        "xterm pad_p pad_n inp inn vcm 0 term",
        "xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias",
        "xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle",
        "xsum cp cn tapp tapn sp sn itap vb_sum vdd 0 summer",
        "xdac t5 t4 t3 t2 t1 t0 vb_dac itap vdd 0 dac6",
        "xodd cp cn 0 0 osp osn oitap vb_sum vdd 0 summer",
        "xsa sp sn 0 ap an vdd 0 strongarm",
        "xer sp sn 0 ith xp xn vdd 0 err_strongarm",
        "xhd h5 h4 h3 h2 h1 h0 vb_dac ith vdd 0 dac6",
        "xosa osp osn 0 oap oan vdd 0 strongarm",
        "vtp tapp 0 dc 0",
        "vtn tapn 0 dc 0",
        code_sources("c", 0, 4),
        code_sources("t", 0, 6),
        code_sources("h", 0, 6),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    for code in range(16):
        lines += alter_code("c", code, 4, vdd)
        lines += [
            "ac lin %d 0 %g" % (SWEEP_POINTS + 1, SWEEP_POINTS * SWEEP_STEP),
            "let hr = real(v(sp)-v(sn))",
            "let hi = imag(v(sp)-v(sn))",
            "wrdata ac_code%d.txt hr hi" % code,
        ]
    lines += alter_code("c", 0, 4, vdd) + alter_code("t", 63, 6, vdd)
    lines += [
        "alter vtp dc = %g" % vdd,
        "op",
        "let tap_high = v(sp)-v(sn)",
        "echo tap_high = $&tap_high",
        "alter vtp dc = 0",
        "alter vtn dc = %g" % vdd,
        "op",
        "let tap_low = v(sp)-v(sn)",
        "echo tap_low = $&tap_low",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def echoed(log, name):
    match = re.search(r"(?m)^%s = (\S+)" % re.escape(name), log)
    if not match:
        raise RuntimeError("%s was not printed" % name)
    return float(match.group(1))


def cursors(folder, code):
    """Main cursor, first post-cursor and the other cursors of one ctle code,
    at the summer output for a 1 V differential pulse at the transmitter."""
    data = measure.read_wrdata(os.path.join(folder, "ac_code%d.txt" % code))
    frequency = data["frequency"]
    response = data["hr"] + 1j * data["hi"]
    time, pulse = sparam.pulse_response(frequency, response, UI, transmitter.EDGE, STEP)
    per_ui = int(round(UI / STEP))
    peak = int(np.argmax(pulse))
    if peak < 4 * per_ui:
        raise RuntimeError("code %d pulse peaks %g s after the launch, before the channel delay" % (code, time[peak]))
    post = pulse[peak + per_ui * np.arange(1, 40)]
    before = peak - per_ui * np.arange(1, 9)
    pre = pulse[before[before >= 0]]
    return time[peak], pulse[peak], post, pre


def pick_codes(folder, tap_lsb):
    """The code whose eye, after the tap cancels the first post-cursor at the
    tap's own resolution, is largest; every other cursor counts against it."""
    scale = 2 * transmitter.SWING
    table = []
    for code in range(16):
        peak_time, main, post, pre = cursors(folder, code)
        first = scale * post[0]
        tap_code = int(min(63, max(0, round(first / tap_lsb))))
        residual = abs(first - tap_code * tap_lsb) + scale * (np.sum(np.abs(post[1:])) + np.sum(np.abs(pre)))
        eye = 2 * (scale * main - residual)
        table.append({"code": code, "peak_time": peak_time, "main": scale * main,
                      "post1": first, "tap_code": tap_code, "eye": eye})
    best = max(table, key=lambda row: row["eye"])
    return best, table


# lane transient

def lane_deck(bits, codes, clock_delay, stop, vdd):
    ctle_code, tap_code, err_code = codes
    period = 2 * UI
    high = UI - 15e-12

    def clock(name, node, low_first, width, repeat):
        return ["v%s %s_src 0 %s" % (name, node, clock_pwl(clock_delay, width, repeat, stop, vdd, low_first)),
                "r%s %s_src %s 100" % (name, node, node)]

    lines = ["* transistor lane, prbs7 through the channel", includes()]
    lines.append(SUPPLIES)
    lines.append(transmitter.transmitter(bits, START).rstrip())
    lines.append("xch tx_p tx_n pad_p pad_n 0 channel")
    lines += clock("ck6p", "ck6_p", True, high, period)
    lines += clock("ck6n", "ck6_n", False, high, period)
    lines += clock("ck1g5", "ck1g5", True, 4 * UI - 15e-12, 8 * UI)
    lines += [code_sources("c", ctle_code, 4), code_sources("t", tap_code, 6), code_sources("h", err_code, 6)]
    lines += [
        "xlane " + LANE_PINS + " lane",
        ".tran %gp %gp 0 %gp" % (LANE_STEP * 1e12, stop * 1e12, LANE_STEP * 1e12),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "wrdata lane.txt i(vdd) v(ck6_p) v(ck1g5) v(xlane.ckp) v(xlane.ckn) "
        "v(xlane.sep) v(xlane.sen) v(xlane.sop) v(xlane.son) v(xlane.inp) v(xlane.inn) "
        "v(xlane.qe) v(xlane.qo) "
        "v(e3) v(e2) v(e1) v(e0) v(o3) v(o2) v(o1) v(o0) v(x3) v(x2) v(x1) v(x0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tap_deck(tap_code, ctle_code):
    """Even summer with its tap driven by an SR latch, set and reset by
    10 ps edges standing in for the odd StrongARM."""
    lines = ["* first tap step at the summer output", includes()]
    lines += [SUPPLIES,
              "vtp tx_p 0 %g" % transmitter.COMMON_MODE, "vtn tx_n 0 %g" % transmitter.COMMON_MODE,
              "rtp tx_p pad_p 50", "rtn tx_n pad_n 50",
              "xterm pad_p pad_n inp inn vcm 0 term",
              "xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias",
              "xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle",
              "xsum cp cn q qb sp sn itap vb_sum vdd 0 summer",
              "xdac t5 t4 t3 t2 t1 t0 vb_dac itap vdd 0 dac6",
              "xsa sp sn 0 ap an vdd 0 strongarm",
              "xer sp sn 0 ith xp xn vdd 0 err_strongarm",
              "xhd h5 h4 h3 h2 h1 h0 vb_dac ith vdd 0 dac6",
              "xsr s_n r_n q qb vdd 0 srlatch",
              "xdes q 0 0 d3 d2 d1 d0 vdd 0 deser4",
              "vs s_n 0 pwl(0 {vdd} 300p {vdd} 310p 0 360p 0 370p {vdd})",
              "vr r_n 0 pwl(0 {vdd} 100p {vdd} 110p 0 160p 0 170p {vdd} 500p {vdd} 510p 0 560p 0 570p {vdd})",
              code_sources("c", ctle_code, 4), code_sources("t", tap_code, 6), code_sources("h", 0, 6),
              ".tran %gp 700p 0 %gp" % (STEP * 1e12, STEP * 1e12),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              "wrdata tap.txt v(q) v(sp,sn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_settle(setup, tap_code, ctle_code):
    """Latch output edge to 90 % of the tap step at the summer output, rising and falling, the slower."""
    setup.run("tap", tap_deck(tap_code, ctle_code))
    data = measure.read_wrdata(os.path.join(setup.folder, "tap.txt"))
    time, q, diff = data["time"], data["v(q)"], data["v(sp,sn)"]
    low = float(measure.sample(time, diff, [290e-12])[0])
    high = float(measure.sample(time, diff, [490e-12])[0])
    rise = measure.crossings(time, q, setup.vdd / 2, "rise")
    fall = measure.crossings(time, q, setup.vdd / 2, "fall")
    rise, fall = rise[rise > 250e-12][0], fall[fall > 450e-12][0]
    times = [measure.settle_time(time, diff, rise, high, low, t_stop=rise + 150e-12),
             measure.settle_time(time, diff, fall, low, high, t_stop=fall + 150e-12)]
    return max(times)


def threshold_deck(err_code, vdd, levels, common=0.5):
    """Error slicer with its DAC, fed a differential staircase through the
    summer's load resistance, one level per clock period."""
    period = 2 * UI
    start = 200e-12
    stair = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        edge = start + index * period - period / 2
        stair += [(edge, levels[index - 1]), (edge + 10e-12, level)]
    stop = start + len(levels) * period
    lines = ["* error slicer threshold at one code", includes()]
    lines += [SUPPLIES,
              "vtp cm_src_p 0 %s" % transmitter.pwl(stair, 0.5, common),
              "vtn cm_src_n 0 %s" % transmitter.pwl(stair, -0.5, common),
              "rsp cm_src_p sp 270", "rsn cm_src_n sn 270",
              "xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias",
              "xer sp sn ck ith xp xn vdd 0 err_strongarm",
              "xhd h5 h4 h3 h2 h1 h0 vb_dac ith vdd 0 dac6",
              "xsr xn xp q qb vdd 0 srlatch",
              "vck ck_src 0 %s" % clock_pwl(start, UI - 15e-12, period, stop, vdd),
              "rck ck_src ck 100",
              code_sources("h", err_code, 6),
              ".tran %gp %gp 0 %gp" % (STEP * 1e12, stop * 1e12, STEP * 1e12),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              "wrdata threshold.txt v(q) v(ck)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def error_threshold(setup, err_code):
    """Differential input at which the error slicer's decision turns to 1."""
    levels = list(np.arange(-0.02, 0.4001, 0.004))
    setup.run("threshold", threshold_deck(err_code, setup.vdd, levels))
    data = measure.read_wrdata(os.path.join(setup.folder, "threshold.txt"))
    edges = measure.crossings(data["time"], data["v(ck)"], setup.vdd / 2, "rise")
    decided = measure.sample(data["time"], data["v(q)"], edges[:len(levels)] + UI) > setup.vdd / 2
    if len(decided) < len(levels):
        raise RuntimeError("the threshold run has %d clock edges for %d levels" % (len(decided), len(levels)))
    if decided[0] or not decided[-1]:
        raise RuntimeError("the error slicer does not trip inside %g to %g V" % (levels[0], levels[-1]))
    first_one = int(np.argmax(decided))
    if not np.all(decided[first_one:]):
        raise RuntimeError("the error slicer's decisions are not monotonic in its input")
    return (levels[first_one - 1] + levels[first_one]) / 2


def clock_pwl(delay, width, period, stop, vdd, low_first=True, edge=15e-12):
    """A bench clock as PWL on the transmitter's time grid: first edge at
    delay, high for width plus one edge, repeating every period."""
    points = [(0.0, 0.0)]
    start = delay if delay > edge else delay + period
    while start < stop:
        points += [(start, 0.0), (start + edge, 1.0), (start + edge + width, 1.0), (start + 2 * edge + width, 0.0)]
        start += period
    if not low_first:
        return transmitter.pwl(points, -vdd, vdd)
    return transmitter.pwl(points, vdd)


def clock_deck(stop):
    """Clocks alone through the lane, for the insertion delay of the clock path."""
    lines = ["* clock path insertion delay", includes()]
    lines += [SUPPLIES,
              "vtp tx_p 0 %g" % transmitter.COMMON_MODE, "vtn tx_n 0 %g" % transmitter.COMMON_MODE,
              "xch tx_p tx_n pad_p pad_n 0 channel",
              "vck6p ck6_p_src 0 pulse(0 {vdd} 100p 15p 15p %.4fp %.4fp)" % ((UI - 15e-12) * 1e12, 2 * UI * 1e12),
              "vck6n ck6_n_src 0 pulse({vdd} 0 100p 15p 15p %.4fp %.4fp)" % ((UI - 15e-12) * 1e12, 2 * UI * 1e12),
              "vck1g5 ck1g5_src 0 0",
              "rck6p ck6_p_src ck6_p 100", "rck6n ck6_n_src ck6_n 100", "rck1g5 ck1g5_src ck1g5 100",
              code_sources("c", 0, 4), code_sources("t", 0, 6), code_sources("h", 0, 6),
              "xlane " + LANE_PINS + " lane",
              ".tran %gp %gp 0 %gp" % (STEP * 1e12, stop * 1e12, STEP * 1e12),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              "wrdata clock.txt v(ck6_p) v(ck6_n) v(xlane.ckp) v(xlane.ckn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_delay(setup):
    """Bench ck6_p pin to clkbuf ckp, rising, after the first cycles."""
    setup.run("clock", clock_deck(1.2e-9))
    data = measure.read_wrdata(os.path.join(setup.folder, "clock.txt"))
    half = setup.vdd / 2
    pin = measure.crossings(data["time"], data["v(ck6_p)"], half, "rise")
    out = measure.crossings(data["time"], data["v(xlane.ckp)"], half, "rise")
    pin = pin[pin > 0.5e-9]
    if len(pin) < 2:
        raise RuntimeError("no ck6_p edges after 0.5 ns")
    delays = [out[out > edge][0] - edge for edge in pin if np.any(out > edge)]
    if not delays:
        raise RuntimeError("ckp never follows ck6_p")
    return float(np.mean(delays))


def words(data, prefix, times, vdd):
    """Deserialiser words [q0..q3] sampled at the given times."""
    columns = [measure.sample(data["time"], data["v(%s%d)" % (prefix, bit)], times) for bit in range(4)]
    return (np.array(columns).T > vdd / 2).astype(int)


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
        raise ValueError("only %d error-slicer decisions clear of the threshold band" % checked)
    if min(ones, checked - ones) < least_each:
        raise ValueError("the error-path check holds %d expected ones and %d expected zeros, %d of each are needed"
                         % (ones, checked - ones, least_each))
    return mismatches, checked, ones


def analyse(setup, bits, codes, predicted_peak, clock_in, threshold):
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
    stream = measure.interleave(even, odd, first="odd")
    errors, compared, latency = measure.compare(sent, stream, max_latency=MAX_LATENCY,
                                                min_bits=64)
    results["data_errors"] = errors
    results["bits"] = compared

    # summer eye at each path's own clock edge
    offsets = np.arange(-80, 81) * 1e-12
    paths = {}
    for path, clock_name, plus, minus in (("even", "v(xlane.ckp)", "v(xlane.sep)", "v(xlane.sen)"),
                                          ("odd", "v(xlane.ckn)", "v(xlane.sop)", "v(xlane.son)")):
        edges = measure.crossings(time, data[clock_name], half, "rise")
        edges = edges[(edges > START) & (edges < time[-1] - 100e-12)]
        paths[path] = (edges, data[plus] - data[minus])
    edges = np.sort(np.concatenate([paths["even"][0], paths["odd"][0]]))
    summer = {}
    for path in paths:
        path_edges, diff = paths[path]
        summer[path] = dict(zip(path_edges, measure.sample(time, diff, path_edges)))
    decisions = np.array([(summer["even"].get(edge, summer["odd"].get(edge)) > 0) for edge in edges], dtype=int)
    _, _, analog_latency = measure.compare(sent, decisions, max_latency=MAX_LATENCY,
                                           min_bits=64)
    window = edges[analog_latency:analog_latency + len(sent)]
    if len(window) < len(sent):
        raise RuntimeError("the run ends before every compared bit is decided")
    heights, widths, centres = {}, {}, {}
    eye_data = {}
    for path in paths:
        path_edges, diff = paths[path]
        chosen = np.isin(window, path_edges)
        instants = window[chosen]
        values = measure.eye_samples(time, diff, instants, offsets)
        heights[path], widths[path] = measure.eye(values, sent[chosen], offsets)
        centres[path] = measure.eye_centre_offset(values, sent[chosen], offsets)
        eye_data[path] = (values, sent[chosen])
    height, width = measure.worse_eye((heights["even"], widths["even"]), (heights["odd"], widths["odd"]))
    results["eye_height_mv"] = height * 1e3
    results["eye_width_ui"] = width / UI
    results["edge_offset_ps"] = 1e12 * max(centres.values(), key=abs)

    # error slicer against the even summer voltage and its threshold; with the odd bit first in each pair,
    # even word bit k of the flattened words sits at stream position 2k + 1
    chosen = np.isin(window, paths["even"][0])
    stream_positions = np.nonzero(chosen)[0] + latency
    flat = np.where(stream_positions % 2 == 1, (stream_positions - 1) // 2, -1)
    levels = [summer["even"][edge] for edge in window[chosen]]
    mismatches, checked, ones = error_path_mismatches(errors_x.reshape(-1), flat, levels, threshold, THRESHOLD_BAND)
    results["error_path_errors"] = mismatches
    results["error_path_checked"] = checked
    results["error_path_ones"] = ones

    # supply energy over the compared bits at the summer
    t_start = START + FILL_BITS * UI + predicted_peak
    t_stop = t_start + COMPARED_BITS * UI
    results["energy_pj_per_bit"] = measure.energy(time, data["i(vdd)"], vdd, t_start, t_stop, COMPARED_BITS)

    # coupling offset: the input's mean over the PRBS7 period from bit 30 against the next period
    diff_in = data["v(xlane.inp)"] - data["v(xlane.inn)"]
    first = START + FILL_BITS * UI + predicted_peak
    span = prbs.PERIOD * UI
    grid = np.arange(first, first + 2 * span, LANE_STEP)
    values = measure.sample(time, diff_in, grid)
    count = len(grid) // 2
    results["coupling_offset_mv"] = 1e3 * (np.mean(values[:count]) - np.mean(values[count:2 * count]))

    # slicer and latch delay of the odd path, for the first tap loop
    ckn = measure.crossings(time, data["v(xlane.ckn)"], half, "rise")
    qo = np.sort(np.concatenate([measure.crossings(time, data["v(xlane.qo)"], half, "rise"),
                                 measure.crossings(time, data["v(xlane.qo)"], half, "fall")]))
    delays = []
    for edge in ckn:
        later = qo[(qo > edge) & (qo < edge + 2 * UI)]
        if len(later):
            delays.append(later[0] - edge)
    if len(delays) < 16:
        raise RuntimeError("the odd latch toggled only %d times" % len(delays))
    results["slicer_latch_ps"] = 1e12 * float(np.median(delays))
    results["clock_delay_ps"] = clock_in * 1e12
    np.savez(os.path.join(setup.folder, "eye.npz"), offsets=offsets,
             even_values=eye_data["even"][0], even_bits=eye_data["even"][1],
             odd_values=eye_data["odd"][0], odd_bits=eye_data["odd"][1])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane with PRBS7 through the channel")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--standin", default="", help="comma list of cells to replace by stand-ins")
    parser.add_argument("--plot", help="write the summer eye to this PNG")
    args = parser.parse_args(argv)
    args.standin = [cell for cell in args.standin.split(",") if cell]
    for cell in args.standin:
        if cell not in CELLS:
            sys.exit("no cell %s" % cell)

    setup = prepare(args)
    if args.standin:
        print("stand-ins: %s (bring-up only, not a signed figure)" % ", ".join(args.standin))

    log, _ = setup.run("frontend", frontend_deck(setup.vdd))
    tap_step = (echoed(log, "tap_low") - echoed(log, "tap_high")) / 2
    if tap_step <= 0:
        raise RuntimeError("tap step %g V has the wrong sign" % tap_step)
    tap_lsb = tap_step / 63
    best, table = pick_codes(setup.folder, tap_lsb)
    main_level = best["main"]
    err_code = int(min(63, max(1, round(main_level / (THRESHOLD_FULL_SCALE / 63)))))
    codes = (best["code"], best["tap_code"], err_code)
    print("codes picked from transistor measurements at %s: the measured ctle response of every code and the"
          " measured tap step, applied to the channel's pulse response" % setup.corner)
    for row in table:
        print("code %2d: main %.1f mV, first post-cursor %.1f mV, tap code %d, predicted eye %.1f mV"
              % (row["code"], row["main"] * 1e3, row["post1"] * 1e3, row["tap_code"], row["eye"] * 1e3))

    clock_in = clock_delay(setup)
    target = START + best["peak_time"]
    phase = (target - clock_in) % (2 * UI)
    bits = prbs.prbs7(FILL_BITS + COMPARED_BITS + TAIL_BITS)
    stop = START + len(bits) * UI + 0.3e-9
    _, lane_cpu = setup.run("lane", lane_deck(bits, codes, phase, stop, setup.vdd))
    threshold = error_threshold(setup, err_code)
    results = analyse(setup, bits, codes, best["peak_time"], clock_in, threshold)
    results["threshold_mv"] = threshold * 1e3

    results["tap_settle_ps"] = 1e12 * tap_settle(setup, codes[1], codes[0])
    results["tap_loop_ps"] = results["slicer_latch_ps"] + results["tap_settle_ps"]
    results["ctle_code"] = codes[0]
    results["tap_code"] = codes[1]
    results["err_code"] = codes[2]
    results["tap_lsb_mv"] = tap_lsb * 1e3
    results["predicted_eye_mv"] = best["eye"] * 1e3
    results["errors"] = results["data_errors"] + results["error_path_errors"]
    results["cpu_s_per_bit"] = lane_cpu / (stop / UI)
    results["cpu_s"] = setup.cpu
    order = ["errors", "bits", "data_errors", "error_path_errors", "error_path_checked", "eye_height_mv",
             "eye_width_ui", "energy_pj_per_bit", "ctle_code", "tap_code", "err_code", "threshold_mv", "tap_lsb_mv",
             "predicted_eye_mv", "coupling_offset_mv", "clock_delay_ps", "edge_offset_ps", "slicer_latch_ps", "tap_settle_ps", "tap_loop_ps",
             "cpu_s_per_bit", "cpu_s"]
    for name in order:
        value = results[name]
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, (int, np.integer)) else ("%.6g" % value)))
    if args.plot:
        from tekpeak import plots
        plots.eye(os.path.join(setup.folder, "eye.npz"), args.plot, setup.corner, args.standin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
