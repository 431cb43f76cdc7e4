#!/usr/bin/env python3
"""Usage: quad_records.py corners SIM_FOLDER CORNER [CORNER ...] > FILE.csv
       quad_records.py worst FILE.csv
       quad_records.py samples SIM_FOLDER > FILE.csv"""
import math
import os
import sys

from samples import figures, sample_runs

BENCH = "quad"
THD = ("thd_i_dbc", "thd_q_dbc")
PAIR = ("amplitude_match_pct", "phase_deg", "phase_error_deg")
SEARCH = ("trim_code_i", "copy_code_i", "done_i", "trim_code_q", "copy_code_q", "done_q")
COLUMNS = (THD + ("h2_i_dbc", "h3_i_dbc", "peak_i", "h2_q_dbc", "h3_q_dbc", "peak_q") + PAIR
           + SEARCH + ("idd_ua", "pc_peak_mv", "pc_100ns_mv", "pc_decision_mv"))
SUMMARY = THD + ("amplitude_match_pct", "phase_error_deg")


class RecordError(Exception):
    pass


def number(values, name, where):
    if name not in values or values[name] == "":
        raise RecordError(f"{where}: no figure {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise RecordError(f"{where}: {name} = {values[name]!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} = {values[name]} is not finite")
    return value


def corner_rows(folder, corners):
    rows = []
    for corner in corners:
        run = os.path.join(folder, "spec", BENCH, corner)
        if not os.path.isdir(run):
            raise RecordError(f"no run of {BENCH} at {corner} in {folder}")
        values = figures(run)
        rows.append((corner, {name: number(values, name, corner) for name in COLUMNS}))
    return rows


# WORST CORNER
# Without mismatch the two channels are one netlist, so the match and the phase error
# carry no corner's signature and the corners are ranked by the worse channel's THD.

def worst(rows):
    if not rows:
        raise RecordError("no corners to rank")
    return max(rows, key=lambda row: max(row[1][name] for name in THD))


def write_corners(rows, out):
    out.write("corner," + ",".join(COLUMNS) + "\n")
    for corner, values in rows:
        out.write(corner + "," + ",".join("%g" % values[name] for name in COLUMNS) + "\n")
    corner, values = worst(rows)
    out.write("# worst corner: %s, the highest THD of either channel (%.2f dBc)\n"
              % (corner, max(values[name] for name in THD)))


def read_corners(path):
    try:
        lines = [line.strip() for line in open(path) if line.strip() and not line.startswith("#")]
    except OSError as exc:
        raise RecordError(str(exc))
    if not lines or not lines[0].startswith("corner,"):
        raise RecordError(f"{path}: no corner table")
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(names):
            raise RecordError(f"{path}: garbled row {line!r}")
        values = dict(zip(names[1:], cells[1:]))
        rows.append((cells[0], {name: number(values, name, cells[0]) for name in THD}))
    return rows


# MISMATCH SAMPLES

def sample_rows(folder):
    root = os.path.join(folder, "spec", BENCH)
    if not os.path.isdir(root):
        raise RecordError(f"no runs of {BENCH} in {folder}")
    runs = sample_runs(root)
    if not runs:
        raise RecordError(f"no mismatch samples of {BENCH} in {root}")
    return [(run, figures(os.path.join(root, run))) for run in runs]


def summary(rows):
    lines = []
    missing = []
    for name in SUMMARY:
        values = []
        for run, found in rows:
            try:
                values.append(number(found, name, run))
            except RecordError as exc:
                missing.append(str(exc))
        if len(values) < 2:
            lines.append(f"{name}: fewer than two samples")
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        lines.append("%s: min %.4g, max %.4g, mean %.4g, sigma %.3g over %d samples"
                     % (name, min(values), max(values), mean, sigma, len(values)))
    return lines, missing


def write_samples(rows, out):
    out.write("run," + ",".join(COLUMNS) + "\n")
    for run, found in rows:
        out.write(run + "," + ",".join(found.get(name, "") for name in COLUMNS) + "\n")
    lines, missing = summary(rows)
    for line in lines:
        out.write("# " + line + "\n")
    for line in missing:
        out.write("# missed, " + line + "\n")
    return not missing


def main(argv):
    if len(argv) < 3 or argv[1] not in ("corners", "worst", "samples"):
        sys.exit(__doc__)
    try:
        if argv[1] == "corners":
            if len(argv) < 4:
                sys.exit(__doc__)
            write_corners(corner_rows(argv[2], argv[3:]), sys.stdout)
        elif argv[1] == "worst":
            print(worst(read_corners(argv[2]))[0])
        elif not write_samples(sample_rows(argv[2]), sys.stdout):
            sys.exit("quad_records: a sample printed no figure (listed in the record)")
    except RecordError as exc:
        sys.exit(f"quad_records: {exc}")


if __name__ == "__main__":
    main(sys.argv)
