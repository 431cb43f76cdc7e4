#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as am  # noqa: E402
from benches import command, core_devices  # noqa: E402

IB = 2e-6
F_FIT = 200e3                                 # lags are read from the phase here
CORE_LAG_POINTS = (-0.5, 0.0, 0.5)            # core input x, in Ib
CONDUCTANCE_POINTS = (-1e-6, 0.0, 1e-6)       # Iin, A
GRID = [k * 0.1e-6 for k in range(-12, 13)]   # input operating points, A
AC_GRID = GRID[::2]                           # where the lags and the node's capacitance are read
SOURCE_R, SOURCE_C = 100e6, 0.2e-12           # the benches' input source
LOAD_R = 500e3                                # abesin_load at 27 C, typical


def fail(message):
    sys.exit(f"model: {message}")


def run(deck, name, folder):
    try:
        return command.ngspice(deck, name, folder)
    except command.BenchError as error:
        fail(str(error))


def results(log, key, count):
    """The numbers of every "KEY ..." line that a deck echoed."""
    rows = []
    for line in log.split("\n"):
        if line.startswith(key + " "):
            words = line.split()[1:]
            try:
                values = [float(w) for w in words]
            except ValueError:
                fail(f"unparsed line {line!r}")
            if len(values) != count:
                fail(f"line {line!r} holds {len(values)} numbers, need {count}")
            rows.append(values)
    if not rows:
        fail(f"no {key} line in the log")
    return rows


def lag(h, sign=1.0):
    """Time constant of a first-order lag with the phase of h at F_FIT."""
    phase = math.atan2((sign * h).imag, (sign * h).real)
    if not -math.pi / 2 < phase <= 0.05:
        fail(f"phase {math.degrees(phase):.1f} deg at {F_FIT:g} Hz is no first-order lag")
    return max(0.0, math.tan(-phase) / (2 * math.pi * F_FIT))


def stored_code():
    """The corner's SCALE code, as signoff/scale_code.spice gives it to the decks."""
    force = os.environ.get("SIGNOFF_SCALE_FORCE")
    if force is not None:
        return int(float(force))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    text = open(os.path.join(ROOT, "signoff", "scale_code.spice")).read()
    match = re.search(rf"^\.param scale_{re.escape(corner)} = (\d+)$", text, re.M)
    if not match:
        fail(f"no stored scale code for the corner {corner!r} in signoff/scale_code.spice")
    return int(match.group(1))


def supplies(header, netlist):
    return f""".include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VDNW vdnw 0 {{vdd}}
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p
"""


# ---- OUTPUT STAGE: N1 AND N2 LEVELS, ITS POLE ----

def output_stage(header, netlist, folder):
    deck = f"""* model bench: output stage on its loads and the comparator's inputs
{supplies(header, netlist)}
XBIAS vdd 0 ib pb pc pl vs0 vg br iin rf dacb nt abesin_bias
VIIN iin 0 0.6
VRF rf 0 0.6
VDACB dacb 0 0.6
VVG vg 0 0.6
VBR br 0 0.6
XOUT vdd 0 pb pc n1 n2 outp outn abesin_outstage
XCMP vdd 0 outp outn ck en cmp abesin_cmp
VCK ck 0 0
VEN en 0 0
VDDL vddl 0 {{vdd}}
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0
* the cascodes carry Idc
IN1 n1 0 dc 1u ac 1
IN2 n2 0 dc 1u
.control
op
let vn1 = v(n1)
let vn2 = v(n2)
let vop = v(outp)
let ip = i(VMP)
let rl = (v(vddl) - v(outp))/i(VMP)
echo "OP $&vn1 $&vn2 $&vop $&ip $&rl"
ac lin 1 {F_FIT:g} {F_FIT:g}
let hr = real(i(VMP))
let hi = imag(i(VMP))
echo "AC $&hr $&hi"
.endc
.end
"""
    log = run(deck, "output_stage", folder)
    vn1, vn2, vop, ip, rl = results(log, "OP", 5)[0]
    hr, hi = results(log, "AC", 2)[0]
    return {"vn1": vn1, "vn2": vn2, "out_lag": lag(complex(hr, hi)), "load_r": rl}


# ---- CORE: THE LOOP'S LAW, ITS DC, ITS LAG ----

def core(header, netlist, folder, vn1, vn2):
    try:
        pair = {side: core_devices.find(netlist, gate, drain, source)
                for side, gate, drain, source in (("m1", "g4", "n1", "s"), ("m2", "g3", "n2", "s"),
                                                  ("m5", "vg", "d5", "vs0"), ("m6", "vg", "d6", "vs0"))}
    except core_devices.NotFound as error:
        fail(str(error))
    # the core sits at the top here, not inside XDUT
    currents = {side: " + ".join(core_devices.probe(n, "id").replace("@m.xdut.", "@m.") for n in names)
                for side, names in pair.items()}
    # the lag at rest and at both ends of the input range
    lag_points = "\n".join(f"alter @VX[dc] = {x:g}\nac lin 1 {F_FIT:g} {F_FIT:g}\n"
                           "let hr = real(i(VN2) - i(VN1))\nlet hi = imag(i(VN2) - i(VN1))\n"
                           f'echo "AC {x:g} $&hr $&hi"' for x in CORE_LAG_POINTS)
    deck = f"""* model bench: the core on bench currents into D5 and D6
{supplies(header, netlist)}
XBIAS vdd 0 ib pb pc pl vs0 vg br iin rf dacb nt abesin_bias
VIIN iin 0 0.6
VRF rf 0 0.6
VDACB dacb 0 0.6
XWELL vdnw 0 b1 b2 br abesin_wells
VN1 n1 0 {vn1:.6g}
VN2 n2 0 {vn2:.6g}
B5 vdd d5 I = 2e-6 * v(x)
B6 vdd d6 I = -2e-6 * v(x)
VX x 0 dc 0 ac 1
XCORE vdd 0 vdnw pb pc pl ib nt vs0 vg br b1 b2 d5 d6 g3 g4 s n1 n2 abesin_core
.control
set wr_singlescale
set wr_vecnames
save i(VN1) i(VN2) v(x) v(d5) v(d6) v(vg) v(br) {" ".join(currents.values())}
op
let vd5 = v(d5)
let vd6 = v(d6)
let vvg = v(vg)
let vbr = v(br)
echo "OP $&vd5 $&vd6 $&vvg $&vbr"
dc VX -0.6 0.6 0.02
let c1 = {currents["m1"]}
let c2 = {currents["m2"]}
let c5 = {currents["m5"]}
let c6 = {currents["m6"]}
let cn1 = i(VN1)
let cn2 = i(VN2)
let cx = v(x)
let vd5 = v(d5)
let vd6 = v(d6)
wrdata core_dc.txt cx c1 c2 c5 c6 cn1 cn2 vd5 vd6
{lag_points}
.endc
.end
"""
    log = run(deck, "core", folder)
    vd5, vd6, vvg, vbr = results(log, "OP", 4)[0]
    lags = results(log, "AC", 3)
    try:
        data = am.read_wrdata(os.path.join(folder, "core_dc.txt"))
        x, i1, i2, i5, i6, n1, n2, v5, v6 = (data.real(c) for c in
                                             ("cx", "c1", "c2", "c5", "c6", "cn1", "cn2", "vd5", "vd6"))
    except am.MeasureError as error:
        fail(str(error))
    if min(i1.min(), i2.min(), i5.min(), i6.min()) <= 0:
        fail("a core current is not positive over the sweep")
    # ln(I1/I2) = ln c + n L + n3 L^3 and I1 + I2 = t0 + t2 L^2, L = ln(I5/I6)
    ln_ratio = np.log(i5 / i6)
    terms = np.column_stack([np.ones_like(ln_ratio), ln_ratio, ln_ratio ** 3])
    (ln_c, n, n3), *_ = np.linalg.lstsq(terms, np.log(i1 / i2), rcond=None)
    tail = i1 + i2
    tail2, tail0 = np.polyfit(ln_ratio ** 2, tail, 1)
    law = np.exp(terms @ np.array([ln_c, n, n3]))
    fit = np.max(np.abs((tail0 + tail2 * ln_ratio ** 2) * law / (1 + law) - i1))
    # D5 and D6 at V0 + vd ln(I/I0), both sides moving as the signal moves them
    slopes = [np.polyfit(np.log(i), v, 1)[0] for i, v in ((i5, v5), (i6, v6))]
    # lag = lag0 + lag2 L^2
    if len(lags) != len(CORE_LAG_POINTS):
        fail(f"{len(lags)} core lag results, need {len(CORE_LAG_POINTS)}")
    at = np.interp([p[0] for p in lags], x, ln_ratio) ** 2
    lag2, lag0 = np.polyfit(at, [lag(complex(hr, hi)) for _, hr, hi in lags], 1)
    middle = int(np.argmin(np.abs(x)))
    return {
        "vd5": vd5, "vd6": vd6, "vvg": vvg, "vbr": vbr,
        "core_c": math.exp(ln_c), "core_n": n, "core_n3": n3, "core_tail": tail0, "core_tail2": tail2,
        "core_i5": float(np.mean(i5 - IB * x)), "core_i6": float(np.mean(i6 + IB * x)),
        "copy_dc_n1": float(n1[middle] + i1[middle]), "copy_dc_n2": float(n2[middle] + i2[middle]),
        "core_vd": slopes, "core_lag": lag0, "core_lag2": lag2, "core_fit": fit,
    }


# ---- TRIM: INPUT NODE, SCALERS, FOLDS, COPIES AND DAC ----

def trim(header, netlist, folder, vdd, levels, code):
    bits = lambda value, n: [(value >> b) & 1 for b in range(n)]
    lines = [f"* model bench: input, scalers and DAC on held D5, D6, N1, N2",
             supplies(header, netlist),
             "XBIAS vdd 0 ib pb pc pl vs0 vg br iin rf dacb nt abesin_bias",
             f"VVG vg 0 {levels['vvg']:.6g}", f"VBR br 0 {levels['vbr']:.6g}",
             "IIN 0 iin dc 0 ac 1",
             f"VD5 d5 0 {levels['vd5']:.6g}", f"VD6 d6 0 {levels['vd6']:.6g}",
             f"VN1 n1 0 {levels['vn1']:.6g}", f"VN2 n2 0 {levels['vn2']:.6g}"]
    lines += [f"VS{b} s{b} 0 {vdd * on:g}" for b, on in enumerate(bits(code, 4))]
    lines += [f"VT{b} t{b} 0 0" for b in range(6)] + ["VEN en 0 0"]
    # copy code at its first trial, copies in use
    lines += [f"VC{b} c{b} 0 {vdd * on:g}" for b, on in enumerate(bits(0b10000, 5))] + ["VPARK park 0 0"]
    lines += ["XTRIM vdd 0 iin rf dacb pb pc d5 d6 n1 n2 s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 en c4 c3 c2 c1 c0 park abesin_trim",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    # static curves at TRIM = 0
    lines += [f"dc IIN {GRID[0]:.4g} {GRID[-1]:.4g} {GRID[1] - GRID[0]:.4g}",
              "let vin = v(iin)", "let id5 = i(VD5)", "let id6 = i(VD6)", "let in1 = i(VN1)", "let in2 = i(VN2)",
              "wrdata trim_dc.txt vin id5 id6 in1 in2"]
    # the node and every branch at every other operating point
    for k, current in enumerate(AC_GRID):
        lines += [f"alter @IIN[dc] = {current:.6g}", f"ac lin 1 {F_FIT:g} {F_FIT:g}",
                  f"wrdata trim_ac{k}.txt v(iin) i(VD5) i(VD6) i(VN1) i(VN2)"]
    lines += ["alter @IIN[dc] = 0"]

    def operating_point(key):
        return ["op", "let a5 = i(VD5)", "let a6 = i(VD6)", "let b1 = i(VN1)", "let b2 = i(VN2)",
                f'echo "{key} $&a5 $&a6 $&b1 $&b2"']

    # DAC: code 0, each bit alone, then the half unit in its search position
    # The input DAC's half unit moves with COPY_PARK, so the copies are parked for this one point.
    lines += operating_point("DAC")
    for b in range(6):
        lines += [f"alter @VT{b}[dc] = {vdd:g}"] + operating_point("DAC") + [f"alter @VT{b}[dc] = 0"]
    lines += [f"alter @VPARK[dc] = {vdd:g}"] + operating_point("DAC") + ["alter @VPARK[dc] = 0"]

    # the copies in use at copy code 0 (the first DAC point has them at 10000b, the last parked)
    lines += ["alter @VC4[dc] = 0"] + operating_point("DAC") + [f"alter @VC4[dc] = {vdd:g}"]

    # output admittance at D5 and D6: the conductance over the input range, both driven at once,
    # since at 1 kHz neither node's current sees the other
    lines += ["alter @IIN acmag = 0", "alter @VD5 acmag = 1", "alter @VD6 acmag = 1"]
    for current in CONDUCTANCE_POINTS:
        lines += [f"alter @IIN[dc] = {current:g}", "ac lin 1 1e3 1e3", "let g5 = -real(i(VD5))", "let g6 = -real(i(VD6))",
                  f'echo "CONDUCTANCE {current:g} $&g5 $&g6"']
    lines += ["alter @IIN[dc] = 0", "alter @VD6 acmag = 0"]

    # at rest, the conductance and the capacitance (one node at a time) at TRIM 0 and with each
    # bit alone, since each bit moves its DAC unit (its drain and switch) from one side to the other
    def admittance():
        return ["alter @IIN acmag = 0", "alter @VD5 acmag = 1", "alter @VD6 acmag = 1", "ac lin 1 1e3 1e3",
                "let g5 = -real(i(VD5))", "let g6 = -real(i(VD6))", 'echo "ADMITTANCE_G $&g5 $&g6"',
                "alter @VD6 acmag = 0", f"ac lin 1 {F_FIT:g} {F_FIT:g}", f"let c5 = -imag(i(VD5))/(2*pi*{F_FIT:g})",
                'echo "ADMITTANCE_C5 $&c5"', "alter @VD5 acmag = 0", "alter @VD6 acmag = 1",
                f"ac lin 1 {F_FIT:g} {F_FIT:g}", f"let c6 = -imag(i(VD6))/(2*pi*{F_FIT:g})",
                "alter @VD6 acmag = 0", 'echo "ADMITTANCE_C6 $&c6"']
    lines += admittance()
    for b in range(6):
        lines += [f"alter @VT{b}[dc] = {vdd:g}"] + admittance() + [f"alter @VT{b}[dc] = 0"]
    lines += ["alter @IIN acmag = 1"]

    # scale gain at codes 0, 1, 2, 4, 8
    for scale in (0, 1, 2, 4, 8):
        lines += [f"alter @VS{b}[dc] = {vdd * on:g}" for b, on in enumerate(bits(scale, 4))]
        lines += ["ac lin 1 1e3 1e3", "let g = real(i(VD5) - i(VD6) + i(VN1) - i(VN2))/4", 'echo "GAIN $&g"']
    lines += [".endc", ".end"]
    log = run("\n".join(lines) + "\n", "trim", folder)

    try:
        data = am.read_wrdata(os.path.join(folder, "trim_dc.txt"))
        vin, d5, d6, n1, n2 = (data.real(c) for c in ("vin", "id5", "id6", "in1", "in2"))
        iin = np.array(GRID)
        if len(vin) != len(iin):
            fail(f"trim_dc.txt has {len(vin)} points, the grid {len(iin)}")
        caps, lags = [], {key: [] for key in ("d5", "d6", "n1", "n2")}
        for k, current in enumerate(AC_GRID):
            ac = am.read_wrdata(os.path.join(folder, f"trim_ac{k}.txt"))
            node = ac.complex("v(iin)")[0]
            caps.append((1 / node).imag / (2 * math.pi * F_FIT))
            for key, static in zip(lags, (d5, d6, n1, n2)):
                slope = np.interp(current, iin, np.gradient(static, iin))
                # the branch's lag behind the node: its phase over the node's
                lags[key].append(lag(ac.complex(f"i(v{key})")[0] / node, math.copysign(1, slope)))
    except am.MeasureError as error:
        fail(str(error))
    if np.any(np.diff(vin) <= 0):
        fail("the input node's voltage does not rise with Iin")

    dac = results(log, "DAC", 4)
    gains = [g[0] for g in results(log, "GAIN", 1)]
    conductance = np.array(results(log, "CONDUCTANCE", 3))
    parts = [results(log, key, count) for key, count in (("ADMITTANCE_G", 2), ("ADMITTANCE_C5", 1), ("ADMITTANCE_C6", 1))]
    if any(len(part) != 7 for part in parts):
        fail(f"{[len(part) for part in parts]} admittance results, need 7 of each")
    admittance = np.column_stack(parts)
    trim_caps = list(admittance[0, 2:])
    bit_admittance = admittance[1:] - admittance[0]
    if len(dac) != 9 or len(gains) != 5 or len(conductance) != len(CONDUCTANCE_POINTS):
        fail(f"{len(dac)} DAC, {len(gains)} gain and {len(conductance)} conductance"
             f" results, need 9, 5 and {len(CONDUCTANCE_POINTS)}")
    # g = g0 + g1 Iin + g2 Iin^2 a side
    trim_g = [np.polyfit(conductance[:, 0], conductance[:, side], 2)[::-1] for side in (1, 2)]
    # Un-parking adds -(copy DAC + offset) at N1 and as much at N2. The copy DAC gives
    # (code - 15.5) units, so half a unit at code 16.
    in_use, parked, code_zero = ((n2 - n1) / 2 for _, _, n1, n2 in (dac[0], dac[7], dac[8]))
    copy_unit = (in_use - code_zero) / 16
    copy_offset = in_use - parked - copy_unit / 2
    middle = GRID.index(0.0) if 0.0 in GRID else int(np.argmin(np.abs(iin)))
    branches, fits = {}, []
    for key, static in zip(("d5", "d6", "n1", "n2"), (d5, d6, n1, n2)):
        own = static - static[middle]
        coeff = np.polyfit(iin, own, 3)[::-1]
        fits.append(np.max(np.abs(np.polyval(coeff[::-1], iin) - own)))
        branches[key] = coeff
    return {
        "in_current": iin, "in_voltage": vin, "in_cap": np.interp(iin, AC_GRID, caps),
        "lags": {key: np.interp(iin, AC_GRID, value) for key, value in lags.items()},
        "branches": branches, "branch_fit": max(fits),
        "dac_zero": (float(d5[middle]), float(d6[middle])),
        "dac_bit": [[dac[b + 1][side] - dac[0][side] for b in range(6)] for side in (0, 1)],
        "dac_search": (dac[7][0] - dac[0][0], dac[7][1] - dac[0][1]),
        "scale_gain": [gains[0]] + [g - gains[0] for g in gains[1:]],
        "copy_unit": copy_unit, "copy_offset": copy_offset,
        "trim_g": trim_g, "trim_cap": trim_caps,
        "trim_g_bit": bit_admittance[:, :2].T, "trim_cap_bit": bit_admittance[:, 2:].T,
    }


def write_params(path, corner, code, out, core_fit, trim_fit):
    row = lambda values: " ".join(f"{v:.8g}" for v in values)
    text = [f"# Abesin model parameters at {corner}, written by benches/model.py from its block runs",
            f"in_points {len(trim_fit['in_current'])}",
            f"in_current {row(trim_fit['in_current'])}",
            f"in_voltage {row(trim_fit['in_voltage'])}",
            f"in_cap {row(trim_fit['in_cap'])}"]
    text += [f"lag_{key} {row(value)}" for key, value in trim_fit["lags"].items()]
    text += [f"source_r {SOURCE_R:g}", f"source_c {SOURCE_C:g}"]
    text += [f"branch_{key} {row(value)}" for key, value in trim_fit["branches"].items()]
    text += [f"scale_gain {row(trim_fit['scale_gain'])}", f"scale_stored {code}",
             f"dac_zero {row(trim_fit['dac_zero'])}",
             f"dac_bit_d5 {row(trim_fit['dac_bit'][0])}", f"dac_bit_d6 {row(trim_fit['dac_bit'][1])}",
             f"dac_search {row(trim_fit['dac_search'])}",
             f"copy_unit {trim_fit['copy_unit']:.8g}", f"copy_offset {trim_fit['copy_offset']:.8g}",
             f"trim_g_d5 {row(trim_fit['trim_g'][0])}", f"trim_g_d6 {row(trim_fit['trim_g'][1])}",
             f"trim_cap {row(trim_fit['trim_cap'])}",
             f"trim_g_bit_d5 {row(trim_fit['trim_g_bit'][0])}", f"trim_g_bit_d6 {row(trim_fit['trim_g_bit'][1])}",
             f"trim_cap_bit_d5 {row(trim_fit['trim_cap_bit'][0])}", f"trim_cap_bit_d6 {row(trim_fit['trim_cap_bit'][1])}"]
    text += [f"{key} {core_fit[key]:.8g}" for key in
             ("core_c", "core_n", "core_n3", "core_tail", "core_tail2", "core_i5", "core_i6", "core_lag", "core_lag2",
              "copy_dc_n1", "copy_dc_n2")]
    text += [f"core_vd {row(core_fit['core_vd'])}"]
    text += [f"out_lag {out['out_lag']:.8g}", f"load_r {out['load_r']:.8g}", "cmp_offset 0"]
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


# ---- MODEL AND TRANSISTORS ----

def model_run(folder, params, name, extra=()):
    """The model's triangle run in Icarus; returns its log and wave file."""
    vvp = os.path.join(folder, "model.vvp")
    if not os.path.exists(vvp):
        sources = [os.path.join(ROOT, p) for p in ("model/abesin_model.sv", "rtl/abesin_search.sv", "tb/abesin_model_tb.sv")]
        done = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
        if done.returncode != 0:
            fail(f"iverilog: {done.stderr.strip()[:300]}")
    wave = os.path.join(folder, name + ".txt")
    done = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={wave}"] + list(extra),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        fail(f"the model run {name} failed: {log.strip()[-300:]}")
    return log, wave


def sine_thd(path, periods=4, start=21e-6):
    try:
        data = am.read_wrdata(path)
        return am.thd(data.real("time"), data.real("iout"), 200e3, start, periods, x=data.real("iin"), ib=IB)
    except am.MeasureError as error:
        fail(str(error))


def transistor_sine(header, netlist, folder):
    try:
        vvp = command.link_search(folder)
        text = command.deck("sine", header, netlist)
    except (command.BenchError, OSError) as error:
        fail(str(error))
    text = text.replace("$ROOT/build/rtl/abesin_search.vvp", vvp)
    log = run(text, "sine", folder)
    codes = []
    for name in ("trim_code", "copy_code"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            fail(f"the transistor sine run printed no {name}")
        codes.append(int(round(float(match.group(1)))))
    return sine_thd(os.path.join(folder, "sine.txt")), codes


def parameters(header, netlist, folder, vdd, corner):
    code = stored_code()
    out = output_stage(header, netlist, folder)
    core_fit = core(header, netlist, folder, out["vn1"], out["vn2"])
    levels = dict(core_fit, vn1=out["vn1"], vn2=out["vn2"])
    trim_fit = trim(header, netlist, folder, vdd, levels, code)
    params = os.path.join(folder, "model_params.txt")
    write_params(params, corner, code, out, core_fit, trim_fit)
    return params, out, core_fit, trim_fit


def main():
    parser = argparse.ArgumentParser(description="the model bench, or its block runs alone")
    parser.add_argument("--params-only", action="store_true", help="write the parameters and stop")
    args = parser.parse_args()
    try:
        header, netlist, folder = command.environment()
    except command.BenchError as error:
        fail(str(error))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is missing or not a number")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # BLOCK RUNS
    params, out, core_fit, trim_fit = parameters(header, netlist, folder, vdd, corner)
    if args.params_only:
        print(f"params = {params}")
        return

    # MODEL, SEARCH AND TRIANGLE
    log, wave = model_run(folder, params, "model_sine")
    match = re.search(r"^search_code = (\d+)$", log, re.M)
    copy_match = re.search(r"^search_copy_code = (\d+)$", log, re.M)
    if not match or not copy_match or not re.search(r"^search_done = 1$", log, re.M):
        fail("the model's search did not finish")
    model = sine_thd(wave)

    # TRANSISTORS
    transistors, (transistor_code, transistor_copy_code) = transistor_sine(header, netlist, folder)

    print(f"thd_model_dbc = {model['thd_dbc']:.3f}")
    print(f"thd_transistor_dbc = {transistors['thd_dbc']:.3f}")
    print(f"thd_delta_db = {abs(model['thd_dbc'] - transistors['thd_dbc']):.3f}")
    for h in range(2, 8):
        print(f"h{h}_model_dbc = {model[f'h{h}_dbc']:.2f}")
        print(f"h{h}_transistor_dbc = {transistors[f'h{h}_dbc']:.2f}")
    print(f"peak_model = {model['peak_ratio']:.4f}")
    print(f"peak_transistor = {transistors['peak_ratio']:.4f}")
    print(f"search_code_model = {match.group(1)}")
    print(f"search_code_transistor = {transistor_code}")
    print(f"search_copy_code_model = {copy_match.group(1)}")
    print(f"search_copy_code_transistor = {transistor_copy_code}")
    gains = trim_fit["scale_gain"]
    print(f"k_stored = {gains[0] + sum(g for b, g in enumerate(gains[1:]) if stored_code() >> b & 1):.4f}")
    print(f"dac_lsb_na = {(trim_fit['dac_bit'][0][0] - trim_fit['dac_bit'][1][0]) / 2 * 1e9:.3f}")
    print(f"copy_unit_na = {trim_fit['copy_unit'] * 1e9:.3f}")
    print(f"copy_offset_na = {trim_fit['copy_offset'] * 1e9:.3f}")
    print(f"core_n = {core_fit['core_n']:.4f}")
    print(f"core_n3 = {core_fit['core_n3']:.5f}")
    print(f"core_c = {core_fit['core_c']:.4f}")
    print(f"core_lag_ns = {core_fit['core_lag'] * 1e9:.3f}")
    print(f"core_lag2_ns = {core_fit['core_lag2'] * 1e9:.3f}")
    print(f"trim_cap_d5_ff = {trim_fit['trim_cap'][0] * 1e15:.2f}")
    print(f"trim_cap_d6_ff = {trim_fit['trim_cap'][1] * 1e15:.2f}")
    print(f"out_lag_ns = {out['out_lag'] * 1e9:.3f}")
    print(f"core_fit_na = {core_fit['core_fit'] * 1e9:.3f}")
    print(f"branch_fit_na = {trim_fit['branch_fit'] * 1e9:.3f}")


if __name__ == "__main__":
    main()
