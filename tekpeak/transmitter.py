"""Far-end transmitter: PWL sources behind 50 ohm with the far pad capacitance."""

UNIT_INTERVAL = 1 / 12e9
EDGE = 20e-12
RAMP = EDGE / 0.6
SWING = 0.225
COMMON_MODE = 0.35
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15


def waveform(levels, delay, unit_interval=UNIT_INTERVAL, edge=EDGE):
    """PWL points of a normalised NRZ waveform that rests at 0 until delay.

    Symbol k holds levels[k] from delay + k * unit_interval. Every step is a
    linear ramp of edge / 0.6 centred on its bit boundary, whatever its size,
    so the waveform is the ideal one passed through a fixed filter.
    """
    ramp = edge / 0.6
    if ramp <= 0 or ramp >= unit_interval:
        raise ValueError("edge %g s does not fit a %g s unit interval" % (edge, unit_interval))
    if delay < ramp / 2:
        raise ValueError("delay %g s is shorter than half an edge" % delay)

    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        level = float(level)
        if level == previous:
            continue
        boundary = delay + index * unit_interval
        if boundary - ramp / 2 > points[-1][0]:
            points.append((boundary - ramp / 2, previous))
        points.append((boundary + ramp / 2, level))
        previous = level
    return points


def pwl(points, scale=1.0, offset=0.0, per_line=6):
    """pwl() text with continuation lines, times in ps on a 10 fs grid.

    Every source of the lane bench uses the same grid, so edges meant to
    coincide (ck1g5 and ck6_p) are equal in the netlist.
    """
    pairs = ["%.2fp %.6g" % (time * 1e12, offset + scale * value) for time, value in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def transmitter(bits, delay, plus="tx_p", minus="tx_n", ground="0", name="tx"):
    """SPICE lines of the transmitter sending bits (0 or 1) from delay on, at nominal values."""
    levels = []
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError("bit %r is not 0 or 1" % (bit,))
        levels.append(1.0 if bit else -1.0)
    points = waveform(levels, delay)

    lines = []
    for side, node, sign in (("p", plus, 1.0), ("n", minus, -1.0)):
        source = "%s_source_%s" % (name, side)
        lines.append("v%s_%s %s %s %s" % (name, side, source, ground, pwl(points, sign * SWING, COMMON_MODE)))
        lines.append("r%s_%s %s %s %g" % (name, side, source, node, SOURCE_RESISTANCE))
        lines.append("c%s_%s %s %s %g" % (name, side, node, ground, PAD_CAPACITANCE))
    return "\n".join(lines) + "\n"
