"""Slicer offset under device mismatch, in the lane without deserialisers.

Each seed draws a threshold offset for every device of the even data path (summer, StrongARM,
SR latch) and the error path (error summer, threshold DAC, StrongARM, SR latch) inside
lane_static, from a Gaussian of 15 mV over the root of the fin count. The tap DAC stays nominal:
its mismatch scales the tap current, which moves a slicer's trip by the same amount with the sign
of the odd decision, a tap weight that the training adapts, and the bench holds the odd latch in
one state, where that weight would read as an offset. The pads are
driven through 50 Ohm and the clocks pass the lane's clock buffer and routes. At threshold
code 0 every seed's data and error slicers are searched after priors of each sign
(tekpeak.priors); a slicer's offset is the mean of its trips after a 0 and after a 1, read at
its own pins, and its hysteresis half their difference. The threshold DAC's own error at
mid-scale comes from two operating points, at codes 0 and 32, with the even summer held at the
nominal mid-scale threshold.
"""
import argparse
import os
import re
import shutil
import sys

import numpy as np

from tekpeak import bench, corners, ngspice, priors

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["term", "bias", "ctle", "summer", "dac6", "err_summer", "err_dec", "err_dac", "strongarm", "srlatch",
         "deser4", "clkbuf"]

SEED = 1
SAMPLES = 50
SIGMA_ONE_FIN = 0.015
CTLE_CODE = 0
TAP_CODE = 32
MID_CODE = 32
CLOCK_PHASE = 50e-12
STEP = 4e-12

# every level below is a differential pad source level (the pads see half of it)
PRIOR = 0.6
# the odd slots sit high enough that the odd slicer decides 1 after either even decision, whose tap
# moves the odd summer by about 50 mV at tap code 32, so the even summer's tap is the same at every probe
ODD_LEVEL = 0.2
# the nominal search starts about the pad level that offsets the tap, with a guess of the gain from the
# pad level to the slicer pins; a seed starts at the nominal trip moved by its own departure at its
# warm-up probe, with the nominal gain
NOMINAL_CENTRE = 0.08
NOMINAL_SPAN = 0.015
NOMINAL_GAIN = 0.6
# steps and the width that a search closes to, at the slicer pins: a seed's search mostly ends after its
# second probe, which keeps the 51 runs near 20 CPU minutes, and the trip's error of up to 1.55 mV each way
# adds about 0.6 mV rms to the offset of a slicer, in quadrature
SPAN = 0.003
WIDTH = 0.0031
# widest gap between the levels decided 0 and 1 of a search, and the largest overlap of the two, which
# decisions before the prior leave
GAP = 0.0032
OVERLAP = 0.001
WHOLE_GAP = 1.5
PAIRS = 40
WARMUP = 1
# calibration run: ckp crossings at the slicer pins and the levels at the operating point
CALIBRATION_STOP = 1.2e-9
# the injection sweep that finds the mid-scale threshold, in amps into the term's bias resistors
INJECTION = (-2e-7, 8e-7, 2.5e-8)

# instance and cell of every mismatched block; the tap DAC (xlane.xeven.xdac) is left nominal, because the
# odd latch is held at 1 at every probe, so its current error would add to the offset where in the lane it
# changes the tap's weight, with the sign of the odd decision (design notes, Tap weight read as offset)
MISMATCHED = [("xlane.xeven.xsum", "summer"), ("xlane.xeven.xsa", "strongarm"), ("xlane.xeven.xsr", "srlatch"),
              ("xlane.xxsum", "err_summer"), ("xlane.xxdac", "err_dac"), ("xlane.xxsa", "strongarm"),
              ("xlane.xxsr", "srlatch")]
SEARCHES = (("data_after_one", "data", 1), ("data_after_zero", "data", -1),
            ("error_after_one", "error", 1), ("error_after_zero", "error", -1))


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
    """delvtrand of every mismatched device, one dict per sample, keyed by the flattened device name."""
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
    return ["alter %s delvtrand=%.6e" % (device, value) for device, value in values.items()]


def circuit(vdd, first_edge, stop):
    """The lane without deserialisers at CTLE code 0 and tap code 32, clocked through its clock
    buffer from the bench clocks, its pads behind 50 Ohm, the threshold code on vh5 to vh0 and an
    injection into the term's bias resistors (off in the transients)."""
    lines = [".include header.spice", ".include cells.spice", ".include static.spice",
             "vdd vdd 0 {vdd}", "iref vdd iref 2e-05", "vidle idle 0 0",
             clocks(vdd, stop), "vck1g5 ck1g5 0 {vdd}",
             bench.code_sources("c", CTLE_CODE, 4), bench.code_sources("t", TAP_CODE, 6),
             bench.code_sources("h", 0, 6),
             "iinject xlane.inn_t xlane.inp_t dc 0",
             priors.pad_sources(first_edge, ODD_LEVEL),
             "xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 "
             "0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static",
             # gear integration took 15 % less CPU than trapezoidal at tt, with the trips within their brackets
             ".options klu reltol=5e-3 method=gear"]
    return "\n".join(lines) + "\n"


def clocks(vdd, stop):
    return bench.bench_clocks(CLOCK_PHASE, stop, vdd, ck1g5=False)


def node_sets(path):
    """.nodeset lines for the lane's own nodes from a printed nominal operating point. A seed's
    operating point can fail dynamic gmin stepping from a cold start (the 41st seed at ss_hot, which
    source stepping then solved); the nominal solution gives every seed a start next to its own."""
    sets = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(xlane\.[A-Za-z0-9_.]+) = (\S+)\s*$", line)
            if match:
                sets.append(".nodeset v(%s)=%s" % match.groups())
    if len(sets) < 100:
        raise ValueError("%s holds only %d node voltages of the lane" % (path, len(sets)))
    return "\n".join(sets) + "\n"


def calibration_deck(vdd):
    """A short nominal transient with the pads at rest: the ckp crossings at the slicer pins."""
    lines = ["* slicer bench, clock calibration", ".include header.spice", ".include cells.spice",
             ".include static.spice", "vdd vdd 0 {vdd}", "iref vdd iref 2e-05", "vidle idle 0 0",
             clocks(vdd, CALIBRATION_STOP), "vck1g5 ck1g5 0 {vdd}",
             bench.code_sources("c", CTLE_CODE, 4), bench.code_sources("t", TAP_CODE, 6),
             bench.code_sources("h", 0, 6),
             "vpad_p pad_src_p 0 {vdd/2}", "vpad_n pad_src_n 0 {vdd/2}",
             "rpad_p pad_src_p pad_p 50", "rpad_n pad_src_n pad_n 50",
             "xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 "
             "0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static",
             ".options klu reltol=5e-3", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             "set width=300", "op", "print all > operating.txt",
             "save v(xlane.ckp_e)", "tran 4p %gp 0 4p" % (CALIBRATION_STOP * 1e12),
             "wrdata calibration.txt v(xlane.ckp_e)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def session_deck(vdd, first_edge, searches, runs, shifts=None, sets=""):
    """One ngspice session that searches every run in turn. runs holds the delvtrand values of
    each run ({} for the nominal), sets the node sets of its operating points."""
    stop = first_edge + (2 * PAIRS + 2) * priors.PERIOD
    lines = ["* slicer bench, searches after priors", circuit(vdd, first_edge, stop), sets, ".control"]
    for run, values in enumerate(runs):
        # reset drops the last run's transient and every alter, so the run's values follow it
        lines += ["destroy all", "reset"] + alters(values)
        lines += priors.control(run, searches, first_edge, vdd, PRIOR, STEP, warmup=WARMUP, pairs=PAIRS,
                                shifts=shifts)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def referral_deck(vdd, runs, mid, sets="", printed=None):
    """Operating points of every run at codes 0 and MID_CODE with the injection mid, which holds the
    nominal error summer at the mid-scale threshold, printed as the error summer output at each.
    The tap DAC is at code 0 here: with the clocks held, the latches' state at the operating point
    can differ between two solutions of one seed, and the tap would move the summers by it."""
    error = priors.LEVELS["error"]
    # the results live in the constants plot, which outlasts each operating point's own plot
    lines = ["* slicer bench, threshold at mid-scale", circuit(vdd, 1e-9, 1e-9), sets, ".control",
             "setplot const", "let x_code0 = 0", "let x_mid = 0"]
    for run, values in enumerate(runs):
        lines += ["destroy all", "reset"] + alters(values)
        lines += ["alter vt%d dc = 0" % bit for bit in range(6)]
        lines += ["alter iinject dc = %.6e" % mid, "op", "let x_code0 = v(%s) - v(%s)" % error]
        if printed:
            lines += ["set width=300", "print all > %s" % printed]
        lines += ["alter vh%d dc = %g" % (bit, vdd * (MID_CODE >> bit & 1)) for bit in range(6)]
        lines += ["op", "let x_mid = v(%s) - v(%s)" % error, "echo referral %d $&x_code0 $&x_mid" % run]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def injection_deck(vdd):
    """Nominal DC sweep of the injection at code MID_CODE, for the injection at the error slicer's
    threshold, with the clocks held as they stand at the start of a transient."""
    lines = ["* slicer bench, mid-scale injection", ".include header.spice", ".include cells.spice",
             ".include static.spice", "vdd vdd 0 {vdd}", "iref vdd iref 2e-05", "vidle idle 0 0",
             "vck6p ck6_p 0 0", "vck6n ck6_n 0 {vdd}", "vck1g5 ck1g5 0 {vdd}",
             bench.code_sources("c", CTLE_CODE, 4), bench.code_sources("t", TAP_CODE, 6),
             bench.code_sources("h", MID_CODE, 6),
             "iinject xlane.inn_t xlane.inp_t dc 0",
             "vpad_p pad_src_p 0 {vdd/2}", "vpad_n pad_src_n 0 {vdd/2}",
             "rpad_p pad_src_p pad_p 50", "rpad_n pad_src_n pad_n 50",
             "xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 "
             "0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             "dc iinject %g %g %g" % INJECTION,
             "wrdata injection.txt v(%s,%s) v(%s,%s)" % (priors.LEVELS["summer"] + priors.LEVELS["error"]),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_injection(path):
    """Injection at which the error summer output at mid-scale crosses 0 upwards."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 3:
        raise ValueError("%s is not an injection sweep" % path)
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError("%s holds a word that is not a number" % path) from None
    current, error = data[:, 0], data[:, 2]
    rising = np.nonzero((error[:-1] < 0) & (error[1:] >= 0))[0]
    if len(rising) != 1:
        raise ValueError("the error summer output crosses 0 upwards %d times in %s" % (len(rising), path))
    index = rising[0]
    return float(current[index] - error[index] * (current[index + 1] - current[index]) / (error[index + 1] - error[index]))


def searches_from(centres, span, gains, width=WIDTH):
    return [priors.Search(name, slicer, sign, centre, span, width, gain)
            for (name, slicer, sign), centre, gain in zip(SEARCHES, centres, gains)]


def nominal_placing(table):
    """From a nominal run: the pad level of each search's trip, and for the shift of a seed's
    searches the nominal level, at the search's own slicer pins, that the warm-up probe meets at
    the first search's trip (it follows a + prior), with the gain from the pad there."""
    found = [priors.trip(table, slicer, sign) for _, slicer, sign in SEARCHES]
    centres = [item["pad"] for item in found]
    shifts = {}
    for index, (_, slicer, _) in enumerate(SEARCHES):
        after_one = found[[name for name, _, _ in SEARCHES].index("%s_after_one" % slicer)]
        level = after_one["level"] + after_one["slope"] * (centres[0] - after_one["pad"])
        shifts[index] = (level, after_one["slope"])
    return centres, shifts


def read_referrals(log, runs):
    """Error summer output at code 0 and at MID_CODE of every run."""
    found = {}
    for match in re.finditer(r"(?m)^referral (\d+) (\S+) (\S+)$", log):
        run = int(match.group(1))
        if run in found:
            raise ValueError("run %d prints its referral twice" % run)
        found[run] = (float(match.group(2)), float(match.group(3)))
    missing = [run for run in range(runs) if run not in found]
    if missing:
        raise ValueError("runs %s print no referral" % ", ".join(map(str, missing)))
    return np.array([found[run] for run in range(runs)])


def run_trips(table, gap=GAP):
    """Trips of one run: data and error slicers after each sign at their own pins, and the error
    slicer after each sign at the even summer output."""
    priors.check_priors(table)
    trips = {}
    for name, slicer, sign in SEARCHES:
        trips[name] = priors.trip(table, slicer, sign, gap=gap, overlap=OVERLAP)["level"]
    # the error slicer's searches close at its own pins, where the summer output's interval is a little wider
    for name, sign in (("whole_after_one", 1), ("whole_after_zero", -1)):
        trips[name] = priors.trip(table, "error", sign, level="summer", gap=WHOLE_GAP * gap,
                                  overlap=OVERLAP)["level"]
    return trips


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def figures(trips, referrals):
    """Bench figures from run 0 (nominal) and the seeds after it. trips holds each run's dict of
    run_trips(); referrals the error summer output at code 0 and MID_CODE of each run."""
    names = [name for name, _, _ in SEARCHES] + ["whole_after_one", "whole_after_zero"]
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


def reused(folder, corner):
    """Setup and devices of an earlier run's folder, kept as it is."""
    if not os.path.exists(os.path.join(folder, "search.sp.log")):
        raise FileNotFoundError("%s holds no search.sp.log" % folder)
    found = devices(expanded(os.path.join(folder, "cells.spice")), sorted({cell for _, cell in MISMATCHED}))
    return Setup(folder, corner, float(corners.corners()[corner]["vdd"])), found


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
    with open(os.path.join(folder, "static.spice"), "w") as handle:
        handle.write(bench.static_lane())
    return Setup(folder, corner, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer offsets under mismatch in the lane, seeds looped in one session")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--width", type=float, default=WIDTH,
                        help="width in volts at the pins that the seeds' searches close to (a check outside sign-off)")
    parser.add_argument("--logs", action="store_true",
                        help="take the searches from the log of an earlier run in the folder; the operating points "
                             "at mid-scale run afresh")
    args = parser.parse_args(argv)
    if args.logs:
        setup, found = reused(args.folder or os.path.join(ROOT, "build", "slicer", args.corner), args.corner)
    else:
        setup = prepare(args.corner, args.folder or os.path.join(ROOT, "build", "slicer", args.corner))
        found = devices(expanded(os.path.join(setup.folder, "cells.spice")), sorted({cell for _, cell in MISMATCHED}))
    table = [{}] + draws(found, args.samples)
    if args.logs:
        with open(os.path.join(setup.folder, "search.sp.log")) as handle:
            log = handle.read()
        bad = ngspice.bad_lines(log)
        if bad:
            raise RuntimeError("the earlier run's searches failed: %s" % bad[:3])
    else:
        log = searches(setup, table, args.width)
    trips = [run_trips(priors.read_records(log, run), GAP + args.width - WIDTH) for run in range(len(table))]
    mid = read_injection(os.path.join(setup.folder, "injection.txt"))
    # the operating points at mid-scale start from the nominal one's own node voltages there: from those of
    # the transient's operating point one at ss_hot failed gmin stepping on the odd slicer's output
    setup.run("referral_nominal", referral_deck(setup.vdd, [{}], mid, printed="referral_operating.txt"))
    sets = node_sets(os.path.join(setup.folder, "referral_operating.txt"))
    referral = setup.run("referral", referral_deck(setup.vdd, table, mid, sets))
    report(figures(trips, read_referrals(referral, len(table))), setup.runs)
    print("cpu_s = %.1f" % setup.cpu)
    return 0


def searches(setup, table, width):
    """Calibration, injection, nominal and seeds' searches; returns the seeds' session log."""
    setup.run("calibration", calibration_deck(setup.vdd))
    first_edge = float(priors.pin_edges(os.path.join(setup.folder, "calibration.txt"), setup.vdd)[0])
    sets = node_sets(os.path.join(setup.folder, "operating.txt"))
    setup.run("injection", injection_deck(setup.vdd))

    # the nominal run places every seed's searches; its tap pulls the even summer below zero at pad 0
    nominal = searches_from([NOMINAL_CENTRE] * 4, NOMINAL_SPAN, [NOMINAL_GAIN] * 4)
    log = setup.run("nominal", session_deck(setup.vdd, first_edge, nominal, [{}], sets=sets))
    centres, shifts = nominal_placing(priors.read_records(log, 0))

    return setup.run("search", session_deck(setup.vdd, first_edge,
                                            searches_from(centres, SPAN, [shifts[index][1] for index in range(4)],
                                                          width), table, shifts, sets))


def report(result, runs):
    print("seed = %d" % SEED)
    for name in ("data_sigma_mv", "error_sigma_mv", "samples", "error_code0_sigma_mv", "error_mid_sigma_mv",
                 "threshold_mid_sigma_mv", "whole_path_code0_sigma_mv", "data_hysteresis_nominal_mv",
                 "data_hysteresis_worst_mv", "error_hysteresis_nominal_mv", "error_hysteresis_worst_mv",
                 "threshold_mid_mv"):
        value = result[name]
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    for name, cpu in runs.items():
        print("cpu_%s_s = %.1f" % (name, cpu))


if __name__ == "__main__":
    sys.exit(main())
