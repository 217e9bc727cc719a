"""Margin of every specification row at estimated and doubled wire loads.

Reads the rows and limits of a signoff configuration (the locked limits it includes and the project's
own rows) and the figures that each bench of two signoff runs printed in its log at each corner, for the
rows and for the lane bench's figures that are no row. Writes one CSV line a row and corner:
the limit, both figures, the margin to the limit in both (positive where the row is met) and the change.

    python3 -m tekpeak.margins CONFIG ESTIMATED DOUBLED OUT --runs "TEXT"

ESTIMATED and DOUBLED are the spec folders of the two runs (build/signoff/lane/spec and its copy in
the doubled tree); TEXT names both runs and is written at the top of OUT.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

# figures of the lane bench that no row holds but that a designer reads first
LANE_FIGURES = [("tap_loop_ps", "ps"), ("clock_skew_ps", "ps"), ("clock_duty_p_pct", "%"), ("clock_duty_n_pct", "%"),
                ("slicer_latch_ps", "ps"), ("clock_delay_p_ps", "ps"), ("threshold_mv", "mV"),
                ("eye_height_mv", "mV"), ("eye_width_ui", "UI")]


def rows(config):
    """{name: (limit kind, limit, unit, about)} of every [[spec]] in config and the files it includes."""
    found = {}

    def read(path):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), name)
                 if not os.path.isabs(name) else name)
        for spec in data.get("spec", []):
            if ("min" in spec) == ("max" in spec):
                raise ValueError("row %s needs one of min and max" % spec.get("name"))
            kind = "min" if "min" in spec else "max"
            found[spec["name"]] = (kind, float(spec[kind]), spec.get("unit", ""), spec.get("about", ""),
                                   spec.get("figure", ""), spec.get("corners"))

    read(config)
    if not found:
        raise ValueError("%s holds no [[spec]] row" % config)
    return found


def bench_values(limits, spec_folder):
    """{(row, corner): value} read from each bench's own log in a signoff spec folder (command.log of a
    command bench, run.log of a deck), at the row's corners or, without them, at every corner the bench
    ran. signoff's values.csv leaves out every corner of a row where one run gave no value, so the logs
    are read instead; a figure that a run did not print is None, and a missing log is an error."""
    result = {}
    for row, (_, _, _, _, figure, corners) in limits.items():
        if "." not in figure:
            continue
        bench, name = figure.split(".", 1)
        folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(folder):
            continue
        for corner in corners or sorted(os.listdir(folder)):
            logs = [os.path.join(folder, corner, log) for log in ("command.log", "run.log")]
            logs = [log for log in logs if os.path.exists(log)]
            if not logs:
                raise OSError("no log of bench %s at %s in %s" % (bench, corner, spec_folder))
            result[(row, corner)] = log_figures(logs[0]).get(name)
    if not any(value is not None for value in result.values()):
        raise ValueError("no figure of any row in %s" % spec_folder)
    return result


def margin(kind, limit, value):
    """Distance from value to the limit, positive where the row is met."""
    if value is None:
        return None
    return value - limit if kind == "min" else limit - value


def table(limits, estimated, doubled):
    """One dict a row and corner found in either run, in the order of the rows. A figure missing
    from one run is None there, and so are its margin and change."""
    keys = sorted(set(estimated) | set(doubled), key=lambda key: (list(limits).index(key[0])
                                                                  if key[0] in limits else len(limits), key))
    lines = []
    for row, corner in keys:
        if row not in limits:
            raise ValueError("row %s of the runs has no limit in the configuration" % row)
        kind, limit, unit = limits[row][:3]
        low, high = estimated.get((row, corner)), doubled.get((row, corner))
        lines.append({"row": row, "corner": corner, "unit": unit,
                      "limit": ("at least " if kind == "min" else "at most ") + _number(limit),
                      "estimated": low, "doubled": high,
                      "margin_estimated": margin(kind, limit, low), "margin_doubled": margin(kind, limit, high),
                      "change": None if low is None or high is None else high - low})
    return lines


def log_figures(path):
    """name = value lines of a command.log."""
    result = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    result[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError("%s: %s is not a number" % (path, line.strip())) from None
    return result


def lane_figures(estimated, doubled, corners):
    """The lane bench's figures of LANE_FIGURES at every corner in both runs. A corner whose log is
    missing in a run is an error; a figure that a stopped bench did not print is None, like a row
    without a value."""
    lines = []
    for corner in corners:
        logs = [log_figures(os.path.join(folder, "lane", corner, "command.log")) for folder in (estimated, doubled)]
        for name, unit in LANE_FIGURES:
            low, high = logs[0].get(name), logs[1].get(name)
            lines.append({"row": "lane." + name, "corner": corner, "unit": unit, "limit": "",
                          "estimated": low, "doubled": high, "margin_estimated": None, "margin_doubled": None,
                          "change": None if low is None or high is None else high - low})
    return lines


def _number(value):
    return "" if value is None else "%.6g" % value


def write(path, lines, runs):
    fields = ["row", "corner", "unit", "limit", "estimated", "doubled", "margin_estimated", "margin_doubled", "change"]
    with open(path, "w", newline="") as handle:
        handle.write("# made by tekpeak.margins (make doubled); %s\n" % runs)
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        for line in lines:
            writer.writerow({key: _number(value) if isinstance(value, float) or value is None else value
                             for key, value in line.items()})


def write_rst(path, lines, runs):
    """The same lines as an RST list-table for the datasheet."""
    heads = ["row", "corner", "limit", "estimated loads", "doubled loads", "margin, estimated", "margin, doubled",
             "change"]
    keys = ["row", "corner", "limit", "estimated", "doubled", "margin_estimated", "margin_doubled", "change"]
    out = [".. made by tekpeak.margins (make doubled) from the signoff runs named in the datasheet; %s" % runs, "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 24 9 12 11 11 11 11 11", ""]
    for index, head in enumerate(heads):
        out.append(("   * - " if index == 0 else "     - ") + head)
    for line in lines:
        for index, key in enumerate(keys):
            value = line[key]
            if key == "limit" and value:
                value = "%s %s" % (value, line["unit"])
            elif isinstance(value, float) or value is None:
                value = "n/a" if value is None else _number(value)
                if key in ("estimated", "doubled") and line["unit"] and value != "n/a":
                    value = "%s %s" % (value, line["unit"])
            out.append(("   * - " if index == 0 else "     - ") + (value or "-"))
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("config")
    parser.add_argument("estimated")
    parser.add_argument("doubled")
    parser.add_argument("out")
    parser.add_argument("--runs", required=True)
    args = parser.parse_args(argv)
    limits = rows(args.config)
    estimated = bench_values(limits, args.estimated)
    doubled = bench_values(limits, args.doubled)
    lines = table(limits, estimated, doubled)
    corners = sorted({corner for (row, corner) in estimated if row == "prbs_errors"})
    lines += lane_figures(args.estimated, args.doubled, corners)
    write(args.out, lines, args.runs)
    write_rst(os.path.splitext(args.out)[0] + ".rst", lines, args.runs)
    missed = [line for line in lines if line["margin_doubled"] is not None and line["margin_doubled"] < 0]
    unmeasured = [line for line in lines if line["doubled"] is None]
    print("rows and corners: %d; missed with doubled loads: %d; without a doubled-load value: %d"
          % (len(lines), len(missed), len(unmeasured)))
    for line in missed + unmeasured:
        print("  %s at %s: estimated %s, doubled %s" % (line["row"], line["corner"], line["estimated"], line["doubled"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
