"""Differential S-parameters and pulse responses from ngspice runs.

The port-1 source is a balanced pair, +vs/2 and -vs/2 each behind half the
reference impedance, and port 2 is loaded by half the reference on each leg
to ground. Then, with v1 and v2 the differential port voltages,

    S11 = 2 v1 / vs - 1        S21 = 2 v2 / vs

which is the usual wave definition with a1 = vs / (2 sqrt(Z)).
"""
import os

import numpy as np

from tekpeak import ngspice

REFERENCE = 100.0
INIT = ("set num_threads=1",)


def read_raw(path):
    """Vectors of an ASCII ngspice raw file (one plot) by lower-case name."""
    with open(path) as handle:
        text = handle.read()

    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise ValueError("%s: not an ASCII raw file" % path)
    fields = {}
    names = []
    lines = header.splitlines()
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in lines[index + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("%s: raw header without counts" % path) from None
    if len(names) != count or points < 1:
        raise ValueError("%s: %d names for %d variables" % (path, len(names), count))
    complex_values = "complex" in fields.get("Flags", "")

    words = body.split()
    if len(words) != points * (count + 1):
        raise ValueError("%s: %d values for %d points of %d variables" % (path, len(words), points, count))
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(i) for i in range(points)]:
        raise ValueError("%s: point indices out of order" % path)

    data = {}
    for column, name in enumerate(names, start=1):
        cells = table[:, column]
        try:
            if complex_values:
                pairs = np.array([cell.split(",") for cell in cells], dtype=float)
                values = pairs[:, 0] + 1j * pairs[:, 1]
            else:
                values = np.array(cells, dtype=float)
        except ValueError:
            raise ValueError("%s: unreadable value in %s" % (path, name)) from None
        _finite(values, name)
        data[name] = values
    if complex_values and np.any(data[names[0]].imag != 0):
        raise ValueError("%s: complex sweep variable" % path)
    if complex_values:
        data[names[0]] = data[names[0]].real
    return data


def _finite(values, what):
    if not np.all(np.isfinite(values)):
        raise ValueError("%s holds NaN or infinity" % what)


def _vector(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s must be a non-empty 1-d array, got shape %s" % (what, array.shape))
    _finite(array, what)
    return array


def s_parameters(source, port1, port2=None):
    """S11 (and S21 when port2 is given) from the source EMF and the differential port voltages.

    Every argument is a complex array over frequency, or source may be a
    scalar. Port 2 must be terminated in the reference impedance.
    """
    port1 = _vector(port1, "port 1 voltage")
    source = np.broadcast_to(np.asarray(source, dtype=complex), port1.shape)
    _finite(source, "source")
    if np.any(source == 0):
        raise ValueError("source is zero")
    s11 = 2 * port1 / source - 1
    if port2 is None:
        return s11
    port2 = _vector(port2, "port 2 voltage")
    if port2.shape != port1.shape:
        raise ValueError("port voltages differ in shape: %s and %s" % (port1.shape, port2.shape))
    return s11, 2 * port2 / source


def from_raw(data, port1=("p1_p", "p1_n"), port2=("p2_p", "p2_n"), source=("src_p", "src_n")):
    """Frequency, S11 and S21 (None without port2) from read_raw vectors of the bench that deck() writes."""
    def difference(pair):
        plus, minus = ("v(%s)" % node for node in pair)
        if plus not in data or minus not in data:
            raise KeyError("raw data lacks %s or %s" % (plus, minus))
        return data[plus] - data[minus]

    if "frequency" not in data:
        raise KeyError("raw data holds no AC sweep")
    frequency = data["frequency"]
    if port2 is None:
        return frequency, s_parameters(difference(source), difference(port1)), None
    s11, s21 = s_parameters(difference(source), difference(port1), difference(port2))
    return frequency, s11, s21


def deck(includes, device, sweep, raw="sparam.raw", reference=REFERENCE, two_port=True, extra=()):
    """ngspice deck of the S-parameter bench.

    device holds the instance lines, wired to p1_p p1_n (and p2_p p2_n)
    and ground 0. sweep is the ac argument list, for example "lin 2001 0 100G".
    """
    half = reference / 2
    lines = ["differential s-parameter bench"]
    lines += [".include %s" % os.path.abspath(path) for path in includes]
    lines += list(extra)
    lines += [
        device,
        "vsrc_p src_p 0 dc 0 ac 0.5",
        "vsrc_n src_n 0 dc 0 ac 0.5 180",
        "rsrc_p src_p p1_p %g" % half,
        "rsrc_n src_n p1_n %g" % half,
    ]
    nodes = "v(src_p) v(src_n) v(p1_p) v(p1_n)"
    if two_port:
        lines += ["rload_p p2_p 0 %g" % half, "rload_n p2_n 0 %g" % half]
        nodes += " v(p2_p) v(p2_n)"
    lines += [
        ".control",
        "set filetype=ascii",
        "ac %s" % sweep,
        "write %s %s" % (raw, nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="bench.sp", init=INIT):
    """Run ngspice in batch mode in folder; raise on a non-zero exit or an error in the log."""
    log, _ = ngspice.run(folder, name, deck_text, init)
    return log


def measure(includes, device, sweep, folder, two_port=True, extra=(), init=INIT):
    """Run the bench and return frequency, S11 and S21 (None for a one-port)."""
    raw = "sparam.raw"
    if os.path.exists(os.path.join(folder, raw)):
        os.remove(os.path.join(folder, raw))
    run(deck(includes, device, sweep, raw, two_port=two_port, extra=extra), folder, init=init)
    data = read_raw(os.path.join(folder, raw))
    if two_port:
        return from_raw(data)
    return from_raw(data, port2=None)


def db(values):
    return 20 * np.log10(np.abs(values))


def pulse_spectrum(frequency, width, edge):
    """Spectrum of a unit pulse from 0 to width whose linear edges take edge from 20 % to 80 %, centred on 0 and width."""
    ramp = edge / 0.6
    frequency = np.asarray(frequency, dtype=float)
    return width * np.sinc(frequency * width) * np.sinc(frequency * ramp) * np.exp(-1j * np.pi * frequency * width)


def pulse_response(frequency, transfer, width, edge, step):
    """Time and response of transfer to the unit pulse of pulse_spectrum, by inverse FFT.

    frequency must be uniform from 0. The record repeats every 1/df, so the
    response must have died out by then, and the spectrum is cut at the top
    frequency, so transfer times the pulse must be small there.
    """
    frequency = _vector(frequency, "frequency").astype(float)
    transfer = _vector(transfer, "transfer")
    if transfer.shape != frequency.shape:
        raise ValueError("transfer has shape %s, frequency %s" % (transfer.shape, frequency.shape))
    if frequency.size < 3 or frequency[0] != 0:
        raise ValueError("frequency must start at 0 Hz")
    spacing = frequency[1] - frequency[0]
    if spacing <= 0 or np.max(np.abs(np.diff(frequency) - spacing)) > 1e-6 * spacing:
        raise ValueError("frequency must be uniformly spaced")
    if step <= 0 or width <= 0 or edge < 0:
        raise ValueError("width and step must be positive, edge not negative")

    spectrum = transfer * pulse_spectrum(frequency, width, edge)
    if np.abs(spectrum[-1]) > 1e-3 * np.max(np.abs(spectrum)):
        raise ValueError("spectrum not negligible at %g Hz, sweep higher" % frequency[-1])
    count = int(round(1.0 / (spacing * step)))
    if count < 2 * (frequency.size - 1):
        raise ValueError("step %g s too coarse for a sweep to %g Hz" % (step, frequency[-1]))

    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:frequency.size] = spectrum
    response = np.fft.irfft(padded, count) * count * spacing
    time = np.arange(count) / (count * spacing)
    return time, response

