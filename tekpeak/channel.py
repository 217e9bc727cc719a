"""Differential board channel as a lossy RLGC ladder, written as a SPICE subcircuit."""
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, nnls

IMPEDANCE = 50.0
DELAY = 300e-12
SECTIONS = 80
LOSS_DB = 14.0
LOSS_FREQUENCY = 6e9
CONDUCTOR_SHARE = 0.5
DC_RESISTANCE = 3.0
CONNECTOR_INDUCTANCE = 0.3e-9
CONNECTOR_CAPACITANCE = 0.16e-12

# branch corners for both the skin and the dielectric fits
CORNERS = tuple(np.geomspace(0.1e9, 40e9, 4))
FIT_BAND = (0.2e9, 30e9)


@dataclass
class Line:
    """Totals for one leg of the line, referred to vss."""

    resistance: float
    inductance: float
    skin: list
    capacitance: float
    dielectric: list
    sections: int = SECTIONS

    def series(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        impedance = self.resistance + omega * self.inductance
        for resistance, inductance in self.skin:
            impedance = impedance + omega * inductance * resistance / (resistance + omega * inductance)
        return impedance

    def shunt(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = omega * self.capacitance
        for resistance, capacitance in self.dielectric:
            admittance = admittance + omega * capacitance / (1 + omega * resistance * capacitance)
        return admittance


def branch_shape(target):
    """Weights of high-pass branches (x^2 / (1 + x^2) at each corner) that follow target(f / f_loss)."""
    frequency = np.geomspace(*FIT_BAND, 200)
    ratio = frequency[:, None] / np.array(CORNERS)[None, :]
    basis = ratio**2 / (1 + ratio**2)
    wanted = target(frequency / LOSS_FREQUENCY)
    weights, _ = nnls(basis / wanted[:, None], np.ones_like(wanted))
    return weights


def make_line(nepers, sections=SECTIONS):
    """Line whose conductor and dielectric attenuation at the loss frequency add to nepers."""
    corners = np.array(CORNERS)
    omega = 2 * np.pi * LOSS_FREQUENCY

    # skin: the branch resistances build R(f) rising as sqrt(f)
    skin_resistance = 2 * IMPEDANCE * CONDUCTOR_SHARE * nepers * branch_shape(np.sqrt)
    skin_inductance = skin_resistance / (2 * np.pi * corners)

    # dielectric: the branch conductances build G(f) rising as f (constant loss tangent)
    conductance = 2 * (1 - CONDUCTOR_SHARE) * nepers / IMPEDANCE * branch_shape(lambda x: x)
    dielectric_capacitance = conductance / (2 * np.pi * corners)

    skin = [(r, l) for r, l in zip(skin_resistance, skin_inductance) if r > 0]
    dielectric = [(1 / g, c) for g, c in zip(conductance, dielectric_capacitance) if g > 0]
    partial = Line(0.0, 0.0, skin, 0.0, dielectric, sections)

    # external L and plain C trimmed to IMPEDANCE and DELAY at the loss frequency
    inductance = IMPEDANCE * DELAY - partial.series(LOSS_FREQUENCY).imag / omega
    capacitance = DELAY / IMPEDANCE - partial.shunt(LOSS_FREQUENCY).imag / omega
    if inductance <= 0 or capacitance <= 0:
        raise ValueError("loss too high for a %g ps line" % (DELAY * 1e12))
    return Line(DC_RESISTANCE, inductance, skin, capacitance, dielectric, sections)


def _series_matrix(impedance):
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def _shunt_matrix(admittance):
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


def _connector(frequency):
    omega = 2j * np.pi * frequency
    half = _shunt_matrix(omega * CONNECTOR_CAPACITANCE / 2)
    return half @ _series_matrix(omega * CONNECTOR_INDUCTANCE) @ half


def ladder_abcd(line, frequency):
    """ABCD matrix of one leg exactly as the subcircuit draws it, connectors included."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    count = line.sections
    series = _series_matrix(line.series(frequency) / count)
    shunt = _shunt_matrix(line.shunt(frequency) / count)
    half = _shunt_matrix(line.shunt(frequency) / (2 * count))

    # n pi sections: half shunt, then series and full shunt, the last shunt halved
    section = series @ shunt
    matrix = half @ np.linalg.matrix_power(section, count - 1) @ series @ half
    connector = _connector(frequency)
    return connector @ matrix @ connector


def distributed_abcd(line, frequency):
    """ABCD matrix of the continuous line with the same constants, connectors included."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    impedance = line.series(frequency)
    admittance = line.shunt(frequency)
    propagation = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    matrix = np.empty(frequency.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = np.cosh(propagation)
    matrix[..., 0, 1] = characteristic * np.sinh(propagation)
    matrix[..., 1, 0] = np.sinh(propagation) / characteristic
    connector = _connector(frequency)
    return connector @ matrix @ connector


def transmission(abcd, reference=IMPEDANCE):
    """S21 of a two-port from its ABCD matrix. One uncoupled leg in 50 ohm gives the differential S21 in 100 ohm."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def loss_db(line, frequency):
    return -20 * np.log10(np.abs(transmission(ladder_abcd(line, frequency))))


def design(target_db=LOSS_DB, sections=SECTIONS):
    """Line whose ladder loses exactly target_db at the loss frequency."""
    def error(nepers):
        return loss_db(make_line(nepers, sections), LOSS_FREQUENCY)[0] - target_db
    return make_line(brentq(error, 0.05, 5.0, xtol=1e-9), sections)


def subcircuit(line, name="channel"):
    """SPICE text of the differential channel, two identical uncoupled legs."""
    count = line.sections
    lines = [
        "* generated by tekpeak.channel (python3 -m tekpeak.channel), do not edit",
        "* %.2f dB at %g GHz pad to pad, %g ohm per leg, %g ps, %d sections per leg"
        % (loss_db(line, LOSS_FREQUENCY)[0], LOSS_FREQUENCY / 1e9, IMPEDANCE, DELAY * 1e12, count),
        ".subckt %s in_p in_n out_p out_n vss" % name,
    ]

    def value(number):
        return "%.8g" % number

    def connector(name, outer, inner):
        lines.append("c%s1 %s vss %s" % (name, outer, value(CONNECTOR_CAPACITANCE / 2)))
        lines.append("l%s %s %s %s" % (name, outer, inner, value(CONNECTOR_INDUCTANCE)))
        lines.append("c%s2 %s vss %s" % (name, inner, value(CONNECTOR_CAPACITANCE / 2)))

    for leg in ("p", "n"):
        lines.append("* leg %s" % leg)
        node = ["%s%d" % (leg, i) for i in range(count + 1)]

        connector("conna" + leg, "in_" + leg, node[0])
        for i in range(count + 1):
            share = 1.0 / count if 0 < i < count else 0.5 / count
            here = node[i]

            # shunt capacitance and dielectric branches
            lines.append("c%s_%d %s vss %s" % (leg, i, here, value(line.capacitance * share)))
            for k, (resistance, capacitance) in enumerate(line.dielectric):
                inner = "%s_d%d" % (here, k)
                lines.append("rd%d%s_%d %s %s %s" % (k, leg, i, here, inner, value(resistance / share)))
                lines.append("cd%d%s_%d %s vss %s" % (k, leg, i, inner, value(capacitance * share)))
            if i == count:
                break

            # series resistance, inductance and skin branches
            chain = [here] + ["%s_s%d" % (here, k) for k in range(len(line.skin) + 1)] + [node[i + 1]]
            lines.append("r%s_%d %s %s %s" % (leg, i, chain[0], chain[1], value(line.resistance / count)))
            lines.append("l%s_%d %s %s %s" % (leg, i, chain[1], chain[2], value(line.inductance / count)))
            for k, (resistance, inductance) in enumerate(line.skin):
                lines.append("rs%d%s_%d %s %s %s" % (k, leg, i, chain[k + 2], chain[k + 3], value(resistance / count)))
                lines.append("ls%d%s_%d %s %s %s" % (k, leg, i, chain[k + 2], chain[k + 3], value(inductance / count)))

        connector("connb" + leg, "out_" + leg, node[count])

    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m tekpeak.channel OUT.spice")
    with open(argv[1], "w") as handle:
        handle.write(subcircuit(design()))


if __name__ == "__main__":
    main(sys.argv)
