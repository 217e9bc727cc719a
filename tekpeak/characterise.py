"""Block characterisation at one corner, written as the model's parameter file."""
import argparse
import math
import os
import re
import sys

import numpy as np

from tekpeak import bench, lanemeasure, measure, sparam, threshold, transmitter
from tekpeak.bench import UI

SAMPLES_PER_UI = 16
DT = UI / SAMPLES_PER_UI
PULSE_SAMPLES = 64 * SAMPLES_PER_UI
FIR_TAPS = 96
FIR_GRID = 2049
FIR_BAND = 40e9
FIR_WEAK = 0.02
FIR_LOW_BAND = 1e9
FIR_LOW_WEIGHT = 5.0
FIR_TOLERANCE = 0.02
COMPRESSION_SPAN = 0.3
COMPRESSION_STEP = 0.01
# the sweep reaches a little past the span, so that the measured input, a hair short of the source
# voltage, covers it; the curve is then read at the span's own grid
COMPRESSION_SWEEP = 0.32
CTLE_CODES = 16
TAP_CODES = 64
# the ctle codes of frontend_noise.sp
NOISE_CODES = (0, 15)

# tap decks: code whose step is timed (tap.sp holds it), data pattern, length
TIMING_TAP_CODE = 32
# the even path takes the even bits, so every odd bit follows an even bit of the other value and the
# tap helps each odd decision, which then toggles at any tap code
TIMING_PATTERN = (0, 1, 1, 0)
TIMING_START = 50e-12
# long enough for two tap steps of each sign after the channel fills, also with 5 dB more loss at 6 GHz
TIMING_STOP = 1.7e-9
TIMING_CLOCKS = 0.3e-9
TIMING_SETTLE_CYCLES = 1

# aperture deck: data edges of 120 mV differential and 25 ps, crossing zero at offsets swept across
# the clock edge, in a coarse run and a fine run around the flip
APERTURE_SWING = 0.12
APERTURE_RAMP = 25e-12
APERTURE_SOURCE = 270.0
APERTURE_SETTLE_CYCLES = 2
APERTURE_READ = 60e-12
# the coarse sweep is planned on the lane's insertion delay to the far end of the ckp route, which the
# deck's lumped clock load reaches up to 9 ps sooner (ss_hot), so it starts early enough to keep edges
# clear before the deck's own clock edge
APERTURE_COARSE = np.arange(-24e-12, 24.1e-12, 4e-12)
APERTURE_FINE_STEP = 0.25e-12
# widest interleaving of early and late decisions accepted at the flip
FLIP_MIXED = 1e-12

THRESHOLD_CTLE_CODE = 0

JITTER_RMS = 0.5e-12
SEED = 1

# idle from WAKE_IDLE to WAKE_RELEASE, then awake to the end; a run whose current has not settled in
# idle or awake is repeated with both spans stretched by each factor in turn
WAKE_IDLE = 0.2e-9
WAKE_RELEASE = 6e-9
WAKE_STOP = 22e-9
WAKE_STRETCH = (1, 5, 25)

# model parameter file: name and the count of values (None: counted in the line, "code": one line a code)
ITEMS = ["corner", "samples_per_ui", "channel_pulse", "term", "ctle_fir", "ctle_comp", "summer", "tap_v",
         "tap_timing", "clock", "slicer", "err_threshold", "bias", "noise", "jitter", "seed"]
FIXED = {"corner": 1, "samples_per_ui": 1, "term": 2, "summer": 3, "tap_v": TAP_CODES, "tap_timing": 2,
         "clock": 2, "slicer": 1, "err_threshold": TAP_CODES, "bias": 1, "noise": 1, "jitter": 1, "seed": 1}


# conversions

def _sweep(frequency, transfer):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or transfer.shape != frequency.shape or len(frequency) < 8:
        raise ValueError("a sweep needs at least 8 points of frequency and transfer alike")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("the sweep's frequency must rise from 0 or more")
    if np.any(transfer == 0):
        raise ValueError("the sweep's transfer is zero somewhere")
    return frequency, transfer


def impulse_response(frequency, transfer, dt=DT, taps=FIR_TAPS, band=FIR_BAND, points=FIR_GRID):
    """Causal FIR of a block at sample spacing dt from its swept transfer, y[n] = sum h[m] x[n - m].

    The sweep may be logarithmic and must reach the Nyquist frequency of dt.
    The taps are fitted by least squares to the swept response on a uniform
    grid, closely up to band and weakly above it, where the target rolls off
    with a raised cosine. A plain inverse transform would put the response
    of a block faster than one sample partly before time 0, where a causal
    FIR has no taps. The signal reaching the CTLE has next to nothing above
    band, so the fit is exact where it matters. The fit must match the sweep
    within FIR_TOLERANCE up to band.
    """
    frequency, transfer = _sweep(frequency, transfer)
    nyquist = 0.5 / dt
    if frequency[-1] < nyquist * (1 - 1e-9):
        raise ValueError("the sweep ends at %g Hz, below the Nyquist frequency %g Hz" % (frequency[-1], nyquist))
    if not 0 < band < nyquist:
        raise ValueError("the fitted band must lie below the Nyquist frequency")
    grid = np.linspace(0, nyquist, points)
    target = _interpolate(frequency, transfer, grid)
    inside = grid <= band
    roll = np.clip((grid - band) / (nyquist - band), 0, 1)
    target = target * np.where(inside, 1.0, 0.5 * (1 + np.cos(np.pi * roll)))
    weight = np.where(inside, 1.0, FIR_WEAK) * np.where(grid < FIR_LOW_BAND, FIR_LOW_WEIGHT, 1.0)
    kernel = np.exp(-2j * np.pi * np.outer(grid, np.arange(taps)) * dt)
    matrix = np.vstack([kernel.real * weight[:, None], kernel.imag * weight[:, None]])
    goal = np.concatenate([target.real * weight, target.imag * weight])
    taps_fitted = np.linalg.lstsq(matrix, goal, rcond=None)[0]
    fitted = kernel[inside] @ taps_fitted
    error = np.max(np.abs(fitted - target[inside]) / np.abs(target[inside]))
    if error > FIR_TOLERANCE:
        raise ValueError("the %d-tap fit misses the sweep by %.1f %% below %g Hz" % (taps, 100 * error, band))
    return taps_fitted


def _interpolate(frequency, transfer, grid):
    """Transfer on grid: log magnitude and unwrapped phase interpolated, below the sweep the
    magnitude held and the phase falling to 0 at DC."""
    magnitude = np.log(np.abs(transfer))
    phase = np.unwrap(np.angle(transfer))
    held = np.maximum(grid, frequency[0])
    angle = np.interp(held, frequency, phase)
    if frequency[0] > 0:
        angle = np.where(grid < frequency[0], phase[0] * grid / frequency[0], angle)
    return np.exp(np.interp(held, frequency, magnitude) + 1j * angle)


def one_pole(frequency, transfer):
    """Low-frequency gain and -3 dB frequency of a low-pass transfer."""
    frequency, transfer = _sweep(frequency, transfer)
    magnitude = np.abs(transfer)
    gain = magnitude[0]
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the transfer does not fall 3 dB inside the sweep")
    k = below[0]
    corner = _log_cross(frequency[k - 1], frequency[k], magnitude[k - 1], magnitude[k], gain / math.sqrt(2))
    return float(gain), corner


def high_pass(frequency, transfer):
    """Pass-band gain (the largest) and lower -3 dB frequency of an AC-coupled transfer."""
    frequency, transfer = _sweep(frequency, transfer)
    magnitude = np.abs(transfer)
    top = int(np.argmax(magnitude))
    gain = magnitude[top]
    below = np.nonzero(magnitude[:top] < gain / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the transfer does not fall 3 dB below its pass band inside the sweep")
    k = below[-1]
    corner = _log_cross(frequency[k], frequency[k + 1], magnitude[k], magnitude[k + 1], gain / math.sqrt(2))
    return float(gain), corner


def _log_cross(f1, f2, m1, m2, level):
    if f1 <= 0:
        return float(f2)
    fraction = (level - m1) / (m2 - m1)
    return float(math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1))))


def channel_pulse(frequency, transfer, samples=PULSE_SAMPLES):
    """Pad voltage at every dt for one bit of +SWING per side (the transfer from source EMF to pads)."""
    time, pulse = sparam.pulse_response(frequency, transfer, UI, transmitter.EDGE, DT)
    pulse = 2 * transmitter.SWING * pulse
    if len(pulse) < samples:
        raise ValueError("the sweep's record is shorter than %d samples" % samples)
    if abs(time[1] - DT) > 1e-6 * DT:
        raise ValueError("pulse grid %g s is not dt" % time[1])
    kept = pulse[:samples]
    if np.max(np.abs(kept[-SAMPLES_PER_UI:])) > 0.01 * np.max(np.abs(kept)):
        raise ValueError("the channel pulse has not died out after %d samples" % samples)
    return kept


def compression_curve(x, y, span=COMPRESSION_SPAN):
    """Checked static transfer: x ascending from -span to +span, slope positive at 0.

    Returns (x, y, slope at 0).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or len(x) < 5:
        raise ValueError("a compression curve needs at least 5 points of x and y alike")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the compression curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the compression curve's x must ascend")
    if abs(x[0] + span) > 1e-3 * span or abs(x[-1] - span) > 1e-3 * span:
        raise ValueError("the compression curve runs from %g to %g V, not -%g to %g V" % (x[0], x[-1], span, span))
    if np.any(np.diff(y) <= 0):
        raise ValueError("the compression curve is not monotonic")
    slope = float(np.interp(0.0, (x[1:] + x[:-1]) / 2, np.diff(y) / np.diff(x)))
    return x, y, slope


def resample_curve(x, y, grid):
    """A measured static transfer read at the points of grid, which the measurement must cover."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or len(x) < 5:
        raise ValueError("a transfer needs at least 5 points of x and y alike")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise ValueError("the transfer's x must be finite and ascend")
    if grid[0] < x[0] or grid[-1] > x[-1]:
        raise ValueError("the transfer covers %g to %g V, short of %g to %g V" % (x[0], x[-1], grid[0], grid[-1]))
    curve = compression_curve(grid, np.interp(grid, x, y), span=-grid[0])
    return curve[0], curve[1]


def flip_instant(offsets, early, mixed=FLIP_MIXED):
    """Offset at which a slicer's decision turns from the edge's new level to its old one.

    early[k] is true where the slicer decided the level after an input edge
    that crossed zero offsets[k] after the clock pin crossing. Near the flip
    the slicer is close to metastable and its last decision can tip it, so
    early and late decisions may interleave over at most mixed. With k early
    decisions the flip lies midway between the k-th and the (k+1)-th offset.
    Returns the flip and its uncertainty: the gap between the last early and
    the first late offset, or where they interleave, their span plus the
    step on either side.
    """
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    if offsets.ndim != 1 or early.shape != offsets.shape or len(offsets) < 2:
        raise ValueError("the flip needs at least two offsets with one decision each")
    if early.dtype.kind != "b" or not np.all(np.isfinite(offsets)):
        raise ValueError("decisions must be true or false and offsets finite")
    order = np.argsort(offsets)
    offsets, early = offsets[order], early[order]
    count = int(np.count_nonzero(early))
    if count == 0 or count == len(early):
        raise ValueError("the decisions do not flip inside %g to %g s" % (offsets[0], offsets[-1]))
    first_late = offsets[~early].min()
    last_early = offsets[early].max()
    if last_early - first_late > mixed:
        raise ValueError("early and late decisions interleave from %g to %g s" % (first_late, last_early))
    if last_early < first_late:
        span = first_late - last_early
    else:
        below, above = offsets[offsets < first_late], offsets[offsets > last_early]
        span = (above[0] if len(above) else last_early) - (below[-1] if len(below) else first_late)
    return float(offsets[count - 1] + offsets[count]) / 2, float(span)


def aperture(rising_offsets, rising_early, falling_offsets, falling_early, slope):
    """StrongARM aperture and offset from its decisions on rising and falling input edges.

    A slicer that samples at t_s with an offset v_o flips on a rising edge
    of slope s at t_s - v_o / s and on a falling edge at t_s + v_o / s, so
    the aperture is the mean of the two flips and the offset s times half
    their difference. Returns (aperture, offset, resolution).
    """
    slope = measure._number(slope, "slope")
    if slope <= 0:
        raise ValueError("the edge slope must be positive")
    rise, rise_gap = flip_instant(rising_offsets, rising_early)
    fall, fall_gap = flip_instant(falling_offsets, falling_early)
    return (rise + fall) / 2, slope * (fall - rise) / 2, max(rise_gap, fall_gap)


# parameter file

def write_parameters(path, parameters):
    """Write the model's parameter file. parameters maps each item to its values (a list a code
    for ctle_fir and ctle_comp)."""
    text = format_parameters(parameters)
    with open(path, "w") as handle:
        handle.write(text)
    read_parameters(path)


def format_parameters(parameters):
    unknown = set(parameters) - set(ITEMS)
    if unknown:
        raise ValueError("unknown items %s" % ", ".join(sorted(unknown)))
    lines = ["# model parameters written by tekpeak.characterise; SI units"]
    for item in ITEMS:
        if item not in parameters:
            raise ValueError("item %s is missing" % item)
        value = parameters[item]
        if item in ("ctle_fir", "ctle_comp"):
            if len(value) != CTLE_CODES:
                raise ValueError("%s has %d codes, not %d" % (item, len(value), CTLE_CODES))
            for code, row in enumerate(value):
                row = np.asarray(row, dtype=float).reshape(-1)
                count = len(row) // 2 if item == "ctle_comp" else len(row)
                lines.append("%s %d %d %s" % (item, code, count, _numbers(row, item)))
        elif item == "channel_pulse":
            row = np.asarray(value, dtype=float).reshape(-1)
            lines.append("%s %d %s" % (item, len(row), _numbers(row, item)))
        elif item == "corner":
            if not re.fullmatch(r"\w+", str(value)):
                raise ValueError("corner name %r is not a word" % (value,))
            lines.append("corner %s" % value)
        elif item in ("samples_per_ui", "seed"):
            lines.append("%s %d" % (item, _integer(value, item)))
        else:
            row = np.asarray(value, dtype=float).reshape(-1)
            if len(row) != FIXED[item]:
                raise ValueError("%s has %d values, not %d" % (item, len(row), FIXED[item]))
            lines.append("%s %s" % (item, _numbers(row, item)))
    return "\n".join(lines) + "\n"


def _numbers(row, item):
    if not np.all(np.isfinite(row)):
        raise ValueError("%s holds a value that is not finite" % item)
    return " ".join("%.9g" % value for value in row)


def _integer(value, item):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError("%s must be an integer" % item)
    return int(value)


def read_parameters(path):
    """Read a parameter file back, failing on a missing, repeated, unknown or garbled item."""
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            item, values = words[0], words[1:]
            where = "%s line %d" % (path, number)
            if item not in ITEMS:
                raise ValueError("%s: unknown item %s" % (where, item))
            try:
                if item == "corner":
                    if len(values) != 1:
                        raise ValueError
                    parameters[item] = values[0]
                    continue
                numbers = [float(value) for value in values]
            except ValueError:
                raise ValueError("%s: %s is garbled" % (where, item)) from None
            if not all(math.isfinite(value) for value in numbers):
                raise ValueError("%s: %s holds a value that is not finite" % (where, item))
            if item in ("ctle_fir", "ctle_comp"):
                if len(numbers) < 2 or numbers[0] != int(numbers[0]) or not 0 <= numbers[0] < CTLE_CODES:
                    raise ValueError("%s: %s has no valid code" % (where, item))
                code, count = int(numbers[0]), numbers[1]
                width = 2 if item == "ctle_comp" else 1
                if count != int(count) or count < 1 or len(numbers) != 2 + width * int(count):
                    raise ValueError("%s: %s code %d has a count that does not match its values" % (where, item, code))
                if item == "ctle_fir" and count != FIR_TAPS:
                    raise ValueError("%s: ctle_fir code %d has %d taps, not %d" % (where, code, count, FIR_TAPS))
                table = parameters.setdefault(item, {})
                if code in table:
                    raise ValueError("%s: %s code %d is repeated" % (where, item, code))
                table[code] = np.array(numbers[2:])
                continue
            if item in parameters:
                raise ValueError("%s: %s is repeated" % (where, item))
            if item == "channel_pulse":
                if not numbers or numbers[0] != int(numbers[0]) or len(numbers) != 1 + int(numbers[0]):
                    raise ValueError("%s: channel_pulse's count does not match its values" % where)
                if numbers[0] < 48 * SAMPLES_PER_UI:
                    raise ValueError("%s: channel_pulse covers less than 48 UI" % where)
                parameters[item] = np.array(numbers[1:])
                continue
            if len(numbers) != FIXED[item]:
                raise ValueError("%s: %s has %d values, not %d" % (where, item, len(numbers), FIXED[item]))
            if item in ("samples_per_ui", "seed") and numbers[0] != int(numbers[0]):
                raise ValueError("%s: %s is not an integer" % (where, item))
            parameters[item] = np.array(numbers) if len(numbers) > 1 else numbers[0]
    missing = [item for item in ITEMS if item not in parameters]
    for item in ("ctle_fir", "ctle_comp"):
        if item in parameters and len(parameters[item]) != CTLE_CODES:
            missing.append("%s codes %s" % (item, sorted(set(range(CTLE_CODES)) - set(parameters[item]))))
    if missing:
        raise ValueError("%s lacks %s" % (path, ", ".join(missing)))
    if parameters["samples_per_ui"] != SAMPLES_PER_UI:
        raise ValueError("%s: samples_per_ui is %g, not %d" % (path, parameters["samples_per_ui"], SAMPLES_PER_UI))
    return parameters


# run includes

def wake_run(stretch=1):
    """The wake deck's idle pin, set from WAKE_IDLE until the release, and its transient, with the idle
    and awake spans stretched by stretch."""
    release, stop = wake_span(stretch)
    return ("vidle idle 0 pwl(0 0 %gp 0 %gp {vdd} %gp {vdd} %gp 0)\n"
            % (WAKE_IDLE * 1e12, WAKE_IDLE * 1e12 + 20, release * 1e12, release * 1e12 + 20)
            # a longer largest step collapses the step at the idle edge when the bias line is slow
            + ".tran 10p %gp 0 20p\n" % (stop * 1e12))


def tap_includes(phase, vdd):
    """Transmitter and bench clocks of the tap decks. The 0110 pattern goes into the lane from
    TIMING_START, and the bench clocks start at phase, once the first bits are in the channel."""
    pattern = list(TIMING_PATTERN) * int(math.ceil((TIMING_STOP - TIMING_START) / UI / len(TIMING_PATTERN)))
    return {"tap_source.spice": transmitter.transmitter(pattern, TIMING_START),
            "tap_clocks.spice": bench.bench_clocks(phase, TIMING_STOP, vdd, ck1g5=False) + "\n"}


def aperture_includes(vdd, phase, clock_delay, offsets, common, name):
    """Clocks, load level and data edges of the aperture deck: one data edge a clock cycle, rising and
    falling in turn, each crossing zero at its offset from the planned clock pin crossing. Returns the
    includes and the plan of cycles as (planned clock crossing, source zero crossing, rising)."""
    period = 2 * UI
    plan = []
    level = -1.0
    points = [(0.0, level)]
    first = phase + APERTURE_SETTLE_CYCLES * period + bench.BENCH_EDGE / 2 + clock_delay
    for index, offset in enumerate(np.repeat(offsets, 2)):
        edge = first + index * period
        crossing = edge + offset
        points += [(crossing - APERTURE_RAMP / 2, level), (crossing + APERTURE_RAMP / 2, -level)]
        level = -level
        plan.append((edge, crossing, level > 0))
    stop = first + len(plan) * period + 60e-12
    clocks = ["vck6p ck6_p_src 0 %s" % bench.clock_pwl(phase, UI - 15e-12, period, stop, vdd, True),
              "vck6n ck6_n_src 0 %s" % bench.clock_pwl(phase, UI - 15e-12, period, stop, vdd, False)]
    data = ["vdp drive_p 0 %s" % transmitter.pwl(points, APERTURE_SWING / 2, common),
            "vdn drive_n 0 %s" % transmitter.pwl(points, -APERTURE_SWING / 2, common),
            ".tran 1p %gp 0 1p" % (stop * 1e12)]
    includes = {"aperture_clocks.spice": "\n".join(clocks) + "\n",
                "aperture_common.spice": "vquiet quiet 0 %g\n" % common,
                "aperture_data.spice": "\n".join(data) + "\n" + bench.output_name(name)}
    return includes, plan


def aperture_decisions(path, plan, vdd, lag=None):
    """Offsets of the input zero crossings at the slicer pins from the actual ckp crossings, and
    whether each decision took the edge's new level, split into rising and falling edges. The lag
    from source to pins is read from the run unless given."""
    data = measure.read_wrdata(path)
    time = data["time"]
    clock = measure.crossings(time, data["v(ckp)"], vdd / 2, "rise")
    pins = data["v(sp)"] - data["v(sn)"]
    zeros = np.sort(np.concatenate([measure.crossings(time, pins, 0.0, "rise"),
                                    measure.crossings(time, pins, 0.0, "fall")]))
    rows = []
    for planned, crossing, rising in plan:
        near = clock[np.abs(clock - planned) < UI / 2]
        if len(near) != 1:
            raise RuntimeError("no single ckp edge near %g s" % planned)
        rows.append((near[0], crossing, rising))
    # the pin crossing lags the source by the RC of the source resistance; it is read where kickback is far off
    if lag is None:
        lags = [zeros[np.argmin(np.abs(zeros - crossing))] - crossing
                for edge, crossing, _ in rows if crossing < edge - 6e-12]
        if len(lags) < 2:
            raise RuntimeError("too few early edges to read the delay to the slicer pins")
        lag = float(np.median(lags))
    result = {True: ([], []), False: ([], []), "clock_error": float(np.mean([row[0] - planned
                                                                              for row, (planned, _, _) in zip(rows, plan)]))}
    for edge, crossing, rising in rows:
        decided = measure.sample(time, data["v(q)"], [edge + APERTURE_READ])[0] > vdd / 2
        result[rising][0].append(crossing + lag - edge)
        result[rising][1].append(bool(decided) == rising)
    return result, lag


# characterisation

def _read(setup, name):
    return measure.read_wrdata(os.path.join(setup.folder, name))


def _transfer(data, output, source):
    return data["frequency"], data[output] / data[source]


def frontend(setup, parameters, figures):
    setup.run("char_ac", "frontend_ac.sp")
    sweep = _read(setup, "pulse_sweep.txt")
    parameters["channel_pulse"] = channel_pulse(sweep["frequency"], sweep["pad"])
    time, pulse = sparam.pulse_response(sweep["frequency"], sweep["summer"], UI, transmitter.EDGE, bench.STEP)
    figures["summer_pulse_peak_s"] = float(time[np.argmax(pulse)])

    parameters["term"] = high_pass(*_transfer(_read(setup, "term_sweep.txt"), "ctle_in", "pad"))
    firs = []
    for code in range(CTLE_CODES):
        data = _read(setup, "ctle_sweep%d.txt" % code)
        frequency, transfer = _transfer(data, "ctle_out", "ctle_in")
        firs.append(impulse_response(frequency, transfer))
        if code == 0:
            summer = one_pole(*_transfer(data, "summer", "ctle_out"))
    parameters["ctle_fir"] = firs
    figures["summer_gain"], figures["summer_pole_hz"] = summer


def static(setup, parameters, figures):
    setup.run("char_dc", "frontend_dc.sp")
    data = _read(setup, "dc_codes.txt")
    whole = np.abs(data["v-sweep"] - np.round(data["v-sweep"])) < 1e-6
    data = {name: vector[whole] for name, vector in data.items()}
    if list(np.round(data["v-sweep"])) != list(range(TAP_CODES)):
        raise RuntimeError("the DC sweep holds %d of %d codes" % (len(data["high"]), TAP_CODES))
    if np.any(data["odd_latch"] < setup.vdd / 2) or np.any(data["even_latch"] > setup.vdd / 2):
        raise RuntimeError("the odd latch is not set or the even latch not reset")
    parameters["tap_v"] = lanemeasure.tap_table(data["high"], data["low"])
    offset = (data["high"][0] + data["low"][0]) / 2
    parameters["summer"] = [figures["summer_gain"], figures["summer_pole_hz"], offset]
    figures["summer_common_v"] = float(data["common"][TIMING_TAP_CODE])

    setup.run("char_compression", "frontend_compression.sp")
    data = _read(setup, "compression.txt")
    points = int(round(2 * COMPRESSION_SWEEP / COMPRESSION_STEP)) + 1
    if len(data["x"]) != points * CTLE_CODES:
        raise RuntimeError("the compression sweep holds %d points, not %d" % (len(data["x"]), points * CTLE_CODES))
    grid = np.linspace(-COMPRESSION_SPAN, COMPRESSION_SPAN, int(round(2 * COMPRESSION_SPAN / COMPRESSION_STEP)) + 1)
    curves = []
    for code in range(CTLE_CODES):
        x, y = resample_curve(data["x"][code * points:(code + 1) * points],
                              data["y"][code * points:(code + 1) * points], grid)
        curves.append(np.column_stack([x, y]).reshape(-1))
    parameters["ctle_comp"] = curves


def noise(setup, parameters, figures):
    log, _ = setup.run("char_noise", "frontend_noise.sp")
    totals = [bench.echoed(log, "noise_code%d" % code) for code in NOISE_CODES]
    if min(totals) <= 0:
        raise RuntimeError("a noise total is not positive")
    figures["noise_rms_v_per_code"] = totals
    parameters["noise"] = max(totals)


def wake_span(stretch):
    """Release and stop times of the wake run stretched by stretch."""
    return WAKE_IDLE + (WAKE_RELEASE - WAKE_IDLE) * stretch, WAKE_RELEASE + (WAKE_STOP - WAKE_RELEASE) * stretch


class Unsettled(ValueError):
    """The supply current of the wake run still moves at the end of idle or of the record."""


def wake(setup, parameters, figures):
    for stretch in WAKE_STRETCH:
        setup.run("char_wake", "wake.sp", {"wake_run.spice": wake_run(stretch)})
        data = _read(setup, "wake.txt")
        release, stop = wake_span(stretch)
        try:
            parameters["bias"] = wake_time(data["time"], -data["i(vdd)"], release, tail=2e-9 * stretch)
        except Unsettled as error:
            unsettled = error
            continue
        figures["wake_stretch"] = stretch
        return
    raise RuntimeError("the wake run did not settle with its spans stretched %d times: %s"
                       % (WAKE_STRETCH[-1], unsettled))


def wake_time(time, drawn, release, tail=2e-9):
    """Time from release until the drawn current has covered 90 % of its step from the idle level
    just before release, for good; the current must be flat over the tail before release and over
    the last tail of the record."""
    time, drawn = measure._waveform(time, drawn)
    before = measure.sample(time, drawn, release - np.linspace(0, tail, 16))
    idle = float(np.mean(before))
    last = drawn[time > time[-1] - tail]
    final = float(np.mean(last))
    if final - idle <= 0:
        raise ValueError("the supply current does not rise on leaving idle")
    if np.ptp(before) > 0.02 * (final - idle):
        raise Unsettled("the supply current is still moving at the end of idle")
    if np.ptp(last) > 0.02 * (final - idle):
        raise Unsettled("the supply current is still moving at the end of the wake run")
    return measure.settle_time(time, drawn, release, final, idle)


def timing(setup, parameters, figures):
    guess = 32e-12 + 10e-12
    phase = (TIMING_START + figures["summer_pulse_peak_s"] - guess) % (2 * UI)
    phase += 2 * UI * math.ceil((TIMING_CLOCKS - phase) / (2 * UI))
    # tap.sp holds TIMING_TAP_CODE, and tap_reference.sp tap code 0 in the lane without deserialisers
    includes = tap_includes(phase, setup.vdd)
    setup.run("char_timing_tap", "tap.sp", includes)
    setup.run("char_timing_zero", "tap_reference.sp", includes)
    tapped, zero = _read(setup, "timing_tap.txt"), _read(setup, "timing_zero.txt")
    time = tapped["time"]
    half = setup.vdd / 2
    wave = (tapped["v(xlane.sep)"] - tapped["v(xlane.sen)"]
            - measure.sample(zero["time"], zero["v(xlane.sep)"] - zero["v(xlane.sen)"], time))
    toggles = np.sort(np.concatenate([measure.crossings(time, tapped["v(xlane.qo)"], half, edge)
                                      for edge in ("rise", "fall")]))
    reference = np.sort(np.concatenate([measure.crossings(zero["time"], zero["v(xlane.qo)"], half, edge)
                                        for edge in ("rise", "fall")]))

    # decisions count once the clock buffer has settled and the first bits have reached the slicers
    settled = max(phase + TIMING_SETTLE_CYCLES * 2 * UI, TIMING_START + figures["summer_pulse_peak_s"] + 2 * UI)
    # the odd summer's own tap and the missing deserialisers move the reference's decisions by a few ps,
    # and the two runs may start the latch in opposite states
    toggles, reference = toggles[toggles > settled], reference[reference > settled]
    if not len(toggles):
        raise RuntimeError("the odd latch did not toggle in the tap timing run")
    toggles = lanemeasure.matched_toggles(toggles, reference)
    clock_n = measure.crossings(time, tapped["v(xlane.ckn)"], half, "rise")
    clock_n = clock_n[clock_n > settled]
    toggles = toggles[toggles > clock_n[0]]
    loop, delay, tau = lanemeasure.tap_timing(time, wave, clock_n, toggles, 2 * parameters["tap_v"][TIMING_TAP_CODE])
    delay_p = lanemeasure.insertion_delay(time, tapped["v(ck6_p)"], tapped["v(xlane.ckp)"], half, after=settled)
    delay_n = lanemeasure.insertion_delay(time, tapped["v(ck6_n)"], tapped["v(xlane.ckn)"], half, after=settled)
    latch = lanemeasure.clock_to_output(time, tapped["v(xlane.ckn)"], tapped["v(xlane.qo)"], half, 2 * UI, least=4)
    pins = measure.crossings(time, tapped["v(ck6_p)"], half, "rise")
    sources = phase + bench.BENCH_EDGE / 2 + 2 * UI * np.round((pins - phase - bench.BENCH_EDGE / 2) / (2 * UI))
    parameters["tap_timing"] = [delay + delay_n, tau]
    figures.update(clock_pin_lag_s=float(np.median(pins - sources)), tap_loop_s=loop, clock_delay_p_s=delay_p, clock_delay_n_s=delay_n, slicer_latch_s=latch,
                   timing_phase_s=phase)


def sampling(setup, parameters, figures):
    clock_delay = (figures["clock_delay_p_s"] + figures["clock_delay_n_s"]) / 2
    phase = 100e-12
    common = figures["summer_common_v"]
    includes, plan = aperture_includes(setup.vdd, phase, figures["clock_delay_p_s"], APERTURE_COARSE, common,
                                       "aperture_coarse")
    setup.run("char_aperture_coarse", "aperture.sp", includes)
    coarse, lag = aperture_decisions(os.path.join(setup.folder, "aperture_coarse.txt"), plan, setup.vdd)
    rough, _, _ = aperture(*coarse[True], *coarse[False], APERTURE_SWING / APERTURE_RAMP)
    fine_offsets = rough - lag + coarse["clock_error"] + np.arange(-2e-12, 2.01e-12, APERTURE_FINE_STEP)
    includes, plan = aperture_includes(setup.vdd, phase, figures["clock_delay_p_s"], fine_offsets, common,
                                       "aperture_fine")
    setup.run("char_aperture_fine", "aperture.sp", includes)
    fine, _ = aperture_decisions(os.path.join(setup.folder, "aperture_fine.txt"), plan, setup.vdd, lag)
    instant, offset, resolution = aperture(*fine[True], *fine[False], APERTURE_SWING / APERTURE_RAMP)
    parameters["clock"] = [clock_delay, instant]
    parameters["slicer"] = offset
    figures.update(aperture_s=instant, aperture_resolution_s=resolution, slicer_offset_v=offset)


def thresholds(setup, parameters, figures):
    """Error threshold of every code in place: the dc curve of tekpeak.threshold moved by the offset
    and gain of its clocked searches after priors."""
    dc, checks, correction = threshold.measure_curve(setup, THRESHOLD_CTLE_CODE, TIMING_TAP_CODE)
    curve = threshold.corrected(dc, correction)
    threshold.curve_figures(curve)
    parameters["err_threshold"] = curve
    figures.update(threshold_offset_v=correction[0], threshold_slope_v=correction[1],
                   threshold_hysteresis_v=max(item["hysteresis"] for item in checks.values()),
                   threshold_prior_v=min(min(item["prior_plus"], item["prior_minus"]) for item in checks.values()))
    figures["err_threshold_source"] = "dc curve with the clocked offset and gain"


def characterise(setup, path=None):
    """Every block at the setup's corner. Writes the parameter file (params.txt in the run folder by
    default) and returns (parameters, figures)."""
    parameters = {"corner": setup.corner, "samples_per_ui": SAMPLES_PER_UI, "jitter": JITTER_RMS, "seed": SEED}
    figures = {}
    frontend(setup, parameters, figures)
    static(setup, parameters, figures)
    noise(setup, parameters, figures)
    wake(setup, parameters, figures)
    timing(setup, parameters, figures)
    sampling(setup, parameters, figures)
    thresholds(setup, parameters, figures)
    figures["cpu_s"] = setup.cpu
    figures["run_cpu_s"] = dict(setup.runs)
    path = path or os.path.join(setup.folder, "params.txt")
    write_parameters(path, parameters)
    return parameters, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="block characterisation for the lane model at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    setup = bench.prepare(args.corner, args.folder)
    parameters, figures = characterise(setup)
    for name, value in summary(parameters, figures).items():
        print("%s = %.6g" % (name, value))
    return 0


def summary(parameters, figures):
    results = {
        "clock_delay_ps": parameters["clock"][0] * 1e12,
        "aperture_ps": parameters["clock"][1] * 1e12,
        "tap_loop_ps": figures["tap_loop_s"] * 1e12,
        "tap_delay_ps": parameters["tap_timing"][0] * 1e12,
        "tap_tau_ps": parameters["tap_timing"][1] * 1e12,
        "summer_gain": parameters["summer"][0],
        "summer_pole_ghz": parameters["summer"][1] / 1e9,
        "summer_offset_mv": parameters["summer"][2] * 1e3,
        "tap_lsb_mv": parameters["tap_v"][-1] / 63 * 1e3,
        "term_hp_mhz": parameters["term"][1] / 1e6,
        "noise_mv_rms": parameters["noise"] * 1e3,
        "wake_ns": parameters["bias"] * 1e9,
        "slicer_offset_mv": parameters["slicer"] * 1e3,
        "threshold_lsb_mv": (parameters["err_threshold"][-1] - parameters["err_threshold"][0]) / 63 * 1e3,
        "threshold_clocked_offset_mv": figures["threshold_offset_v"] * 1e3,
        "threshold_hysteresis_mv": figures["threshold_hysteresis_v"] * 1e3,
        "threshold_prior_least_mv": figures["threshold_prior_v"] * 1e3,
        "char_cpu_s": figures["cpu_s"],
    }
    return dict(results, **run_cpu(figures.get("run_cpu_s", {})))


def run_cpu(runs):
    """CPU seconds of each characterisation run, named cpu_char_<run>_s; a run repeated under one
    name (the stretched wake runs) is summed by bench.Setup."""
    found = {}
    for name, cpu in runs.items():
        if not re.fullmatch(r"\w+", name):
            raise ValueError("run name %r is not a word" % (name,))
        cpu = measure._number(cpu, "CPU seconds of %s" % name)
        if cpu < 0:
            raise ValueError("run %s took %g CPU seconds" % (name, cpu))
        found["cpu_char_%s_s" % re.sub(r"^char_", "", name)] = cpu
    return found


if __name__ == "__main__":
    sys.exit(main())
