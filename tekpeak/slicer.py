"""Slicer offset under device mismatch, on the slicer block as the lane uses it.

The block is the lane without deserialisers cut at the CTLE output and at the odd latch's outputs
(slicer_block): the bias cell, clkbuf with the lane's clock routes and loads (the odd path and the ckn
dummy included), the even path and the error path. The summer inputs are driven through the lane's
route from a source with the CTLE output's impedance and common mode at CTLE code 0, measured at the
corner. The odd latch's outputs are replaced by held levels (odd decision 1), so the tap of the even
and error summers is static at tap code 32. Each seed draws a threshold offset for every device of the
even summer, the tap DAC, the threshold DAC, both StrongARMs and both SR latches, from a Gaussian of
15 mV over the root of the fin count; the tap DAC has its own random stream, so every other device
keeps the draw of the earlier lane bench for each seed.

In one transient a seed, the input steps once a ckp period, between samples, on a staircase steered
from each decision (steps()): for each slicer in turn, coarse steps towards its trip until its
decision turns, then fine steps back until it turns again and fine steps forth until it turns once
more. So each flip that counts follows a decision of the other sign a fraction of a mV away, one flip
going up and one going down. Levels are read at the slicer's own pins one picosecond before the ckp
crossing; a flip's level is the middle of its step, the offset the mean of the up and down flips and
the hysteresis half their difference. The transients run at a fixed 3 ps trapezoidal step, where the
largest seeds' offsets lie within 0.16 mV of 1 ps runs. The threshold DAC's own error at mid-scale comes
from a DC sweep of the held decoder outputs from code 0 to 32 at the source level that holds the nominal
error summer at the mid-scale threshold.
"""
import argparse
import os
import re
import shutil
import sys

import numpy as np

from tekpeak import bench, corners, measure, ngspice, priors

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "err_summer", "err_dec", "err_dac", "strongarm", "srlatch",
         "deser4", "clkbuf"]

SEED = 1
TAP_STREAM = 2
SAMPLES = 50
SIGMA_ONE_FIN = 0.015
CTLE_CODE = 0
TAP_CODE = 32
MID_CODE = 32
CLOCK_PHASE = 50e-12
# the StrongARM regenerates with a time constant close to the step, so a long step reads every offset
# high. On the largest seeds gear at 4 ps read 3.5 to 4 % high at tt and 8 to 10 % at ff_hot and ff_cold,
# trapezoidal at 3 ps 0.6 to 1.8 % (design notes, Slicer offsets against the integration step).
# Trapezoidal at 8 ps stopped on a time step too small in some seeds at tt.
STEP = 3e-12
METHOD = "trap"
PERIOD = priors.PERIOD

# staircase at the slicer pins: coarse steps towards a trip, fine steps through it; a flip's
# resolution is half a fine step
COARSE = 2e-3
FINE = 0.5e-3
# a flip counts only over a step between these, at the slicer pins: a smaller step is a probe
# repeated at one source level, whose decision may turn with the last one's sign
FLATTEST = 0.25e-3
FINEST = 0.8e-3
# a search that restarts moves its grid by this much
RESTART = 0.3 * FINE
WARMUP = 2
PERIODS = 60
# the level of each probe changes this long after the ckp crossing at the slicer pins, with
# tanh edges of EDGE; the latches are read for the steering DECIDE after the crossing, once the
# StrongARMs are back in reset and before the next level starts to move, and again for the record
# just before the next crossing, since at ss a decision next to its trip was still resolving at
# DECIDE
TRANSITION = 0.8 * PERIOD
EDGE = 8e-12
DECIDE = 0.72 * PERIOD
# a latch output between these fractions of vdd is an unresolved decision
UNRESOLVED = (0.2, 0.8)
# steps of the referral's sweep from code 0 to MID_CODE: a sweep of the code's top bit in two steps,
# and then in eight, failed in one seed at ss_hot
REFERRAL_STEPS = 8
# calibration: ckp crossings at the slicer pins and the DC sweeps of the source level
CALIBRATION_STOP = 1.2e-9
SWEEP = (-0.3, 0.3, 0.002)
# the CTLE's output impedance is read at these frequencies: resistance low, capacitance high
IMPEDANCE = (1e6, 5e9)

# instance and cell of every mismatched block in the earlier lane bench's order, and the tap DAC
MISMATCHED = [("xlane.xeven.xsum", "summer"), ("xlane.xeven.xsa", "strongarm"), ("xlane.xeven.xsr", "srlatch"),
              ("xlane.xxsum", "err_summer"), ("xlane.xxdac", "err_dac"), ("xlane.xxsa", "strongarm"),
              ("xlane.xxsr", "srlatch")]
TAP = ("xlane.xeven.xdac", "dac6")
SLICERS = ("data", "error")
# lane_static instances that the block leaves out: term, CTLE, their routes and bias lines
DROPPED = ("xterm", "xctle", "xr_inp", "xr_inn", "xr_vcm", "xr_vbc")
HELD = ("th7", "th6", "th5", "th4", "th3", "th2", "th1")
BLOCK_PORTS = "cp cn ck6_p ck6_n ck1g5 iref idle t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 vdd vss"


def devices(netlist, cells):
    """Devices of each cell as (name, nfin), from the netlist text."""
    found = {}
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1] if words[1] in cells else None
            if current:
                found[current] = []
        elif key == ".ends":
            current = None
        elif current and key.startswith("n"):
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise ValueError("device %s of %s has no single nfin" % (words[0], current))
            found[current].append((key, int(fins[0].split("=")[1])))
    missing = [cell for cell in cells if not found.get(cell)]
    if missing:
        raise ValueError("no devices found for %s" % ", ".join(missing))
    return found


def expanded(path, depth=0):
    """Netlist text with its .include lines replaced by the files they name."""
    if depth > 4:
        raise ValueError("includes nest too deep at %s" % path)
    parts = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                name = line.split(None, 1)[1].strip().strip('"').strip("'")
                if not os.path.isabs(name):
                    name = os.path.join(os.path.dirname(path), name)
                parts.append(expanded(name, depth + 1))
            else:
                parts.append(line)
    return "".join(parts)


def draws(found, samples=SAMPLES, seed=SEED):
    """delvtrand of every mismatched device, one dict per sample, keyed by the flattened device name.
    The tap DAC's draws come from a stream of their own after the others."""
    generator = np.random.default_rng(seed)
    tap = np.random.default_rng([seed, TAP_STREAM])
    table = []
    for _ in range(samples):
        values = {}
        for instance, cell in MISMATCHED:
            for name, nfin in found[cell]:
                values["n.%s.%s" % (instance, name)] = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin))
        instance, cell = TAP
        for name, nfin in found[cell]:
            values["n.%s.%s" % (instance, name)] = tap.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin))
        table.append(values)
    return table


def alters(values):
    return ["alter %s delvtrand=%.6e" % (device, value) for device, value in values.items()]


def block(static, held=None, stepped=None):
    """Subcircuit slicer_block from the text of static.spice: lane_static less the term, the CTLE
    and their routes and bias lines, with the CTLE outputs as ports and the odd latch's outputs
    renamed, so that held levels take the odd decision's place at the taps. With held, the
    subcircuit is slicer_block_held, whose threshold decoder outputs are held (held_lines())."""
    body = bench.subckt(static, "lane_static")
    lines = body.replace("\n+", " ").splitlines()
    kept = []
    removed = 0
    odd = 0
    for line in lines[1:-1]:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in DROPPED:
            removed += 1
            continue
        if line.startswith("*") and "term to ctle" in line:
            continue
        if name == "xodd":
            line, odd = re.subn(r"\s(sop son )qo qbo\s", r" \1qo_odd qbo_odd ", line)
        if name == "xxdec" and held:
            outputs = instance_nodes(line)[3:-2]
            if outputs != list(HELD):
                raise ValueError("the decoder drives %s, not %s" % (" ".join(outputs), " ".join(HELD)))
            kept.append(held_lines(held, stepped))
            continue
        kept.append(line)
    if removed != len(DROPPED) or odd != 1:
        raise ValueError("lane_static holds %d of the %d instances left out and %d odd paths"
                         % (removed, len(DROPPED), odd))
    kept += ["", "* odd decision held at 1", "Vqo qo vdd 0", "Vqbo qbo vss 0"]
    name = "slicer_block_stepped" if stepped else "slicer_block_held" if held else "slicer_block"
    ports = BLOCK_PORTS + " hstep" if stepped else BLOCK_PORTS
    header = ".subckt %s %s croute=%s" % (name, ports, route_unit(static))
    return "\n".join([header] + kept + [".ends"]) + "\n"


def held_lines(held, stepped=None):
    """Sources of the threshold decoder's outputs at the levels that the decoder gives at code 0 (held
    maps each output to its level). The transients take them for the decoder, whose 48 devices sit at
    one code and cost a fifth of the run. Behavioural sources here made the transient twenty times
    slower, and controlled sources stopped it at its first step. With stepped, the levels at MID_CODE,
    each output also takes a controlled source of the difference times the port hstep, for the DC
    sweeps of the mid-scale referral, where the decoder itself failed to converge halfway between codes."""
    lines = []
    for node in HELD:
        if stepped:
            lines += ["V%s %s_low vss dc %.6e" % (node, node, held[node]),
                      "E%s %s %s_low hstep vss %.6e" % (node, node, node, stepped[node] - held[node])]
        else:
            lines.append("V%s %s vss dc %.6e" % (node, node, held[node]))
    return "\n".join(lines)


def instance_nodes(line):
    """Nodes of an instance line, parameters left out."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def read_held(log, code=0):
    """Threshold decoder outputs at a code from the decoder run's log."""
    found = {}
    for match in re.finditer(r"(?m)^held (\d+) (th\d) (\S+)$", log):
        if int(match.group(1)) != code:
            continue
        if match.group(2) in found:
            raise ValueError("the decoder run printed %s twice" % match.group(2))
        try:
            found[match.group(2)] = float(match.group(3))
        except ValueError:
            raise ValueError("the decoder run printed %r for %s" % (match.group(3), match.group(2))) from None
    if sorted(found) != sorted(HELD):
        raise ValueError("the decoder run printed %s at code %d, not %s" % (" ".join(sorted(found)), code,
                                                                          " ".join(HELD)))
    return found


def route_unit(static):
    """The route unit that lane_static takes by default."""
    match = re.search(r"(?im)^\.subckt lane_static\s(?:.*\n\+)*.*\scroute=(\S+)", static)
    if not match:
        raise ValueError("lane_static gives no route unit")
    return match.group(1)


def code_lines():
    return "\n".join([bench.code_sources("t", TAP_CODE, 6), bench.code_sources("h", 0, 6)])


def source_deck(static):
    """The CTLE at its code on the term and bias cell, pads at rest behind 50 Ohm, its outputs
    unloaded: the common mode at the operating point and the differential output impedance."""
    lines = ["* slicer bench, CTLE output as a source", ".include header.spice", ".include cells.spice",
             ".include static.spice", "vdd vdd 0 {vdd}", "iref vdd iref 2e-05", "vidle idle 0 0",
             bench.code_sources("c", CTLE_CODE, 4),
             "vpad_p pad_src_p 0 {vdd/2}", "vpad_n pad_src_n 0 {vdd/2}",
             "rpad_p pad_src_p pad_p 50", "rpad_n pad_src_n pad_n 50", ".param croute=%s" % route_unit(static),
             "xterm pad_p pad_n inp_t inn_t vcm 0 term",
             "xbias iref idle vcm_b vb_ctle_b vb_sum_b vb_dac_b vdd 0 bias",
             "xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle",
             "xr_inp inp_t inp 0 route len=15 r={m6} w=4 c={croute}",
             "xr_inn inn_t inn 0 route len=15 r={m6} w=4 c={croute}",
             "xr_vcm vcm_b vcm 0 route len=30 r={m4} w=1 c={croute}",
             "xr_vbc vb_ctle_b vb_ctle 0 route len=20 r={m4} w=1 c={croute}",
             "iout_p 0 cp dc 0 ac 1", "iout_n cn 0 dc 0 ac 1",
             ".control", "op", "let cm = (v(cp) + v(cn)) / 2", "echo source common $&cm",
             "ac lin 1 %g %g" % (IMPEDANCE[0], IMPEDANCE[0]), "let zr = real((v(cp) - v(cn)) / 2)",
             "let zi = imag((v(cp) - v(cn)) / 2)", "echo source low $&zr $&zi",
             "ac lin 1 %g %g" % (IMPEDANCE[1], IMPEDANCE[1]), "let zr = real((v(cp) - v(cn)) / 2)",
             "let zi = imag((v(cp) - v(cn)) / 2)", "echo source high $&zr $&zi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_source(log):
    """Per-side resistance, capacitance and common mode of the CTLE output: the resistance is the
    real part of the impedance at the low frequency, the capacitance the imaginary part of the
    admittance, less the resistance's share, at the high one."""
    common = re.findall(r"(?m)^source common (\S+)$", log)
    low = re.findall(r"(?m)^source low (\S+) (\S+)$", log)
    high = re.findall(r"(?m)^source high (\S+) (\S+)$", log)
    if len(common) != 1 or len(low) != 1 or len(high) != 1:
        raise ValueError("the source run printed %d common modes and %d and %d impedances"
                         % (len(common), len(low), len(high)))
    try:
        cm = float(common[0])
        low_real = float(low[0][0])
        high_real, high_imag = (float(word) for word in high[0])
    except ValueError:
        raise ValueError("the source run printed a word that is not a number") from None
    if not (low_real > 0 and 0 < cm):
        raise ValueError("the CTLE output reads %g Ohm at %g V" % (low_real, cm))
    capacitance = (1 / complex(high_real, high_imag)).imag / (2 * np.pi * IMPEDANCE[1])
    if not capacitance > 0:
        raise ValueError("the CTLE output shows no capacitance")
    return {"ohm": low_real, "farad": float(capacitance), "common": cm}


def source_lines(source, first_edge):
    """The level node as two held sources that take turns each ckp period, and the CTLE output as
    a Thevenin source on cp and cn. The level of edge k is la for even k and lb for odd k, and the
    control block alters the one whose turn is next while its mask is low. A DC sweep takes its swept
    value for time, so the sweeps hold la and lb equal and sweep lz, which the transients leave at 0."""
    first = first_edge + TRANSITION - PERIOD
    if first - PERIOD / 2 < 0:
        raise ValueError("the first level starts at %g s, before the run has begun" % first)
    return "\n".join([
        priors.window("mask", "mask", first, PERIOD, 2 * PERIOD, EDGE),
        "vla la 0 0", "vlb lb 0 0", "vlz lz 0 0",
        "blevel level 0 v={v(mask)*v(la) + (1-v(mask))*v(lb) + v(lz)}",
        "bsrc_p src_p 0 v={%.6e + v(level)/2}" % source["common"],
        "bsrc_n src_n 0 v={%.6e - v(level)/2}" % source["common"],
        "rsrc_p src_p cp %.6e" % source["ohm"], "rsrc_n src_n cn %.6e" % source["ohm"],
        "csrc_p cp 0 %.6e" % source["farad"], "csrc_n cn 0 %.6e" % source["farad"]]) + "\n"


def circuit(vdd, source, first_edge, stop, held=False, stepped=False):
    """The block on its source, clocks and codes; with held, the block with the decoder's outputs held
    at code 0, and with stepped, the block whose decoder outputs step to MID_CODE with vhstep
    (held_lines())."""
    name = "hstep slicer_block_stepped" if stepped else "slicer_block_held" if held else "slicer_block"
    instance = "xlane cp cn ck6_p ck6_n ck1g5 iref idle t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 vdd 0 %s" % name
    lines = [".include header.spice", ".include cells.spice", ".include static.spice",
             ".include %s" % ("stepped.spice" if stepped else "held.spice" if held else "block.spice"),
             "vhstep hstep 0 0" if stepped else "",
             "vdd vdd 0 {vdd}", "iref vdd iref 2e-05", "vidle idle 0 0",
             bench.bench_clocks(CLOCK_PHASE, stop, vdd, ck1g5=False), "vck1g5 ck1g5 0 {vdd}",
             code_lines(), source_lines(source, first_edge), instance,
             ".options klu reltol=5e-3 method=%s" % METHOD]
    return "\n".join(lines) + "\n"


def decoder_deck(vdd, source):
    """Operating points of the nominal block with its threshold decoder at code 0 and at MID_CODE,
    printing the decoder's outputs."""
    lines = ["* slicer bench, threshold decoder outputs", circuit(vdd, source, 1e-9, 1e-9), ".control"]
    for code in (0, MID_CODE):
        lines += ["alter vh%d dc = %g" % (bit, vdd * (code >> bit & 1)) for bit in range(3, 6)]
        lines.append("op")
        for node in HELD:
            lines += ["let level = v(xlane.%s)" % node, "echo held %d %s $&level" % (code, node)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_deck(vdd, source):
    """Nominal block: its operating point, DC sweeps of the source level at codes 0 and MID_CODE, and a
    short transient at rest for the ckp crossings at the slicer pins."""
    data, error = priors.LEVELS["data"], priors.LEVELS["error"]
    lines = ["* slicer bench, calibration", circuit(vdd, source, 1e-9, CALIBRATION_STOP), ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "set width=300",
             "op", "print all > operating.txt",
             "dc vlz %g %g %g" % SWEEP, "wrdata sweep0.txt v(%s,%s) v(%s,%s)" % (data + error),
             "alter vh5 dc = %g" % vdd,
             "dc vlz %g %g %g" % SWEEP, "wrdata sweep%d.txt v(%s,%s) v(%s,%s)" % ((MID_CODE,) + data + error),
             "alter vh5 dc = 0",
             "save v(xlane.ckp_e)", "tran %gp %gp 0 %gp" % (STEP * 1e12, CALIBRATION_STOP * 1e12, STEP * 1e12),
             "wrdata calibration.txt v(xlane.ckp_e)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zero_crossing(level, values, name):
    """Source level where values cross zero upwards, linearly interpolated, and the slope there;
    exactly one crossing, with no downward one."""
    level = np.asarray(level, dtype=float)
    values = np.asarray(values, dtype=float)
    if level.ndim != 1 or level.shape != values.shape or len(level) < 3:
        raise ValueError("%s: the sweep needs three or more points" % name)
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(values))):
        raise ValueError("%s: a sweep value is not finite" % name)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    falling = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise ValueError("%s crosses zero upwards %d times and downwards %d times" % (name, len(rising), len(falling)))
    index = rising[0]
    slope = (values[index + 1] - values[index]) / (level[index + 1] - level[index])
    return float(level[index] - values[index] / slope), float(slope)


def read_sweep(path):
    """Zero crossings of the data and error slicer pins in a sweep file: {slicer: (level, gain)}."""
    data = measure.read_wrdata(path)
    names = [name for name in data if name != "v-sweep"]
    if "v-sweep" not in data or len(names) != 2:
        raise ValueError("%s is not a sweep of the two slicers' pins" % path)
    return {slicer: zero_crossing(data["v-sweep"], data[name], "%s pins in %s" % (slicer, path))
            for slicer, name in zip(SLICERS, names)}


def steps(run, start, first, gains, first_edge, vdd, shift=None, warmup=WARMUP, periods=PERIODS):
    """Control lines of one run's staircase. start is the source level of the run, first the level at
    the data slicer's pins where its search begins, gains the pins' level against the source level of
    each slicer. The error slicer's search begins where the data slicer's ends, since a
    large step leaves the summer settling for several periods at ss.
    With shift, the level of the clocked data pins less the DC one at the same source level, the
    run's first probe is placed at the data slicer's start from the run's own operating point, and no
    probe is spent on warming up. Each probe prints one record after its decision: run, probe, active
    slicer, phase (0 first probe, 1 coarse, 2 back, 3 forth), source level, levels at the data pins,
    error pins and even summer output, both decisions and whether both were resolved.

    A flip is a change of decision after a step of at most FINEST at the slicer's pins, up to 1 with
    the level rising or down to 0 with it falling; the run notes each slicer's first of each. The
    first probe of a slicer's search sets its starting decision s and the direction towards its trip.
    Coarse steps follow until a decision other than s, then fine steps back until s, then fine steps
    forth. A search ends once its slicer has flipped both ways, and the run once both slicers have.
    Only decisions resolved at the steering's read count as flips there."""
    stop = first_edge + (periods + 1) * PERIOD
    low, high = (fraction * vdd for fraction in UNRESOLVED)
    warmup = 0 if shift is not None else warmup
    data, error = priors.LEVELS["data"], priors.LEVELS["error"]
    lines = ["setplot const", "let run = %d" % run]
    for name in ("k tnext n f yd xe ys dd de ok y d gain target level next active phase s dir step finished "
                 "last_yd last_xe last_dd last_de last_ok kk fd fe fok data_up data_down error_up error_down y0").split():
        lines.append("let %s = 0" % name)
    lines += ["let start0 = %.6e" % first,
              "let gain0 = %.6e" % gains[0], "let gain1 = %.6e" % gains[1],
              "let level = %.6e" % start, "let target = start0",
              "alter vla dc = %.6e" % start, "alter vlb dc = %.6e" % start,
              priors.saves(),
              # the run stops at its first point, which holds the operating point
              "let tnext = 1e-15", "stop when time > $&tnext",
              "tran %gp %gp 0 %gp" % (STEP * 1e12, stop * 1e12, STEP * 1e12),
              "let y0 = v(%s)[0] - v(%s)[0]" % data, "echo operating $&run $&y0"]
    if shift is not None:
        lines += ["let level = level + (start0 - %.6e - y0) / gain0" % shift,
                  "alter vla dc = $&level", "alter vlb dc = $&level"]
    lines += ["while finished < 0.5",
              # levels one picosecond before the crossing
              "  let tnext = %.6e + k * %.6e" % (first_edge - priors.READ_BEFORE, PERIOD),
              "  delete all", "  stop when time > $&tnext", "  resume",
              "  let n = length(time) - 1",
              "  let f = (tnext - time[n-1]) / (time[n] - time[n-1])",
              "  if k > 0"] + final("    ", vdd) + ["  end"]
    for label, name in (("yd", "data"), ("xe", "error"), ("ys", "summer")):
        plus, minus = priors.LEVELS[name]
        lines.append("  let %s = v(%s)[n-1] - v(%s)[n-1] + f * (v(%s)[n] - v(%s)[n] - v(%s)[n-1] + v(%s)[n-1])"
                     % (label, plus, minus, plus, minus, plus, minus))
    # decisions once the StrongARMs are back in reset
    lines += ["  let tnext = %.6e + k * %.6e" % (first_edge + DECIDE, PERIOD),
              "  delete all", "  stop when time > $&tnext", "  resume",
              "  let n = length(time) - 1",
              "  let dd = v(%s)[n] gt %g" % (priors.LATCHES["data"], vdd / 2),
              "  let de = v(%s)[n] gt %g" % (priors.LATCHES["error"], vdd / 2),
              "  let ok = 1"]
    for latch in priors.LATCHES.values():
        lines += ["  if v(%s)[n] gt %g" % (latch, low), "    if v(%s)[n] lt %g" % (latch, high),
                  "      let ok = 0", "    end", "  end"]
    lines += ["  echo probe $&run $&k $&active $&phase $&level $&yd $&xe $&ys $&dd $&de $&ok"]

    # flips of each slicer
    lines += ["  if k > 0", "    if ok + last_ok > 1.5"]
    for index, (level, decision) in enumerate((("yd", "dd"), ("xe", "de"))):
        lines += ["      let step = %s - last_%s" % (level, level),
                  "      if abs(step) le %g" % FINEST, "      if abs(step) ge %g" % FLATTEST,
                  "        if %s > last_%s" % (decision, decision),
                  "          if step > 0", "            let %s_up = 1" % SLICERS[index], "          end",
                  "        end",
                  "        if %s < last_%s" % (decision, decision),
                  "          if step < 0", "            let %s_down = 1" % SLICERS[index], "          end",
                  "        end",
                  "      end", "      end"]
    lines += ["    end", "  end",
              "  let last_yd = yd", "  let last_xe = xe", "  let last_dd = dd", "  let last_de = de",
              "  let last_ok = ok"]

    # the next level, at the active slicer's pins
    lines += ["  let y = yd", "  let d = dd", "  let gain = gain0",
              "  if active > 0.5", "    let y = xe", "    let d = de", "    let gain = gain1", "  end",
              "  if k < %d" % warmup,
              "    let target = start0",
              "  else",
              "    if phase = 0", "      let s = d", "      let dir = 1 - 2 * s", "      let phase = 1",
              "      let target = y + dir * %g" % COARSE,
              "    else",
              "      if phase = 1",
              "        if d = s", "          let target = y + dir * %g" % COARSE, "        else",
              "          let phase = 2", "          let target = y - dir * %g" % FINE, "        end",
              "      else",
              "        if phase = 2",
              "          if d = s", "            let phase = 3", "            let target = y + dir * %g" % FINE,
              "          else", "            let target = y - dir * %g" % FINE, "          end",
              "        else",
              # a search that has come forth past its trip without both flips, because a decision next to
              # the trip was unresolved, starts again from a level between those already probed
              "          if d = s", "            let target = y + dir * %g" % FINE, "          else",
              "            let phase = 0", "            let target = y + dir * %g" % RESTART, "          end",
              "        end",
              "      end",
              "    end",
              "  end",
              "  if active < 0.5", "    if data_up + data_down > 1.5", "      let active = 1", "      let phase = 0",
              "      let y = xe", "      let gain = gain1", "      let target = xe", "    end", "  end",
              "  if active > 0.5", "    if error_up + error_down > 1.5", "      let finished = 1", "    end", "  end",
              "  let next = level + (target - y) / gain",
              "  let level = next",
              "  let k = k + 1",
              "  if k > %d" % (periods - 1), "    let finished = 1", "  end",
              "  if k - 2 * floor(k / 2) > 0.5", "    alter vlb dc = $&next", "  else", "    alter vla dc = $&next",
              "  end",
              "end",
              "let tnext = %.6e + k * %.6e" % (first_edge - priors.READ_BEFORE, PERIOD),
              "delete all", "stop when time > $&tnext", "resume", "let n = length(time) - 1"]
    lines += final("", vdd)
    lines += ["echo done $&run $&k $&data_up $&data_down $&error_up $&error_down"]
    return lines


def final(indent, vdd):
    """Lines that print the decisions of the last probe, read from the latches at the last point
    before the next crossing, and whether both were resolved."""
    low, high = (fraction * vdd for fraction in UNRESOLVED)
    lines = ["let kk = k - 1", "let fd = v(%s)[n] gt %g" % (priors.LATCHES["data"], vdd / 2),
             "let fe = v(%s)[n] gt %g" % (priors.LATCHES["error"], vdd / 2), "let fok = 1"]
    for latch in priors.LATCHES.values():
        lines += ["if v(%s)[n] gt %g" % (latch, low), "  if v(%s)[n] lt %g" % (latch, high), "    let fok = 0",
                  "  end", "end"]
    lines.append("echo final $&run $&kk $&fd $&fe $&fok")
    return [indent + line for line in lines]


def session_deck(vdd, source, held, first_edge, runs, start, first, gains, sets="", shift=None):
    stop = first_edge + (PERIODS + 1) * PERIOD
    lines = ["* slicer bench, staircases", circuit(vdd, source, first_edge, stop, held), sets, ".control"]
    for run, values in enumerate(runs):
        # reset drops the last run's transient and every alter, so the run's values follow it
        lines += ["destroy all", "reset"] + alters(values)
        lines += steps(run, start, first, gains, first_edge, vdd, shift)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


RECORD = re.compile(r"(?m)^probe (\d+) (\d+) ([0-2]) ([0-3]) (\S+) (\S+) (\S+) (\S+) ([01]) ([01]) ([01])$")
FINAL = re.compile(r"(?m)^final (\d+) (\d+) ([01]) ([01]) ([01])$")
RUN, PROBE, ACTIVE, PHASE, LEVEL, DATA, ERROR, SUMMER, DATA_DECISION, ERROR_DECISION, RESOLVED = range(11)
COLUMNS = {"data": DATA, "error": ERROR, "summer": SUMMER}
DECISIONS = {"data": DATA_DECISION, "error": ERROR_DECISION}


def read_probes(log, run):
    """Probe records of one run, as an array of rows in probe order, with the decisions and their
    resolution as read just before the next crossing (the final records). A record that does not
    parse, a value that is not finite, or probes or final records missing or out of order are
    errors."""
    rows = []
    for line in log.splitlines():
        if line.startswith("probe "):
            match = RECORD.match(line)
            if not match:
                raise ValueError("probe record does not parse: %r" % line)
            try:
                rows.append([float(word) for word in match.groups()])
            except ValueError:
                raise ValueError("probe record holds a word that is not a number: %r" % line) from None
    if not rows:
        raise ValueError("the log holds no probe record")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("a probe record holds a value that is not finite")
    table = table[table[:, RUN] == run]
    if not len(table):
        raise ValueError("the log holds no probe record of run %d" % run)
    if not np.array_equal(table[:, PROBE], np.arange(len(table))):
        raise ValueError("run %d does not record its probes once each and in order" % run)
    finals = [[int(word) for word in match.groups()[1:]] for match in FINAL.finditer(log)
              if int(match.group(1)) == run]
    if [row[0] for row in finals] != list(range(len(table))):
        raise ValueError("run %d does not record the final decision of each probe once and in order" % run)
    table[:, [DATA_DECISION, ERROR_DECISION, RESOLVED]] = np.array(finals, dtype=float)[:, 1:]
    return table


def flips(levels, decisions, resolved=None, flattest=FLATTEST, finest=FINEST):
    """The first up flip and the first down flip in a sequence of probes: a decision going to 1 after a
    0 with the level up by flattest to finest, or going to 0 after a 1 with the level down by as much.
    A decision that turns the other way over such a step (the slicer's memory can do that when it is
    larger than the step) is no flip, and a missing flip is an error. Returns {"up": index, "down":
    index}, each the index of the probe after the flip."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    resolved = np.ones(len(levels), dtype=bool) if resolved is None else np.asarray(resolved, dtype=bool)
    if levels.ndim != 1 or levels.shape != decisions.shape or resolved.shape != levels.shape or len(levels) < 2:
        raise ValueError("flips need two or more levels, each with a decision")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    found = {}
    for index in range(1, len(levels)):
        step = levels[index] - levels[index - 1]
        if decisions[index] == decisions[index - 1] or not flattest <= abs(step) <= finest:
            continue
        if not (resolved[index] and resolved[index - 1]):
            continue
        if step > 0 and decisions[index] == 1:
            found.setdefault("up", index)
        elif step < 0 and decisions[index] == 0:
            found.setdefault("down", index)
    missing = [name for name in ("up", "down") if name not in found]
    if missing:
        raise ValueError("no %s flip" % " and no ".join(missing))
    return found


def ramp_reading(table, slicer, level=None):
    """Up and down flips of one slicer in one run's records, found at its own pins and read in the
    column named by level (the slicer's own pins by default), each as the middle of its step.
    Returns a dict of up, down, offset (their mean), hysteresis (up less down, over 2) and
    resolution (half the wider step, at the pins)."""
    pins = table[:, COLUMNS[slicer]]
    values = table[:, COLUMNS[level or slicer]]
    found = flips(pins, table[:, DECISIONS[slicer]], table[:, RESOLVED] == 1)
    read = {name: float((values[index] + values[index - 1]) / 2) for name, index in found.items()}
    resolution = max(abs(pins[index] - pins[index - 1]) / 2 for index in found.values())
    up, down = read["up"], read["down"]
    return {"up": up, "down": down, "offset": (up + down) / 2, "hysteresis": (up - down) / 2,
            "resolution": float(resolution)}


def run_trips(table):
    """Trips of one run in the names of the earlier bench: after a 1 is the down flip, after a 0 the
    up flip; the whole path is the error slicer read at the even summer output."""
    trips = {}
    resolution = 0.0
    for slicer, level, name in (("data", None, "data"), ("error", None, "error"), ("error", "summer", "whole")):
        reading = ramp_reading(table, slicer, level)
        trips["%s_after_one" % name] = reading["down"]
        trips["%s_after_zero" % name] = reading["up"]
        resolution = max(resolution, reading["resolution"])
    trips["resolution"] = resolution
    return trips


def referral_deck(vdd, source, runs, mid, sets=""):
    """Per run, a DC sweep of the decoder's outputs from code 0 to MID_CODE in REFERRAL_STEPS steps
    (held_lines()) at the source level mid, which holds the nominal error summer at the mid-scale threshold; the error summer output is
    printed at both ends."""
    error = priors.LEVELS["error"]
    lines = ["* slicer bench, threshold at mid-scale", circuit(vdd, source, 1e-9, 1e-9, stepped=True), sets, ".control",
             "setplot const", "let x_code0 = 0", "let x_mid = 0"]
    for run, values in enumerate(runs):
        lines += ["destroy all", "reset"] + alters(values)
        lines += ["alter vla dc = %.6e" % mid, "alter vlb dc = %.6e" % mid,
                  "let points = 0",
                  "dc vhstep 0 1 %g" % (1 / REFERRAL_STEPS),
                  "let points = length(v(%s))" % error[0],
                  "let x_code0 = v(%s)[0] - v(%s)[0]" % error,
                  "let x_mid = v(%s)[%d] - v(%s)[%d]" % (error[0], REFERRAL_STEPS, error[1], REFERRAL_STEPS),
                  "echo referral %d $&x_code0 $&x_mid $&points" % run]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_sets(path, skip=()):
    """.nodeset lines for the block's own nodes from a printed nominal operating point, so that each
    seed's operating point starts next to its own."""
    sets = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(xlane\.[A-Za-z0-9_.]+) = (\S+)\s*$", line)
            if match and not match.group(1).startswith(tuple(skip)):
                sets.append(".nodeset v(%s)=%s" % match.groups())
    if len(sets) < 100:
        raise ValueError("%s holds only %d node voltages of the lane" % (path, len(sets)))
    return "\n".join(sets) + "\n"


def read_referrals(log, runs):
    """Error summer output at code 0 and at MID_CODE of every run. A run whose sweep did not reach
    every point printed the last run's values, and is an error."""
    found = {}
    for match in re.finditer(r"(?m)^referral (\d+) (\S+) (\S+) (\S+)$", log):
        run = int(match.group(1))
        if run in found:
            raise ValueError("run %d prints its referral twice" % run)
        if float(match.group(4)) != REFERRAL_STEPS + 1:
            raise ValueError("run %d's referral sweep holds %s points, not %d" % (run, match.group(4),
                                                                                  REFERRAL_STEPS + 1))
        found[run] = (float(match.group(2)), float(match.group(3)))
    missing = [run for run in range(runs) if run not in found]
    if missing:
        raise ValueError("runs %s print no referral" % ", ".join(map(str, missing)))
    return np.array([found[run] for run in range(runs)])


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def figures(trips, referrals):
    """Bench figures from run 0 (nominal) and the seeds after it. trips holds each run's dict of
    run_trips(); referrals the error summer output at code 0 and MID_CODE of each run."""
    names = ["data_after_one", "data_after_zero", "error_after_one", "error_after_zero", "whole_after_one",
             "whole_after_zero"]
    table = np.array([[run[name] for name in names] for run in trips])
    referrals = np.asarray(referrals, dtype=float)
    if len(table) < 3 or referrals.shape != (len(table), 2):
        raise ValueError("figures need the nominal run, two or more seeds and a referral for each")
    column = {name: table[:, index] for index, name in enumerate(names)}
    data = (column["data_after_one"] + column["data_after_zero"]) / 2
    error = (column["error_after_one"] + column["error_after_zero"]) / 2
    whole = (column["whole_after_one"] + column["whole_after_zero"]) / 2
    data_hysteresis = (column["data_after_zero"] - column["data_after_one"]) / 2
    error_hysteresis = (column["error_after_zero"] - column["error_after_one"]) / 2
    threshold = referrals[:, 0] - referrals[:, 1]
    if threshold[0] <= 0:
        raise ValueError("the nominal threshold at code %d is not above code 0" % MID_CODE)
    # at mid-scale the threshold's own error adds to the slicer's
    mid = error - error[0] + threshold - threshold[0]
    result = {
        "data_sigma_mv": 1e3 * sigma(data[1:] - data[0]),
        "error_code0_sigma_mv": 1e3 * sigma(error[1:] - error[0]),
        "error_mid_sigma_mv": 1e3 * sigma(mid[1:]),
        "threshold_mid_sigma_mv": 1e3 * sigma(threshold[1:] - threshold[0]),
        "whole_path_code0_sigma_mv": 1e3 * sigma(whole[1:] - whole[0]),
        "data_hysteresis_nominal_mv": 1e3 * data_hysteresis[0],
        "data_hysteresis_worst_mv": 1e3 * float(np.max(data_hysteresis[1:])),
        "error_hysteresis_nominal_mv": 1e3 * error_hysteresis[0],
        "error_hysteresis_worst_mv": 1e3 * float(np.max(error_hysteresis[1:])),
        "threshold_mid_mv": 1e3 * threshold[0],
        "samples": len(table) - 1,
    }
    if all("resolution" in run for run in trips):
        result["resolution_mv"] = 1e3 * max(run["resolution"] for run in trips)
    result["error_sigma_mv"] = max(result["error_code0_sigma_mv"], result["error_mid_sigma_mv"])
    return result


class Setup:
    def __init__(self, folder, corner, vdd):
        self.folder = folder
        self.corner = corner
        self.vdd = vdd
        self.cpu = 0.0
        self.runs = {}

    def run(self, name, text):
        log, cpu = ngspice.run(self.folder, name + ".sp", text)
        self.cpu += cpu
        self.runs[name] = cpu
        return log


def prepare(corner, folder):
    if "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for source, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                             (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
            target = os.path.join(folder, name)
            if not (os.path.exists(target) and os.path.samefile(source, target)):
                shutil.copyfile(source, target)
    else:
        vdd = float(corners.corners()[corner]["vdd"])
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(corners.header(corner))
        parts = []
        for cell in CELLS:
            path = os.path.join(ROOT, "build", "netlist", cell + ".spice")
            if not os.path.exists(path):
                raise FileNotFoundError("%s is missing, run make netlist" % path)
            parts.append(open(path).read())
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write("\n".join(parts))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corners.spiceinit())
    static = bench.static_lane()
    with open(os.path.join(folder, "static.spice"), "w") as handle:
        handle.write(static)
    with open(os.path.join(folder, "block.spice"), "w") as handle:
        handle.write(block(static))
    return Setup(folder, corner, vdd)


def nominal_placing(log, table):
    """From the nominal run: the data slicer's trip at its own pins, where a seed's search begins, the
    source level there, where a seed's run begins, and the clocked data pins less the DC ones at the
    run's first source level."""
    first = ramp_reading(table, "data")["offset"]
    order = np.argsort(table[:, DATA])
    level = float(np.interp(first, table[order, DATA], table[order, LEVEL]))
    operating = re.findall(r"(?m)^operating 0 (\S+)$", log)
    if len(operating) != 1:
        raise ValueError("the nominal run printed %d operating points" % len(operating))
    return level, first, float(table[0, DATA] - float(operating[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer offsets under mismatch on the slicer block, seeds looped "
                                                 "in one session")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    setup = prepare(args.corner, args.folder or os.path.join(ROOT, "build", "slicer", args.corner))
    found = devices(expanded(os.path.join(setup.folder, "cells.spice")),
                    sorted({cell for _, cell in MISMATCHED + [TAP]}))
    table = [{}] + draws(found, args.samples)
    # the nominal run sets every drawn device too, so that no run leans on the reset
    table[0] = {name: 0.0 for name in table[1]}

    static = open(os.path.join(setup.folder, "static.spice")).read()
    source = read_source(setup.run("source", source_deck(static)))
    decoder = setup.run("decoder", decoder_deck(setup.vdd, source))
    held, stepped = read_held(decoder), read_held(decoder, MID_CODE)
    with open(os.path.join(setup.folder, "held.spice"), "w") as handle:
        handle.write(block(static, held))
    with open(os.path.join(setup.folder, "stepped.spice"), "w") as handle:
        handle.write(block(static, held, stepped))
    setup.run("calibration", calibration_deck(setup.vdd, source))
    first_edge = float(priors.pin_edges(os.path.join(setup.folder, "calibration.txt"), setup.vdd)[0])
    sets = node_sets(os.path.join(setup.folder, "operating.txt"))
    held_sets = node_sets(os.path.join(setup.folder, "operating.txt"), skip=("xlane.xxdec.",))
    zero = read_sweep(os.path.join(setup.folder, "sweep0.txt"))
    mid = read_sweep(os.path.join(setup.folder, "sweep%d.txt" % MID_CODE))["error"][0]
    gains = [zero[slicer][1] for slicer in SLICERS]

    nominal = setup.run("nominal", session_deck(setup.vdd, source, held, first_edge, table[:1], zero["data"][0],
                                                0.0, gains, held_sets))
    start, first, shift = nominal_placing(nominal, read_probes(nominal, 0))
    log = setup.run("search", session_deck(setup.vdd, source, held, first_edge, table, start, first, gains, held_sets,
                                           shift))
    trips = [run_trips(read_probes(log, run)) for run in range(len(table))]
    referral = setup.run("referral", referral_deck(setup.vdd, source, table, mid, held_sets))
    result = figures(trips, read_referrals(referral, len(table)))
    result["probes"] = sum(len(read_probes(log, run)) for run in range(len(table)))
    report(result, source, setup.runs)
    print("cpu_s = %.1f" % setup.cpu)
    return 0


def report(result, source, runs):
    print("seed = %d" % SEED)
    for name in ("data_sigma_mv", "error_sigma_mv", "samples", "error_code0_sigma_mv", "error_mid_sigma_mv",
                 "threshold_mid_sigma_mv", "whole_path_code0_sigma_mv", "data_hysteresis_nominal_mv",
                 "data_hysteresis_worst_mv", "error_hysteresis_nominal_mv", "error_hysteresis_worst_mv",
                 "threshold_mid_mv", "resolution_mv", "probes"):
        value = result[name]
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("source_ohm = %.1f" % source["ohm"])
    print("source_ff = %.3f" % (source["farad"] * 1e15))
    print("source_common_v = %.4f" % source["common"])
    for name, cpu in runs.items():
        print("cpu_%s_s = %.1f" % (name, cpu))


if __name__ == "__main__":
    sys.exit(main())
