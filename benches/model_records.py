#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as am  # noqa: E402
from benches import model  # noqa: E402

IB = 2e-6
WORKERS = 2


def fail(message):
    sys.exit(f"model_records: {message}")


def parameter(params, name):
    match = re.search(rf"^{name} (.+)$", open(params).read(), re.M)
    if not match:
        fail(f"{params} has no {name}")
    return [float(v) for v in match.group(1).split()]


def gain(params, code):
    k = parameter(params, "scale_gain")
    return k[0] + sum(k[b + 1] for b in range(4) if code >> b & 1)


def search_code(log, name="search_code"):
    match = re.search(rf"^{name} = (\d+)$", log, re.M)
    if not match or not re.search(r"^search_done = 1$", log, re.M):
        fail("the model's search did not finish")
    return int(match.group(1))


def harmonics(path, periods, start=21e-6, f0=200e3, top=15):
    """THD over H2 to H7, and each harmonic to `top`, over whole periods."""
    try:
        data = am.read_wrdata(path)
        figures = am.thd(data.real("time"), data.real("iout"), f0, start, periods, x=data.real("iin"), ib=IB)
        t, y = data.real("time"), data.real("iout")
    except am.MeasureError as error:
        fail(str(error))
    samples = 256 * periods
    grid = start + np.arange(samples) / (256 * f0)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, y)))
    fundamental = spectrum[periods]
    figures["harmonics"] = {h: 20 * math.log10(max(spectrum[h * periods] / fundamental, 1e-10)) for h in range(2, top + 1)}
    return figures


def header(what, corner, params, command):
    return [f"# {what} at {corner}, on the model (model/abesin_model.sv) with the parameters of the model",
            f"# bench's block runs ({os.path.relpath(params, ROOT)}), written by {command},",
            f"# {datetime.date.today().isoformat()}"]


# ---- PRODUCTION TRIM PROCEDURE ----

def procedure(folder, params, corner, command):
    """Both phases of the search at the stored scale code, every scale code with both codes held
    watching H3, then both phases again at the code of the least H3."""
    stored = int(parameter(params, "scale_stored")[0])
    log, _ = model.model_run(folder, params, "procedure_search", ["+record_us=16", "+periods=1"])
    trim = search_code(log)
    copy = search_code(log, "search_copy_code")

    def one(code):
        _, wave = model.model_run(folder, params, f"procedure_scale{code}",
                                  [f"+scale={code}", f"+trim={trim}", f"+copy_trim={copy}"])
        return code, harmonics(wave, 4)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(pool.map(one, range(16)))
    chosen = min(runs, key=lambda c: runs[c]["h3_dbc"])

    # final search at the chosen code, then its triangle
    log, wave = model.model_run(folder, params, "procedure_final", [f"+scale={chosen}"])
    final = harmonics(wave, 4)
    lines = header("Production trim procedure", corner, params, command)
    lines += [f"# two-phase search at the stored scale code {stored}: trim code {trim}, copy code {copy}; then each",
              "# scale code with both codes held, 4 periods of the 200 kHz triangle at +-Ib/2; then the two-phase",
              "# search again at the code of the least H3, and its triangle",
              "scale  k       thd_dbc  h2_dbc   h3_dbc   peak_ratio"]
    for code in range(16):
        r = runs[code]
        lines.append(f"{code:5d}  {gain(params, code):.4f}  {r['thd_dbc']:7.2f}  {r['h2_dbc']:7.2f}  {r['h3_dbc']:7.2f}  {r['peak_ratio']:.4f}")
    lines += [f"search_code = {trim}", f"search_copy_code = {copy}", f"chosen_code = {chosen}", f"stored_code = {stored}",
              f"final_search_code = {search_code(log)}", f"final_search_copy_code = {search_code(log, 'search_copy_code')}",
              f"thd_chosen_dbc = {runs[chosen]['thd_dbc']:.2f}", f"thd_final_dbc = {final['thd_dbc']:.2f}",
              f"thd_stored_dbc = {runs[stored]['thd_dbc']:.2f}"]
    return lines


# ---- TRANSFER CURVE AND LONG SPECTRUM ----

def transfer(folder, params, corner, command):
    """Quasi-static transfer over +-Ib/2, from a 1 kHz triangle a tenth wider, after the search."""
    _, wave = model.model_run(folder, params, "transfer", ["+freq=1e3", "+periods=1", "+sample_ns=500", "+amplitude=1.1e-6",
                                                           "+record_us=16", "+step_ns=10"])
    try:
        data = am.read_wrdata(wave)
        iin, iout = data.real("iin"), data.real("iout")
    except am.MeasureError as error:
        fail(str(error))
    # the rising quarter-to-quarter half, from -Ib/2 to +Ib/2
    rising = np.nonzero(np.diff(iin) > 0)[0]
    order = np.argsort(iin[rising])
    x, y = iin[rising][order], iout[rising][order]
    grid = np.linspace(-IB / 2, IB / 2, 101)
    if x[0] > grid[0] + 1e-9 or x[-1] < grid[-1] - 1e-9:
        fail("the transfer run does not reach +-Ib/2")
    model_out = np.interp(grid, x, y)
    ideal = 0.3 * IB * np.sin(math.pi * grid / IB)
    # best sine of the same shape
    amplitude = float(np.dot(model_out, ideal) / np.dot(ideal, ideal))
    offset = float(np.interp(0.0, grid, model_out))
    lines = header("Transfer curve, Iout against Iin", corner, params, command)
    lines += ["# ideal: 0.3 Ib sin(pi Iin / Ib); amperes",
              f"# error from the ideal at most {np.max(np.abs(model_out - ideal)) / IB * 100:.2f}% of Ib; from the best-fit sine",
              f"# ({amplitude:.4f} x the ideal) at most {np.max(np.abs(model_out - amplitude * ideal)) / IB * 100:.2f}% of Ib;"
              f" output at Iin = 0: {offset / IB * 100:.3f}% of Ib",
              "iin iout_model iout_ideal"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(grid, model_out, ideal)]
    return lines


def spectrum(folder, params, corner, command, periods=64):
    log, wave = model.model_run(folder, params, "spectrum", [f"+periods={periods}"])
    figures = harmonics(wave, periods)
    lines = header(f"Output spectrum over {periods} periods", corner, params, command)
    lines += [f"# 200 kHz triangle at +-Ib/2 after the two-phase search (trim code {search_code(log)},"
              f" copy code {search_code(log, 'search_copy_code')}),",
              f"# stored scale code, {periods} whole periods from 21 us, 256 points a period, rectangular window",
              "# the model is noiseless, so only the harmonics are given",
              f"thd_dbc = {figures['thd_dbc']:.2f}", f"peak_ratio = {figures['peak_ratio']:.4f}"]
    lines += [f"h{h}_dbc = {v:.2f}" for h, v in figures["harmonics"].items()]
    return lines


# ---- THE PROCEDURE ON TRANSISTORS ----

def transistors(sweep, corner):
    """The H3 rule applied to a recorded transistor sweep of the sine bench, in which every scale
    code ran both phases of its own search."""
    rows = {}
    for line in open(sweep):
        if not line.startswith("sine "):
            continue
        fields = dict(re.findall(r"(\w+)=(-?[\d.e+-]+)", line))
        try:
            code = int(float(fields["scale_force"]))
            rows[code] = {key: float(fields[key]) for key in
                          ("trim_code", "copy_code", "thd_dbc", "h2_dbc", "h3_dbc", "peak_ratio")}
        except (KeyError, ValueError):
            fail(f"{sweep}: unparsed line, or no copy code (a sweep of the one-phase search): {line.strip()[:80]!r}")
    if sorted(rows) != list(range(16)):
        fail(f"{sweep} holds scale codes {sorted(rows)}, need 0 to 15")
    codes = sorted({(int(r["trim_code"]), int(r["copy_code"])) for r in rows.values()})
    stored = int(re.search(rf"^\.param scale_{corner} = (\d+)$", open(os.path.join(ROOT, "signoff", "scale_code.spice")).read(), re.M).group(1))
    chosen = min(rows, key=lambda c: rows[c]["h3_dbc"])
    if len(codes) == 1:
        held = ["# so holding the first search's codes gives the same runs."]
    else:
        held = ["# so the H3 column reads each code after its own search, not with the first search's codes held."]
    lines = [f"# Production trim procedure at {corner}, on transistors (extracted core, the other leaves from their",
             f"# schematics): the H3 rule applied to {os.path.relpath(sweep, ROOT)}, written by make model-records,",
             f"# {datetime.date.today().isoformat()}. Each code of that sweep ran both phases of its own search; the",
             f"# (trim, copy) codes were {', '.join(f'({t}, {c})' for t, c in codes)},"] + held + [
             "# The row of the chosen code is the macro after the final search at that code.",
             "scale  trim  copy  thd_dbc  h2_dbc   h3_dbc   peak_ratio"]
    for code in range(16):
        r = rows[code]
        lines.append(f"{code:5d}  {int(r['trim_code']):4d}  {int(r['copy_code']):4d}  {r['thd_dbc']:7.2f}  {r['h2_dbc']:7.2f}"
                     f"  {r['h3_dbc']:7.2f}  {r['peak_ratio']:.4f}")
    lines += [f"search_code = {int(rows[stored]['trim_code'])}", f"search_copy_code = {int(rows[stored]['copy_code'])}",
              f"chosen_code = {chosen}", f"stored_code = {stored}",
              f"final_search_code = {int(rows[chosen]['trim_code'])}", f"final_search_copy_code = {int(rows[chosen]['copy_code'])}",
              f"thd_chosen_dbc = {rows[chosen]['thd_dbc']:.2f}", f"thd_final_dbc = {rows[chosen]['thd_dbc']:.2f}",
              f"thd_stored_dbc = {rows[stored]['thd_dbc']:.2f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="records on the model too long for CI")
    parser.add_argument("record", choices=["procedure", "transfer", "spectrum", "transistors"])
    parser.add_argument("--params", help="model_params.txt of a model bench run")
    parser.add_argument("--sweep", help="a recorded scale-code sweep, for transistors")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", help="work folder")
    parser.add_argument("--out", required=True, help="record file")
    args = parser.parse_args()
    if args.record == "transistors":
        if not args.sweep or not os.path.isfile(args.sweep):
            fail(f"the sweep {args.sweep} is missing")
        lines = transistors(os.path.abspath(args.sweep), args.corner)
        with open(args.out, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print("\n".join(lines))
        return
    if not args.params or not args.folder:
        fail("--params and --folder are needed")
    if not os.path.isfile(args.params):
        fail(f"{args.params} is missing: run the model bench at {args.corner} first")
    os.makedirs(args.folder, exist_ok=True)
    command = f"make model-records ({args.record})"
    params = os.path.abspath(args.params)
    lines = {"procedure": procedure, "transfer": transfer, "spectrum": spectrum}[args.record](
        os.path.abspath(args.folder), params, args.corner, command)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if not line[0].isdigit() and not line.startswith("-")))


if __name__ == "__main__":
    main()
