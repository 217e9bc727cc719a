"""Datasheet plots."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def eye(npz_path, png_path, corner, standins=(), source=None):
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
    if source is None:
        source = "schematic" if not standins else "stand-ins for " + ", ".join(standins)
    figure.suptitle("summer eye at %s, %s, lane bench" % (corner, source), fontsize=9)
    figure.tight_layout()
    figure.canvas.draw()
    image = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    # a few flat colours, so a palette PNG stays small
    from PIL import Image
    Image.fromarray(image).quantize(colors=16).save(png_path, optimize=True)


def _save(figure, png_path):
    figure.tight_layout()
    figure.canvas.draw()
    image = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    from PIL import Image
    Image.fromarray(image).quantize(colors=16).save(png_path, optimize=True)


def training(trace_path, png_path, corner):
    """Codes over the last training round of the model, and the noise-free eye over the phase."""
    from tekpeak import model
    trace = model.read_trace(trace_path)
    last = max(row[0] for row in trace["train"])
    rows = np.array([row[1:] for row in trace["train"] if row[0] == last], dtype=float)
    scan = np.array([row[1:] for row in trace["scan"] if row[0] == last], dtype=float)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80, gridspec_kw={"width_ratios": [2, 1]})
    for column, label in ((1, "ctle code"), (2, "tap code"), (3, "threshold code")):
        axes[0].step(rows[:, 0], rows[:, column], where="post", lw=0.8, label=label)
    axes[0].set_xlabel("word clocks from start", fontsize=8)
    axes[0].set_ylabel("code", fontsize=8)
    axes[0].legend(fontsize=7)
    axes[1].plot(scan[:, 0], scan[:, 1], lw=0.8, label="even")
    axes[1].plot(scan[:, 0], scan[:, 2], lw=0.8, label="odd")
    axes[1].axhline(0, color="gray", lw=0.5)
    axes[1].set_xlabel("ck6_p phase (samples of 5.21 ps)", fontsize=8)
    axes[1].set_ylabel("eye height (mV)", fontsize=8)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)
    figure.suptitle("model training at %s, round %d, and its noise-free eye at the trained codes" % (corner, last),
                    fontsize=9)
    _save(figure, png_path)


def margin(npz_path, png_path, corner, title):
    """Eye height of both paths against the sampling offset from the slicer clock edge (a margin scan),
    from an eye file of the lane bench, with the specification's 35 mV eye row."""
    from tekpeak import measure
    data = np.load(npz_path)
    offsets = data["offsets"] * 1e12
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=80)
    for path in ("even", "odd"):
        heights = measure.eye_heights(data[path + "_values"], data[path + "_bits"]) * 1e3
        axis.plot(offsets, heights, lw=0.9, label="%s path" % path)
    axis.axhline(35, color="black", lw=0.6, ls="--", label="35 mV eye row")
    axis.axhline(0, color="gray", lw=0.5)
    axis.set_xlabel("sampling offset from slicer clock edge (ps)", fontsize=8)
    axis.set_ylabel("inner eye height (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    axis.set_title("%s at %s" % (title, corner), fontsize=9)
    _save(figure, png_path)


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def boost(spec_folder, png_path, run):
    """Realized boost of every CTLE code at every corner, from the ctle bench's logs of a sign-off run."""
    import os
    import re
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=80)
    for corner in CORNERS:
        text = open(os.path.join(spec_folder, "ctle", corner, "run.log")).read()
        found = {int(code): float(value) for code, value in re.findall(r"(?m)^boost_code(\d+)_db = (\S+)$", text)}
        if sorted(found) != list(range(16)):
            raise ValueError("the ctle log at %s holds codes %s, not 0 to 15" % (corner, sorted(found)))
        axis.plot(range(16), [found[code] for code in range(16)], marker=".", lw=0.9, label=corner)
    axis.axhline(6, color="black", lw=0.6, ls="--", label="6 dB top-code row")
    axis.axhline(1, color="gray", lw=0.6, ls=":", label="1 dB code-0 row")
    axis.set_xlabel("CTLE code", fontsize=8)
    axis.set_ylabel("boost at 6 GHz over DC (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("realized CTLE boost, schematic, %s" % run, fontsize=8)
    _save(figure, png_path)


def eyes(estimated, doubled, png_path, corner, run):
    """Summer eyes of both paths at estimated and at doubled wire loads, from two lane-bench eye files."""
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.0), sharey=True, sharex=True, dpi=80)
    for row, (path_npz, loads) in enumerate(((estimated, "estimated loads"), (doubled, "doubled loads"))):
        data = np.load(path_npz)
        offsets = data["offsets"] * 1e12
        for axis, path in zip(axes[row], ("even", "odd")):
            values = data[path + "_values"] * 1e3
            for column, bit in enumerate(data[path + "_bits"]):
                axis.plot(offsets, values[:, column], color="#4a7fb5" if bit else "#c0504d", lw=0.5)
            axis.axvline(0, color="black", lw=0.8)
            axis.axhline(0, color="gray", lw=0.5)
            axis.set_title("%s summer, %s" % (path, loads), fontsize=8)
            axis.tick_params(labelsize=7)
        axes[row][0].set_ylabel("differential output (mV)", fontsize=8)
    for axis in axes[1]:
        axis.set_xlabel("time from slicer clock edge (ps)", fontsize=8)
    figure.suptitle("summer eye at %s, schematic, lane bench, %s" % (corner, run), fontsize=9)
    _save(figure, png_path)


def bathtub(spec_folder, png_path, corners, run):
    """Estimated error rate of the worst pattern against the sampling phase, from the model bench's
    last phase scan at each corner and its stated noise and jitter (tekpeak.measure.bathtub)."""
    import os
    from tekpeak import measure, model, transmitter
    sample = transmitter.UNIT_INTERVAL / 16
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=80)
    for corner in corners:
        folder = os.path.join(spec_folder, "model", corner)
        scan = np.array(model.read_trace(os.path.join(folder, "trace.txt"))["scan"])
        scan = scan[scan[:, 0] == scan[:, 0].max()]
        params = {}
        for line in open(os.path.join(folder, "params.txt")):
            words = line.split()
            if len(words) == 2 and words[0] in ("noise", "jitter"):
                params[words[0]] = float(words[1])
        if set(params) != {"noise", "jitter"}:
            raise ValueError("%s/params.txt does not give one noise and one jitter" % folder)
        phases = scan[:, 1] * sample
        heights = np.minimum(scan[:, 2], scan[:, 3]) * 1e-3
        rates = measure.bathtub(phases, heights, params["noise"], params["jitter"])
        centre = phases[np.argmax(heights)]
        axis.semilogy((phases - centre) * 1e12, np.maximum(rates, 1e-30), lw=0.9,
                      label="%s (%.2f mV, %.2f ps rms)" % (corner, params["noise"] * 1e3, params["jitter"] * 1e12))
    axis.axhline(1e-12, color="black", lw=0.6, ls="--")
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("sampling phase from the eye centre (ps)", fontsize=8)
    axis.set_ylabel("estimated error rate, worst pattern", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    axis.set_title("bathtub from the model's phase scan, %s" % run, fontsize=8)
    _save(figure, png_path)


def main(argv):
    if len(argv) == 5 and argv[1] == "eye":
        eye(argv[2], argv[3], argv[4])
    elif len(argv) == 5 and argv[1] == "model-eye":
        eye(argv[2], argv[3], argv[4], source="model at the lane's codes and phase")
    elif len(argv) == 5 and argv[1] == "training":
        training(argv[2], argv[3], argv[4])
    elif len(argv) == 6 and argv[1] == "margin":
        margin(argv[2], argv[3], argv[4], argv[5])
    elif len(argv) == 5 and argv[1] == "boost":
        boost(argv[2], argv[3], argv[4])
    elif len(argv) == 7 and argv[1] == "eyes":
        eyes(argv[2], argv[3], argv[4], argv[5], argv[6])
    elif len(argv) == 6 and argv[1] == "bathtub":
        bathtub(argv[2], argv[3], argv[4].split(","), argv[5])
    else:
        sys.exit("usage: python3 -m tekpeak.plots eye|model-eye EYE.npz OUT.png CORNER | training TRACE OUT.png CORNER"
                 " | margin EYE.npz OUT.png CORNER TITLE | boost SPEC_FOLDER OUT.png RUN"
                 " | eyes ESTIMATED.npz DOUBLED.npz OUT.png CORNER RUN | bathtub SPEC_FOLDER OUT.png CORNERS RUN")


if __name__ == "__main__":
    main(sys.argv)
