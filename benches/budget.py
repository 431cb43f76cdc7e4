#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import subprocess
import sys
import tempfile
import time

IB = 2e-6
UNIT = 20e-9  # one code of the copy DAC at the output
COPY_RANGE = 310e-9  # copy DAC, 15.5 codes either side
TRIM_RANGE = 31.5  # input DAC codes either side
STEP_MAX = 1.6  # largest input DAC step in codes, the step_max_codes row
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CORNERS = {
    "tt": ("tt", "typical", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", "high", -20, 1.62),
    "ff_hot": ("ff", "low", "low", 85, 1.98),
}
# A_VT of each model (V um) and its geometry factor, from the kit's models_global and models_fet.
# The threshold is the kit's only mismatch term, its sigma A_VT / sqrt(W L) times that factor.
AVT = {
    "sky130_fd_pr__nfet_01v8": (3.356e-3, lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)),
    "sky130_fd_pr__nfet_01v8_lvt": (5.456e-3, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8": (5.856e-3, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8_lvt": (1.089e-2, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8_hvt": (5.5e-3, lambda w, l: 1.0),
}
# budget groups by instance path, first match wins
# Branch A and its fold serve the core and the copies alike, and so does the fold-back diode
# N6D behind PFA6; D's fold serves both too. E, the fold legs into D5 and D6 and N6 serve the
# core alone, F, the legs into N1 and N2 and N6C the copies alone.
GROUPS = [
    (r"xcore\.xm[1-6]$", "core pairs M1-M6"),
    (r"xcore\.xmr$", "VG replica"),
    (r"xcore\.xfb?[12]$", "bulk drivers and their sinks"),
    (r"xcore\.xp[34]c?$", "branch sources I3 I4"),
    (r"xcore\.xp[56]c?$", "branch sources I5 I6 (DC)"),
    (r"xcore\.xp[56]p$|xbias\.xpl$|xbias\.xnlb?$", "copies' DC"),
    (r"xcore\.xns[12]$", "tail"),
    (r"xtrim\.x(nin2?|nrf)c?$", "input and reference diodes"),
    (r"xtrim\.xbr(a2?|d)\.|xtrim\.xpf([ad]|a6)c?$|xtrim\.xn6dc?$", "scalers A, D, their folds and the fold-back diode (core and copies)"),
    (r"xtrim\.xbre\.|xtrim\.xpf(a5|d6)c?$|xtrim\.xn6$", "scaler E, the fold legs and N6 (core)"),
    (r"xtrim\.xbrf\.|xtrim\.xpf(a1|d2)c?$|xtrim\.xn6c$", "scaler F, the fold legs and N6C (copies)"),
    (r"xtrim\.x(nc[ab]|pnc|c[a-f])$", "scaler cascodes and their line"),
    (r"xtrim\.x(cu|cs|cp[12]$|cq[12]$|dump|pdr)", "copy DAC, its steering and return"),
    (r"xtrim\.x(ps[12]|pk[npu]|nk[ndp])$", "park switches"),
    (r"xtrim\.x(u|s[0-5hn]|ndb|pdc)", "input DAC and its return"),
    (r"xbias\.x(pi|pf|npi\d?|ppi)$", "input bias Ib_in"),
    (r"xout\.", "output stage"),
    (r"xtrim\.xi[pn]_", "select inverters"),
    (r"xbias\.", "bias lines, VS0 and the replica's feeds"),
]


def fail(message):
    sys.exit(f"budget: {message}")


def leaf_files(root):
    """The leaf cells as simulated: the xschem netlists that make netlist writes."""
    files = sorted(glob.glob(os.path.join(root, "build", "xschem", "abesin_*.spice")))
    if not files:
        fail("no leaf cells found (make netlist)")
    return files


def lines_in_cells(text):
    """Each line of a netlist with the subcircuit it sits in, or None outside one."""
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        yield cell, line


def with_gate_sources(text):
    """Each MOS in a subcircuit gets V__NAME in series with its gate. Returns text and devices."""
    out, devices = [], []
    for cell, line in lines_in_cells(re.sub(r"\n\+", " ", text)):
        words = line.split(" $")[0].split()
        if cell and words and words[0][0] in "xX" and len(words) > 5 and words[5] in AVT:
            name, gate = words[0], words[2]
            params = {k.lower(): v for k, v in re.findall(r"(\w+)=([\d.eE+-]+)(?=\s|$)", line)}
            if "w" not in params or "l" not in params:
                fail(f"no w or l on {cell} {name}")
            node = f"{gate}__g{name}"
            words[2] = node
            out.append(f"V__{name} {node} {gate} dc 0")
            out.append(" ".join(words))
            devices.append((cell, name.lower(), words[5], float(params["w"]), float(params["l"])))
            continue
        out.append(line)
    return "\n".join(out) + "\n", devices


def instances(root_cells, devices):
    """Expand the hierarchy of spice/abesin.spice into instance paths of every MOS."""
    by_cell = {}
    for cell, name, model, w, l in devices:
        by_cell.setdefault(cell, []).append((name, model, w, l))
    children = {}
    for text in root_cells:
        for cell, line in lines_in_cells(re.sub(r"\n\+", " ", text)):
            words = line.split()
            if cell and words and words[0][0] in "xX" and words[-1].lower().startswith("abesin"):
                target = [w for w in words[1:] if "=" not in w][-1].lower()
                children.setdefault(cell, []).append((words[0].lower(), target))
    paths = []

    def walk(cell, prefix):
        for name, model, w, l in by_cell.get(cell, []):
            paths.append((f"{prefix}.{name}", f"{prefix}.v__{name}".replace("xdut.", "v.xdut.", 1), model, w, l))
        for name, target in children.get(cell, []):
            walk(target, f"{prefix}.{name}")

    walk("abesin", "xdut")
    # The idle comparator carries no current and the junction stand-ins are not transistors,
    # so both are left out. A unit array counts once, by its first unit weighted by sqrt(count).
    kept, units = [], {}
    for entry in paths:
        match = re.search(r"(.*\.x(?:c?u\d_|uc))(\d+)$", entry[0])
        if match:
            units.setdefault(match.group(1), []).append(entry)
        elif not re.search(r"\.xcmp\.|\.xj[a-z0-9]+$", entry[0]):
            kept.append(entry + (1.0,))
    for members in units.values():
        kept.append(members[0] + (math.sqrt(len(members)),))
    if not any(".xtrim." in entry[0] for entry in kept):
        fail("no MOS of abesin_trim found under abesin")
    return kept


def header(corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    lines = ["* Abesin offset budget", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    rc = "nom" if res == "typical" else res
    for name in (f"parameters_fet_{process}", f"parameters_res_{rc}", f"parameters_cap_{'nom' if cap == 'typical' else cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {PDK}/continuous/{name}.spice")
    lines += [f".include {PDK}/corners/{process}.spice", f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}.spice", f".include {PDK}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", ".option reltol=1e-5"]
    return "\n".join(lines) + "\n"


# Both DACs at their first trial codes (100000b, 10000b) and CMP_EN low, so the copy DAC's
# half unit sits on its use side. COPY_PARK is moved by the control script.
BENCH = """
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
IB 0 ib 2u
RIB ib 0 100meg
IIN 0 iin 0
RIIN iin 0 100meg
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0
XSC s3 s2 s1 s0 scode abesin_scale_code
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
VCK ck 0 0
VEN en 0 0
VC4 c4 0 {vdd}
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VPARK park 0 0
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
"""


def core_current(device):
    return f"@m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8[id]"


def set_code(prefix, bits, code, vdd):
    return [f"alter V{prefix}{b} dc = {vdd if code >> b & 1 else 0}" for b in range(bits)]


def run(corner, root, scale):
    texts, devices = [], []
    for path in leaf_files(root):
        text, found = with_gate_sources(open(path).read())
        texts.append(text)
        devices += found
    top = open(os.path.join(root, "spice", "abesin.spice")).read()
    paths = instances(texts + [top], devices)
    sigma = {}
    for path, source, model, w, l, weight in paths:
        avt, factor = AVT[model]
        sigma[path] = avt * factor(w, l) / math.sqrt(w * l)
    vdd = CORNERS[corner][4]

    # NOMINAL POINTS
    # In use and parked at the first trial codes, then the input DAC's step from 31 to 32
    # with the copies parked and the copy DAC's step from 15 to 16 in use.
    lets = ["let iout = (i(VMP) - i(VMN))/2", f"let core = ({core_current('xm1')} - {core_current('xm2')})/2"]
    park, use = f"alter VPARK dc = {vdd}", "alter VPARK dc = 0"

    def point(label):
        return ["op"] + lets + [f"echo RESULT {label} $&iout $&core"]

    body = point("nominal 0 use") + ["echo SCALE $&v(scode)"] + [park] + point("nominal 0 park")
    body += set_code("T", 6, 31, vdd) + point("trim31 0 park") + set_code("T", 6, 32, vdd) + [use]
    body += set_code("C", 5, 15, vdd) + point("copy15 0 use") + set_code("C", 5, 16, vdd)

    # ONE POINT PER DEVICE, SIGN AND PARK STATE
    for path, source, model, w, l, weight in paths:
        body += [f"alter {source} dc = {sigma[path]:.6e}"] + point(f"{path} 1 use")
        body += [park] + point(f"{path} 1 park")
        body += [f"alter {source} dc = {-sigma[path]:.6e}"] + point(f"{path} -1 park")
        body += [use] + point(f"{path} -1 use") + [f"alter {source} dc = 0"]
    expected = 4 + 4 * len(paths)

    with tempfile.TemporaryDirectory() as work:
        for i, text in enumerate(texts):
            open(os.path.join(work, f"leaf{i}.spice"), "w").write(text)
        deck = header(corner) + "".join(f".include leaf{i}.spice\n" for i in range(len(texts)))
        deck += f".include {root}/spice/abesin.spice\n.include {root}/signoff/scale_code.spice\n"
        if scale is not None:
            deck += f".param scale_force = {scale}\n"
        deck += BENCH + ".control\nset num_threads=1\n" + "\n".join(body) + "\n.endc\n.end\n"
        open(os.path.join(work, "budget.sp"), "w").write(deck)
        began = time.time()
        result = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=work, capture_output=True, text=True)
        elapsed = time.time() - began
    # A failed operating point leaves the last vectors in place, so its RESULT line would
    # repeat the point before it. Any failure stops the run.
    if result.returncode or re.search(r"(?i)simulation\(s\) aborted|doAnalyses", result.stdout + result.stderr):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"ngspice failed at {corner}")
    rows, codes = {}, re.findall(r"^SCALE (\S+)", result.stdout, re.M)
    if len(codes) != 1 or float(codes[0]) < 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"no scale code at {corner} (read {codes})")
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            words = line.split()
            if len(words) != 6:
                fail(f"unparsed line {line!r}")
            rows[(words[1], int(words[2]), words[3])] = (float(words[4]), float(words[5]))
    if len(rows) != expected:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"{len(rows)} of {expected} operating points came back")
    sys.stderr.write(f"budget: {expected} operating points at {corner} in {elapsed:.0f} s\n")
    return paths, sigma, rows, int(round(float(codes[0])))


def group_of(path):
    for pattern, group in GROUPS:
        if re.search(pattern, path):
            return group
    return "other"


def figures(up, down, weight):
    """The odd part of the two signs, scaled to the unit array, and the even part left over."""
    return weight * (up - down) / 2, (up + down) / 2


def report(corner, scale, code, paths, sigma, rows, out):
    use0, park0 = rows[("nominal", 0, "use")], rows[("nominal", 0, "park")]
    trim_step = park0[0] - rows[("trim31", 0, "park")][0]
    copy_step = use0[0] - rows[("copy15", 0, "use")][0]
    if trim_step <= 0 or copy_step <= 0:
        fail(f"a DAC step does not raise the output (input {trim_step:.3e} A, copy {copy_step:.3e} A)")

    # What each phase sees. Phase 1 nulls the parked output, core + e_o, so the core is left
    # at -e_o. Phase 2 nulls what un-parking adds beside the core, the copies' offset; the
    # input DAC's half unit moves on the same edge, which changes the core alone.
    def seen(point):
        (iout_use, core_use), (iout_park, core_park) = point
        return {"parked": iout_park, "eo": iout_park - core_park,
                "copies": (iout_use - core_use) - (iout_park - core_park), "untrimmed": iout_use}

    nominal = seen((use0, park0))
    keys = ("parked", "eo", "copies", "untrimmed")
    per_group, per_device = {}, []
    for path, source, model, w, l, weight in paths:
        up = seen((rows[(path, 1, "use")], rows[(path, 1, "park")]))
        down = seen((rows[(path, -1, "use")], rows[(path, -1, "park")]))
        share, bend = {}, {}
        for key in keys:
            share[key], even = figures(up[key], down[key], weight)
            bend[key] = even - nominal[key]
        per_device.append((path, sigma[path], share, bend))
        group = per_group.setdefault(group_of(path), dict.fromkeys(keys, 0.0))
        for key in keys:
            group[key] += share[key] ** 2
        group["count"] = group.get("count", 0) + 1
    total = {key: math.sqrt(sum(g[key] for g in per_group.values())) for key in keys}

    na = 1e9
    setting = f"SCALE {code}" + (" forced" if scale is not None else ", the stored code")
    lines = [f"# budget.py --corner {corner}{f' --scale {scale}' if scale is not None else ''}: one operating point per "
             f"device, sign and park state, threshold mismatch of the kit, Iin = 0, TRIM = 100000b, COPY_TRIM = 10000b, "
             f"CMP_EN low, {setting}",
             f"nominal parked_na = {nominal['parked'] * na:.3f}, eo_na = {nominal['eo'] * na:.3f}, "
             f"copies_na = {nominal['copies'] * na:.3f}, untrimmed_na = {nominal['untrimmed'] * na:.3f}",
             f"input DAC step at the output, TRIM 31 to 32 parked: {trim_step * na:.2f} nA; "
             f"copy DAC step, COPY_TRIM 15 to 16: {copy_step * na:.2f} nA",
             "",
             "Phase 1 nulls the parked output (core + e_o) with the input DAC and leaves the core at -e_o, "
             "a shift of e_o / (2 Ib) in x. Phase 2 nulls the copies' offset with the copy DAC. "
             "Untrimmed: in use at the first trial codes. 1 sigma shares:",
             "",
             "| group | devices | phase 1: parked output (nA) | phase 1: e_o (nA) | core shift (% in x) "
             "| phase 2: copies (nA) | phase 2 (codes of 20 nA) | untrimmed output offset (nA) |",
             "|---|---|---|---|---|---|---|---|"]

    def row(name, count, v):
        return (f"| {name} | {count} | {v['parked'] * na:.1f} | {v['eo'] * na:.1f} | {v['eo'] / (2 * IB) * 100:.2f} "
                f"| {v['copies'] * na:.1f} | {v['copies'] / UNIT:.2f} | {v['untrimmed'] * na:.1f} |")

    order = sorted(per_group.items(), key=lambda item: (-item[1]["copies"], -item[1]["eo"], -item[1]["untrimmed"]))
    for name, group in order:
        lines.append(row(name, group["count"], {key: math.sqrt(group[key]) for key in keys}))
    lines.append(row("all", len(paths), total))

    # copy DAC range and the input DAC's
    # The copy DAC's own part at 10000b is half a step, which the nominal leaves out.
    nominal["copies"] -= copy_step / 2
    residual = STEP_MAX / 2 * trim_step
    need = 3 * total["copies"] + residual + abs(nominal["copies"])
    trim_need = (3 * total["parked"] + abs(nominal["parked"])) / trim_step
    lines += ["", "Copy DAC range (+-310 nA at the output):",
              "| term | nA |", "|---|---|",
              f"| copies' offset, 3 sigma | {3 * total['copies'] * na:.1f} |",
              f"| phase 1's residual at the core's output, half of a {STEP_MAX}-code step | {residual * na:.1f} |",
              f"| nominal, copy DAC at 15.5 | {nominal['copies'] * na:.1f} |",
              f"| needed | {need * na:.1f} |",
              f"| margin | {(COPY_RANGE - need) * na:.1f} |",
              "", f"Input DAC range: 3 sigma of the parked output and its nominal need {trim_need:.1f} codes of {TRIM_RANGE}.",
              "", "Largest devices (1 sigma of VT; bend = the even part, a check of linearity):",
              "| device | sigma VT (mV) | e_o (nA) | bend (nA) | copies (nA) | bend (nA) | untrimmed (nA) |",
              "|---|---|---|---|---|---|---|"]
    ranked = sorted(per_device, key=lambda d: -max(abs(d[2]["copies"]), 4 * abs(d[2]["eo"]), abs(d[2]["untrimmed"]) / 4))
    for path, sig, share, bend in ranked[:30]:
        lines.append(f"| {path} | {sig * 1e3:.2f} | {share['eo'] * na:.2f} | {bend['eo'] * na:.2f} | {share['copies'] * na:.1f} "
                     f"| {bend['copies'] * na:.2f} | {share['untrimmed'] * na:.1f} |")
    lines += ["",
              f"eo_sigma_pct = {total['eo'] / IB * 100:.3f}",
              f"shift_sigma_pct = {total['eo'] / (2 * IB) * 100:.3f}",
              f"parked_sigma_codes = {total['parked'] / trim_step:.3f}",
              f"copies_sigma_na = {total['copies'] * na:.2f}",
              f"copies_sigma_codes = {total['copies'] / UNIT:.3f}",
              f"copy_need_na = {need * na:.1f}",
              f"copy_margin_na = {(COPY_RANGE - need) * na:.1f}",
              f"offset_sigma_pct = {total['untrimmed'] / IB * 100:.3f}"]
    if "other" in per_group:
        lines.append(f"ungrouped = {per_group['other']['count']}")
    text = "\n".join(lines) + "\n"
    if out:
        open(out, "w").write(text)
    print(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--scale", type=int, choices=range(16), help="force a scale code in place of the stored one")
    parser.add_argument("--out")
    args = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    paths, sigma, rows, code = run(args.corner, root, args.scale)
    report(args.corner, args.scale, code, paths, sigma, rows, args.out)


if __name__ == "__main__":
    main()
