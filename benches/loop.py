#!/usr/bin/env python3
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as am  # noqa: E402
from benches import command, core_devices  # noqa: E402


def fail(message):
    sys.exit(f"loop: {message}")


def gmbs_sum(netlist, drain):
    try:
        names = core_devices.find(netlist, "vg", drain, "vs0")
    except core_devices.NotFound as error:
        fail(str(error))
    return " + ".join(core_devices.probe(n, "gmbs") for n in names)


def deck(header, netlist):
    text = command.deck("loop", header, netlist)

    # An extracted core renames M5 and M6 and splits each in halves, so each bulk loop's k
    # is the sum over the halves found by their nets.
    m5 = gmbs_sum(netlist, "d5")
    m6 = gmbs_sum(netlist, "d6")
    for name, value in (("k_bulk1", m5), ("k_bulk2", m6)):
        text, count = re.subn(rf"^(\s*let {name} = ).*$", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            fail(f"benches/loop.sp has {count} lines setting {name}")
    return text


def margins(path, columns):
    data = am.read_wrdata(path)
    out = {}
    for col in columns:
        freq = data.real("frequency")
        gain = data.complex(col)
        ugf, pm = am.phase_margin(freq, gain)
        out[col] = {"pm_deg": pm, "fu_hz": ugf}
    return out


def main():
    try:
        header, netlist, folder = command.environment()
        log = command.ngspice(deck(header, netlist), "loop", folder)
    except command.BenchError as error:
        fail(str(error))
    below = re.search(r"^loops_below_unity\s*=\s*(\S+)", log, re.M)
    if not below:
        fail("the deck printed no loops_below_unity")
    header_line = open(os.path.join(folder, "loop.txt")).readline().split()[1:]
    columns = list(dict.fromkeys(header_line))
    try:
        figures = margins(os.path.join(folder, "loop.txt"), columns)
        figures.update(margins(os.path.join(folder, "loop_pref.txt"), [f"pref_{p}" for p in ("x0", "xp", "xn", "t0", "t63")]))
    except am.MeasureError as error:
        fail(str(error))
    worst = {}
    for col, result in figures.items():
        loop_name = col.split("_")[0]
        pm = result["pm_deg"]
        print(f"pm_{col}_deg = {pm:.3f}")
        print(f"ugf_{col}_mhz = {result['fu_hz'] / 1e6:.4g}")
        worst[loop_name] = min(pm, worst.get(loop_name, pm))
    for loop_name, pm in sorted(worst.items()):
        print(f"pm_{loop_name}_deg = {pm:.3f}")
    print(f"pm_min_deg = {min(worst.values()):.3f}")
    print(f"loops_measured = {len(figures)}")
    print(f"loops_below_unity = {float(below.group(1)):g}")


if __name__ == "__main__":
    main()
