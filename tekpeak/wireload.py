"""Add the estimated wire load to every net of an xschem cell netlist.

Each net of a subcircuit, ports included and supplies excluded, gets a
capacitor to the cell's ground port of CWIRE times cscale.
"""
import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def subckt_nets(lines):
    nets = []
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "+":
            raise ValueError("continuation lines are not expected: " + line)
        kind = words[0][0].upper()
        if kind in "NM":
            terminals = words[1:5]
        elif kind in "RCL":
            terminals = words[1:3]
        elif kind == "X":
            terminals = [w for w in words[1:-1] if "=" not in w]
            if "=" in words[-1]:
                terminals = [w for w in words[1:] if "=" not in w][:-1]
        else:
            raise ValueError("unexpected element: " + line)
        for net in terminals:
            if net.lower() not in SUPPLIES and net not in seen:
                seen.add(net)
                nets.append(net)
    return nets


def joined(text):
    """Logical lines, with xschem's continuation lines folded back."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def annotate(text, cwire):
    out = []
    body = None
    ground = None
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
            grounds = [p for p in ports if p.lower() == "vss"]
            if not grounds:
                raise ValueError("subcircuit %s has no vss port" % words[1])
            ground = grounds[0]
            body = []
            out.append(line)
            continue
        if words and words[0].lower() == ".ends" and body is not None:
            for net in subckt_nets(body):
                name = "Cw_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
                out.append("%s %s %s c={%s*cscale}" % (name, net, ground, cwire))
            body = None
        elif body is not None:
            body.append(line)
        out.append(line)
    if body is not None:
        raise ValueError("unterminated subcircuit")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: wireload.py CWIRE IN OUT")
    cwire, source, target = argv[1:]
    with open(source) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        sys.exit("%s: no subcircuit" % source)
    with open(target, "w") as handle:
        handle.write(annotate(text, cwire))


if __name__ == "__main__":
    main(sys.argv)
