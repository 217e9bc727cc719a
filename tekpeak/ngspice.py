"""Batch ngspice runs that fail loudly."""
import os
import subprocess


def failure(line):
    """True for a log line that voids the run."""
    line = line.lower()
    # ngspice drops a malformed element line with only a warning
    if line.startswith("warning") and ("ignored" in line or "not a valid" in line):
        return True
    return (line.startswith(("error", "fatal")) or "aborted" in line
            or "singular matrix" in line or "timestep too small" in line)


def run(folder, name, text, init=None):
    """Write deck name in folder and run it there. Returns the log and the
    CPU seconds that ngspice took. Raises on a non-zero exit or a bad line."""
    os.makedirs(folder, exist_ok=True)
    if init is not None:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(init) + "\n")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if failure(line)]
    if result.returncode != 0 or bad:
        raise RuntimeError("ngspice failed on %s in %s: %s" % (name, folder, bad[:3] or "exit %d" % result.returncode))
    return log, cpu
