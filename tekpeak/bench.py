"""Run folder, cell library and deck pieces shared by the lane bench and the block characterisation."""
import os
import re
import shutil
import sys

from tekpeak import channel, corners, ngspice, transmitter

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
# the lane top and paths with the build's route unit (make netlist; CROUTE doubles them)
SPICE = os.path.join(ROOT, "build", "spice")
CELLS = ["term", "bias", "ctle", "summer", "err_summer", "dac6", "err_dec", "err_dac", "strongarm", "srlatch",
         "deser4", "clkbuf"]
UI = transmitter.UNIT_INTERVAL
STEP = 1e-12
BENCH_EDGE = 15e-12

# the decks of the lane bench; each runs in the run folder, which holds its includes
DECKS = os.path.join(ROOT, "benches", "lane")


class Setup:
    def __init__(self, folder, corner, vdd):
        self.folder = folder
        self.corner = corner
        self.vdd = vdd
        self.cpu = 0.0
        self.runs = {}

    def run(self, name, deck, includes=None):
        """Write the includes (file name to text) into the run folder and run benches/lane/deck
        there, logged as name.log."""
        for file_name, text in (includes or {}).items():
            with open(os.path.join(self.folder, file_name), "w") as handle:
                handle.write(text)
        log, cpu = ngspice.run_deck(self.folder, os.path.join(DECKS, deck), name + ".log")
        self.cpu += cpu
        self.runs[name] = self.runs.get(name, 0.0) + cpu
        return log, cpu


def prepare(corner, folder=None, standins=()):
    """Run folder with header, cells, channel, the lane without deserialisers and .spiceinit.

    Under signoff the corner, folder, header and netlist are signoff's own.
    """
    if "SIGNOFF_DIR" in os.environ:
        if standins:
            raise SystemExit("stand-ins are a bring-up aid and never run under signoff")
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for source, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                             (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
            target = os.path.join(folder, name)
            if not (os.path.exists(target) and os.path.samefile(source, target)):
                shutil.copyfile(source, target)
    else:
        vdd = float(corners.corners()[corner]["vdd"])
        folder = folder or os.path.join(ROOT, "build", "lane", corner)
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(corners.header(corner))
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cell_library(standins))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corners.spiceinit())
    with open(os.path.join(folder, "channel.spice"), "w") as handle:
        handle.write(channel.subcircuit(channel.design()))
    static = static_lane()
    with open(os.path.join(folder, "static.spice"), "w") as handle:
        handle.write(static)
    with open(os.path.join(folder, "companion.spice"), "w") as handle:
        handle.write(companion_lane(static))
    for name in ROUTED + ("routes.spice",):
        shutil.copyfile(os.path.join(SPICE, name), os.path.join(folder, name))
    return Setup(folder, corner, vdd)


def cell_library(standins=()):
    behave = open(os.path.join(ROOT, "spice", "standin", "behave.spice")).read()
    parts = []
    for cell in CELLS:
        if cell in standins:
            parts.append(subckt(behave, cell))
            continue
        path = os.path.join(ROOT, "build", "netlist", cell + ".spice")
        if not os.path.exists(path):
            raise FileNotFoundError("%s is missing, run make netlist" % path)
        parts.append(open(path).read())
    if "deser4" in standins:
        parts.append(subckt(behave, "bflop"))
        # the kit cells ride with the deserialiser's netlist, and the aperture deck loads ckp with them
        kit = open(os.path.join(ROOT, "build", "netlist", "deser4.spice")).read()
        parts.append(kit.replace(subckt(kit, "deser4"), ""))
    return "\n".join(parts)


def subckt(text, name):
    match = re.search(r"(?ims)^\.subckt %s .*?^\.ends" % re.escape(name), text)
    if not match:
        raise KeyError("no subcircuit %s" % name)
    return match.group(0) + "\n"


ROUTED = ("lane.spice", "rx_path.spice")
# .param croute for the decks that draw their own routes (slicer bench, aperture run)
ROUTES_INCLUDE = ".include %s" % os.path.join(SPICE, "routes.spice")
# the route unit that spice/lane.spice and spice/rx_path.spice give as their default
DRAWN_ROUTE = "0.2f"


def routed(text, croute):
    """The text of spice/lane.spice or spice/rx_path.spice with the default route unit of every
    subcircuit set to croute (make's CROUTE; 0.4f doubles every route load)."""
    if not re.fullmatch(r"\d+(\.\d+)?[fp]", croute):
        raise ValueError("route unit %r is not a capacitance such as 0.2f" % croute)
    pattern = r"(?im)^((?:\.subckt|\+)\s(?:.*\s)?croute=)%s(\s*)$" % re.escape(DRAWN_ROUTE)
    result, count = re.subn(pattern, r"\g<1>%s\g<2>" % croute, text)
    if count != len(re.findall(r"(?im)^\.subckt\s", text)):
        raise ValueError("%d subcircuits but %d route defaults of %s" % (len(re.findall(r"(?im)^\.subckt\s", text)),
                                                                         count, DRAWN_ROUTE))
    return "* made by tekpeak.bench with the route unit %s\n%s" % (croute, result)


def route_text():
    """The route subcircuit and the layer resistances of spice/route.spice."""
    return open(os.path.join(ROOT, "spice", "route.spice")).read()


def write_routed(folder, croute):
    """build/spice/lane.spice and rx_path.spice at route unit croute, and routes.spice, which holds
    the route subcircuit for them and gives the unit to the decks that draw their own routes."""
    os.makedirs(folder, exist_ok=True)
    for name in ROUTED:
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(routed(open(os.path.join(ROOT, "spice", name)).read(), croute))
    with open(os.path.join(folder, "routes.spice"), "w") as handle:
        handle.write("* made by tekpeak.bench from spice/route.spice: route subcircuit, and the route unit of the\n"
                     "* decks that draw their own routes\n.param croute=%s\n%s" % (croute, route_text()))


# the clock inverters; the first flip-flop is left out, because its bistable nodes stop the operating
# points of the held-clock decks
FRONT_INSTANCES = ("xck1", "xck2", "xck3")


def deser4_front(netlist):
    """The deserialiser's clock input stage, subcircuit deser4_front (d ck6 vdd vss): its clock
    inverters with their wire loads and the wire load of d, cut from the deser4 netlist, so that a
    lane without deserialisers keeps their load on the clock."""
    body = subckt(netlist, "deser4").splitlines()
    kept = [line for line in body[1:] if line.split() and line.split()[0].lower() in FRONT_INSTANCES]
    if len(kept) != len(FRONT_INSTANCES):
        raise ValueError("the deser4 netlist holds %d of the input stage's %d instances" % (len(kept), len(FRONT_INSTANCES)))
    nets = {word for line in kept for word in line.split()[1:-1]} - {"vdd", "vss"} | {"d"}
    loads = [line for line in body if re.match(r"(?i)^cw_(\S+)\s+(\S+)\s", line)
             and line.split()[1] in nets]
    return "\n".join([".subckt deser4_front d ck6 vdd vss"] + kept + loads + [".ends"]) + "\n"


def static_lane(folder=None, netlist=None):
    """The lane and its paths without deserialisers, as subcircuits lane_static and rx_path_static,
    and lane_unclocked (with rx_path_unclocked), which also leaves out the clock buffer.

    The deserialisers sit behind the latches and draw no DC current, so
    operating points, AC and noise runs of the front end are the same
    without them, at a fraction of the cost. In lane_static each keeps its
    clock inverters (deser4_front) as the load of its clock. Everything else,
    routes included, is the lane's own text.
    """
    folder = folder or SPICE
    netlist = netlist or os.path.join(ROOT, "build", "netlist", "deser4.spice")
    text = "* made by tekpeak.bench from %s, %s, %s and spice/route.spice\n" % tuple(
        os.path.relpath(path, ROOT) for path in (os.path.join(folder, "lane.spice"),
                                                 os.path.join(folder, "rx_path.spice"), netlist))
    text += route_text() + deser4_front(open(netlist).read())
    # the unclocked lane leaves its clock nets undriven, where inverters would stop the transient, so it
    # drops the deserialisers whole
    for name, path, suffix in (("rx_path", "rx_path.spice", "_static"), ("rx_path", "rx_path.spice", "_unclocked"),
                               ("lane", "lane.spice", "_static"), ("lane", "lane.spice", "_unclocked")):
        body = subckt(open(os.path.join(folder, path)).read(), name)
        lines = body.splitlines()
        for cell in ("deser4", "clkbuf") if suffix == "_unclocked" and name == "lane" else ("deser4",):
            pattern = r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s.*\s(\S+)\s+(\S+)\s+%s\s*$" % cell
            if not any(re.match(pattern, line) for line in lines):
                raise ValueError("%s holds no %s instance" % (path, cell))
            if cell == "deser4" and suffix == "_static":
                lines = [re.sub(pattern, r"\1 \2 \3 \4 \5 deser4_front", line) for line in lines]
            else:
                lines = [line for line in lines if not re.match(pattern, line)]
        body = "\n".join(lines) + "\n"
        body = re.sub(r"(?im)^(\.subckt\s+)%s\b" % name, r"\g<1>%s%s" % (name, suffix), body)
        body = re.sub(r"(?im)^(x\S*\s.*\s)rx_path(\s)", r"\g<1>rx_path%s\g<2>" % suffix, body)
        text += body
    return text



# replayed decisions enter the even latch through this resistance: the replay is the loaded voltage of the
# StrongARM output node, so a stiff source reproduces what the latch saw
REPLAY_OHMS = 10


def companion_lane(static):
    """Subcircuit lane_companion (lane_static's ports and quiet ap_src an_src before vdd vss) and
    rx_path_held, cut from the text of static_lane.

    The even data StrongARM and the error StrongARM are held in reset with
    their inputs on their summers, so the summer outputs carry no kick from
    them, and each clock spur keeps its load in a StrongARM with both inputs
    on quiet. The even SR latch takes ap_src and an_src through REPLAY_OHMS
    in place of the held StrongARM's outputs, so the odd path's tap follows
    the decisions of the run that is replayed.
    """
    held = subckt(static, "rx_path_static")
    replace = [(r"(?im)^(\.subckt\s+)rx_path_static(\s.*\s)vdd vss(\s)", r"\g<1>rx_path_held\g<2>quiet ap_src an_src vdd vss\3"),
               (r"(?im)^Xsa sp_s sn_s clk ap an vdd vss strongarm$",
                "Xsa sp_s sn_s vss ap_held an_held vdd vss strongarm\n"
                "Xsa_load quiet quiet clk ap_load an_load vdd vss strongarm\n"
                "Rap_src ap_src ap {%g*rscale}\nRan_src an_src an {%g*rscale}" % (REPLAY_OHMS, REPLAY_OHMS))]
    lane = subckt(static, "lane_static")
    replace_lane = [(r"(?im)^(\.subckt\s+)lane_static\b", r"\g<1>lane_companion"),
                    (r"(?im)^(\+.*\s)vdd vss(\s+croute=)", r"\g<1>quiet ap_src an_src vdd vss\2"),
                    (r"(?im)^(Xeven\s.*\s)vdd vss rx_path_static$", r"\g<1>quiet ap_src an_src vdd vss rx_path_held"),
                    (r"(?im)^Xxsa xsp_s xsn_s ckp_x xap xan vdd vss strongarm$",
                     "Xxsa xsp_s xsn_s vss xap xan vdd vss strongarm\n"
                     "Xxsa_load quiet quiet ckp_x xap_load xan_load vdd vss strongarm")]
    parts = []
    for text, rules in ((held, replace), (lane, replace_lane)):
        for pattern, replacement in rules:
            text, count = re.subn(pattern, replacement, text)
            if count != 1:
                raise ValueError("the static lane holds %d places for %s" % (count, pattern))
        parts.append(text)
    return "* made by tekpeak.bench from the lane without deserialisers\n" + "".join(parts)


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError("code %d does not fit %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_sources(prefix, value, width):
    lines = []
    for bit, level in zip(reversed(range(width)), code_bits(value, width)):
        lines.append("v%s%d %s%d 0 dc {%d*vdd}" % (prefix, bit, prefix, bit, level))
    return "\n".join(lines)


def swept_code(prefix, width, control):
    """Code pins driven from one swept voltage holding the code as a number. Between whole codes
    every changing bit ramps linearly, so a DC sweep in fractional steps walks from one code's
    solution to the next; a DAC whose switches jump leaves Newton's method without a start."""
    lines = []
    whole = "floor(v(%s)+1e-6)" % control
    for bit in range(width):
        weight = 1 << bit

        def level(code):
            return "(floor((%s)/%d)-2*floor((%s)/%d))" % (code, weight, code, 2 * weight)

        lines.append("b%s%d %s%d 0 v={vdd}*(%s+(%s-%s)*(v(%s)-%s))"
                     % (prefix, bit, prefix, bit, level(whole), level(whole + "+1"), level(whole), control, whole))
    return "\n".join(lines)


def output_name(name):
    """Control block that names the output of a deck writing {$output}.txt."""
    if not re.fullmatch(r"\w+", name):
        raise ValueError("output name %r is not a word" % (name,))
    return ".control\nset output = %s\n.endc\n" % name


def clock_pwl(delay, width, period, stop, vdd, low_first=True, edge=15e-12):
    """A bench clock as PWL on the transmitter's time grid: first edge at
    delay, high for width plus one edge, repeating every period."""
    points = [(0.0, 0.0)]
    start = delay if delay > edge else delay + period
    while start < stop:
        points += [(start, 0.0), (start + edge, 1.0), (start + edge + width, 1.0), (start + 2 * edge + width, 0.0)]
        start += period
    if not low_first:
        return transmitter.pwl(points, -vdd, vdd)
    return transmitter.pwl(points, vdd)


def bench_clocks(phase, stop, vdd, ck1g5=True):
    """ck6_p, ck6_n and ck1g5 through 100 ohm with 15 ps edges, ck6_p and ck1g5 rising at phase;
    without ck1g5 the deck holds its pin."""
    period = 2 * UI
    lines = []
    clocks = [("ck6p", "ck6_p", True, UI - 15e-12, period), ("ck6n", "ck6_n", False, UI - 15e-12, period)]
    if ck1g5:
        clocks.append(("ck1g5", "ck1g5", True, 4 * UI - 15e-12, 8 * UI))
    for name, node, low_first, width, repeat in clocks:
        lines += ["v%s %s_src 0 %s" % (name, node, clock_pwl(phase, width, repeat, stop, vdd, low_first)),
                  "r%s %s_src %s 100" % (name, node, node)]
    return "\n".join(lines)


def echoed(log, name):
    match = re.search(r"(?m)^%s = (\S+)" % re.escape(name), log)
    if not match:
        raise RuntimeError("%s was not printed" % name)
    return float(match.group(1))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m tekpeak.bench CROUTE FOLDER (writes lane.spice, rx_path.spice and routes.spice "
                 "at route unit CROUTE, and static.spice, the lane without deserialisers, into FOLDER)")
    write_routed(argv[2], argv[1])
    with open(os.path.join(argv[2], "static.spice"), "w") as handle:
        handle.write(static_lane(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
