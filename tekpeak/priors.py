"""Slicer decisions after a prior decision of known sign, on the lane without deserialisers.

The even slicers decide one ckp period apart, so a probe is preceded by a prior in the
period before it. The pads take one level a unit interval: the prior and the probe in the
even slots, and a fixed level in the odd slots, which keeps the odd latch, and with it the
tap of the even and error summers, in one state at every probe. A run is a sequence of
pairs (prior, probe). Each probe serves one search, a bisection of the pad level for one
slicer after priors of one sign, and the control block prints every slot's pad level, the
levels at the data slicer pins, the error slicer pins and the even summer output, read one
picosecond before the slot's ckp edge at the slicer pins, and both decisions. The trip of a
search comes from those records (trip()).
"""
import re

import numpy as np

from tekpeak import measure
from tekpeak.bench import UI

PERIOD = 2 * UI
EDGE = 20e-12
# levels are read this long before the ckp edge at the slicer pins, before any kick
READ_BEFORE = 1e-12
# the even slot is centred this long after the ckp edge at the slicer pins: the aperture less the
# few ps from the pads to the summer output
SLOT_LAG = 8e-12
# a level outside this span from every slicer is a prior, decided whatever the memory
RAIL = 0.6
# ckp crossings at the slicer pins after which the clock buffer runs at its steady delay
SETTLE_EDGES = 1

LEVELS = {"data": ("xlane.xeven.sp_s", "xlane.xeven.sn_s"), "error": ("xlane.xsp_s", "xlane.xsn_s"),
          "summer": ("xlane.sep", "xlane.sen")}
LATCHES = {"data": "xlane.qe", "error": "xlane.qx"}
SLICERS = ("data", "error")
RECORD = re.compile(r"(?m)^slot (\d+) (\d+) ([01]) (-?\d+) (-?1) (\S+) (\S+) (\S+) (\S+) ([01]) ([01])$")


def window(name, node, first, width, period, edge=EDGE):
    """B-source mask that is 1 for width (between its 50 % points) from first and every period after,
    with tanh edges of edge from 10 to 90 %, and 0 before. A pulse source would put breakpoints on
    every corner, which double the time points of the run."""
    tau = edge / (2 * np.arctanh(0.8))
    guard = (period - width) / 2
    if guard < 4 * tau:
        raise ValueError("mask %s leaves %g s between its windows for edges of %g s" % (name, period - width, edge))
    phase = "(time-%.6e-%.6e*floor((time-%.6e)/%.6e))" % (first, period, first - guard, period)
    return ("b%s %s 0 v={(time>%.6e)*0.5*(tanh(%s/%.6e)-tanh((%s-%.6e)/%.6e))}"
            % (name, node, first - guard, phase, tau, phase, width, tau))


def pad_sources(first_edge, odd_level, common="vdd/2"):
    """The far end of the pads: masks that select the level of each slot and the three level
    sources (vprior, vprobe, vodd) that the control block alters while their masks are low.
    The slots' mean is not zero, and the term's coupling capacitors charge towards it, so the
    levels at the summer wander by a few mV over a run (3.5 mV in 5 ns at ff_hot). Starting the pads
    at that mean instead would shift every level by it, the odd slots below the tap's reach."""
    start = first_edge + SLOT_LAG - UI / 2
    if start - UI / 2 < 0:
        raise ValueError("the first slot starts at %g s, before the run has begun" % start)
    sum_ = "(v(mask_prior)*v(prior) + v(mask_probe)*v(probe) + v(mask_odd)*v(odd))/2"
    lines = [window("mask_prior", "mask_prior", start, UI, 2 * PERIOD),
             window("mask_probe", "mask_probe", start + PERIOD, UI, 2 * PERIOD),
             window("mask_odd", "mask_odd", start + UI, UI, PERIOD),
             "vprior prior 0 0", "vprobe probe 0 0", "vodd odd 0 %.6e" % odd_level,
             "bpad_p pad_src_p 0 v={%s + %s}" % (common, sum_),
             "bpad_n pad_src_n 0 v={%s - %s}" % (common, sum_),
             "rpad_p pad_src_p pad_p 50", "rpad_n pad_src_n pad_n 50"]
    return "\n".join(lines) + "\n"


def saves():
    nodes = [node for pair in LEVELS.values() for node in pair] + list(LATCHES.values())
    return "save " + " ".join("v(%s)" % node for node in nodes)


def _vector(name, values):
    """A vector set element by element, because compose reads "1 -1" as one difference."""
    return ["let %s = vector(%d)" % (name, len(values))] + ["let %s[%d] = %.9g" % (name, index, value)
                                                           for index, value in enumerate(values)]


class Search:
    """A bisection for one slicer after priors of one sign, in the level read at the pins named by
    level (the slicer's own by default), until the levels decided 0 and 1 lie within width. The
    first probe sits at the pad level centre; until both decisions have been seen each probe steps
    span beyond the last, and the pad level of a probe is the last probe's moved by the level it
    aims at over gain, so the search follows the summer's slow wander."""

    def __init__(self, name, slicer, sign, centre, span, width, gain, level=None):
        level = level or slicer
        if (slicer not in SLICERS or level not in LEVELS or sign not in (1, -1) or not span > 0 or not width > 0
                or not gain > 0):
            raise ValueError("search %s: slicer %s, level %s, sign %s, span %g, width %g, gain %g"
                             % (name, slicer, level, sign, span, width, gain))
        self.name, self.slicer, self.sign, self.level = name, slicer, sign, level
        self.centre, self.span, self.width, self.gain = centre, span, width, gain


def control(run, searches, first_edge, vdd, prior_level, step, warmup=2, pairs=60, servo=False, shifts=None,
            before=(), stall=None):
    """Control lines of one run: warmup pairs with priors of alternating sign and probes at the
    first search's centre, then pairs that serve the unfinished searches in turn, until every
    search is finished or pairs have been spent. prior_level is the pad level of the priors.
    With servo, the side that reaches less far at the error slicer pins sets the size of the
    priors, and the other side's pad level is scaled onto it (_servo). shifts maps a
    search index to (the nominal level at its slicer pins at the last warm-up probe, the gain
    from the pad) and moves that search's centre by this run's departure from the nominal level.
    before holds lines run once the state is set up, ahead of the transient. With stall, a search
    also ends after that many probes in a row that leave its bracket as wide as it was, once both
    decisions have been seen; trip() then judges the bracket it reached."""
    stop = first_edge + (2 * pairs + 2) * PERIOD
    half = vdd / 2
    count = len(searches)
    lines = ["setplot const", "let run = %d" % run]
    for name, values in (("psign", [s.sign for s in searches]), ("slicer", [SLICERS.index(s.slicer) for s in searches]),
                         ("column", [list(LEVELS).index(s.level) for s in searches]),
                         ("centre", [s.centre for s in searches]), ("span", [s.span for s in searches]),
                         ("width", [s.width for s in searches]), ("gain", [s.gain for s in searches]),
                         ("lok", [0] * count), ("hik", [0] * count), ("lo", [0] * count), ("hi", [0] * count),
                         ("done", [0] * count), ("seen", [0] * count), ("lpad", [0] * count),
                         ("llev", [0] * count)) + ((("stalled", [0] * count),) if stall is not None else ()):
        lines += _vector(name, values)
    scalars = ("k tnext n f yd xe ys dd de d level target wide m i s j last found tries finished pair "
               "x_plus x_minus reach side priors_seen now "
               "cur_kind cur_search cur_sign cur_pad cur_yd cur_xe cur_ys "
               "prev_kind prev_search prev_sign prev_pad prev_yd prev_xe prev_ys "
               "next_kind next_search next_sign next_pad").split() + (["known", "earlier"] if stall is not None else [])
    lines += ["let %s = 0" % name for name in scalars]
    lines += ["let pad_plus = %.6e" % prior_level, "let pad_minus = %.6e" % -prior_level, "let last = -1",
              "let cur_sign = 1", "let cur_search = -1", "let cur_pad = pad_plus",
              "alter vprior dc = %.6e" % prior_level, "alter vprobe dc = %.6e" % searches[0].centre]
    lines += list(before)
    lines += [saves(),
              # the run stops at its first point, which holds the operating point
              "let tnext = 1e-15", "stop when time > $&tnext",
              "tran %gp %gp 0 %gp" % (step * 1e12, stop * 1e12, step * 1e12)]
    # echo takes scalars only
    lines += ["let c%d = centre[%d]" % (index, index) for index in range(count)]
    lines += ["echo centres %d %s" % (run, " ".join("$&c%d" % index for index in range(count)))]
    lines += ["let k = 0", "while finished < 0.5",
              "  let tnext = %.6e + k * %.6e" % (first_edge - READ_BEFORE, PERIOD),
              "  delete all", "  stop when time > $&tnext", "  resume",
              "  let n = length(time) - 1",
              "  let f = (tnext - time[n-1]) / (time[n] - time[n-1])"]
    for label, name in (("yd", "data"), ("xe", "error"), ("ys", "summer")):
        plus, minus = LEVELS[name]
        lines.append("  let %s = v(%s)[n-1] - v(%s)[n-1] + f * (v(%s)[n] - v(%s)[n] - v(%s)[n-1] + v(%s)[n-1])"
                     % (label, plus, minus, plus, minus, plus, minus))
    lines += ["  let dd = v(%s)[n] gt %g" % (LATCHES["data"], half),
              "  let de = v(%s)[n] gt %g" % (LATCHES["error"], half)]

    # the slot before this edge is decided now: print it and, for a probe, move the searches
    lines += ["  if k > 0", "    let kk = k - 1",
              "    echo slot $&run $&kk $&prev_kind $&prev_search $&prev_sign $&prev_pad $&prev_yd $&prev_xe "
              "$&prev_ys $&dd $&de",
              "    if prev_kind > 0.5", "      if prev_search > -0.5", "        let m = 0",
              "        while m < %d" % count, "          if psign[m] = prev_sign"]
    lines += _bisect("m", "            ", stall)
    lines += ["          end", "          let m = m + 1", "        end",
              "      end", "    end", "  end"]
    lines += ["  let finished = 1", "  let m = 0", "  while m < %d" % count, "    if done[m] < 0.5",
              "      let finished = 0", "    end", "    let m = m + 1", "  end"]

    # this slot's levels, and for a prior its reach
    lines += ["  let cur_yd = yd", "  let cur_xe = xe", "  let cur_ys = ys"]
    if shifts:
        # the last warm-up probe shows this run's levels at the first centre; the searches move by
        # their departure from the nominal levels there before their first probe
        lines += ["  if k = %d" % (2 * warmup - 1)]
        for index, (nominal, gain) in sorted(shifts.items()):
            level = {"data": "yd", "error": "xe"}[searches[index].slicer]
            lines += ["    let centre[%d] = centre[%d] - (%s - %.6e) / %.6e" % (index, index, level, nominal, gain),
                      "    let c%d = centre[%d]" % (index, index)]
        lines += ["    echo centres %d %s" % (run, " ".join("$&c%d" % index for index in range(count))), "  end"]
    if servo:
        lines += ["  if cur_kind < 0.5"] + _servo("    ") + ["  end"]

    # the next slot, set while its mask is low: a prior opens a new pair
    lines += ["  if cur_kind > 0.5", "    let pair = pair + 1", "    let next_kind = 0",
              "    if pair < %d" % warmup, "      let next_search = -1", "      let next_sign = -cur_sign",
              "    else", "      let found = -1", "      let tries = 0",
              "      while tries < %d" % count, "        let m = last + 1 + tries",
              "        let m = m - %d * floor(m / %d)" % (count, count),
              "        if found < -0.5", "          if done[m] < 0.5", "            let found = m",
              "          end", "        end", "        let tries = tries + 1", "      end",
              "      if found < -0.5", "        let found = 0", "      end",
              "      let last = found", "      let next_search = found", "      let next_sign = psign[found]",
              "    end",
              "    if next_sign > 0", "      let next_pad = pad_plus", "    else", "      let next_pad = pad_minus",
              "    end", "    alter vprior dc = $&next_pad",
              "  else", "    let next_kind = 1", "    let next_search = cur_search", "    let next_sign = cur_sign",
              "    if cur_search > -0.5", "      let i = cur_search"] + _aim("      ") + [
              "    else", "      let next_pad = centre[0]", "    end", "    alter vprobe dc = $&next_pad",
              "  end"]
    lines += ["  if pair > %d" % (pairs - 1), "    let finished = 1", "  end"]
    for name in ("kind", "search", "sign", "pad", "yd", "xe", "ys"):
        lines.append("  let prev_%s = cur_%s" % (name, name))
    for name in ("kind", "search", "sign", "pad"):
        lines.append("  let cur_%s = next_%s" % (name, name))
    lines += ["  let k = k + 1", "end", "echo done %d $&pair" % run]
    return lines


def _bisect(index, indent, stall=None):
    """Move search index's bracket with its slicer's decision on the probe just read, at the level
    of its own pins. A 1 below a 0 closes the bracket, which the analysis then judges. With stall,
    the search also ends after stall probes in a row that leave a closed bracket as wide as it was."""
    lines = ["if slicer[%s] > 0.5" % index, "  let d = de", "else", "  let d = dd", "end",
             "let level = prev_yd", "if column[%s] = 1" % index, "  let level = prev_xe", "end",
             "if column[%s] = 2" % index, "  let level = prev_ys", "end",
             "let seen[%s] = 1" % index, "let lpad[%s] = prev_pad" % index, "let llev[%s] = level" % index,
             "if d > 0.5", "  if hik[%s] < 0.5" % index, "    let hi[%s] = level" % index, "  end",
             "  if level < hi[%s]" % index, "    let hi[%s] = level" % index, "  end",
             "  let hik[%s] = 1" % index,
             "else", "  if lok[%s] < 0.5" % index, "    let lo[%s] = level" % index, "  end",
             "  if level > lo[%s]" % index, "    let lo[%s] = level" % index, "  end",
             "  let lok[%s] = 1" % index, "end",
             "if lok[%s] > 0.5" % index, "  if hik[%s] > 0.5" % index,
             "    let wide = hi[%s] - lo[%s]" % (index, index), "    if wide < width[%s]" % index,
             "      let done[%s] = 1" % index, "    end", "  end", "end"]
    if stall is not None:
        if not (isinstance(stall, int) and stall > 0):
            raise ValueError("stall must be a whole number of probes, not %r" % (stall,))
        lines = ["let known = lok[%s] * hik[%s]" % (index, index),
                 "let earlier = hi[%s] - lo[%s]" % (index, index)] + lines
        lines += ["if known > 0.5", "  if hi[%s] - lo[%s] < earlier" % (index, index),
                  "    let stalled[%s] = 0" % index, "  else", "    let stalled[%s] = stalled[%s] + 1" % (index, index),
                  "  end", "  if stalled[%s] > %g" % (index, stall - 0.5), "    let done[%s] = 1" % index, "  end",
                  "end"]
    return [indent + line for line in lines]


def _aim(indent):
    """Pad level of search i's next probe: the middle of its bracket, or span beyond its last probe
    while one decision is still missing, reached from the last probe's pad level and level."""
    lines = ["if seen[i] < 0.5", "  let next_pad = centre[i]", "else",
             "  let target = llev[i]",
             "  if lok[i] > 0.5", "    if hik[i] > 0.5", "      let target = (lo[i] + hi[i]) / 2", "    else",
             "      let target = lo[i] + span[i]", "    end", "  else",
             "    let target = hi[i] - span[i]", "  end",
             "  let next_pad = lpad[i] + (target - llev[i]) / gain[i]", "end"]
    return [indent + line for line in lines]


def _servo(indent):
    """Both priors go out at the full prior level until one of each sign has been read at the
    error slicer pins. The side that reached less sets the size, and the other side's pad level is
    then scaled by the ratio of that size to what it reached, each time it is read. The summer
    compresses towards its rails, so these steps approach the size from beyond it and never cross
    zero, where a secant step from the rail overshoots."""
    lines = ["if cur_sign > 0", "  let x_plus = xe", "else", "  let x_minus = xe", "end",
             "let priors_seen = priors_seen + 1",
             "if priors_seen = 2",
             "  if x_plus < -x_minus",
             "    let side = -1", "    let reach = x_plus",
             "  else",
             "    let side = 1", "    let reach = -x_minus",
             "  end",
             "end",
             "if priors_seen > 1",
             "  if cur_sign = side",
             "    let now = cur_pad",
             "    if side * xe > 1e-3",
             "      let now = cur_pad * reach / abs(xe)",
             "    end",
             "    if abs(now) > %g" % RAIL, "      let now = side * %g" % RAIL, "    end",
             "    if side > 0", "      let pad_plus = now", "    else", "      let pad_minus = now", "    end",
             "  else",
             "    let reach = abs(xe)",
             "  end",
             "end"]
    return [indent + line for line in lines]


def read_records(log, run=None):
    """Slot records of a log as an array of rows (run, slot, kind, search, sign, pad, data, error,
    summer, data decision, error decision), in slot order. A run whose slots are not all there
    and in order, or a record that does not parse, is an error."""
    rows = []
    for line in log.splitlines():
        if line.startswith("slot "):
            match = RECORD.match(line)
            if not match:
                raise ValueError("slot record does not parse: %r" % line)
            rows.append([float(word) for word in match.groups()])
    if not rows:
        raise ValueError("the log holds no slot record")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("a slot record holds a value that is not finite")
    if run is not None:
        table = table[table[:, 0] == run]
        if not len(table):
            raise ValueError("the log holds no slot record of run %d" % run)
        if not np.array_equal(table[:, 1], np.arange(len(table))):
            raise ValueError("run %d does not record its slots once each and in order" % run)
    return table


RUN, SLOT, KIND, SEARCH, SIGN, PAD, DATA, ERROR, SUMMER, DATA_DECISION, ERROR_DECISION = range(11)
COLUMNS = {"data": (DATA, DATA_DECISION), "error": (ERROR, ERROR_DECISION)}


def check_priors(table, slicers=SLICERS):
    """Every prior must be decided with its own sign by each slicer named."""
    priors = table[table[:, KIND] == 0]
    for slicer in slicers:
        decided = priors[:, COLUMNS[slicer][1]]
        wrong = np.nonzero(decided != (priors[:, SIGN] > 0))[0]
        if len(wrong):
            raise ValueError("the %s slicer decided %d priors against their sign, the first in slot %d"
                             % (slicer, len(wrong), priors[wrong[0], SLOT]))


def trip(table, slicer, sign, level=None, gap=None, overlap=0.0):
    """Trip of one slicer after priors of one sign, from every search probe that follows such a
    prior (the warm-up probes follow the first decisions of the run and are left out): the
    midpoint between the highest level decided 0 and the lowest decided 1, at the slicer's own
    pins or in the column named by level. The levels are read in the run, so a slow wander of the
    summer moves them with the decisions. Decisions further back than the prior can put a 0 above
    a 1; up to overlap this is taken as the trip's own spread. Returns a dict of level, pad (the
    pad level's midpoint, for placing searches), gap (negative for an overlap) and slope (level
    against pad level, fitted over the probes). A 0 further above a 1, one side missing or a gap
    wider than gap are errors."""
    column, decision = COLUMNS[slicer]
    column = {"data": DATA, "error": ERROR, "summer": SUMMER}[level] if level else column
    probes = table[(table[:, KIND] == 1) & (table[:, SIGN] == sign) & (table[:, SEARCH] >= 0)]
    name = "the %s slicer after %s priors" % (slicer, "+" if sign > 0 else "-")
    zeros = probes[probes[:, decision] == 0]
    ones = probes[probes[:, decision] == 1]
    if not len(zeros) or not len(ones):
        raise ValueError("%s was decided 0 %d times and 1 %d times" % (name, len(zeros), len(ones)))
    low, high = zeros[:, column].max(), ones[:, column].min()
    if low >= high + overlap:
        raise ValueError("%s decided 0 at %.4g mV, above a 1 at %.4g mV" % (name, 1e3 * low, 1e3 * high))
    if gap is not None and high - low > gap:
        raise ValueError("%s is bracketed only to %.3g mV" % (name, 1e3 * (high - low)))
    if len(np.unique(probes[:, PAD])) < 2:
        raise ValueError("%s has fewer than two probe levels" % name)
    slope = np.polyfit(probes[:, PAD], probes[:, column], 1)[0]
    if slope <= 0:
        raise ValueError("%s: its level falls with the pad level" % name)
    return {"level": float((low + high) / 2), "pad": float((zeros[:, PAD].max() + ones[:, PAD].min()) / 2),
            "gap": float(high - low), "slope": float(slope)}


def prior_sizes(table, level="error"):
    """Mean size of the priors of each sign at the named pins, over the priors that precede a
    search's probe, and the largest departure of any of them from the other sign's mean."""
    column = {"data": DATA, "error": ERROR, "summer": SUMMER}[level]
    pairs = table[(table[:, KIND] == 0) & (table[:, SEARCH] >= 0)]
    plus = pairs[pairs[:, SIGN] > 0, column]
    minus = -pairs[pairs[:, SIGN] < 0, column]
    if not len(plus) or not len(minus):
        raise ValueError("the run holds no prior of one sign")
    worst = max(np.abs(plus - minus.mean()).max(), np.abs(minus - plus.mean()).max())
    return float(plus.mean()), float(minus.mean()), float(worst)


def pin_edges(path, vdd, node="v(xlane.ckp_e)", settle=SETTLE_EDGES):
    """Rising ckp crossings at the even slicer pins in a calibration run, after settle
    crossings, with the period checked against the bench clock."""
    data = measure.read_wrdata(path)
    edges = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    if len(edges) < settle + 2:
        raise ValueError("%s holds %d ckp crossings, too few to time the slots" % (path, len(edges)))
    edges = edges[settle:]
    if np.abs(np.diff(edges) - PERIOD).max() > 0.5e-12:
        raise ValueError("the ckp crossings in %s are not one bench clock period apart" % path)
    return edges
