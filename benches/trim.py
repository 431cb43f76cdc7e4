#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import abesin_measure as am  # noqa: E402
from benches import command, core_devices  # noqa: E402

IB = 2e-6
LINEAR = 1.5e-6  # largest parked output whose code steps are judged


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
XD12 vddd 0 c4a c4 abesin_drive
XD13 vddd 0 c3a c3 abesin_drive
XD14 vddd 0 c2a c2 abesin_drive
XD15 vddd 0 c1a c1 abesin_drive
XD16 vddd 0 c0a c0 abesin_drive
XD17 vddd 0 parka park abesin_drive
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
{clock_pwl(16)}
VRST rst_n 0 PWL(0 {{vdd}} 20n {{vdd}} 25n 0 2.3u 0 2.305u {{vdd}})
VSTART start 0 PWL(0 0 3.3u 0 3.305u {{vdd}})
Ain [ck rst_n start cmp] [d_clk d_rst_n d_start d_cmp] to_digital
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
Asearch [d_clk d_rst_n d_start d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_c4 d_c3 d_c2 d_c1 d_c0 d_park d_en d_done] search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]
Aout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_c4 d_c3 d_c2 d_c1 d_c0 d_park d_en d_done] [t5a t4a t3a t2a t1a t0a c4a c3a c2a c1a c0a parka ena done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
.control
save v(t5a) v(t4a) v(t3a) v(t2a) v(t1a) v(t0a) v(c4a) v(c3a) v(c2a) v(c1a) v(c0a) v(parka) v(done) v(start) v(ck) v(scode)
tran 5n 16.5u 0 10n
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end
let code = 32*(v(t5a) gt 0.8) + 16*(v(t4a) gt 0.8) + 8*(v(t3a) gt 0.8) + 4*(v(t2a) gt 0.8) + 2*(v(t1a) gt 0.8) + (v(t0a) gt 0.8)
let copy = 16*(v(c4a) gt 0.8) + 8*(v(c3a) gt 0.8) + 4*(v(c2a) gt 0.8) + 2*(v(c1a) gt 0.8) + (v(c0a) gt 0.8)
meas tran search_code_v find code at=16.4u
meas tran copy_code_v find copy at=16.4u
meas tran park_v find v(parka) at=16.4u
meas tran t_start when v(start)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
meas tran t_first when v(ck)=0.8 fall=1 td=t_start
echo "RESULT $&search_code_v $&copy_code_v $&park_v $&t_start $&t_done $&t_first"
.endc
.end
"""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bit_sources(nodes, segments, vdd):
    """PWL sources that hold a code's bits, bit b on nodes[b], between the times of segments,
    [(t_from, code)]."""
    lines = []
    for b, node in enumerate(nodes):
        points, level = [], None
        for t, code in segments:
            new = vdd if code >> b & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(t, level), (t + 5e-9, new)]
            level = new
        lines.append(f"V{node} {node} 0 " + pwl(points))
    return lines


def step_deck(header, netlist, root, vdd, trims, copies, parks, iin_points, stop, ioff, name, core=()):
    """TRIM, COPY_TRIM, COPY_PARK and Iin from bench PWL sources, each code list [(t_from, code)].
    CMP_EN stays low, so the copy DAC's half unit sits on its use side throughout. core holds the
    drain-current probes of the core's output pair, (I1 side, I2 side)."""
    lines = ["* trim bench: codes and slow Iin ramps, transient (codes from bench sources)",
             f".include {header}", f".include {netlist}", body(root, ioff).replace("IIN 0 iin_s dc 0", "IIN 0 iin_s " + pwl(iin_points)),
             "VCK cka 0 0", "VEN ena 0 0"]
    lines += bit_sources([f"t{b}a" for b in range(6)], trims, vdd)
    lines += bit_sources([f"c{b}a" for b in range(5)], copies, vdd)
    lines += bit_sources(["parka"], parks, vdd)
    probes = [p for side in core for p in side]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save i(VMP) i(VMN) i(VMI) " + " ".join(probes),
              f"tran 10n {stop:.6g} 0 20n", "let d = i(VMP) - i(VMN)", "let iin = i(VMI)", f"wrdata {name}.txt iin d"]
    if core:
        lines += ["let dcore = (" + " + ".join(core[0]) + ") - (" + " + ".join(core[1]) + ")", f"wrdata {name}_core.txt iin dcore"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_steps(folder, name):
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


def one_crossing(out):
    """A sweep over the codes may cross zero once at most."""
    ups = [c for c in range(1, len(out)) if (out[c - 1] < 0) != (out[c] < 0)]
    if len(ups) > 1:
        fail(f"the output changes sign {len(ups)} times over the codes")


def sar_code(out):
    """The code an ideal comparator leaves on a rising sweep: the last code whose output is
    below zero (CMP = 1 keeps a bit), or 0."""
    one_crossing(out)
    below = [c for c in range(len(out)) if out[c] < 0]
    return max(below) if below else 0


def nearest_code(out):
    """The code whose output is nearest zero on a rising sweep, which must cross zero once at most."""
    one_crossing(out)
    return min(range(len(out)), key=lambda c: abs(out[c]))


def linear_codes(parked):
    """The first and last code of the run of codes around the null whose parked output stays
    within LINEAR."""
    inside = [abs(v) <= LINEAR for v in parked]
    if not any(inside):
        fail("no code leaves the parked output within the linear range")
    centre = min(range(len(parked)), key=lambda c: abs(parked[c]))
    lo = hi = centre
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < len(parked) - 1 and inside[hi + 1]:
        hi += 1
    if hi - lo < 8:
        fail(f"only codes {lo} to {hi} leave the parked output within the linear range")
    return lo, hi


def code_steps(core):
    """Steps of the core's own I1 - I2 between adjacent codes, each against the mean of the
    (up to) four steps around it, which follows the core's own curve, and those means."""
    steps = np.diff(np.asarray(core, dtype=float))
    local = np.array([np.mean(np.delete(steps[max(k - 2, 0):k + 3], min(k, 2))) for k in range(len(steps))])
    if np.min(local) <= 0:
        fail("the core's I1 - I2 does not rise with the input code")
    return steps / local, local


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

    # TWO-PHASE SEARCH AT IIN = 0
    log = run(search_deck(header, netlist, root, vvp, ioff, overdrive), "search", folder)
    result = re.search(r"^RESULT (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M)
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed)", log)
    if not result or failed:
        fail(f"the search run printed no result or a measure failed ({failed}): no start, done or code")
    code_v, copy_v, park_v, t_start, t_done, t_first = map(float, result.groups())
    if park_v > vdd / 2:
        fail("COPY_PARK is still high after done")
    searched, copy_searched = int(round(code_v)), int(round(copy_v))
    clocks = int(round((t_done - t_first) / 1e-6)) + 1

    # EVERY CODE AT IIN = 0, ONE TRANSIENT
    # The 64 input codes with the copies parked (the input DAC's half unit in its search
    # position), then COPY_PARK low and the 32 copy codes at the searched input code. Each
    # code is held 0.5 us, as long as the search gives a decision. The first code is held
    # 4 us more, because the tail's slow line is still settling from the operating point.
    dwell, lead = 0.5e-6, 4e-6
    turn = lead + 64 * dwell
    trims = [(0.0, 0)] + [(lead + k * dwell, k) for k in range(1, 64)] + [(turn, searched)]
    copies = [(0.0, 16)] + [(turn + k * dwell, k) for k in range(32)]
    run(step_deck(header, netlist, root, vdd, trims, copies, [(0.0, 1), (turn, 0)], [(0, 0)], turn + 32 * dwell, ioff,
                  "codes", core), "codes", folder)
    rows = read_steps(folder, "codes.txt")
    parked = [at(rows, lead + (k + 0.9) * dwell) for k in range(64)]
    copied = [at(rows, turn + (k + 0.9) * dwell) for k in range(32)]
    core_rows = read_steps(folder, "codes_core.txt")
    core_parked = [at(core_rows, lead + (k + 0.9) * dwell) for k in range(64)]
    core_final = float(np.mean([at(core_rows, turn + (k + 0.9) * dwell) for k in range(32)]))

    # phase 1 against its own exhaustive best, phase 2 likewise
    best = sar_code(parked)
    copy_best = nearest_code(copied)
    error_trim, error_copy = abs(searched - best), abs(copy_searched - copy_best)

    # core shift left by the search, and the DAC's steps
    # The steps are judged where the parked output stays within +-1.5 uA, about 19 codes
    # either side of the null, because further out the output stage clips with the copies
    # parked and the core's drains move with it. One input code moves x by 1%, so the core's
    # I1 - I2 in local steps is its shift in % of x.
    lo, hi = linear_codes(parked)
    if not lo <= searched <= hi:
        fail(f"the searched code {searched} lies outside the codes {lo} to {hi} where the parked output is linear")
    steps, local = code_steps(core_parked[lo:hi + 1])
    shift = core_final / local[min(searched - lo, len(local) - 1)]
    try:
        core_null = am.zero_crossing(np.arange(64.0), np.array(core_parked))
    except am.MeasureError as error:
        fail(f"the core's I1 - I2 at Iin = 0 over the codes: {error}")
    # output steps at the searched codes, in (I(OUTP) - I(OUTN))/2 as the noise bench gives it
    step_out = abs(float(np.mean(np.diff(parked[max(searched - 2, 0):searched + 3])))) / 2
    copy_step_out = abs(float(np.mean(np.diff(copied[max(copy_searched - 2, 0):copy_searched + 3])))) / 2
    # e_o: the output side's own offset, the output with the copies parked where the core's is zero
    eout = float(np.interp(core_null, np.arange(64.0), parked)) / 2

    # SLOW IIN RAMPS AT FIXED CODES
    # The offset is the Iin at the zero of I(OUTP) - I(OUTN), never where the comparator flips,
    # because the flip would cancel the comparator's own offset, which the row includes.
    # Before: both DACs at their first trial codes (100000b, 10000b), the copies in use and both
    # half units on their use sides. After: the searched codes in the same state. The first is
    # ramped over +-40% of Ib and the second over +-8%, slow against a path delay under 0.1 us.
    codes = [(32, 16), (searched, copy_searched)]
    spans = [(0.8e-6, 32e-6), (0.16e-6, 8e-6)]
    trims, copies, iin, windows, t = [], [], [(0, 0)], [], 0.0
    for (code, copy), (half, length) in zip(codes, spans):
        trims.append((t, code))
        copies.append((t, copy))
        iin += [(t + 1e-6, 0), (t + 2e-6, -half), (t + 2e-6 + length, half), (t + 3e-6 + length, 0)]
        windows.append((t + 2e-6, t + 2e-6 + length))
        t += 3e-6 + length
    run(step_deck(header, netlist, root, vdd, trims, copies, [(0.0, 0)], iin, t, ioff, "offsets"), "offsets", folder)
    rows = read_steps(folder, "offsets.txt")
    before, after = (zero_in(rows, a, b, f"codes {c}") for c, (a, b) in zip(codes, windows))

    print(f"os_before_pct = {before / IB * 100:.4f}")
    print(f"os_after_pct = {after / IB * 100:.4f}")
    print(f"search_clocks = {clocks}")
    print(f"code_error = {max(error_trim, error_copy)}")
    print(f"code_error_trim = {error_trim}")
    print(f"code_error_copy = {error_copy}")
    print(f"search_code = {searched}")
    print(f"best_code = {best}")
    print(f"copy_code = {copy_searched}")
    print(f"copy_best_code = {copy_best}")
    print(f"core_shift_pct = {shift:.4f}")
    print(f"step_max_codes = {float(np.max(steps)):.4f}")
    print(f"step_min_codes = {float(np.min(steps)):.4f}")
    print(f"step_codes_from = {lo}")
    print(f"step_codes_to = {hi}")
    print(f"core_null_code = {core_null:.3f}")
    print(f"eo_pct = {eout / IB * 100:.4f}")
    print(f"step_out_na = {step_out * 1e9:.3f}")
    print(f"copy_step_out_na = {copy_step_out * 1e9:.3f}")


if __name__ == "__main__":
    main()
