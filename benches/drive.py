#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as am  # noqa: E402
from benches import command  # noqa: E402

IB = 2e-6
RAMP_START = 5e-6  # the ramp of drive.sp

# ammeters of abesin_probed
PROBES = {("abesin_core", "d5"): "VM5", ("abesin_core", "d6"): "VM6",
          ("abesin_trim", "n1"): "VMC1", ("abesin_trim", "n2"): "VMC2"}


def fail(message):
    sys.exit(f"drive: {message}")


def deck(header, netlist):
    text = command.deck("drive", header, netlist)
    probed = command.probed_top("abesin_probed", PROBES)
    return text.replace("\n.control\n", "\n" + probed + "\n.control\n", 1)


def main():
    try:
        header, netlist, folder = command.environment()
        command.ngspice(deck(header, netlist), "drive", folder)
    except command.BenchError as error:
        fail(str(error))
    try:
        data = am.read_wrdata(os.path.join(folder, "drive.txt"))
        ramp = data.real("time") >= RAMP_START
        figures = am.drive(*(data.real(c)[ramp] for c in ("iin", "i5", "i6", "ic1", "ic2")), IB)
    except am.MeasureError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"drive_{name} = {value:.6g}" if not name.startswith(("i5", "i6")) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
