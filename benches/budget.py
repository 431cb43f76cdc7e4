#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import subprocess
import sys
import tempfile

IB = 2e-6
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
# budget groups by instance path
GROUPS = [
    (r"xcore\.xm[1-6]$", "core pairs M1-M6"),
    (r"xcore\.xmr$", "VG replica"),
    (r"xcore\.xfb?[12]$", "bulk drivers and their sinks"),
    (r"xcore\.xp[34]c?$", "branch sources I3 I4"),
    (r"xcore\.xp[56]c?$", "branch sources I5 I6 (DC)"),
    (r"xcore\.xp[56]p$|xbias\.xpl$|xbias\.xnlb?$", "copies' DC"),
    (r"xcore\.xns[12]$", "tail"),
    (r"xtrim\.xbr[abc]\.", "scalers on IIN"),
    (r"xtrim\.xbr[def]\.", "scalers on the reference"),
    (r"xtrim\.x(nin|nrf)c?$", "input and reference diodes"),
    (r"xtrim\.xpf", "folds"),
    (r"xtrim\.x(nc[ab]|pnc|c[a-f])$", "scaler cascodes and their line"),
    (r"xtrim\.x(u|s[0-5hn]|ndb|pdc)", "DAC and its return"),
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
        for cell, line in lines_in_cells(text):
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
        match = re.search(r"(.*\.xu(?:\d_|c))(\d+)$", entry[0])
        if match:
            units.setdefault(match.group(1), []).append(entry)
        elif not re.search(r"\.xcmp\.|\.xj[a-z0-9]+$", entry[0]):
            kept.append(entry + (1.0,))
    for members in units.values():
        kept.append(members[0] + (math.sqrt(len(members)),))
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


def run(corner, root):
    texts, devices = [], []
    for path in leaf_files(root):
        text, found = with_gate_sources(open(path).read())
        texts.append(text)
        devices += found
    top = open(os.path.join(root, "spice", "abesin.spice")).read()
    paths = instances(texts + [top], devices)
    if not paths:
        fail("no MOS instances found under abesin")
    sigma = {}
    for path, source, model, w, l, weight in paths:
        avt, factor = AVT[model]
        sigma[path] = avt * factor(w, l) / math.sqrt(w * l)
    # one operating point per device and sign, gate source at +-sigma
    lets = ["let iout = (i(VMP) - i(VMN))/2", f"let core = ({core_current('xm1')} - {core_current('xm2')})/2"]
    body = ["op"] + lets + ["echo RESULT nominal 0 $&iout $&core"]
    for path, source, model, w, l, weight in paths:
        for sign in (1, -1):
            body += [f"alter {source} dc = {sign * sigma[path]:.6e}", "op"] + lets + [f"echo RESULT {path} {sign} $&iout $&core"]
        body.append(f"alter {source} dc = 0")
    with tempfile.TemporaryDirectory() as work:
        for i, text in enumerate(texts):
            open(os.path.join(work, f"leaf{i}.spice"), "w").write(text)
        deck = header(corner) + "".join(f".include leaf{i}.spice\n" for i in range(len(texts)))
        deck += f".include {root}/spice/abesin.spice\n.include {root}/signoff/scale_code.spice\n" + BENCH
        deck += ".control\nset num_threads=1\n" + "\n".join(body) + "\n.endc\n.end\n"
        open(os.path.join(work, "budget.sp"), "w").write(deck)
        result = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=work, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            words = line.split()
            if len(words) != 5:
                fail(f"unparsed line {line!r}")
            rows[(words[1], int(words[2]))] = (float(words[3]), float(words[4]))
    if ("nominal", 0) not in rows or len(rows) != 1 + 2 * len(paths):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"{len(rows)} of {1 + 2 * len(paths)} operating points came back")
    return paths, sigma, rows


def group_of(path):
    for pattern, group in GROUPS:
        if re.search(pattern, path):
            return group
    return "other"


def report(corner, paths, sigma, rows, out):
    iout0, core0 = rows[("nominal", 0)]
    per_group, per_device = {}, []
    for path, source, model, w, l, weight in paths:
        up, down = rows[(path, 1)], rows[(path, -1)]
        # e_out = core - iout is the output-side error that the search hides by shifting the
        # core, which then sits at s = e_out / (2 Ib) in x.
        d_iout = weight * (up[0] - down[0]) / 2
        d_eout = weight * ((up[1] - up[0]) - (down[1] - down[0])) / 2
        bend = ((up[1] - up[0]) + (down[1] - down[0])) / 2 - (core0 - iout0)
        per_device.append((abs(d_eout), path, sigma[path], d_iout, d_eout, bend))
        group = per_group.setdefault(group_of(path), [0.0, 0.0, 0])
        group[0] += d_iout ** 2
        group[1] += d_eout ** 2
        group[2] += 1
    total_iout = math.sqrt(sum(g[0] for g in per_group.values()))
    total_eout = math.sqrt(sum(g[1] for g in per_group.values()))
    lines = [f"# budget.py --corner {corner}: one operating point per device and sign, threshold mismatch of the kit, "
             f"Iin = 0, TRIM = 100000b, CMP_EN low, stored scale code",
             f"nominal iout_na = {iout0 * 1e9:.3f}, core_na = {core0 * 1e9:.3f}, e_out_na = {(core0 - iout0) * 1e9:.3f}",
             "", "| group | devices | 1 sigma of the untrimmed output offset (nA) | 1 sigma of e_out (nA) | e_out (% of Ib) | core shift after the search (% in x) |",
             "|---|---|---|---|---|---|"]
    for group, (v_iout, v_eout, count) in sorted(per_group.items(), key=lambda item: -item[1][1]):
        eout = math.sqrt(v_eout)
        lines.append(f"| {group} | {count} | {math.sqrt(v_iout) * 1e9:.1f} | {eout * 1e9:.1f} | {eout / IB * 100:.2f} | {eout / (2 * IB) * 100:.2f} |")
    lines.append(f"| all | {len(paths)} | {total_iout * 1e9:.1f} | {total_eout * 1e9:.1f} | {total_eout / IB * 100:.2f} | {total_eout / (2 * IB) * 100:.2f} |")
    lines += ["", "Largest devices (e_out per 1 sigma of VT; bend = the even part, a check of linearity):",
              "| device | sigma VT (mV) | output offset (nA) | e_out (nA) | bend (nA) |", "|---|---|---|---|---|"]
    for _, path, sig, d_iout, d_eout, bend in sorted(per_device, reverse=True)[:25]:
        lines.append(f"| {path} | {sig * 1e3:.2f} | {d_iout * 1e9:.1f} | {d_eout * 1e9:.1f} | {bend * 1e9:.2f} |")
    lines += ["", f"eout_sigma_pct = {total_eout / IB * 100:.3f}", f"shift_sigma_pct = {total_eout / (2 * IB) * 100:.3f}",
              f"offset_sigma_pct = {total_iout / IB * 100:.3f}"]
    text = "\n".join(lines) + "\n"
    if out:
        open(out, "w").write(text)
    print(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out")
    args = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    paths, sigma, rows = run(args.corner, root)
    report(args.corner, paths, sigma, rows, args.out)


if __name__ == "__main__":
    main()
