"""Measurements that the lane bench and the block characterisation make on their own runs."""
import math

import numpy as np

from tekpeak import measure


def lane_stream(even_words, odd_words):
    """Received bit stream from the two paths' deserialiser words.

    The bench's ck1g5 edge is aligned to ck6_p, so in every capture the odd
    path's word holds the earlier bit of each pair: odd q0, even q0, odd q1
    and so on, the order in which rx_logic builds its word.
    """
    return measure.interleave(even_words, odd_words, first="odd")


def even_word_index(stream_positions):
    """Index into the flattened even (and error) words of each stream position.

    An even-path decision must sit on an odd stream position (see
    lane_stream). A position on an odd-path slot means the pairing or the
    latency is wrong, and fails.
    """
    positions = np.asarray(stream_positions)
    if positions.ndim != 1 or positions.dtype.kind not in "iu":
        raise ValueError("stream positions must be a 1-D array of integers")
    if np.any(positions < 0):
        raise ValueError("a stream position is negative")
    slots = positions[positions % 2 == 0]
    if len(slots):
        raise ValueError("even-path decisions fall on odd-path slots of the stream (position %d)" % slots[0])
    return (positions - 1) // 2


def tap_step(high, low):
    """Tap weight from the summer output with the opposite latch high and low.

    The summer output moves by -d_prev times the weight, so the weight is
    half the difference and positive.
    """
    high = measure._number(high, "high")
    low = measure._number(low, "low")
    step = (low - high) / 2
    if step <= 0:
        raise ValueError("tap step %g V has the wrong sign" % step)
    return step


def tap_table(highs, lows, tolerance=0.02):
    """Tap weight of every DAC code from the summer output with the opposite latch high and low.

    The weights must rise with the code, each step no less than -tolerance
    of the full scale, from near 0 at code 0 to a positive full scale.
    """
    highs = np.asarray(highs, dtype=float)
    lows = np.asarray(lows, dtype=float)
    if highs.ndim != 1 or highs.shape != lows.shape or len(highs) < 2:
        raise ValueError("the tap table needs one high and one low for each of at least two codes")
    if not (np.all(np.isfinite(highs)) and np.all(np.isfinite(lows))):
        raise ValueError("the tap table holds a value that is not finite")
    weights = (lows - highs) / 2
    full = tap_step(highs[-1], lows[-1])
    if abs(weights[0]) > 0.05 * full:
        raise ValueError("code 0 has a tap weight of %g V against %g V at full scale" % (weights[0], full))
    if np.any(np.diff(weights) < -tolerance * full):
        raise ValueError("the tap weight falls with the code")
    return weights


def tap_steps(time, wave, clock_edges, toggles, expected, tolerance=0.1):
    """Timing of every tap step of wave, each referred to its slicer clock edge.

    toggles are the instants at which the opposite latch output changes. A
    step starts at the last clock edge before its toggle and runs to the
    next clock edge, where it must have settled: its size must lie within
    tolerance of expected, the full step (twice the tap weight). Returns
    arrays of the clock edge, the time from it to 50 % and to 90 % of the
    step, and the step size.
    """
    expected = measure._number(expected, "expected")
    if expected <= 0 or not 0 < tolerance < 1:
        raise ValueError("the expected step must be positive and the tolerance a fraction")
    time, wave = measure._waveform(time, wave)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    toggles = np.asarray(toggles, dtype=float)
    if clock_edges.ndim != 1 or toggles.ndim != 1 or len(toggles) == 0:
        raise ValueError("clock edges and toggles must be non-empty 1-D arrays")
    rows = []
    for toggle in toggles:
        before = clock_edges[clock_edges < toggle]
        after = clock_edges[clock_edges > toggle]
        if len(before) == 0 or len(after) == 0:
            continue
        start, stop = before[-1], after[0]
        initial, final = measure.sample(time, wave, [start, stop])
        if abs(abs(final - initial) - expected) > tolerance * expected:
            raise ValueError("the tap step after %g s is %g V against %g V, not settled by the next clock edge"
                             % (start, abs(final - initial), expected))
        half = measure.settle_time(time, wave, start, final, initial, fraction=0.5, t_stop=stop)
        settle = measure.settle_time(time, wave, start, final, initial, fraction=0.9, t_stop=stop)
        rows.append((start, half, settle, final - initial))
    if not rows:
        raise ValueError("no tap step lies between two clock edges")
    return tuple(np.array(column) for column in zip(*rows))


def tap_timing(time, wave, clock_edges, toggles, expected, least=2):
    """Tap loop figures from the steps of tap_steps, rising and falling.

    Returns (loop, delay, tau): loop is the slowest clock edge to 90 %
    settle over every step, delay the mean clock edge to 50 %, and tau the
    time constant of a one-pole step with the mean 50 % to 90 % time
    (ln 5 time constants). At least least rising and least falling steps
    are needed.
    """
    _, half, settle, size = tap_steps(time, wave, clock_edges, toggles, expected)
    rising, falling = np.count_nonzero(size > 0), np.count_nonzero(size < 0)
    if min(rising, falling) < least:
        raise ValueError("%d rising and %d falling tap steps, %d of each are needed" % (rising, falling, least))
    return float(np.max(settle)), float(np.mean(half)), float(np.mean(settle - half)) / math.log(5)


def extrapolated_level(time, wave, edges, aperture):
    """Level of wave at each edge plus aperture, from the quadratic through its samples at the edge
    less aperture, less half the aperture, and at the edge.

    A slicer's kickback moves its input from the clock edge on, so the level
    at the sampling instant is taken from before the edge. Where the summer
    output still curves at the edge, a straight line over the aperture
    misses by several mV (10 mV at tt in the lane), and the quadratic does
    not: at tt the error decisions then split at the threshold curve's value.
    """
    time, wave = measure._waveform(time, wave)
    aperture = measure._number(aperture, "aperture")
    if aperture <= 0:
        raise ValueError("the aperture must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a sequence of finite times")
    if np.any(edges - aperture < time[0]) or np.any(edges > time[-1]):
        raise ValueError("an edge less the aperture lies outside the waveform")
    first = measure.sample(time, wave, edges - aperture)
    middle = measure.sample(time, wave, edges - aperture / 2)
    last = measure.sample(time, wave, edges)
    # Lagrange weights of the nodes -1, -1/2 and 0 apertures, at +1
    return 6 * last - 8 * middle + 3 * first


def larger_offset(offsets):
    """The offset of larger magnitude among the paths' offsets, sign kept."""
    values = [measure._number(value, "offset") for value in offsets]
    if not values:
        raise ValueError("no offsets")
    return max(values, key=abs)


def coupling_offset(time, diff, start, period, step):
    """Mean of diff over one period from start less its mean over the next period."""
    time, diff = measure._waveform(time, diff)
    period = measure._number(period, "period")
    step = measure._number(step, "step")
    if period <= 0 or step <= 0 or step > period / 4:
        raise ValueError("period and step must be positive and the step a small part of the period")
    count = int(round(period / step))
    grid = measure._number(start, "start") + np.arange(2 * count) * step
    values = measure.sample(time, diff, grid)
    return float(np.mean(values[:count]) - np.mean(values[count:]))


def insertion_delay(time, pin, out, level, after=0.0):
    """Mean delay from each rising crossing of pin after after to the next rising crossing of out."""
    pin_edges = measure.crossings(time, pin, level, "rise")
    out_edges = measure.crossings(time, out, level, "rise")
    pin_edges = pin_edges[pin_edges > after]
    delays = [out_edges[out_edges > edge][0] - edge for edge in pin_edges if np.any(out_edges > edge)]
    if len(delays) < 2:
        raise ValueError("only %d output edges follow the pin edges after %g s" % (len(delays), after))
    return float(np.mean(delays))


def clock_to_output(time, clock, output, level, window, least=16):
    """Median delay from a rising clock crossing to the next output change within window."""
    clock_edges = measure.crossings(time, clock, level, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, output, level, "rise"),
                                      measure.crossings(time, output, level, "fall")]))
    delays = []
    for edge in clock_edges:
        later = changes[(changes > edge) & (changes < edge + window)]
        if len(later):
            delays.append(later[0] - edge)
    if len(delays) < least:
        raise ValueError("the output changed after only %d clock edges, %d are needed" % (len(delays), least))
    return float(np.median(delays))


def matched_toggles(toggles, reference, tolerance=5e-12, least=4):
    """The latch toggles of a run that match those of a reference run of the same data: from the first
    toggle with a reference toggle within tolerance, every toggle must pair in order with one. The
    toggles before it come from the latch's state at the start, which the two runs may solve
    differently. Fewer than least matched toggles is an error."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    reference = np.sort(np.asarray(reference, dtype=float))
    if not (np.all(np.isfinite(toggles)) and np.all(np.isfinite(reference))):
        raise ValueError("a toggle time is not finite")
    for start, time in enumerate(toggles):
        near = np.nonzero(np.abs(reference - time) <= tolerance)[0]
        if len(near):
            break
    else:
        raise RuntimeError("no toggle of the run lies within %g s of one of the reference" % tolerance)
    ours, theirs = toggles[start:], reference[near[0]:]
    if len(ours) != len(theirs) or np.max(np.abs(ours - theirs)) > tolerance:
        raise RuntimeError("the latch did not toggle alike in the two runs after %g s" % ours[0])
    if len(ours) < least:
        raise RuntimeError("%d matched toggles, %d are needed" % (len(ours), least))
    return ours


def paired_edges(reference, edges, tolerance):
    """The edge of edges nearest each reference edge; every reference edge must have one within
    tolerance."""
    reference = np.asarray(reference, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if reference.ndim != 1 or edges.ndim != 1 or len(edges) == 0:
        raise ValueError("edges must be 1-D and not empty")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise ValueError("an edge time is not finite")
    index = np.searchsorted(edges, reference)
    lower = edges[np.clip(index - 1, 0, len(edges) - 1)]
    upper = edges[np.clip(index, 0, len(edges) - 1)]
    nearest = np.where(np.abs(lower - reference) <= np.abs(upper - reference), lower, upper)
    far = np.abs(nearest - reference) > tolerance
    if np.any(far):
        raise RuntimeError("no edge within %g s of %g s" % (tolerance, reference[far][0]))
    return nearest


def decimated(time, wave, tolerance):
    """The fewest samples of wave whose straight lines stay within tolerance of every sample
    (Ramer-Douglas-Peucker), first and last kept."""
    time, wave = measure._waveform(time, wave)
    tolerance = measure._number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    keep = np.zeros(len(time), bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = wave[first] + (wave[last] - wave[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        miss = np.abs(wave[inner] - line)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            split = inner[worst]
            keep[split] = True
            spans += [(first, split), (split, last)]
    return time[keep], wave[keep]


def reading_error(read, reference):
    """Mean, rms, lowest and highest of read less reference."""
    read = np.asarray(read, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if read.ndim != 1 or read.shape != reference.shape or len(read) == 0:
        raise ValueError("the readings and their references must be equal, non-empty 1-D arrays")
    difference = read - reference
    if not np.all(np.isfinite(difference)):
        raise ValueError("a reading is not finite")
    return (float(np.mean(difference)), float(np.sqrt(np.mean(difference ** 2))), float(np.min(difference)),
            float(np.max(difference)))


def tracking(error_levels, even_levels, threshold):
    """Rms and largest magnitude of the error summer's level less the even summer's level less the
    threshold, over paired decisions."""
    _, rms, low, high = reading_error(error_levels, np.asarray(even_levels, dtype=float) - threshold)
    return rms, max(abs(low), abs(high))

