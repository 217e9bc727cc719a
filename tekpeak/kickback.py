"""The lane without deserialisers and without its error path, for the kickback deck.

lane_data_only is lane_static less the error summer, threshold decoder and DAC, error slicer,
SR latch and deserialiser input, and less every route that then leads nowhere (the spurs to
the error summer, its clock spur, its tap and threshold lines). Everything else, routes
included, is the lane's own text, so the two copies of the kickback deck differ by the error
path alone.
"""
import re
import sys

from tekpeak import bench

# the error path's instances of spice/lane.spice; the ckn dummy is a top-level strongarm too
ERROR_INSTANCES = ("xxsum", "xxdec", "xxdac", "xxsa", "xxsr", "xxdes")


def instance_nodes(line):
    """Nodes of an instance line (the words between its name and its subcircuit, parameters left out)."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def data_only(static):
    """Subcircuit lane_data_only from the text of static.spice."""
    body = bench.subckt(static, "lane_static")
    lines = body.replace("\n+", " ").splitlines()
    header, rest = lines[0], lines[1:]
    ports = set(header.split()[2:])
    kept = []
    removed = 0
    for line in rest:
        words = line.split()
        if words and words[0].lower() in ERROR_INSTANCES:
            removed += 1
            continue
        if not (line.startswith("*") and "error path" in line):
            kept.append(line)
    if removed != len(ERROR_INSTANCES):
        raise ValueError("lane_static holds %d of the error path's %d instances" % (removed, len(ERROR_INSTANCES)))
    while True:
        count = {}
        for line in kept:
            if line.split() and line.split()[0].lower().startswith("x"):
                for node in instance_nodes(line):
                    count[node] = count.get(node, 0) + 1
        dangling = [line for line in kept if re.match(r"(?i)^xr_\S+\s", line)
                    and any(count[node] == 1 and node not in ports for node in instance_nodes(line)[:2])]
        if not dangling:
            break
        kept = [line for line in kept if line not in dangling]
    header = re.sub(r"(?i)^\.subckt\s+lane_static\b", ".subckt lane_data_only", header)
    return "\n".join([header] + kept) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m tekpeak.kickback STATIC OUTPUT (writes lane_data_only from static.spice)")
    text = open(argv[1]).read()
    with open(argv[2], "w") as handle:
        handle.write("* made by tekpeak.kickback from %s: lane_static without its error path\n" % argv[1])
        handle.write(data_only(text))


if __name__ == "__main__":
    main(sys.argv)
