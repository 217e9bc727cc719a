"""Clock path of a lane transient: insertion delay, skew and duty of the slicer clocks."""
from dataclasses import dataclass

import numpy as np

from tekpeak import measure

# fewest full clock cycles after the start that make a figure
LEAST_CYCLES = 2


@dataclass(frozen=True)
class ClockPath:
    """Figures of the 6 GHz clock path, in seconds and percent.

    delay_p_s and delay_n_s are the mean insertion delays from the rising
    bench pin (ck6_p, ck6_n) to the rising slicer clock (ckp, ckn). skew_s
    is delay_n - delay_p, taken edge by edge, at the edge where it is
    largest in magnitude, so a positive skew means ckn lags. duty_p_pct and
    duty_n_pct are the high time of one output cycle over its period, at
    the cycle farthest from 50 %.
    """
    delay_p_s: float
    delay_n_s: float
    skew_s: float
    duty_p_pct: float
    duty_n_pct: float
    cycles: int


def _trace(time, values, name):
    if values is None:
        raise ValueError("%s is missing" % name)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ValueError("%s has %s samples against %s of time" % (name, values.shape, time.shape))
    if not np.all(np.isfinite(values)):
        raise ValueError("%s holds a value that is not finite" % name)
    return values


def _edges(time, values, level, start, name):
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if len(rises) < LEAST_CYCLES + 1:
        raise ValueError("%s has %d rising edges after %g s, %d are needed"
                         % (name, len(rises), start, LEAST_CYCLES + 1))
    return rises, falls


def _delays(pin, out, pin_name, out_name):
    """Each pin edge to the first output edge after it, one output edge per pin period."""
    delays = []
    for edge, following in zip(pin[:-1], pin[1:]):
        inside = out[(out > edge) & (out <= following)]
        if len(inside) != 1:
            raise ValueError("%s has %d rising edges between the %s edges at %g and %g s"
                             % (out_name, len(inside), pin_name, edge, following))
        delays.append(inside[0] - edge)
    return np.array(delays)


def _duties(rises, falls, name):
    duties = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if len(inside) != 1:
            raise ValueError("%s has %d falling edges in the cycle from %g s" % (name, len(inside), rise))
        duties.append(100 * (inside[0] - rise) / (following - rise))
    return np.array(duties)


def _worst(values, centre):
    return float(values[np.argmax(np.abs(values - centre))])


def clock_path(time, ck6_p, ck6_n, ckp, ckn, vdd, start):
    """Clock path figures over the edges from start on, crossings at vdd/2.

    Every trace is sampled on time. Delays are taken over the bench pin
    periods that begin after start, duty over the output periods that begin
    after start. A trace that is missing, holds a value that is not finite,
    toggles fewer than three times after start, or has other than one
    output edge in a pin period is refused.
    """
    if time is None:
        raise ValueError("time is missing")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be a 1-D array of two samples or more")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must be finite and increasing")
    vdd = float(vdd)
    start = float(start)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    if not (np.isfinite(start) and time[0] <= start < time[-1]):
        raise ValueError("start %g s is not inside the data, %g to %g s" % (start, time[0], time[-1]))

    level = vdd / 2
    traces = {name: _trace(time, values, name)
              for name, values in (("ck6_p", ck6_p), ("ck6_n", ck6_n), ("ckp", ckp), ("ckn", ckn))}
    edges = {name: _edges(time, values, level, start, name) for name, values in traces.items()}

    delay_p = _delays(edges["ck6_p"][0], edges["ckp"][0], "ck6_p", "ckp")
    delay_n = _delays(edges["ck6_n"][0], edges["ckn"][0], "ck6_n", "ckn")
    pairs = min(len(delay_p), len(delay_n))
    skew = delay_n[:pairs] - delay_p[:pairs]
    duty_p = _duties(*edges["ckp"], "ckp")
    duty_n = _duties(*edges["ckn"], "ckn")

    return ClockPath(delay_p_s=float(np.mean(delay_p)), delay_n_s=float(np.mean(delay_n)),
                     skew_s=_worst(skew, 0.0), duty_p_pct=_worst(duty_p, 50.0),
                     duty_n_pct=_worst(duty_n, 50.0), cycles=int(min(pairs, len(duty_p), len(duty_n))))
