"""Real-number lane model: parameter files, the Verilator runner and its printed figures."""
import math
import os
import re
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
SAMPLES_PER_UI = 16
UNIT_INTERVAL = 1 / 12e9
CTLE_CODES = 16
CTLE_TAPS = 96
DAC_CODES = 64
MIN_PULSE_UI = 48

# item: number of values after the name, None where the line gives its own count
SCALARS = {
    "samples_per_ui": 1,
    "term": 2,
    "summer": 3,
    "tap_v": DAC_CODES,
    "tap_timing": 2,
    "clock": 2,
    "slicer": 1,
    "err_threshold": DAC_CODES,
    "bias": 1,
    "noise": 1,
    "jitter": 1,
    "seed": 1,
}
ITEMS = ("corner", "samples_per_ui", "channel_pulse", "term", "ctle_fir", "ctle_comp", "summer", "tap_v",
         "tap_timing", "clock", "slicer", "err_threshold", "bias", "noise", "jitter", "seed")
INTEGERS = ("samples_per_ui", "seed")


class ParameterError(ValueError):
    pass


def _real(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ParameterError("%s: %r is not a number" % (where, word)) from None
    if not math.isfinite(value):
        raise ParameterError("%s: %r is not finite" % (where, word))
    return value


def _integer(word, where):
    if not re.fullmatch(r"[+-]?\d+", word):
        raise ParameterError("%s: %r is not an integer" % (where, word))
    return int(word)


def _counted(words, where, pairs=False):
    if not words:
        raise ParameterError("%s: no count" % where)
    count = _integer(words[0], where)
    width = 2 if pairs else 1
    if count < 1 or len(words) - 1 != width * count:
        raise ParameterError("%s: count %d with %d values" % (where, count, len(words) - 1))
    return [_real(word, where) for word in words[1:]]


def parse_params(text, source="parameters"):
    """Items of a model parameter file as a dict; raises on a missing, repeated, unknown or garbled item."""
    params = {"ctle_fir": {}, "ctle_comp": {}}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, values = words[0], words[1:]
        where = "%s line %d (%s)" % (source, number, name)
        if name in ("ctle_fir", "ctle_comp"):
            if not values:
                raise ParameterError("%s: no code" % where)
            code = _integer(values[0], where)
            if not 0 <= code < CTLE_CODES:
                raise ParameterError("%s: code %d outside 0..%d" % (where, code, CTLE_CODES - 1))
            if code in params[name]:
                raise ParameterError("%s: code %d given twice" % (where, code))
            if name == "ctle_fir":
                taps = _counted(values[1:], where)
                if len(taps) != CTLE_TAPS:
                    raise ParameterError("%s: %d taps, not %d" % (where, len(taps), CTLE_TAPS))
                params[name][code] = taps
            else:
                flat = _counted(values[1:], where, pairs=True)
                x, y = flat[0::2], flat[1::2]
                if len(x) < 3 or any(b <= a for a, b in zip(x, x[1:])):
                    raise ParameterError("%s: inputs not ascending" % where)
                if not (x[0] <= -0.3 + 1e-9 and x[-1] >= 0.3 - 1e-9):
                    raise ParameterError("%s: inputs do not span -0.3 to 0.3 V" % where)
                params[name][code] = (x, y)
            continue
        if name in seen:
            raise ParameterError("%s: given twice" % where)
        seen.add(name)
        if name == "corner":
            if len(values) != 1:
                raise ParameterError("%s: one name expected" % where)
            params[name] = values[0]
        elif name == "channel_pulse":
            params[name] = _counted(values, where)
        elif name in SCALARS:
            if len(values) != SCALARS[name]:
                raise ParameterError("%s: %d values, not %d" % (where, len(values), SCALARS[name]))
            if name in INTEGERS:
                params[name] = _integer(values[0], where)
            else:
                params[name] = [_real(word, where) for word in values]
        else:
            raise ParameterError("%s: unknown item" % where)

    missing = [name for name in ITEMS if name not in seen and name not in ("ctle_fir", "ctle_comp")]
    for name in ("ctle_fir", "ctle_comp"):
        absent = sorted(set(range(CTLE_CODES)) - set(params[name]))
        if absent:
            missing.append("%s codes %s" % (name, absent))
    if missing:
        raise ParameterError("%s: missing %s" % (source, ", ".join(missing)))
    if params["samples_per_ui"] != SAMPLES_PER_UI:
        raise ParameterError("%s: samples_per_ui is %d, the model runs %d" % (source, params["samples_per_ui"], SAMPLES_PER_UI))
    if len(params["channel_pulse"]) < MIN_PULSE_UI * SAMPLES_PER_UI:
        raise ParameterError("%s: channel_pulse covers less than %d UI" % (source, MIN_PULSE_UI))
    return params


def read_params(path):
    with open(path) as handle:
        return parse_params(handle.read(), path)


def format_params(params, comments=()):
    """Text of a parameter file, items in their usual order, comment lines first."""
    lines = ["# " + line for line in comments]

    def numbers(values):
        return " ".join("%.9g" % value for value in values)

    for name in ITEMS:
        if name == "corner":
            lines.append("corner %s" % params[name])
        elif name == "channel_pulse":
            lines.append("channel_pulse %d %s" % (len(params[name]), numbers(params[name])))
        elif name == "ctle_fir":
            for code in range(CTLE_CODES):
                taps = params[name][code]
                lines.append("ctle_fir %d %d %s" % (code, len(taps), numbers(taps)))
        elif name == "ctle_comp":
            for code in range(CTLE_CODES):
                x, y = params[name][code]
                flat = [value for pair in zip(x, y) for value in pair]
                lines.append("ctle_comp %d %d %s" % (code, len(x), numbers(flat)))
        elif name in INTEGERS:
            lines.append("%s %d" % (name, params[name]))
        else:
            lines.append("%s %s" % (name, numbers(params[name])))
    text = "\n".join(lines) + "\n"
    parse_params(text, "formatted parameters")
    return text


def write_params(params, path, comments=()):
    text = format_params(params, comments)
    with open(path, "w") as handle:
        handle.write(text)


# runner

class RunError(RuntimeError):
    pass


TRAIN_FIGURES = {
    "corner": str, "phase_samples": float, "phase_ps": float, "phase_rounds": int, "scan_open": int, "scan_centre_samples": float,
    "scan_width_samples": float, "scan_open_at_end": int, "training_words": int, "training_ended": int,
    "trained": int, "failed": int, "ctle_code": int, "tap_code": int, "err_code": int, "latency_bits": int,
    "latency_mismatches": int, "errors": int, "bits": int, "prbs_locked": int, "prbs_errors": int,
    "idle_exit_words": int, "idle_exit_window": int, "retrained": int, "ctle_clipped_samples": int,
    "samples_run": int,
}
EYE_FIGURES = {"corner": str, "phase_samples": float, "first_bit_s": float, "samples": int, "edges": int,
               "samples_run": int}
REPLAY_FIGURES = {"nibble_lines": int, "samples_run": int}
REGISTER_FIGURES = dict(
    [("reset_%d" % address, "hex") for address in range(9)]
    + [("readback_%d" % address, "hex") for address in (2, 5, 6, 7)]
    + [("readonly_1", "hex"), ("manual_codes", "hex"), ("manual_ports", "hex"), ("idle_control", "hex"),
       ("idle_port", int), ("released_codes", "hex"), ("released_idle_port", int), ("samples_run", int)])
FIGURES = {"train": TRAIN_FIGURES, "eye": EYE_FIGURES, "replay": REPLAY_FIGURES, "registers": REGISTER_FIGURES}

CODE_LINE = re.compile(r"code (\d+) tap (\d+) eye (\d+) closed ([01]) rail ([01]) main_mv (\S+) post1_mv (\S+) "
                       r"post1_code (\d+)")
WORD_LINE = re.compile(r"word = 0x([0-9a-f]{4}) error_word = 0x([0-9a-f]{2})")
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
# the simulator's own closing lines
TRAILER = re.compile(r"- (\S+: Verilog \$finish|S i m u l a t i o n   R e p o r t: .*|Verilator: .*)")


def _value(kind, text, name):
    try:
        if kind is str:
            return text
        if kind == "hex":
            if not re.fullmatch(r"0x[0-9a-f]{4}", text):
                raise ValueError
            return int(text, 16)
        if kind is int:
            if not re.fullmatch(r"-?\d+", text):
                raise ValueError
            return int(text)
        value = float(text)
        if not math.isfinite(value):
            raise ValueError
        return value
    except ValueError:
        raise RunError("figure %s = %r is garbled" % (name, text)) from None


def parse_output(mode, text):
    """Figures that the runner printed in one mode; every line must be known and every figure present once."""
    if mode not in FIGURES:
        raise RunError("unknown mode %r" % mode)
    wanted = FIGURES[mode]
    figures = {}
    codes = {}
    words = []
    for line in text.splitlines():
        if not line.strip() or TRAILER.fullmatch(line):
            continue
        match = CODE_LINE.fullmatch(line)
        if match and mode == "train":
            code = int(match.group(1))
            if code in codes or code >= CTLE_CODES:
                raise RunError("code line %r repeated or out of range" % line)
            main, post1 = (_value(float, match.group(k), "code %d" % code) for k in (6, 7))
            codes[code] = {"tap": int(match.group(2)), "eye": int(match.group(3)), "closed": int(match.group(4)),
                           "rail": int(match.group(5)), "main_mv": main, "post1_mv": post1,
                           "post1_code": int(match.group(8))}
            continue
        match = WORD_LINE.fullmatch(line)
        if match and mode == "replay":
            words.append((int(match.group(1), 16), int(match.group(2), 16)))
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in wanted:
            raise RunError("unexpected runner line %r" % line)
        name = match.group(1)
        if name in figures:
            raise RunError("figure %s printed twice" % name)
        figures[name] = _value(wanted[name], match.group(2), name)
    missing = sorted(set(wanted) - set(figures))
    if missing:
        raise RunError("runner printed no %s" % ", ".join(missing))
    if mode == "train":
        if sorted(codes) != list(range(CTLE_CODES)):
            raise RunError("runner printed results for codes %s, not 0..15" % sorted(codes))
        figures["codes"] = [codes[code] for code in range(CTLE_CODES)]
    if mode == "replay":
        if not words:
            raise RunError("replay printed no words")
        figures["words"] = words
    return figures


def build(folder):
    """Build the runner in folder (or reuse it there); returns its path."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run(["make", "--no-print-directory", "-C", ROOT, "model", "MODEL_BUILD=" + folder],
                            capture_output=True, text=True)
    runner = os.path.join(folder, "obj", "model_bench")
    if result.returncode != 0 or not os.access(runner, os.X_OK):
        raise RunError("model build failed in %s:\n%s%s" % (folder, result.stdout[-3000:], result.stderr[-3000:]))
    return runner


def write_run(path, items):
    """Run description: one item a line, name then its values."""
    lines = []
    for name, value in items.items():
        if value is None:
            continue
        parts = [str(part) for part in (value if isinstance(value, (list, tuple)) else [value])]
        if not parts or any(not part or any(character.isspace() for character in part) for part in parts):
            raise RunError("run item %s = %r cannot be written" % (name, value))
        lines.append("%s %s" % (name, " ".join(parts)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(runner, folder, mode, params, **items):
    """Run the model once in folder; returns the parsed figures and the CPU seconds."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    description = os.path.join(folder, "run_%s.txt" % mode)
    write_run(description, dict({"mode": mode, "params": os.path.abspath(params)}, **items))
    before = os.times()
    result = subprocess.run([runner, "+run=" + description], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    with open(os.path.join(folder, "run_%s.log" % mode), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError("model run %s failed (exit %d): %s" % (mode, result.returncode,
                                                             (result.stdout + result.stderr)[-2000:]))
    figures = parse_output(mode, result.stdout)
    return figures, cpu


def train(runner, folder, params, bits=100000, trace="trace.txt", **items):
    return run(runner, folder, "train", params, bits=bits, trace=os.path.join(os.path.abspath(folder), trace),
               **items)


def eye(runner, folder, params, bits, codes, phase):
    """Summer outputs and slicer clock edges for bits at fixed codes and phase, noise and jitter off."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    bit_path = os.path.join(folder, "eye_bits.txt")
    with open(bit_path, "w") as handle:
        for start in range(0, len(bits), 64):
            chunk = bits[start:start + 64]
            if any(bit not in (0, 1) for bit in chunk):
                raise RunError("eye bits must be 0 or 1")
            handle.write("".join(str(bit) for bit in chunk) + "\n")
    summer = os.path.join(folder, "eye_summer.txt")
    edges = os.path.join(folder, "eye_edges.txt")
    figures, cpu = run(runner, folder, "eye", params, codes=list(codes), phase="%.6f" % phase, bitfile=bit_path,
                       summer_dump=summer, edge_dump=edges)
    figures["summer"] = read_summer(summer)
    figures["edges"] = read_edges(edges)
    return figures, cpu


def replay(runner, folder, params, nibbles):
    """Words that rx_logic builds from recorded (even, odd, error) nibbles, one tuple a ck1g5 edge."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "nibbles.txt")
    with open(path, "w") as handle:
        for row in nibbles:
            if len(row) != 3 or any(not 0 <= value < 16 for value in row):
                raise RunError("a nibble row must be three values 0..15, not %r" % (row,))
            handle.write("%x %x %x\n" % tuple(row))
    return run(runner, folder, "replay", params, nibbles=path)


def read_summer(path):
    """time, even and odd summer outputs of an eye run."""
    import numpy as np
    from tekpeak import measure
    data = measure.read_wrdata(path)
    if list(data) != ["time", "even", "odd"]:
        raise RunError("%s holds %s, not time even odd" % (path, list(data)))
    if np.any(np.diff(data["time"]) <= 0):
        raise RunError("%s: time does not rise" % path)
    return data


def read_edges(path):
    """Slicer clock pin edges of an eye run, {'ckp': times, 'ckn': times}."""
    import numpy as np
    edges = {"ckp": [], "ckn": []}
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["clock", "time"]:
        raise RunError("%s has no header line 'clock time'" % path)
    for words in lines[1:]:
        if len(words) != 2 or words[0] not in edges:
            raise RunError("%s: line %r is garbled" % (path, " ".join(words)))
        edges[words[0]].append(_value(float, words[1], "edge time"))
    for name, times in edges.items():
        if not times or any(b <= a for a, b in zip(times, times[1:])):
            raise RunError("%s: %s edges missing or out of order" % (path, name))
    return {name: np.array(times) for name, times in edges.items()}


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="train the lane model, run it long and through idle, print its figures")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model_run"))
    parser.add_argument("--bits", type=int, default=100000)
    args = parser.parse_args(argv)
    runner = build(os.path.join(args.folder, "build"))
    figures, cpu = train(runner, args.folder, args.params, bits=args.bits)
    for name in ("errors", "bits", "idle_exit_words", "trained", "ctle_code", "tap_code", "err_code",
                 "phase_samples", "phase_ps"):
        print("%s = %s" % (name, figures[name]))
    print("cpu_s = %.1f" % cpu)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


def read_trace(path):
    """Training trace: {'train': rows of (round, word, ctle, tap, err), 'scan': rows of (round, phase, even_mv, odd_mv)}."""
    kinds = {"train": (int, int, int, int, int), "scan": (int, float, float, float)}
    trace = {"train": [], "scan": []}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] not in kinds or len(words) != len(kinds[words[0]]) + 1:
                raise RunError("%s line %d is garbled: %r" % (path, number, line.strip()))
            trace[words[0]].append(tuple(_value(kind, word, "%s line %d" % (path, number))
                                         for kind, word in zip(kinds[words[0]], words[1:])))
    if not trace["train"] or not trace["scan"]:
        raise RunError("%s holds no training or no scan rows" % path)
    return trace
