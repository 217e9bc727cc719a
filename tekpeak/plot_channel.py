"""Insertion loss plot of the channel subcircuit from an ngspice AC run."""
import sys
import tempfile

import numpy as np
from matplotlib.figure import Figure

from tekpeak import sparam
from tekpeak.channel import LOSS_FREQUENCY

SWEEP = "lin 401 0 20G"
DEVICE = "xchannel p1_p p1_n p2_p p2_n 0 channel"


def plot(netlist, image, folder):
    frequency, _, s21 = sparam.measure([netlist], DEVICE, SWEEP, folder)
    loss = sparam.db(s21)
    index = int(np.argmin(np.abs(frequency - LOSS_FREQUENCY)))

    figure = Figure(figsize=(5.0, 3.2), dpi=100)
    axes = figure.add_subplot()
    axes.plot(frequency / 1e9, loss, color="tab:blue", linewidth=1.5)
    axes.plot(frequency[index] / 1e9, loss[index], "o", color="tab:red")
    axes.annotate("%.1f dB at %g GHz" % (loss[index], frequency[index] / 1e9),
                  (frequency[index] / 1e9, loss[index]), textcoords="offset points", xytext=(8, 6))
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential |S21| (dB)")
    axes.set_title("channel pad to pad, 100 ohm reference, ngspice AC of the RLGC ladder", fontsize=8)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    figure.tight_layout()
    metadata = {"Software": "tekpeak.plot_channel", "Description": "generated from an ngspice AC run (%s)" % SWEEP}
    figure.savefig(image, metadata=metadata)
    return loss[index]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 -m tekpeak.plot_channel CHANNEL.spice OUT.png [RUNFOLDER]")
    if len(argv) == 4:
        plot(argv[1], argv[2], argv[3])
    else:
        with tempfile.TemporaryDirectory() as folder:
            plot(argv[1], argv[2], folder)


if __name__ == "__main__":
    main(sys.argv)
