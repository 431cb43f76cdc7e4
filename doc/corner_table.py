#!/usr/bin/env python3
import argparse
import csv
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- corner table: begin -->"
END = "<!-- corner table: end -->"

# datasheet rows: sign-off row, label, limit as printed, digits, where the figure comes from
ROWS = [
    ("thd_corners", "THD, H2 to H7, at the stored scale code", "<= -30 dBc", 1, "extracted core"),
    ("thd", "THD with mismatch, 4 samples", "<= -30 dBc", 1, "extracted core"),
    ("drive_h2", "Static H2 of the drive paths, 8 samples", "<= -40 dBc", 1, "extracted core"),
    ("peak", "Peak output over Ib", "0.24 to 0.36", 3, "extracted core"),
    ("snr", "Output SNR, 10 kHz to 1 MHz (.noise)", ">= 36 dB", 1, "extracted core"),
    ("noise_spot", "Spot noise at 100 kHz (.noise)", "stretch <= 2.5 pA/rtHz", 2, "extracted core"),
    ("offset_untrimmed", "Input offset before the search, 8 samples", "reported", 2, "extracted core"),
    ("offset_trimmed", "Input offset after the search, 8 samples", "+-2% of Ib", 2, "extracted core"),
    ("search_clocks", "Search clocks, 8 samples", "<= 12", 0, "extracted core"),
    ("search_error", "Codes from the exhaustive best, 8 samples", "<= 1", 0, "extracted core"),
    ("core_shift", "Core shift left by both phases, 8 samples", "+-1.1% of x", 2, "extracted core"),
    ("copy_code_range", "Copy code, 8 samples", "1 to 30", 0, "extracted core"),
    ("bw", "Bandwidth at zero input", ">= 2 MHz", 2, "extracted core"),
    ("idd", "Supply current, comparator idle", "<= 40 uA at tt", 1, "extracted core"),
    ("body_bias", "Body-source forward bias", "<= 300 mV", 0, "extracted core"),
    ("dnw_stray", "Deep n-well stray current", "<= 1% of Ib", 3, "extracted core"),
    ("headroom", "Output-pair headroom", ">= 4 UT", 1, "extracted core"),
    ("cmp_offset", "Comparator offset, mean +- 3 sigma of 12", "+-0.5% of Ib", 2, "extracted core"),
    ("stability", "Least phase margin of the local loops", ">= 45 deg", 1, "extracted core"),
    ("startup", "Settling after a 10 us supply ramp", "<= 20 us", 2, "extracted core"),
    ("body_bias_startup_fast", "Body-source forward bias, 1 us supply ramp", "<= 300 mV", 0, "extracted core"),
    ("body_bias_startup_late", "Body-source forward bias, IB 5 us after the supply", "<= 300 mV", 0, "extracted core"),
    ("clamp_leak", "Start-up clamps' current from a well", "<= 1 nA", 3, "extracted core"),
    ("model_thd", "Model THD against the transistors", "<= 3 dB at tt", 2, "model and extracted core"),
    ("model_thd_typ", "Model THD", "<= -30 dBc at tt", 1, "model"),
]


def fail(message):
    sys.exit(f"corner_table: {message}")


def read(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = re.split(r"[ ,]", record["where"])[0]
                if corner not in CORNERS:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    fail(f"{path}: {record['row']} at {record['where']} is {record['value']!r}")
                values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["unit"]))
    except (OSError, KeyError) as error:
        fail(f"{path}: {error}")
    return values


def cell(entries, digits):
    if not entries:
        return "-"
    numbers = sorted(v for v, _ in entries)
    unit = entries[0][1]
    text = f"{numbers[0]:.{digits}f}" if len(set(numbers)) == 1 else f"{numbers[0]:.{digits}f} to {numbers[-1]:.{digits}f}"
    return f"{text} {unit}".strip()


def table(values, run):
    lines = [BEGIN, f"<!-- written by doc/corner_table.py from {run} -->",
             "| Figure | Limit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, label, limit, digits, source in ROWS:
        if row not in values:
            fail(f"the run has no figure of the row {row}")
        cells = [cell(values[row].get(corner, []), digits) for corner in CORNERS]
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {source} |")
    lines.append(END)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's per-corner table from a sign-off run")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args()
    text = open(args.datasheet).read()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        fail(f"{args.datasheet} must hold the markers once each")
    new = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: table(read(args.values), args.run), text, flags=re.S)
    with open(args.datasheet, "w") as handle:
        handle.write(new)


if __name__ == "__main__":
    main()
