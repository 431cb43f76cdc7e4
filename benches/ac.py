#!/usr/bin/env python3
import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as am  # noqa: E402
from benches import command, core_devices  # noqa: E402

F_DELAY = 200e3


def fail(message):
    sys.exit(f"ac: {message}")


def deck(header, netlist):
    text = command.deck("ac", header, netlist)
    # An extracted core names and splits the output pair otherwise, so its devices are
    # found in the netlist by their nets.
    try:
        for side, gate, drain in (("M1", "g4", "n1"), ("M2", "g3", "n2")):
            names = core_devices.find(netlist, gate, drain, "s")
            for what in ("gmbs", "gds", "gm"):
                text = text.replace(f"{side}_{what.upper()}", " + ".join(core_devices.probe(n, what) for n in names))
    except core_devices.NotFound as error:
        fail(str(error))
    return text


def at(freq, values, f0):
    """Complex value at f0 by interpolation in log frequency."""
    for k in range(1, len(freq)):
        if freq[k] >= f0:
            w = math.log(f0 / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
            return values[k - 1] + w * (values[k] - values[k - 1])
    fail(f"the sweep ends below {f0:g} Hz")


def main():
    try:
        header, netlist, folder = command.environment()
        log = command.ngspice(deck(header, netlist), "ac", folder)
    except command.BenchError as error:
        fail(str(error))
    try:
        data = am.read_wrdata(os.path.join(folder, "ac.txt"))
        freq = data.real("frequency")
        pin, core, copy = (data.complex(c) for c in ("iout", "core", "copy"))
        bw_pin = am.bandwidth(freq, pin)
        bw_core = am.bandwidth(freq, core)
        zin = am.read_wrdata(os.path.join(folder, "zin.txt"))
        input_pole = am.bandwidth(zin.real("frequency"), zin.complex("zin"))
    except am.MeasureError as error:
        fail(str(error))
    # core lag behind the copies at 200 kHz
    lag = cmath.phase(at(freq, copy, F_DELAY) / at(freq, core, F_DELAY)) / (2 * math.pi * F_DELAY)
    print(f"bw_mhz = {min(bw_pin, bw_core) / 1e6:.4f}")
    print(f"bw_iout_mhz = {bw_pin / 1e6:.4f}")
    print(f"bw_core_mhz = {bw_core / 1e6:.4f}")
    print(f"core_copy_delay_ns = {lag * 1e9:.3f}")
    print(f"input_pole_mhz = {input_pole / 1e6:.4f}")


if __name__ == "__main__":
    main()
