import os
import re
import subprocess

# lines of an ngspice log that fail a run
BAD_LINE = r"^\s*(Error|ERROR)\b|no such|simulation\(s\) aborted|Timestep too small|Unable to open"


class BenchError(Exception):
    """A command bench cannot go on."""


def environment():
    """The header, netlist and work folder that signoff gives a command bench."""
    try:
        return tuple(os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this as a signoff command bench") from None


def ngspice(deck, name, folder):
    """Writes NAME.sp, runs it in batch and returns its log, kept as NAME.log."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.split("\n") if re.search(BAD_LINE, line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {path}")
    return log
