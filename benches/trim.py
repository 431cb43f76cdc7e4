#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import abesin_measure as am  # noqa: E402
from benches import command, core_devices  # noqa: E402

IB = 2e-6


def fail(message):
    sys.exit(f"trim: {message}")


def body(root, ioff=0.0):
    """The circuit every run shares, with the same devices in the same order, so that a
    mismatch sample draws the same values in each. ioff is a known current into the OUTP
    side of the load, which the comparator sees and the pin ammeter does not."""
    return f"""
.include {root}/spice/abesin.spice
.include {root}/benches/abesin_bench.spice
.include {root}/signoff/scale_code.spice
{command.scale_force_line()}VDD vdd 0 {{vdd}}
VDNW vdnw 0 {{vdd}}
VDDL vddl 0 {{vdd}}
VDDD vddd 0 {{vdd}}
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p
IIN 0 iin_s dc 0
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0
XL vddl 0 outp_l outn_l abesin_load
IOFF vddl outp_l dc {ioff:.6g}
VMP outp_l outp 0
VMN outn_l outn 0
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive
XDCK vddd 0 cka ck abesin_drive
XD5 vddd 0 t5a t5 abesin_drive
XD6 vddd 0 t4a t4 abesin_drive
XD7 vddd 0 t3a t3 abesin_drive
XD8 vddd 0 t2a t2 abesin_drive
XD9 vddd 0 t1a t1 abesin_drive
XD10 vddd 0 t0a t0 abesin_drive
XD11 vddd 0 ena en abesin_drive
XCOPY vddd 0 c4 c3 c2 c1 c0 park abesin_copy_mid
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
"""


def clock_pwl(pulses):
    points = ["0 0"]
    for k in range(pulses):
        rise = 0.5 + k
        points += [f"{rise:g}u 0", f"{rise + 0.005:.3f}u {{vdd}}", f"{rise + 0.5:g}u {{vdd}}", f"{rise + 0.505:.3f}u 0"]
    return "VCK cka 0 PWL(" + " ".join(points) + ")"


def search_deck(header, netlist, root, vvp, ioff, overdrive):
    return f"""* trim bench, run 1: the offset search at Iin = 0
.include {header}
.include {netlist}
{body(root, ioff).replace("IIN 0 iin_s dc 0", "IIN 0 iin_s " + pwl([(0, 0), (0.3e-6, 0), (0.35e-6, -overdrive), (2.3e-6, -overdrive), (2.35e-6, 0)]))}
{clock_pwl(12)}
VRST rst_n 0 PWL(0 {{vdd}} 20n {{vdd}} 25n 0 2.3u 0 2.305u {{vdd}})
VSTART start 0 PWL(0 0 3.3u 0 3.305u {{vdd}})
Ain [ck rst_n start cmp] [d_clk d_rst_n d_start d_cmp] to_digital
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
Asearch [d_clk d_rst_n d_start d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_done] search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]
Aout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_done] [t5a t4a t3a t2a t1a t0a ena done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
.control
save v(t5a) v(t4a) v(t3a) v(t2a) v(t1a) v(t0a) v(done) v(start) v(ck) v(scode)
tran 5n 12.5u 0 10n
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end
let code = 32*(v(t5a) gt 0.8) + 16*(v(t4a) gt 0.8) + 8*(v(t3a) gt 0.8) + 4*(v(t2a) gt 0.8) + 2*(v(t1a) gt 0.8) + (v(t0a) gt 0.8)
meas tran search_code_v find code at=12.4u
meas tran t_start when v(start)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
meas tran t_first when v(ck)=0.8 fall=1 td=t_start
echo "RESULT $&search_code_v $&t_start $&t_done $&t_first"
.endc
.end
"""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_deck(header, netlist, root, vdd, segments, iin_points, stop, ioff, core=()):
    """TRIM and Iin from bench PWL sources. segments is [(t_from, code)], all bits held between.
    core holds the drain-current probes of the core's output pair, (I1 side, I2 side)."""
    lines = ["* trim bench: codes and slow Iin ramps, transient (TRIM from bench sources)",
             f".include {header}", f".include {netlist}", body(root, ioff).replace("IIN 0 iin_s dc 0", "IIN 0 iin_s " + pwl(iin_points)),
             "VCK cka 0 0", "VEN ena 0 0"]
    for b in range(6):
        points, level = [], None
        for t, code in segments:
            new = vdd if code >> b & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(t, level), (t + 5e-9, new)]
            level = new
        lines.append(f"VT{b} t{b}a 0 " + pwl(points))
    probes = [p for side in core for p in side]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save i(VMP) i(VMN) i(VMI) " + " ".join(probes),
              f"tran 10n {stop:.6g} 0 20n", "let d = i(VMP) - i(VMN)", "let iin = i(VMI)", "wrdata steps.txt iin d"]
    if core:
        lines += ["let dcore = (" + " + ".join(core[0]) + ") - (" + " + ".join(core[1]) + ")", "wrdata core.txt iin dcore"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_steps(folder, name="steps.txt"):
    path = os.path.join(folder, name)
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            words = line.split()
            if len(words) != 3:
                fail(f"{path}: unparsed line {line!r}")
            try:
                rows.append(tuple(map(float, words)))
            except ValueError:
                fail(f"{path}: unparsed line {line!r}")
    if not rows:
        fail(f"{path} is empty")
    return rows


def at(rows, t):
    for k in range(1, len(rows)):
        if rows[k][0] >= t:
            (t0, _, d0), (t1, _, d1) = rows[k - 1], rows[k]
            return d0 + (d1 - d0) * (t - t0) / (t1 - t0) if t1 > t0 else d1
    fail(f"the run ends before {t:g} s")


def zero_in(rows, t_from, t_to, what):
    """Iin where I(OUTP) - I(OUTN) crosses zero between two times of a slow ramp, which must cross once."""
    part = [r for r in rows if t_from <= r[0] <= t_to]
    signs = [k for k in range(1, len(part)) if (part[k - 1][2] < 0) != (part[k][2] < 0)]
    if len(signs) != 1:
        fail(f"{what}: {len(signs)} zero crossings of I(OUTP) - I(OUTN) in the ramp, need one")
    (_, x0, y0), (_, x1, y1) = part[signs[0] - 1], part[signs[0]]
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def core_pair(netlist):
    """Drain-current probes of M1 (gate G4, between N1 and S) and M2 (gate G3, between N2 and S)."""
    try:
        return tuple([core_devices.probe(n, "id") for n in core_devices.find(netlist, gate, drain, "s")]
                     for gate, drain in (("g4", "n1"), ("g3", "n2")))
    except core_devices.NotFound as error:
        fail(str(error))


def run(deck, name, folder):
    try:
        return command.ngspice(deck, name, folder)
    except command.BenchError as error:
        fail(str(error))


def env_float(name, default):
    value = os.environ.get(name, default)
    try:
        return float(value)
    except ValueError:
        fail(f"{name} = {value!r} is not a number")


def main():
    try:
        header, netlist, folder = command.environment()
    except command.BenchError as error:
        fail(str(error))
    root = os.getcwd()
    vdd = env_float("SIGNOFF_VDD", "none")
    # bench cases, comparator-side current and input overdrive
    ioff = env_float("SIGNOFF_IOFF", "0")
    overdrive = env_float("SIGNOFF_OVERDRIVE", "0")
    try:
        vvp = command.link_search(folder)
    except command.BenchError as error:
        fail(str(error))
    core = core_pair(netlist)

    # SEARCH AT IIN = 0
    log = run(search_deck(header, netlist, root, vvp, ioff, overdrive), "search", folder)
    result = re.search(r"^RESULT (\S+) (\S+) (\S+) (\S+)", log, re.M)
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed)", log)
    if not result or failed:
        fail(f"the search run printed no result or a measure failed ({failed}): no start, done or code")
    code_v, t_start, t_done, t_first = map(float, result.groups())
    searched = int(round(code_v))
    clocks = int(round((t_done - t_first) / 1e-6)) + 1

    # ALL 64 CODES AT IIN = 0
    # Each code is held 0.5 us, and the DAC settles in R_L C in about 50 ns.
    dwell = 0.5e-6
    run(step_deck(header, netlist, root, vdd, [(k * dwell, k) for k in range(64)], [(0, 0)], 64 * dwell, ioff, core), "codes", folder)
    rows = read_steps(folder)
    diff = [at(rows, (k + 0.9) * dwell) for k in range(64)]
    core_rows = read_steps(folder, "core.txt")
    core_diff = [at(core_rows, (k + 0.9) * dwell) for k in range(64)]
    # The output current rises with the code, so I(OUTP) - I(OUTN) rises too. The exhaustive
    # best is one of the two codes around its sign change.
    ups = [c for c in range(1, 64) if (diff[c - 1] < 0) != (diff[c] < 0)]
    if len(ups) > 1:
        fail(f"I(OUTP) - I(OUTN) at Iin = 0 changes sign {len(ups)} times over the codes")
    candidates = [ups[0] - 1, ups[0]] if ups else [0 if diff[0] > 0 else 63]
    # core null code, and e_out the output there
    try:
        core_null = am.zero_crossing(np.arange(64.0), np.array(core_diff))
    except am.MeasureError as error:
        fail(f"the core's I1 - I2 at Iin = 0 over the codes: {error}")
    eout = float(np.interp(core_null, np.arange(64.0), diff)) / 2

    # SLOW IIN RAMPS AT FIXED CODES
    # The offset is the Iin at the zero of I(OUTP) - I(OUTN), never where the comparator flips,
    # because the flip would cancel the comparator's own offset, which the row includes.
    # 100000b is ramped over +-40% of Ib and the other codes over +-8%, slow against a path
    # delay under 0.1 us.
    codes = [32, searched] + candidates
    spans = [(0.8e-6, 32e-6)] + [(0.16e-6, 8e-6)] * (len(codes) - 1)
    segments, iin, windows, t = [], [(0, 0)], [], 0.0
    for code, (half, length) in zip(codes, spans):
        segments.append((t, code))
        iin += [(t + 1e-6, 0), (t + 2e-6, -half), (t + 2e-6 + length, half), (t + 3e-6 + length, 0)]
        windows.append((t + 2e-6, t + 2e-6 + length))
        t += 3e-6 + length
    run(step_deck(header, netlist, root, vdd, segments, iin, t, ioff), "offsets", folder)
    rows = read_steps(folder)
    zeros = [zero_in(rows, a, b, f"code {c}") for c, (a, b) in zip(codes, windows)]
    before, after = zeros[0], zeros[1]
    offsets = dict(zip(candidates, zeros[2:]))
    best = min(offsets, key=lambda c: abs(offsets[c]))

    print(f"os_before_pct = {before / IB * 100:.4f}")
    print(f"os_after_pct = {after / IB * 100:.4f}")
    print(f"search_clocks = {clocks}")
    print(f"code_error = {abs(searched - best)}")
    print(f"search_code = {searched}")
    print(f"best_code = {best}")
    print(f"best_os_pct = {offsets[best] / IB * 100:.4f}")
    print(f"core_null_code = {core_null:.3f}")
    print(f"eout_pct = {eout / IB * 100:.4f}")


if __name__ == "__main__":
    main()
