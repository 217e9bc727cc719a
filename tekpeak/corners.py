"""Corner headers for the project's own runs, read from the locked limits."""
import os
import sys
import tomllib

LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "lane.limits.toml")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# devices, supply, temperature and passives crossed against each other, outside the locked corners
CROSSED = {
    "ss_cold_rclow": {"process": "ss", "vdd": 0.665, "temp": 0, "params": {"rscale": 0.8, "cscale": 0.8}},
    "ff_hot_vlow": {"process": "ff", "vdd": 0.665, "temp": 100, "params": {"rscale": 1.0, "cscale": 1.0}},
    "ff_cold_rchigh": {"process": "ff", "vdd": 0.735, "temp": 0, "params": {"rscale": 1.2, "cscale": 1.2}},
    "ss_hot_rclow": {"process": "ss", "vdd": 0.665, "temp": 100, "params": {"rscale": 0.8, "cscale": 0.8}},
}


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def header(name, path=LIMITS):
    table = corners(path)
    if name in table:
        corner = table[name]
    elif name in CROSSED:
        corner = CROSSED[name]
    else:
        raise KeyError("no corner %s in %s or in the crossed corners" % (name, path))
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
        handle.write(header(name))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())


if __name__ == "__main__":
    main(sys.argv)
