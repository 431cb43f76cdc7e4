import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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


def link_search(folder):
    """Links the search logic's .vvp into the work folder as search.vvp, because ngspice lowers
    the case of d_cosim's sim_args and can hang on a missing file."""
    vvp = os.path.join(ROOT, "build/rtl/abesin_search.vvp")
    if not os.path.exists(vvp):
        raise BenchError(f"{vvp} is missing: run make rtl")
    link = os.path.join(folder, "search.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    return "./search.vvp"


def scale_force_line():
    """A command bench's deck includes signoff/scale_code.spice after the header, so its
    .param scale_force would win over a --at scale_force. This line, placed after that
    include, gives the value back."""
    value = os.environ.get("SIGNOFF_SCALE_FORCE")
    if value is None:
        return ""
    float(value)
    return f".param scale_force = {value}\n"


def probed_top(name, probes):
    """spice/abesin.spice's top as the subcircuit NAME, with ammeters on some pins of its
    leaves. probes maps (leaf cell, net) to an ammeter's name: that leaf's pin on the net
    moves to NET_CELL, and the ammeter runs from NET_CELL to NET, so that it reads the
    current from the net into the leaf."""
    text = open(os.path.join(ROOT, "spice/abesin.spice")).read()
    match = re.search(r"^\.subckt\s+abesin\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("spice/abesin.spice holds no subcircuit abesin")
    lines = re.sub(r"\n\+", " ", match.group(0)).split("\n")
    meters = []
    for (cell, net), meter in probes.items():
        found = [k for k, line in enumerate(lines) if line.split() and line.split()[-1].lower() == cell]
        if len(found) != 1:
            raise BenchError(f"the top holds {len(found)} instances of {cell}")
        words = lines[found[0]].split()
        pins = [w.lower() for w in words[1:-1]]
        if pins.count(net) != 1:
            raise BenchError(f"{cell}'s instance in the top has {pins.count(net)} pins on {net.upper()}")
        probe = f"{net.upper()}_{cell.upper()}"
        lines[found[0]] = " ".join(probe if w.lower() == net else w for w in words)
        meters.append(f"{meter} {net.upper()} {probe} 0")
    lines[0] = re.sub(r"^(\.subckt\s+)abesin\b", rf"\g<1>{name}", lines[0], flags=re.I)
    lines[-1:-1] = meters
    return "\n".join(lines) + "\n"


def deck(name, header, netlist):
    """benches/NAME.sp on signoff's header and netlist: includes made absolute, the load's
    own include dropped (the netlist brings every cell), a --at scale_force kept."""
    text = open(os.path.join(ROOT, "benches", name + ".sp")).read()
    text = re.sub(r"^\.include build/xschem/abesin_load\.spice\n", "", text, flags=re.M)
    text = re.sub(r"^\.include (spice|benches|signoff)/", rf".include {ROOT}/\1/", text, flags=re.M)
    text = re.sub(r"^(\.include \S*/signoff/scale_code\.spice\n)", lambda m: m.group(1) + scale_force_line(), text, flags=re.M)
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"
