"""Corner headers for the project's own runs, read from the locked limits."""
import os
import sys
import tomllib

LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "lane.limits.toml")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# crossed corners, for the block decks only
CROSSINGS = {
    "x_ss_cold_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 0, "params": {"rscale": 0.8, "cscale": 0.8}},
    "x_ff_hot_low_vdd": {"process": "ff", "vdd": 0.665, "temp": 100, "params": {"rscale": 1.0, "cscale": 1.0}},
    "x_ff_cold_slow_rc": {"process": "ff", "vdd": 0.735, "temp": 0, "params": {"rscale": 1.2, "cscale": 1.2}},
    "x_ss_hot_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 100, "params": {"rscale": 0.8, "cscale": 0.8}},
}


def corners(path=LIMITS, crossings=False):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {c["name"]: c for c in table["corner"]}
    if crossings:
        clash = set(found) & set(CROSSINGS)
        if clash:
            raise KeyError("crossing named like a locked corner: %s" % ", ".join(sorted(clash)))
        found.update({name: dict(corner, name=name) for name, corner in CROSSINGS.items()})
    return found


def header(name, path=LIMITS, crossings=False):
    table = corners(path, crossings)
    if name not in table:
        raise KeyError("no corner %s in %s" % (name, path))
    corner = table[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "* %s" % name,
        ".include %s/asap7/models/ngspice/%s" % (pdk, MODELS[corner["process"]]),
        ".temp %g" % corner["temp"],
        ".param vdd=%g" % corner["vdd"],
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(".param %s=%g" % (key, value))
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: corners.py CORNER FOLDER")
    name, folder = argv[1:]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(name, crossings=True))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())


if __name__ == "__main__":
    main(sys.argv)
