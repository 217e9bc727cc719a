"""Measurements on ngspice results for the block and lane benches."""
import numpy as np

EDGES = ("rise", "fall")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, the scale (time or frequency)
    included under its own name. In a frequency sweep ngspice writes a
    complex vector as two adjacent columns under one name, which are
    returned as one complex array.
    """
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise ValueError("%s is empty" % path)
    names = lines[0][1]
    rows = lines[1:]
    if any(_is_number(name) for name in names):
        raise ValueError("%s has no header line of vector names (set wr_vecnames)" % path)
    if not rows:
        raise ValueError("%s has a header and no data" % path)

    data = np.empty((len(rows), len(names)))
    for index, (number, words) in enumerate(rows):
        if len(words) != len(names):
            raise ValueError("%s line %d has %d columns, the header has %d" % (path, number, len(words), len(names)))
        try:
            data[index] = [float(word) for word in words]
        except ValueError:
            raise ValueError("%s line %d holds a word that is not a number" % (path, number)) from None
        if not np.all(np.isfinite(data[index])):
            raise ValueError("%s line %d holds a value that is not finite" % (path, number))

    vectors = {}
    pairs = names[0] == "frequency"
    column = 0
    while column < len(names):
        name = names[column]
        if pairs and column > 0 and column + 1 < len(names) and names[column + 1] == name:
            vector = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vector = data[:, column]
            column += 1
        if name in vectors:
            raise ValueError("%s names %s twice (set wr_singlescale)" % (path, name))
        vectors[name] = vector
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError("%s has a scale %s that goes backwards" % (path, names[0]))
    return vectors


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _number(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError("%s is not finite" % name)
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError("%s must be an integer, not %r" % (name, value))
    return int(value)


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge ("rise" or "fall").

    A sample exactly at level counts as above it. Times are interpolated
    linearly between samples. The array is empty when there is no such edge.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError("edge must be rise or fall, not %r" % (edge,))

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of v at the given times by linear interpolation."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("a sampling time is not finite")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a sampling time lies outside %g to %g" % (t[0], t[-1]))
    return np.interp(times, t, v)


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s must be a non-empty sequence of bits" % name)
    if array.dtype.kind not in "biuf":
        raise ValueError("%s holds values that are not bits" % name)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("%s holds values other than 0 and 1" % name)
    return array.astype(int)


def compare(sent, received, max_latency, min_bits=32):
    """Count bit errors of received against sent at the best latency.

    The latency L aligns received[k] with sent[k - L] and is searched from
    0 to max_latency. Every latency is judged on the same window of received
    bits (from max_latency to the end of the shorter sequence), which must
    hold at least min_bits bits, and the best must be the only latency with
    the fewest errors. Errors and bits are then counted over the whole
    overlap at that latency. Returns (errors, bits, latency).
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_latency = _count(max_latency, "max_latency")
    min_bits = _count(min_bits, "min_bits")
    if max_latency < 0 or min_bits < 1:
        raise ValueError("max_latency must be 0 or more and min_bits 1 or more")

    stop = min(len(sent), len(received))
    if stop - max_latency < min_bits:
        raise ValueError("only %d bits are common to every latency from 0 to %d, %d are needed"
                         % (max(stop - max_latency, 0), max_latency, min_bits))
    counts = [np.count_nonzero(received[max_latency:stop] != sent[max_latency - latency:stop - latency])
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(counts))
    if counts.count(counts[latency]) > 1:
        tied = [str(k) for k, count in enumerate(counts) if count == counts[latency]]
        raise ValueError("ambiguous lock, latencies %s each give %d errors" % (" and ".join(tied), counts[latency]))

    end = min(len(received), len(sent) + latency)
    compared = received[latency:end]
    errors = np.count_nonzero(compared != sent[:end - latency])
    return int(errors), len(compared), latency


def interleave(even_words, odd_words, first="even"):
    """Rebuild the received bit stream from the two paths' deserialiser words.

    Each word is [q0, q1, q2, q3], q0 being the earliest of its path's four
    decisions. Word k of the even path is paired with word k of the odd
    path, and each pair gives eight bits alternating between the paths,
    starting with the path named by first: for first="even" the order is
    even q0, odd q0, even q1, odd q1 and so on to odd q3. Where the two
    paths' words are not captured in step, the caller drops the leading
    word of one list before pairing.
    """
    if first not in ("even", "odd"):
        raise ValueError("first must be even or odd, not %r" % (first,))
    even = _words(even_words, "even_words")
    odd = _words(odd_words, "odd_words")
    if len(even) != len(odd):
        raise ValueError("%d even words against %d odd words" % (len(even), len(odd)))

    leading, trailing = (even, odd) if first == "even" else (odd, even)
    stream = np.empty((len(even), 8), dtype=int)
    stream[:, 0::2] = leading
    stream[:, 1::2] = trailing
    return stream.reshape(-1)


def _words(words, name):
    try:
        array = np.asarray(words)
    except ValueError:
        raise ValueError("%s must be a list of 4-bit words" % name) from None
    if array.ndim != 2 or array.shape[1] != 4 or array.shape[0] == 0:
        raise ValueError("%s must be a non-empty list of 4-bit words" % name)
    return _bits(array.reshape(-1), name).reshape(-1, 4)


def eye_samples(t, v, instants, offsets):
    """v sampled at every decision instant plus every offset, as [offset][bit]."""
    instants = np.asarray(instants, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if instants.ndim != 1 or offsets.ndim != 1 or instants.size == 0 or offsets.size == 0:
        raise ValueError("instants and offsets must be non-empty 1-D arrays")
    return sample(t, v, offsets[:, None] + instants[None, :])


def eye_heights(values, bits):
    """Lowest value over bits 1 less highest value over bits 0, at each offset."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.ndim != 2 or values.shape[1] != len(bits):
        raise ValueError("values must be [offset][bit] with one column for each of %d bits" % len(bits))
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold a number that is not finite")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the eye needs both ones and zeros")
    return values[:, bits == 1].min(axis=1) - values[:, bits == 0].max(axis=1)


def _open_span(values, bits, offsets):
    heights = eye_heights(values, bits)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != heights.shape:
        raise ValueError("there must be one offset for each row of values")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be finite and increasing")
    zero = np.nonzero(offsets == 0)[0]
    if len(zero) != 1:
        raise ValueError("offsets must include 0")
    centre = zero[0]
    if heights[centre] <= 0:
        return heights[centre], None

    low = centre
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = centre
    while high < len(heights) - 1 and heights[high + 1] > 0:
        high += 1
    if low == 0 or high == len(heights) - 1:
        raise ValueError("the eye is still open at the end of the offset scan")

    # edges where the height interpolates to zero
    left = offsets[low - 1] + heights[low - 1] / (heights[low - 1] - heights[low]) * (offsets[low] - offsets[low - 1])
    right = offsets[high] + heights[high] / (heights[high] - heights[high + 1]) * (offsets[high + 1] - offsets[high])
    return heights[centre], (left, right)


def eye(values, bits, offsets):
    """Height at offset 0 and width of one path's eye, as (height, width).

    values[j][i] is the summer's differential output at decision i plus
    offsets[j], and bits[i] the transmitted bit that decision belongs to.
    The width is the span of offsets, in their own units, over which the
    height stays above zero without a break around offset 0, with both
    edges interpolated. It is 0 when the height at offset 0 is not positive.
    """
    height, span = _open_span(values, bits, offsets)
    if span is None:
        return float(height), 0.0
    return float(height), float(span[1] - span[0])


def eye_centre_offset(values, bits, offsets):
    """Offset of the middle of the open span, taken as in eye()."""
    height, span = _open_span(values, bits, offsets)
    if span is None:
        raise ValueError("the eye is closed at offset 0 (height %g)" % height)
    return float(span[0] + span[1]) / 2


def worse_eye(first, second):
    """Lane eye from two paths' (height, width): the worse height and the narrower width."""
    pairs = []
    for name, pair in (("first", first), ("second", second)):
        if len(pair) != 2:
            raise ValueError("%s must be (height, width)" % name)
        height = _number(pair[0], name + " height")
        width = _number(pair[1], name + " width")
        if width < 0:
            raise ValueError("%s width is negative" % name)
        pairs.append((height, width))
    return min(pairs[0][0], pairs[1][0]), min(pairs[0][1], pairs[1][1])


def energy(t, current, vdd, t_start, t_stop, bits):
    """Energy per bit in pJ drawn from a supply over t_start to t_stop.

    current is the supply source's current as ngspice reports it, i(vdd),
    which is negative while the source delivers power. The integral is
    taken by the trapezoid rule with both window edges interpolated.
    """
    t, current = _waveform(t, current)
    vdd = _number(vdd, "vdd")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    bits = _count(bits, "bits")
    if bits <= 0:
        raise ValueError("bits must be positive, not %d" % bits)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("window %g to %g is not inside the data, %g to %g" % (t_start, t_stop, t[0], t[-1]))

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    drawn = -np.concatenate(([sample(t, current, t_start)], current[inside], [sample(t, current, t_stop)]))
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))
    if charge <= 0:
        raise ValueError("no charge was drawn from the supply over the window (i(vdd) is expected as ngspice "
                         "reports it, negative while delivering)")
    return vdd * charge / bits * 1e12


def settle_time(t, v, t_edge, final, initial, fraction=0.9, t_stop=None):
    """Time from t_edge until v has covered fraction of the step from initial to final for good.

    The settling instant is the last crossing of the threshold before
    t_stop (the end of the data by default), interpolated between samples.
    v must still be short of the threshold at t_edge and past it at t_stop.
    """
    t, v = _waveform(t, v)
    t_edge = _number(t_edge, "t_edge")
    final = _number(final, "final")
    initial = _number(initial, "initial")
    fraction = _number(fraction, "fraction")
    t_stop = t[-1] if t_stop is None else _number(t_stop, "t_stop")
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    if final == initial:
        raise ValueError("final equals initial, there is no step")
    if not t[0] <= t_edge < t_stop <= t[-1]:
        raise ValueError("t_edge %g and t_stop %g are not inside the data, %g to %g" % (t_edge, t_stop, t[0], t[-1]))

    inside = (t > t_edge) & (t < t_stop)
    times = np.concatenate(([t_edge], t[inside], [t_stop]))
    values = np.concatenate(([sample(t, v, t_edge)], v[inside], [sample(t, v, t_stop)]))
    threshold = initial + fraction * (final - initial)
    reached = np.sign(final - initial) * (values - threshold) >= 0
    if reached[0]:
        raise ValueError("v is already past %g at t_edge" % threshold)
    if not reached[-1]:
        raise ValueError("v has not settled past %g by %g" % (threshold, t_stop))

    last = np.nonzero(~reached)[0][-1]
    part = (threshold - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + part * (times[last + 1] - times[last]) - t_edge)


def bathtub(phases, heights, noise_rms, jitter_rms, nodes=9):
    """Estimated error rate of the worst data pattern against the sampling phase, from noise-free
    inner eye heights: at each phase, the mean over a Gaussian sampling jitter (Gauss-Hermite nodes)
    of Q(h / 2 / noise_rms), where h is the eye height at the jittered phase. A phase outside the
    scan counts as a closed eye, and the rate of one pattern is at most 0.5. Units: phases and
    jitter_rms alike, heights and noise_rms alike."""
    from math import erfc, sqrt
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if phases.ndim != 1 or phases.shape != heights.shape or len(phases) < 2:
        raise ValueError("phases and heights must be sequences of one length, at least two")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(heights))):
        raise ValueError("a phase or a height is not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("the phases do not rise")
    if not noise_rms > 0 or not jitter_rms >= 0:
        raise ValueError("the noise must be positive and the jitter not negative")
    roots, weights = np.polynomial.hermite.hermgauss(nodes)
    offsets, weights = roots * sqrt(2.0) * jitter_rms, weights / sqrt(np.pi)
    closed = min(float(heights.min()), 0.0) - 1.0
    rates = []
    for phase in phases:
        jittered = np.interp(phase + offsets, phases, heights, left=closed, right=closed)
        pattern = [min(0.5, 0.5 * erfc(h / 2 / noise_rms / sqrt(2.0))) for h in jittered]
        rates.append(float(np.dot(weights, pattern)))
    return np.array(rates)
