import re


class NotFound(Exception):
    """The netlist holds no such device."""


def find(netlist, gate, drain, source, model="sky130_fd_pr__nfet_01v8"):
    """Instance names in abesin_core of the devices with this gate and these drain and source
    nets. An extracted core splits a device in parallel halves and may name its drain and
    source the other way round."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+abesin_core\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NotFound(f"no abesin_core in {netlist}")
    found = []
    for line in re.sub(r"\n\+", " ", match.group(1)).split("\n"):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or words[5].lower() != model:
            continue
        d, g, s = (w.lower() for w in words[1:4])
        if g == gate and {d, s} == {drain, source}:
            found.append(words[0].lower())
    if not found:
        raise NotFound(f"no {model} of abesin_core with gate {gate} between {drain} and {source} in {netlist}")
    return found


def probe(name, what, model="sky130_fd_pr__nfet_01v8"):
    """ngspice's name of an operating-point quantity of a core device inside XDUT."""
    return f"@m.xdut.xcore.{name}.m{model}[{what}]"

