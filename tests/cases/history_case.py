"""Writes history_known.txt, a run of the history deck's form with known levels and decisions."""
import sys

import numpy as np

VDD = 0.7
PHASE = 150e-12
PERIOD = 1 / 6e9
LAG = 40e-12
EDGE = 20e-12
KICK = 0.02
# the level each slicer is given on each symbol, and what its latch decides
LEVELS = {"data": [0.15, -0.15, 0.003, -0.002, 0.15, 0.001, -0.15, 0.004],
          "error": [-0.15, 0.15, -0.004, 0.002, -0.15, -0.001, 0.15, 0.005]}
DECISIONS = {"data": [1, 0, 1, 0, 1, 0, 0, 1], "error": [0, 1, 0, 1, 0, 1, 1, 1]}
COLUMNS = ["time", "v(ck6_p)", "v(xlane.ckp_e)", "v(xlane.xeven.sp_s)", "v(xlane.xeven.sn_s)", "v(xlane.qe)",
           "v(xlane.ckp_x)", "v(xlane.xsp_s)", "v(xlane.xsn_s)", "v(xlane.qx)", "v(xlane.ckn_o)"]


def clock(time, rises):
    """Pin clock with linear edges of EDGE, its vdd/2 rising crossings at rises, high half a period."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / EDGE + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def main(path):
    count = len(LEVELS["data"])
    time = np.arange(0, PHASE + (count + 0.5) * PERIOD, 2e-12)
    rises = PHASE + LAG + PERIOD * np.arange(count)
    pin = clock(time, rises)
    columns = {"time": time, "v(ck6_p)": clock(time, rises - LAG), "v(xlane.ckn_o)": clock(time, rises + PERIOD / 2)}
    for slicer, (clock_name, plus, minus, latch) in {
            "data": ("v(xlane.ckp_e)", "v(xlane.xeven.sp_s)", "v(xlane.xeven.sn_s)", "v(xlane.qe)"),
            "error": ("v(xlane.ckp_x)", "v(xlane.xsp_s)", "v(xlane.xsn_s)", "v(xlane.qx)")}.items():
        level = np.zeros_like(time)
        q = np.zeros_like(time)
        kick = np.zeros_like(time)
        for index, rise in enumerate(rises):
            # each level holds from 60 ps after the edge before to 60 ps after its own edge
            level[time >= rise - PERIOD + 60e-12] = LEVELS[slicer][index]
            q[time >= rise + 30e-12] = VDD * DECISIONS[slicer][index]
            # a kick while the pin rises from 20 to 80 %, which a level read early would carry
            kick[(time > rise - 0.3 * EDGE) & (time < rise + 0.3 * EDGE)] = KICK
        columns[clock_name] = pin
        columns[plus] = 0.5 + level / 2 + kick
        columns[minus] = 0.5 - level / 2 - kick
        columns[latch] = q
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in COLUMNS)):
            handle.write(" ".join("%.7g" % value for value in row) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
