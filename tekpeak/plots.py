"""Datasheet plots."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def eye(npz_path, png_path, corner, standins=()):
    """Summer output of both paths around their own clock edges, one trace a decided bit."""
    data = np.load(npz_path)
    offsets = data["offsets"] * 1e12
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True, dpi=80)
    for axis, path in zip(axes, ("even", "odd")):
        values = data[path + "_values"] * 1e3
        bits = data[path + "_bits"]
        for column, bit in enumerate(bits):
            axis.plot(offsets, values[:, column], color="#4a7fb5" if bit else "#c0504d", lw=0.5)
        axis.axvline(0, color="black", lw=0.8)
        axis.axhline(0, color="gray", lw=0.5)
        axis.set_title("%s summer, %d bits" % (path, len(bits)), fontsize=9)
        axis.set_xlabel("time from slicer clock edge (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("differential output (mV)", fontsize=8)
    source = "schematic" if not standins else "stand-ins for " + ", ".join(standins)
    figure.suptitle("summer eye at %s, %s, lane bench" % (corner, source), fontsize=9)
    figure.tight_layout()
    figure.canvas.draw()
    image = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    # a few flat colours, so a palette PNG stays small
    from PIL import Image
    Image.fromarray(image).quantize(colors=16).save(png_path, optimize=True)


def main(argv):
    if len(argv) != 5 or argv[1] != "eye":
        sys.exit("usage: python3 -m tekpeak.plots eye EYE.npz OUT.png CORNER")
    eye(argv[2], argv[3], argv[4])


if __name__ == "__main__":
    main(sys.argv)
