#!/usr/bin/env python3
"""Usage: samples.py SIM_FOLDER BENCH [BENCH ...] > FILE.csv"""
import os
import re
import sys

LOGS = ("post.log", "command.log", "run.log")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    found = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        for line in open(path, errors="replace"):
            match = FIGURE.match(line)
            if match and match.group(1) not in found:
                found[match.group(1)] = match.group(2)
    return found


def sample_runs(root):
    """The mismatch sample folders of one bench, in corner and sample order."""
    return sorted((d for d in os.listdir(root) if "_sample_" in d),
                  key=lambda d: (d.split("_sample_")[0], int(d.split("_sample_")[1])))


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    spec = os.path.join(sys.argv[1], "spec")
    for bench in sys.argv[2:]:
        root = os.path.join(spec, bench)
        if not os.path.isdir(root):
            sys.exit(f"samples: no runs of {bench} in {spec}")
        runs = sample_runs(root)
        if not runs:
            sys.exit(f"samples: no mismatch samples of {bench} in {root}")
        names = []
        table = []
        for run in runs:
            values = figures(os.path.join(root, run))
            table.append((run, values))
            names += [n for n in values if n not in names]
        # A run that printed no figure keeps its row, with empty figures.
        print("bench,run," + ",".join(names))
        for run, values in table:
            print(f"{bench},{run}," + ",".join(values.get(n, "") for n in names))


if __name__ == "__main__":
    main()
