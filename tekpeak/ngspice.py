"""Batch ngspice runs that fail loudly."""
import os
import re
import subprocess


def failure(line):
    """True for a log line that voids the run."""
    line = line.lower()
    # ngspice drops a malformed element line with only a warning
    if line.startswith("warning") and ("ignored" in line or "not a valid" in line):
        return True
    return (line.startswith(("error", "fatal")) or "aborted" in line
            or "singular matrix" in line or "timestep too small" in line)


def bad_lines(log):
    """Log lines that void the run.

    A singular matrix is left out when it names device-internal nodes and
    branches alone (names holding #), or when it is met inside gmin or
    source stepping that completes, because the stepping then reached the
    solution of the full circuit. A stepping that reports its failure hands
    over to the next kind (dynamic gmin, true gmin, source), and its lines
    count as the next one's. An ASAP7 device whose terminals all sit on one supply (a
    dummy load that is off) reports one on its internal nodes on the way
    there. The first Newton attempt of an operating point reports a
    singular matrix on a circuit node just before ngspice starts stepping,
    and that line is left out too when the stepping completes. A singular
    matrix on a circuit node that no completed stepping follows voids the
    run, and so does stepping that never completes.
    """
    bad = []
    pending = None
    held = []
    fell_back = False
    for line in log.splitlines():
        lowered = line.lower()
        if re.search(r"starting (dynamic gmin|true gmin|source) stepping", lowered):
            # after a stepping that says it failed, ngspice tries the next kind for the same solution
            bad += [] if fell_back else pending or []
            pending = (pending or [] if fell_back else []) + held
            held = []
            fell_back = False
        elif re.search(r"(gmin|source) stepping failed", lowered):
            fell_back = True
        elif re.search(r"(gmin|source) stepping completed", lowered):
            pending = None
        elif re.search(r"no\. of data rows|doing analysis|reference value", lowered):
            # the analysis went on without stepping after the singular matrix
            bad += held
            held = []
        elif failure(line):
            singular = lowered.startswith("warning") and "singular matrix" in lowered
            if singular and _internal(line):
                continue
            if singular and pending is not None:
                pending.append(line)
            elif singular:
                held.append(line)
            else:
                bad.append(line)
    return bad + (pending or []) + held


def _internal(line):
    nodes = re.findall(r"(?:node|nodes|and)\s+(\S+)", line.split("check", 1)[-1])
    return bool(nodes) and all("#" in node for node in nodes)


def run(folder, name, text, init=None):
    """Write deck name in folder and run it there. Returns the log and the
    CPU seconds that ngspice took. Raises on a non-zero exit or a bad line."""
    os.makedirs(folder, exist_ok=True)
    if init is not None:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(init) + "\n")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return run_deck(folder, name, name + ".log")


def run_deck(folder, deck, log_name):
    """Run the deck file deck (a path, or a name in folder) with folder as working folder, where
    its includes are looked up first, and write the log as log_name there."""
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    bad = bad_lines(log)
    if result.returncode != 0 or bad:
        raise RuntimeError("ngspice failed on %s in %s: %s" % (deck, folder, bad[:3] or "exit %d" % result.returncode))
    return log, cpu
