"""Slicer offset under device mismatch, every seed in one ngspice session.

Each seed draws a threshold offset for every device of both slicers, their
SR latches, both summers, the tap DAC and the error DAC from a Gaussian of
15 mV over the root of the fin count. The data slicer's and the error
slicer's trip points are searched by bisection on a running clocked
transient; DC operating points at the trip inputs then refer them.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from tekpeak import bench, corners, ngspice

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "err_summer", "err_dac", "strongarm", "srlatch"]

SEED = 1
SAMPLES = 50
SIGMA_ONE_FIN = 0.015
IREF = 20e-6
PERIOD = 2 / 12e9

# search in volts of the differential source in front of each summer; at the ff corners a seed's
# mid-scale error trip lay more than 10 mV from its DC estimate, so the bracket is +-20 mV
RANGE = 0.020
HALVINGS = 8
# widest gap between the summer levels decided 0 and 1 that counts as converged
GAP = 0.0005
MID_CODE = 32
TAP_CODE = 32
# decisions are read this long after the clock pin's rising edge
READ_DELAY = 75e-12
TRAN_STEP = 4e-12

# instance, cell; the second error path repeats the first one's mismatch at the mid-scale code
MISMATCHED = [("xeven", "summer"), ("xtap", "dac6"), ("xsa", "strongarm"), ("xsr", "srlatch"),
              ("xerr", "err_summer"), ("xdac", "err_dac"), ("xxa", "strongarm"), ("xxr", "srlatch")]
COPIES = {"xerr": "xerr_mid", "xdac": "xdac_mid", "xxa": "xxa_mid", "xxr": "xxr_mid"}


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
    """delvtrand of every mismatched device, one dict per sample."""
    generator = np.random.default_rng(seed)
    table = []
    for _ in range(samples):
        values = {}
        for instance, cell in MISMATCHED:
            for name, nfin in found[cell]:
                values["n.%s.%s" % (instance, name)] = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin))
        table.append(values)
    return table


def alters(values):
    lines = []
    for device, value in values.items():
        lines.append("alter %s delvtrand=%.6e" % (device, value))
        instance = device.split(".")[1]
        if instance in COPIES:
            lines.append("alter %s delvtrand=%.6e" % (device.replace(".%s." % instance, ".%s." % COPIES[instance]), value))
    return lines


def code_bits(name, control, width=6):
    """B-source bits of a code held as a voltage on node control (code + 0.25)."""
    return ["b%s%d %s%d 0 v={vdd*(floor(v(%s)/%d) - 2*floor(v(%s)/%d))}"
            % (name, bit, name, bit, control, 1 << bit, control, 2 << bit) for bit in range(width)]


def therm_sources(prefix, code):
    """Static decoder outputs for one code, as the decoder holds them."""
    count = code >> 3
    levels = [int(count >= k) for k in range(7, 0, -1)] + [(code >> bit) & 1 for bit in (2, 1, 0)]
    names = ["%s_th%d" % (prefix, k) for k in range(7, 0, -1)] + ["%s_b%d" % (prefix, bit) for bit in (2, 1, 0)]
    lines = ["v%s %s 0 {%d*vdd}" % (name, name, level) for name, level in zip(names, levels)]
    return lines, " ".join(names)


def circuit(common_mode, decoder, stepped=False):
    """Both summers fed from sources behind the CTLE's load resistance. The
    error DACs take the thermometer decoder's outputs as static levels, and
    with decoder the first one follows the code on node code. With stepped,
    the inputs, the tap state and the code follow node step (see STEPS)."""
    lines = [
        ".include header.spice",
        ".include cells.spice",
        "vdd vdd 0 {vdd}",
        "iref vdd iref %g" % IREF,
        "vidle idle 0 0",
        "xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias",
        "vck ck_src 0 pulse(0 {vdd} 50p 15p 15p %.3fp %.3fp)" % ((PERIOD / 2 - 15e-12) * 1e12, PERIOD * 1e12),
        "rck ck_src ck 100",
        "btapp tapp 0 v={vdd*pwl(v(step), 0, 1, 66, 1, 68, 0, 100, 0)}" if stepped else "vtapp tapp 0 {vdd}",
        "btapn tapn 0 v={vdd-v(tapp)}",
        "vtcode tcode 0 %d.25" % TAP_CODE,
    ]
    lines += code_bits("t", "tcode")
    if decoder:
        # the decoder's outputs as functions of the code, so a code sweep flips no gate chain
        lines += ["bcode code 0 v={0.25 + min(max(v(step) - 3, 0), 63)}" if stepped else "vcode code 0 0.25"]
        lines += code_bits("h", "code")[:3]
        lines += ["bz_th%d z_th%d 0 v={vdd*u(floor(v(code)/8) - %g)}" % (k, k, k - 0.5) for k in range(7, 0, -1)]
        zero = "z_th7 z_th6 z_th5 z_th4 z_th3 z_th2 z_th1 h2 h1 h0"
    else:
        sources, zero = therm_sources("z", 0)
        lines += sources
    sources, mid = therm_sources("m", MID_CODE)
    lines += sources
    if stepped:
        lines += ["vstep step 0 0", ".param at_data=0 at_error=0 at_mid=0 at_mid_nominal=0",
                  "bxd xd 0 v={pwl(v(step), 0, at_error, 1, at_mid, 2, at_data, 100, at_data)}",
                  "bxe xe 0 v={at_mid_nominal}", "bxm xm 0 v={at_mid_nominal}"]
    for name, node in (("xd", ("cp", "cn")), ("xe", ("ecp", "ecn")), ("xm", ("mcp", "mcn"))):
        if not stepped:
            lines.append("v%s %s 0 0" % (name, name))
        lines += [
                  "b%sp %s_src_p 0 v={%.6g+v(%s)/2}" % (name, name, common_mode, name),
                  "b%sn %s_src_n 0 v={%.6g-v(%s)/2}" % (name, name, common_mode, name),
                  "r%sp %s_src_p %s {600*rscale}" % (name, name, node[0]),
                  "r%sn %s_src_n %s {600*rscale}" % (name, name, node[1])]
    lines += [
        "xeven cp cn tapp tapn sp sn itap vb_sum tap_gate vdd 0 summer",
        "xtap t5 t4 t3 t2 t1 t0 vb_dac itap vdd 0 dac6",
        "xsa sp sn ck ap an vdd 0 strongarm",
        "xsr an ap q qb vdd 0 srlatch",
        "xerr ecp ecn tapp tapn xp xn tap_gate isink vb_source vb_sum vdd 0 err_summer",
        "xdac %s vb_dac isink vb_source vdd 0 err_dac" % zero,
        "xxa xp xn ck xap xan vdd 0 strongarm",
        "xxr xan xap xq xqb vdd 0 srlatch",
        "xerr_mid mcp mcn tapp tapn mp mn tap_gate misink mvb_source vb_sum vdd 0 err_summer",
        "xdac_mid %s vb_dac misink mvb_source vdd 0 err_dac" % mid,
        "xxa_mid mp mn ck map man vdd 0 strongarm",
        "xxr_mid man map mq mqb vdd 0 srlatch",
        # routes of the floorplan sketch, in um at the build's route unit
        bench.ROUTES_INCLUDE,
        "csp sp 0 {6*croute*cscale}", "csn sn 0 {6*croute*cscale}",
        "cxp xp 0 {6*croute*cscale}", "cxn xn 0 {6*croute*cscale}",
        "cmp mp 0 {6*croute*cscale}", "cmn mn 0 {6*croute*cscale}",
        "cq q 0 {12*croute*cscale}", "cqb qb 0 {8*croute*cscale}",
        "cxq xq 0 {10*croute*cscale}", "cmq mq 0 {10*croute*cscale}",
    ]
    return "\n".join(lines) + "\n"


def nominal_deck(common_mode):
    """Nominal DC sweeps for the trip inputs of the three searches."""
    lines = ["* slicer bench, nominal trip inputs", circuit(common_mode, True), ".option noopiter",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             "dc vxm %g %g %g" % (-0.05, 0.35, 0.0025),
             "wrdata nominal_mid.txt v(mp,mn)",
             "dc vxd %g %g %g" % (-0.1, 0.1, 0.0025),
             "wrdata nominal_data.txt v(sp,sn)",
             "dc vxe %g %g %g" % (-0.1, 0.1, 0.0025),
             "wrdata nominal_error.txt v(xp,xn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(common_mode, centres):
    """Nominal operating points for the node sets: every input at its trip for
    the searches, and both error paths at the mid-scale trip for the referral."""
    lines = ["* slicer bench, nominal operating points", circuit(common_mode, True), ".option noopiter",
             ".control", "set width=300"]
    lines += ["alter %s dc = %.6e" % (source, centre[0]) for source, centre in zip(("vxd", "vxe", "vxm"), centres)]
    lines += ["op", "print all > nominal_op.txt",
              "alter vxd dc = %.6e" % centres[1][0], "alter vxe dc = %.6e" % centres[2][0], "op",
              "print all > referral_op.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_sets(path, skip=()):
    """.nodeset lines from a printed operating point, less the nodes named in
    skip; a name that ends in * stands for every node that starts with it."""
    sets = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*([A-Za-z0-9_.#]+) = (\S+)\s*$", line)
            if not match:
                continue
            name, value = match.groups()
            if "#" in name or name.endswith("branch") or name.startswith(("v(", "i(")):
                continue
            if name in skip or any(item.endswith("*") and name.startswith(item[:-1]) for item in skip):
                continue
            sets.append(".nodeset v(%s)=%s" % (name, value))
    if len(sets) < 50:
        raise ValueError("%s holds only %d node voltages" % (path, len(sets)))
    return "\n".join(sets) + "\n"


def first_crossing(x, y):
    """x where y first crosses 0 upwards, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(index) != 1:
        raise ValueError("the curve crosses 0 upwards %d times" % len(index))
    i = index[0]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def crossing_of(path):
    """Input of a nominal DC sweep at which its output crosses 0 upwards, and
    the output's slope there."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()][1:]
    sweep = np.array([[float(word) for word in row] for row in rows])
    x, y = sweep[:, 0], sweep[:, 1]
    where = first_crossing(x, y)
    slope = float(np.interp(where, (x[1:] + x[:-1]) / 2, np.diff(y) / np.diff(x)))
    if slope <= 0:
        raise ValueError("%s falls where it crosses 0" % path)
    return where, slope


def search_lines(searches, seed, vdd):
    """Control lines of a bisection on one clocked transient. searches holds
    (label, source, slicer outputs, (centre, slope, summer outputs)). Each
    probe sets the sources while the clock is high, reads the summer just
    before the next rising edge and the slicer after it. The bracket moves on
    the source, and the trip is taken from the summer levels that the
    decisions saw, which every bias drift in the run has already moved."""
    lines = []

    def read():
        lines.extend(["let edge = edge + %g" % PERIOD, "let tnext = edge - 1e-12",
                      "delete all", "stop when time > $&tnext", "resume"])
        for label, _, _, (_, _, (plus, minus)) in searches:
            lines.append("let y_%s = v(%s)[length(v(%s)) - 1] - v(%s)[length(v(%s)) - 1]" % (label, plus, plus, minus, minus))
        lines.extend(["let tnext = edge + %g" % READ_DELAY, "delete all", "stop when time > $&tnext", "resume"])
        # the slicer's own outputs give the decision before its latch has settled near the trip
        for label, _, (plus, minus), _ in searches:
            lines.append("let dec_%s = (v(%s)[length(v(%s)) - 1] - v(%s)[length(v(%s)) - 1]) gt 0"
                         % (label, plus, plus, minus, minus))
            lines.append("if dec_%s > 0.5\n  if y_%s < y_one_%s\n    let y_one_%s = y_%s\n  end\nelse\n"
                         "  if y_%s > y_zero_%s\n    let y_zero_%s = y_%s\n  end\nend" % ((label,) * 9))

    def probe(settings):
        lines.extend("alter %s dc = $&%s" % (source, value) for source, value in settings)
        read()

    # the bracket is centred on this seed's DC trip input, a step of the summer's slope from the nominal one
    lines += ["alter %s dc = %.6e" % (source, centre) for _, source, _, (centre, _, _) in searches]
    # every vector of the search lives in the constants plot, which outlasts the analyses' own plots
    lines += ["op", "set opplot = $curplot", "setplot const", "let tnext = 0", "let step = 0",
              "let edge = %g" % (57.5e-12 - PERIOD)]
    for label, source, output, (centre, slope, node) in searches:
        lines += ["let centre_%s = %.6e - ({$opplot}.v(%s) - {$opplot}.v(%s)) / %.6e" % (label, centre, node[0], node[1], slope),
                  "let lo_%s = centre_%s - %g" % (label, label, RANGE), "let hi_%s = centre_%s + %g" % (label, label, RANGE),
                  "let ok_%s = 1" % label, "let y_zero_%s = -1" % label, "let y_one_%s = 1" % label]
        lines += ["let %s_%s = 0" % (name, label) for name in ("dec", "mid", "y")]
    lines += ["alter %s dc = $&lo_%s" % (source, label) for label, source, _, _ in searches]
    # the rising clock edges cross vdd/2 at 57.5 ps and every period after; the run starts at the first
    lines += ["let tnext = %g" % (57.5e-12 - 1e-12), "delete all", "stop when time > $&tnext",
              "tran %gp 20n 0 %gp" % (TRAN_STEP * 1e12, TRAN_STEP * 1e12)]
    read_first = len(lines)
    read()
    # the first read resumes a run that has already stopped before its first edge
    del lines[read_first:read_first + 5]
    lines.insert(read_first, "let edge = edge + %g" % PERIOD)
    lines += ["if dec_%s > 0.5\n  let ok_%s = 0\n  echo bracket %d %s low\nend" % (s[0], s[0], seed, s[0]) for s in searches]
    probe([(s[1], "hi_%s" % s[0]) for s in searches])
    lines += ["if dec_%s < 0.5\n  let ok_%s = 0\n  echo bracket %d %s high\nend" % (s[0], s[0], seed, s[0]) for s in searches]
    lines.append("let step = 0")
    lines.append("while step < %d" % HALVINGS)
    for label, _, _, _ in searches:
        lines.append("let mid_%s = (lo_%s + hi_%s) / 2" % (label, label, label))
    probe([(s[1], "mid_%s" % s[0]) for s in searches])
    for label, _, _, _ in searches:
        lines.append("if dec_%s > 0.5\n  let hi_%s = mid_%s\nelse\n  let lo_%s = mid_%s\nend" % (label, label, label, label, label))
    lines += ["let step = step + 1", "end"]
    for label, _, _, _ in searches:
        lines.append("echo search %d %s $&lo_%s $&hi_%s $&ok_%s $&y_zero_%s $&y_one_%s" % ((seed,) + (label,) * 6))
    return lines


def search_deck(common_mode, sets, table, centres, vdd):
    """Every seed's searches, the nominal first, each seed on its own transient
    so that its operating point is solved afresh. centres holds the nominal
    DC trip input and the summer's slope there for each search."""
    searches = [("d", "vxd", ("ap", "an"), centres[0] + (("sp", "sn"),)),
                ("e", "vxe", ("xap", "xan"), centres[1] + (("xp", "xn"),)),
                ("m", "vxm", ("map", "man"), centres[2] + (("mp", "mn"),))]
    lines = ["* slicer bench, bisection of every seed", circuit(common_mode, False), sets,
             ".option bypass=1",
             ".control", "save v(ap) v(an) v(xap) v(xan) v(map) v(man) v(sp) v(sn) v(xp) v(xn) v(mp) v(mn)"]
    for seed, values in enumerate(table):
        # reset drops the paused transient, and with it every alter, so the seed's values follow it
        lines += ["reset", "save v(ap) v(an) v(xap) v(xan) v(map) v(man) v(sp) v(sn) v(xp) v(xn) v(mp) v(mn)"]
        lines += alters(values)
        lines += search_lines(searches, seed, vdd)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_searches(log, samples):
    """Trip inputs (bracket midpoints) and trip levels at the slicer inputs
    of every seed and search, from the log. The trip level lies between the
    highest summer level decided 0 and the lowest decided 1. A seed whose
    bracket failed its checks, whose levels overlap or lie further apart
    than GAP, or that is missing, is an error."""
    found = {}
    pattern = r"(?m)^search (\d+) ([dem]) (\S+) (\S+) (\S+) (\S+) (\S+)$"
    for match in re.finditer(pattern, log):
        seed, label = int(match.group(1)), match.group(2)
        if (seed, label) in found:
            raise ValueError("seed %d search %s is reported twice" % (seed, label))
        found[(seed, label)] = [float(match.group(k)) for k in range(3, 8)]
    trips = np.zeros((samples, 3))
    levels = np.zeros((samples, 3))
    for seed in range(samples):
        for column, label in enumerate("dem"):
            if (seed, label) not in found:
                raise ValueError("seed %d has no result for search %s" % (seed, label))
            low, high, ok, zero, one = found[(seed, label)]
            if ok != 1:
                raise ValueError("seed %d search %s lost its bracket" % (seed, label))
            # echo prints six digits, so the width is checked to within 2 uV
            if not (0 < high - low <= 2 * RANGE / 2 ** HALVINGS + 2e-6):
                raise ValueError("seed %d search %s ends on a bracket of %g V" % (seed, label, high - low))
            if not 0 < one - zero <= GAP:
                raise ValueError("seed %d search %s did not converge: decided 0 up to %.4g V and 1 from %.4g V"
                                 % (seed, label, zero, one))
            trips[seed, column] = (low + high) / 2
            levels[seed, column] = (zero + one) / 2
    return trips, levels


# the referral sweeps node step: at 0 the even summer sits at the error slicer's trip input and both
# error paths at the nominal mid-scale trip input, at 1 the even summer moves to the mid-scale trip
# input and at 2 to the data trip input, from 3 to 66 the code runs from 0 to 63, and at 68 the odd
# latch is low, step 67 halving that jump
STEPS = 3 + 64 + 2


def referral_deck(common_mode, sets, table, trips, mid_nominal):
    """DC points of each seed on one sweep of node step, which starts from
    the node sets and carries its solution from point to point."""
    lines = ["* slicer bench, dc referral of every seed", circuit(common_mode, True, stepped=True), sets,
             ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "option numdgt=8 itl2=300"]
    for seed, (values, (data, error, mid)) in enumerate(zip(table, trips)):
        # reset parses the parameters afresh and drops the last seed's values, so these follow it
        lines += ["alterparam at_data = %.6e" % data, "alterparam at_error = %.6e" % error,
                  "alterparam at_mid = %.6e" % mid, "alterparam at_mid_nominal = %.6e" % mid_nominal, "reset"]
        lines += alters(values)
        lines += ["dc vstep 0 %d 1" % (STEPS - 1), "wrdata referral.txt v(sp,sn) v(xp,xn) v(mp,mn) v(xd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_referral_sweeps(path, samples):
    """Rows of h_mid, y_zero, y_mid, even_high, even_low, error_high and
    error_low, and the error path's output at every code, one row per seed."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0] == "v-sweep":
                continue
            if len(words) != 5:
                raise ValueError("%s line %d has %d columns" % (path, number, len(words)))
            try:
                values.append([float(word) for word in words])
            except ValueError:
                raise ValueError("%s line %d holds a word that is not a number" % (path, number)) from None
    data = np.array(values)
    if len(data) != samples * STEPS:
        raise ValueError("%s holds %d points for %d seeds of %d steps" % (path, len(data), samples, STEPS))
    if not np.all(np.isfinite(data)):
        raise ValueError("%s holds a value that is not finite" % path)
    data = data.reshape(samples, STEPS, 5)
    if not np.allclose(data[:, :, 0], np.arange(STEPS)):
        raise ValueError("%s does not hold one sweep of every step for each seed" % path)
    even, error, mid = data[:, :, 1], data[:, :, 2], data[:, :, 3]
    # the mid-scale path, which carries the same mismatch, gives the error summer's tap step
    table = np.column_stack([error[:, 0] - mid[:, 0], even[:, 0], even[:, 1],
                             even[:, 2], even[:, 68], mid[:, 2], mid[:, 68]])
    return table, error[:, 3:67]


def common_mode_deck():
    """CTLE output common mode with the term and bias at rest."""
    return "\n".join(["* ctle output common mode", ".include header.spice", ".include cells.spice",
                      "vdd vdd 0 {vdd}", "iref vdd iref %g" % IREF, "vidle idle 0 0",
                      "xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias",
                      "vpad pad 0 0.35", "rpad_p pad pad_p 50", "rpad_n pad pad_n 50",
                      "xterm pad_p pad_n inp inn vcm 0 term",
                      "xctle inp inn cp cn 0 0 0 0 vb_ctle vdd 0 ctle",
                      ".control", "op", "let cm = (v(cp) + v(cn)) / 2", "echo common_mode = $&cm", ".endc", ".end"]) + "\n"


def worst_dnl(transfer):
    """Largest |step / LSB - 1| of each seed's threshold DAC, h = output at code 0 less output at the code."""
    transfer = np.asarray(transfer, dtype=float)
    h = transfer[:, :1] - transfer
    lsb = (h[:, -1] - h[:, 0]) / (h.shape[1] - 1)
    if np.any(lsb <= 0):
        raise ValueError("a seed's threshold does not rise from the first code to the last")
    steps = np.diff(h, axis=1) / lsb[:, None]
    return np.abs(steps - 1).max(axis=1)


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def figures(levels, referral, transfer):
    """Bench figures from the nominal row 0 and the seeds after it. levels
    holds the trip levels at the data slicer, the error slicer at code 0 and
    the error slicer at mid-scale, each at its own input."""
    levels = np.asarray(levels, dtype=float)
    nominal, seeds = referral[0], referral[1:]
    h_mid, y_zero, y_mid, even_high, even_low, error_high, error_low = seeds.T
    tap_even = (even_low - even_high) / 2
    tap_error = (error_low - error_high) / 2
    result = {
        "data_sigma_mv": 1e3 * sigma(levels[1:, 0] - levels[0, 0]),
        "error_code0_sigma_mv": 1e3 * sigma(levels[1:, 1] - levels[0, 1]),
        # at mid-scale the threshold's own error adds to the slicer's
        "error_mid_sigma_mv": 1e3 * sigma(levels[1:, 2] - levels[0, 2] + h_mid - nominal[0]),
        "whole_path_code0_sigma_mv": 1e3 * sigma(y_zero - nominal[1]),
        "whole_path_mid_sigma_mv": 1e3 * sigma(y_mid - nominal[2]),
        "tap_difference_sigma_mv": 1e3 * sigma(tap_even - tap_error),
        "tap_mv": 1e3 * float(np.mean(tap_even)),
        "threshold_dnl_worst_lsb": float(worst_dnl(transfer[1:]).max()),
        "threshold_dnl_nominal_lsb": float(worst_dnl(transfer[:1]).max()),
        "samples": len(seeds),
    }
    result["error_sigma_mv"] = max(result["error_code0_sigma_mv"], result["error_mid_sigma_mv"])
    return result


def stepping_warnings_only(log):
    """True when every line that voids a run is a singular-matrix warning and
    every gmin stepping in the log completed. ngspice prints such warnings
    on the way through gmin stepping from a fresh operating point, and the
    stepping then converges."""
    lines = log.splitlines()
    bad = [line for line in lines if ngspice.failure(line)]
    started = sum("Starting dynamic gmin stepping" in line for line in lines)
    completed = sum("Dynamic gmin stepping completed" in line for line in lines)
    return bool(bad) and started == completed and all(line.startswith("Warning: singular matrix") for line in bad)


class Setup:
    def __init__(self, folder, corner, vdd):
        self.folder = folder
        self.corner = corner
        self.vdd = vdd
        self.cpu = 0.0

    def run(self, name, text, stepping=False):
        """Run a deck; with stepping, singular-matrix warnings inside gmin
        steppings that all completed do not void it."""
        if not stepping:
            log, cpu = ngspice.run(self.folder, name + ".sp", text)
            self.cpu += cpu
            return log
        with open(os.path.join(self.folder, name + ".sp"), "w") as handle:
            handle.write(text)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user + after.children_system) - (before.children_user + before.children_system)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, name + ".sp.log"), "w") as handle:
            handle.write(log)
        bad = [line for line in log.splitlines() if ngspice.failure(line)]
        if result.returncode != 0 or (bad and not stepping_warnings_only(log)):
            raise RuntimeError("ngspice failed on %s in %s: %s" % (name, self.folder, bad[:3] or "exit %d" % result.returncode))
        if bad:
            print("%s: %d singular-matrix warnings inside gmin steppings that completed" % (name, len(bad)))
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
    return Setup(folder, corner, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer offsets under mismatch, seeds looped in one session")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    setup = prepare(args.corner, args.folder or os.path.join(ROOT, "build", "slicer", args.corner))
    found = devices(expanded(os.path.join(setup.folder, "cells.spice")), sorted({cell for _, cell in MISMATCHED}))

    log = setup.run("common_mode", common_mode_deck(), stepping=True)
    common_mode = float(re.search(r"(?m)^common_mode = (\S+)", log).group(1))
    setup.run("nominal", nominal_deck(common_mode))
    centres = [crossing_of(os.path.join(setup.folder, "nominal_%s.txt" % name)) for name in ("data", "error", "mid")]
    setup.run("trip", trip_deck(common_mode, centres))
    # the stepped referral drives these nodes from behavioural sources, which take no node set
    sets = node_sets(os.path.join(setup.folder, "referral_op.txt"),
                     ("xd", "xe", "xm", "tapp", "tapn", "code", "h0", "h1", "h2", "z_th*"))
    search_sets = node_sets(os.path.join(setup.folder, "nominal_op.txt"), ("h0", "h1", "h2", "code", "z_th*"))

    nominal = {device: 0.0 for device in draws(found, 1)[0]}
    table = [nominal] + draws(found, args.samples)
    log = setup.run("search", search_deck(common_mode, search_sets, table, centres, setup.vdd))
    trips, levels = read_searches(log, len(table))
    referral_path = os.path.join(setup.folder, "referral.txt")
    if os.path.exists(referral_path):
        os.remove(referral_path)
    setup.run("referral", referral_deck(common_mode, sets, table, trips, trips[0, 2]), stepping=True)
    referral, transfer = read_referral_sweeps(referral_path, len(table))
    result = figures(levels, referral, transfer)

    print("seed = %d" % SEED)
    for name in ("data_sigma_mv", "error_sigma_mv", "samples", "error_code0_sigma_mv", "error_mid_sigma_mv",
                 "whole_path_code0_sigma_mv", "whole_path_mid_sigma_mv", "tap_difference_sigma_mv", "tap_mv",
                 "threshold_dnl_worst_lsb", "threshold_dnl_nominal_lsb"):
        value = result[name]
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("cpu_s = %.1f" % setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
