"""Lane budget: channel loss, CTLE boost per code and corner, supply power."""
import math

NYQUIST = 6e9
CHANNEL_LOSS_DB = 14.0
BIT_RATE = 12e9

# pair gm at its operating point, from benches/blocks/ctle.sp on the schematic
CORNERS = {
    "tt": {"gm": 8.48e-3, "scale": 1.0},
    "ss_hot": {"gm": 6.40e-3, "scale": 1.2},
    "ss_cold": {"gm": 7.51e-3, "scale": 1.2},
    "ff_hot": {"gm": 8.83e-3, "scale": 0.8},
    "ff_cold": {"gm": 10.35e-3, "scale": 0.8},
}

# drawn series segments, code bit 0 first, each shorted by an equal switch when its bit is 0
SEGMENTS = (74.0, 127.0, 230.0, 432.0)
SWITCH_ON = 35.0
BITS = 4
POLE = 12e9

# supply power at tt in mW, one entry per instance
POWER_MW = {
    "ctle": [3.5],
    "summer": [1.3, 1.3],
    "dac6": [0.07, 0.07, 0.07],
    "strongarm": [0.1, 0.1, 0.1],
    "deser4": [0.15, 0.15, 0.15],
    "clkbuf": [1.2],
    "bias": [0.2],
}
IREF = 20e-6
VDD = 0.70


def corner(name):
    if name not in CORNERS:
        raise KeyError("no corner %r" % (name,))
    values = CORNERS[name]
    if not (values["gm"] > 0 and values["scale"] > 0) or math.isinf(values["gm"]):
        raise ValueError("corner %s has a bad gm or scale" % name)
    return values


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2 ** BITS:
        raise ValueError("code %r outside 0..%d" % (code, 2 ** BITS - 1))


def boost_db(x, tau, frequency=NYQUIST):
    """|1 + j w tau| / |1 + j w tau / (1 + x)|, the degenerated pair against low frequency."""
    if x < 0 or tau < 0 or frequency <= 0 or any(map(math.isnan, (x, tau, frequency))):
        raise ValueError("bad degeneration x=%r tau=%r f=%r" % (x, tau, frequency))
    w = 2 * math.pi * frequency
    return 20 * math.log10(abs(1 + 1j * w * tau) / abs(1 + 1j * w * tau / (1 + x)))


def segments(code):
    """(R, C) of each series segment, the shorted ones in parallel with their switch."""
    check_code(code)
    tau = 1 / (2 * math.pi * POLE)
    result = []
    for bit in range(BITS):
        resistance = SEGMENTS[bit]
        shorted = resistance * SWITCH_ON / (resistance + SWITCH_ON)
        result.append((resistance if code >> bit & 1 else shorted, tau / resistance))
    return result


def fixed_capacitance():
    """C across the chain that puts the top code's pole at POLE at tt."""
    r_s = sum(r for r, _ in segments(2 ** BITS - 1))
    x = corner("tt")["gm"] * r_s / 2
    return (1 + x) / (r_s * 2 * math.pi * POLE) - 1 / (r_s * 2 * math.pi * POLE)


def bank_impedance(code, frequency, scale=1.0):
    s = 2j * math.pi * frequency
    chain = sum(r * scale / (1 + s * r * c * scale * scale) for r, c in segments(code))
    return 1 / (s * fixed_capacitance() * scale + 1 / chain)


def code_boost_db(code, name, frequency=NYQUIST):
    values = corner(name)
    low = 1 + values["gm"] * bank_impedance(code, 1e6, values["scale"]) / 2
    high = 1 + values["gm"] * bank_impedance(code, frequency, values["scale"]) / 2
    return 20 * math.log10(abs(low) / abs(high))


def boost_table():
    return {name: [code_boost_db(code, name) for code in range(2 ** BITS)] for name in CORNERS}


def steps(boosts):
    return [b - a for a, b in zip(boosts, boosts[1:])]


def power_mw():
    total = sum(sum(values) for values in POWER_MW.values())
    return total + IREF * VDD * 1e3


def energy_pj_per_bit():
    return power_mw() * 1e-3 / BIT_RATE * 1e12


def main():
    table = boost_table()
    print("code " + " ".join("%8s" % name for name in table))
    for code in range(2 ** BITS):
        print("%4d " % code + " ".join("%8.2f" % table[name][code] for name in table))
    for name, boosts in table.items():
        print("%s: low %.2f dB, top %.2f dB, largest step %.2f dB"
              % (name, boosts[0], boosts[-1], max(steps(boosts))))
    top = min(table["ss_hot"][-1], table["ss_cold"][-1])
    print("channel loss at 6 GHz %.1f dB, top code leaves %.1f dB at ss" % (CHANNEL_LOSS_DB, CHANNEL_LOSS_DB - top))
    print("power %.2f mW, %.3f pJ/bit" % (power_mw(), energy_pj_per_bit()))


if __name__ == "__main__":
    main()
