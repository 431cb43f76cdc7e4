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
INPUTS = ("xn", "x0", "xp")  # Iin = -Ib/2, 0, +Ib/2


def fail(message):
    sys.exit(f"ac: {message}")


def deck(header, netlist):
    text = command.deck("ac", header, netlist)
    # D5 and D6 split at abesin_core's pins, so that VM5 and VM6 read the currents from
    # abesin_trim into the core
    probed = command.probed_top("abesin_probed", {("abesin_core", "d5"): "VM5", ("abesin_core", "d6"): "VM6"})
    text = text.replace("\n.control\n", "\n" + probed + "\n.control\n", 1)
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

        # delays from the IIN source to I5 and I6 at Iin = 0 and +-Ib/2
        # The source is the reference, so the bench's 0.2 pF on IIN is counted.
        delays = {}
        for point in INPUTS:
            branch = am.read_wrdata(os.path.join(folder, f"branch_{point}.txt"))
            for side in ("i5", "i6"):
                delays[side, point] = am.delay(branch.real("frequency"), branch.complex(side), F_DELAY)
    except am.MeasureError as error:
        fail(str(error))
    # core lag behind the copies at 200 kHz
    lag = cmath.phase(at(freq, copy, F_DELAY) / at(freq, core, F_DELAY)) / (2 * math.pi * F_DELAY)
    print(f"bw_mhz = {min(bw_pin, bw_core) / 1e6:.4f}")
    print(f"bw_iout_mhz = {bw_pin / 1e6:.4f}")
    print(f"bw_core_mhz = {bw_core / 1e6:.4f}")
    print(f"core_copy_delay_ns = {lag * 1e9:.3f}")
    print(f"input_pole_mhz = {input_pole / 1e6:.4f}")
    for (side, point), value in delays.items():
        print(f"{side}_delay_{point}_ns = {value * 1e9:.3f}")
    spread = max(max(delays[side, p] for p in INPUTS) - min(delays[side, p] for p in INPUTS) for side in ("i5", "i6"))
    skew = max(abs(delays["i5", p] - delays["i6", p]) for p in INPUTS)
    print(f"input_delay_spread_ns = {spread * 1e9:.3f}")
    print(f"i5_i6_delay_ns = {skew * 1e9:.3f}")


if __name__ == "__main__":
    main()
