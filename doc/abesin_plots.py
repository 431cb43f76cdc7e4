#!/usr/bin/env python3
import argparse
import datetime
import glob
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import abesin_measure as measure  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "abesin.toml")
LIMITS = os.path.join(ROOT, "signoff", "abesin.limits.toml")
SCALE_CODES = range(16)                  # the 4-bit SCALE input
SPECTRUM_TOP = 1.6e6                     # Hz, harmonic 8 of 200 kHz
FLOOR_DBC = -200.0                       # as the measurement library floors a zero
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100       # 640 x 400 px


class PlotError(Exception):
    """An input that cannot give a trustworthy plot."""


# READING INPUTS

def read_lines(path):
    try:
        with open(path, "r") as fh:
            return fh.read().splitlines()
    except FileNotFoundError:
        raise PlotError("%s does not exist" % path)
    except OSError as exc:
        raise PlotError("cannot read %s: %s" % (path, exc.strerror))
    except UnicodeDecodeError:
        raise PlotError("%s: not a text file" % path)


def read_toml(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError:
        raise PlotError("%s does not exist" % path)
    except OSError as exc:
        raise PlotError("cannot read %s: %s" % (path, exc.strerror))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise PlotError("%s: %s" % (path, exc))


def number(text, path, lineno):
    try:
        value = float(text)
    except ValueError:
        raise PlotError("%s line %d: '%s' is not a number"
                        % (path, lineno, text))
    if not math.isfinite(value):
        raise PlotError("%s line %d: '%s' is not finite" % (path, lineno, text))
    return value


def post_options(config, bench, names):
    """Options of the bench's post line, so the plot measures as the bench does."""
    for entry in read_toml(config).get("bench", []):
        if entry.get("name") == bench and "post" in entry:
            post = entry["post"]
            break
    else:
        raise PlotError("%s: no bench '%s' with a post line" % (config, bench))
    options = {}
    for name in names:
        found = re.search(r"--%s\s+(\S+)" % name, post)
        if not found:
            raise PlotError("%s: the post line of '%s' has no --%s"
                            % (config, bench, name))
        options[name] = found.group(1)
    return options


def spec_limit(limits, name, bound):
    for entry in read_toml(limits).get("spec", []):
        if entry.get("name") == name and bound in entry:
            return float(entry[bound])
    raise PlotError("%s: no row '%s' with a '%s' limit" % (limits, name, bound))


def run_file(folder, name):
    """The one file of that name in a signoff sim output folder."""
    if not os.path.isdir(folder):
        raise PlotError("%s does not exist (run the bench first)" % folder)
    hits = sorted(glob.glob(os.path.join(folder, "**", name), recursive=True))
    if not hits:
        raise PlotError("%s: no run folder holds %s" % (folder, name))
    if len(hits) > 1:
        raise PlotError("%s: %d run folders hold %s, one is needed"
                        % (folder, len(hits), name))
    return hits[0]


def file_date(path):
    stamp = os.path.getmtime(path)
    return datetime.datetime.fromtimestamp(
        stamp, datetime.timezone.utc).date().isoformat()


def read_figures(path):
    """A post.log, one 'name = value' a line."""
    figures = {}
    for lineno, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip():
            raise PlotError("%s line %d: not 'name = value'" % (path, lineno))
        figures[name.strip()] = number(value.strip(), path, lineno)
    if not figures:
        raise PlotError("%s: no figures" % path)
    return figures


def read_numbers(path, count):
    rows = [(k, line.split()) for k, line in enumerate(read_lines(path), 1)
            if line.strip()]
    if len(rows) != 1 or len(rows[0][1]) != count:
        raise PlotError("%s: expected one line of %d numbers" % (path, count))
    lineno, tokens = rows[0]
    return [number(token, path, lineno) for token in tokens]


def deck_temperature(path):
    for lineno, line in enumerate(read_lines(path), 1):
        found = re.match(r"\s*\.temp\s+(\S+)", line, re.I)
        if found:
            return number(found.group(1), path, lineno)
    raise PlotError("%s: no .temp line" % path)


def same_as_post(figures, post, path, rename=lambda name: name):
    """Each figure, printed as the bench prints it (%.6g), must equal its
    post.log entry."""
    for name, value in figures.items():
        key = rename(name)
        if key not in post:
            raise PlotError("%s has no %s" % (path, key))
        if "%.6g" % value != "%.6g" % post[key]:
            raise PlotError("%s = %.6g here but %.6g in %s"
                            % (key, value, post[key], path))
        print("%-16s = %-10.6g (%s: %.6g)" % (key, value, path, post[key]))


# SPECTRUM

def spectrum(t, y, f0, start, periods):
    """Bins of the bench's THD window, with the library's resampling and
    rectangular window."""
    t, y = measure._drop_repeated_times(t, y)
    period = 1.0 / f0
    points = measure.SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(points) * (period / measure.SAMPLES_PER_PERIOD)
    bins = np.abs(np.fft.rfft(np.interp(grid, t, y))) ** 2
    ratio = np.maximum(bins / bins[periods], 10 ** (FLOOR_DBC / 10))
    return np.arange(len(bins)) * f0 / periods, 10 * np.log10(ratio)


def spectrum_data(folder, config):
    options = post_options(config, "sine", ["signal", "input", "ib", "f0",
                                            "start", "periods"])
    f0 = float(options["f0"])
    start = float(options["start"])
    periods = int(options["periods"])
    path = run_file(folder, "sine.txt")
    waves = measure.read_wrdata(path)
    t = waves.real("time")
    y = waves.real(options["signal"])
    x = waves.real(options["input"])
    figures = measure.thd(t, y, f0, start, periods, x=x,
                          ib=float(options["ib"]))
    freq, dbc = spectrum(t, y, f0, start, periods)
    for h in measure.HARMONICS:
        if abs(dbc[h * periods] - figures["h%d_dbc" % h]) > 1e-9:
            raise PlotError("harmonic %d of the plot differs from the "
                            "library's THD" % h)
    same_as_post(figures, read_figures(os.path.join(os.path.dirname(path),
                                                    "post.log")),
                 os.path.join(os.path.dirname(path), "post.log"))
    return {"path": path, "corner": os.path.basename(os.path.dirname(path)),
            "date": file_date(path), "freq": freq, "dbc": dbc, "f0": f0,
            "start": start, "periods": periods, "figures": figures}


# NOISE

def noise_data(folder, config):
    options = post_options(config, "noise", ["spectrum", "fmin", "fmax",
                                             "spot"])
    path = run_file(folder, "noise_x0.txt")
    run_dir = os.path.dirname(path)
    waves = measure.read_wrdata(path)
    freq = waves.real("frequency")
    density = waves.real(options["spectrum"])
    signal_rms, rqp, rqn = read_numbers(os.path.join(run_dir, "noise_par.txt"), 3)
    temp = deck_temperature(os.path.join(run_dir, "run.sp"))

    # .noise counts the loads' res_high_po, and each load's 4kT/R_L is added once more as
    # the bench adds it, through 4 R_L because it reaches Iout with a factor 1/4.
    white = [measure.four_kt_over_r(r, temp) for r in (rqp, rqn)]
    fmin, fmax = float(options["fmin"]), float(options["fmax"])
    spot = float(options["spot"])
    figures = measure.noise(freq, density, fmin, fmax, signal_rms,
                            white=white, spot=spot)
    post = os.path.join(run_dir, "post.log")
    same_as_post(figures, read_figures(post), post,
                 rename=lambda name: re.sub(r"(_[a-z]+)$", r"_x0\1", name))
    return {"path": path, "corner": os.path.basename(run_dir),
            "date": file_date(path), "freq": freq, "density": density,
            "white": sum(white), "load_kohm": (rqp / 4e3, rqn / 4e3),
            "temp": temp, "fmin": fmin, "fmax": fmax, "spot": spot,
            "figures": figures}


# SCALE-CODE SWEEPS

SWEEP_ROW = re.compile(r"^sine (\S+) scale_force=([^:\s]+): (.+)$")
DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")


def read_sweep(path):
    corner, date, thd = None, None, {}
    for lineno, line in enumerate(read_lines(path), 1):
        if line.startswith("#"):
            found = DATE.search(line)
            date = date or (found.group(0) if found else None)
            continue
        if not line.strip():
            continue
        row = SWEEP_ROW.match(line)
        if not row:
            raise PlotError("%s line %d: not a sweep row "
                            "'sine CORNER scale_force=CODE: name=value, ...'"
                            % (path, lineno))
        if corner not in (None, row.group(1)):
            raise PlotError("%s line %d: corner %s after %s"
                            % (path, lineno, row.group(1), corner))
        corner = row.group(1)
        code = number(row.group(2), path, lineno)
        if code not in SCALE_CODES:
            raise PlotError("%s line %d: scale code %s is not one of 0 to %d"
                            % (path, lineno, row.group(2), SCALE_CODES[-1]))
        if int(code) in thd:
            raise PlotError("%s line %d: scale code %d twice"
                            % (path, lineno, code))
        figures = {}
        for pair in row.group(3).split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                raise PlotError("%s line %d: '%s' is not name=value"
                                % (path, lineno, pair))
            figures[name] = number(value, path, lineno)
        if "thd_dbc" not in figures:
            raise PlotError("%s line %d: no thd_dbc" % (path, lineno))
        thd[int(code)] = figures["thd_dbc"]
    missing = [code for code in SCALE_CODES if code not in thd]
    if missing:
        raise PlotError("%s: no row for scale code %s"
                        % (path, ", ".join(str(code) for code in missing)))
    if date is None:
        raise PlotError("%s: no comment line names the run's date" % path)
    return {"path": path, "corner": corner, "date": date,
            "codes": list(SCALE_CODES), "thd": [thd[c] for c in SCALE_CODES]}


def read_scale_codes(path):
    codes = {}
    for lineno, line in enumerate(read_lines(path), 1):
        found = re.match(r"^\.param scale_(\w+) = (\S+)$", line)
        if found and found.group(1) != "force":
            codes[found.group(1)] = int(number(found.group(2), path, lineno))
    if not codes:
        raise PlotError("%s: no '.param scale_CORNER = CODE' line" % path)
    return codes


# STATIC TRANSFER

TRANSFER_HEADER = ["iin", "iout_model", "iout_ideal"]


def read_transfer(path):
    try:
        lines = read_lines(path)
    except PlotError as exc:
        raise PlotError("%s, and no transfer curve is drawn without the "
                        "model's own run" % exc)
    comments, header, rows = [], None, []
    for lineno, line in enumerate(lines, 1):
        if line.startswith("#"):
            comments.append(line.lstrip("#").strip())
            continue
        tokens = line.split()
        if not tokens:
            continue
        if header is None:
            if tokens != TRANSFER_HEADER:
                raise PlotError("%s line %d: header must be '%s'"
                                % (path, lineno, " ".join(TRANSFER_HEADER)))
            header = tokens
            continue
        if len(tokens) != len(TRANSFER_HEADER):
            raise PlotError("%s line %d: %d columns, expected %d"
                            % (path, lineno, len(tokens), len(TRANSFER_HEADER)))
        rows.append([number(token, path, lineno) for token in tokens])
    if header is None:
        raise PlotError("%s: no header line '%s'"
                        % (path, " ".join(TRANSFER_HEADER)))
    if len(rows) < 2:
        raise PlotError("%s: fewer than two rows" % path)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError("%s: iin is not strictly increasing" % path)
    dates = [found.group(0) for found in map(DATE.search, comments) if found]
    return {"path": path, "date": dates[0] if dates else None,
            "iin": data[:, 0], "model": data[:, 1], "ideal": data[:, 2]}


# DRAWING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing (make plots installs it)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10,
                         "axes.grid": True, "grid.color": "#dddddd",
                         "grid.linewidth": 0.6})
    return plt


def figure(plt):
    fig, ax = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    fig.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    return fig, ax


def foot(fig, *lines):
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="#555555",
             ha="left", va="bottom")


def save(fig, out):
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    print("wrote %s" % out)


def draw_spectrum(data, run, out):
    plt = pyplot()
    fig, ax = figure(plt)
    periods = data["periods"]
    shown = (data["freq"] > 0) & (data["freq"] <= SPECTRUM_TOP * (1 + 1e-9))
    freq, dbc = data["freq"][shown] / 1e6, data["dbc"][shown]
    harmonic = np.arange(len(data["freq"]))[shown] % periods == 0
    bottom = min(-100.0, 10 * math.floor(dbc.min() / 10))
    ax.vlines(freq[~harmonic], bottom, dbc[~harmonic], color="#aaaaaa", lw=1.2,
              label="between harmonics")
    ax.vlines(freq[harmonic], bottom, dbc[harmonic], color="#1f4e9a", lw=2.4,
              label="fundamental and harmonics")
    for f, level in zip(freq[harmonic], dbc[harmonic]):
        h = int(round(f * 1e6 / data["f0"]))
        if h > 1:
            ax.annotate("H%d\n%.1f" % (h, level), (f, level), xytext=(0, 3),
                        textcoords="offset points", ha="center", va="bottom",
                        fontsize=7)
    ax.set_xlim(0, SPECTRUM_TOP / 1e6 + 0.05)
    ax.set_ylim(bottom, 12)
    ax.set_xticks(np.arange(0, SPECTRUM_TOP / 1e6 + 1e-9, data["f0"] / 1e6))
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Iout (dBc)")
    ax.set_title("Output spectrum at %s, THD %.1f dBc over H2 to H7"
                 % (data["corner"], data["figures"]["thd_dbc"]))
    ax.legend(loc="upper right", fontsize=7)
    foot(fig, "%s, %s" % (run, data["date"]),
         "%d whole periods of %g kHz from %g us, %d points a period, "
         "rectangular window (measure/abesin_measure.py thd)"
         % (periods, data["f0"] / 1e3, data["start"] * 1e6,
            measure.SAMPLES_PER_PERIOD))
    save(fig, out)


def draw_noise(data, run, out):
    plt = pyplot()
    fig, ax = figure(plt)
    shown = (data["freq"] >= data["fmin"] * (1 - 1e-9)) & \
        (data["freq"] <= data["fmax"] * (1 + 1e-9))
    freq, density = data["freq"][shown], data["density"][shown]
    total = np.sqrt(density ** 2 + data["white"])
    ax.loglog(freq, total, color="#1f4e9a", lw=2.2, label="total")
    ax.loglog(freq, density, color="#e0a030", lw=1, ls="--",
              label="ngspice .noise, devices and loads")
    ax.loglog(freq, np.full_like(freq, math.sqrt(data["white"])),
              color="#b05a00", lw=1, ls=":", label="load resistors' 4kT/R, added once more")
    spot = data["figures"]["in_100k_pa"]
    ax.plot([data["spot"]], [spot * 1e-12], "o", color="#1f4e9a", ms=4)
    ax.annotate("%.2f pA/\u221aHz at %g kHz" % (spot, data["spot"] / 1e3),
                (data["spot"], spot * 1e-12), xytext=(6, 6),
                textcoords="offset points", fontsize=8)
    levels = np.concatenate((total, density, [math.sqrt(data["white"])]))
    ax.set_xlim(data["fmin"], data["fmax"])
    ax.set_ylim(10 ** math.floor(math.log10(levels.min())),
                10 ** math.ceil(math.log10(levels.max())))
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Output noise current (A/\u221aHz)")
    ax.grid(True, which="minor", color="#f0f0f0", lw=0.4)
    ax.set_title("Output noise at %s, Iin = 0, %.2f nA rms over %g kHz to %g MHz"
                 % (data["corner"], data["figures"]["noise_rms_na"],
                    data["fmin"] / 1e3, data["fmax"] / 1e6))
    ax.legend(loc="lower left", fontsize=7)
    foot(fig, "%s, %s" % (run, data["date"]),
         ".noise counts the loads' res_high_po; 4kT/R of each load "
         "(%s kOhm, %g C) is added once more, a quarter of it at Iout"
         % (" and ".join(sorted({"%.0f" % r for r in data["load_kohm"]})),
            data["temp"]))
    save(fig, out)


def draw_thd_scale(sweeps, stored, limit, out):
    plt = pyplot()
    fig, ax = figure(plt)
    colours = ["#1f4e9a", "#2a8a3e", "#b03030", "#7a4fa0", "#b05a00"]
    for sweep, colour in zip(sweeps, colours * len(sweeps)):
        code = stored[sweep["corner"]]
        ax.plot(sweep["codes"], sweep["thd"], "o-", color=colour, ms=3.5,
                lw=1.4, label=sweep["corner"])
        ax.plot([code], [sweep["thd"][code]], "o", ms=10, mfc="none",
                mec=colour, mew=1.6)
        ax.annotate("%s stored %d\n%.1f dBc" % (sweep["corner"], code,
                                                sweep["thd"][code]),
                    (code, sweep["thd"][code]), xytext=(0, -26),
                    textcoords="offset points", ha="center", fontsize=7,
                    color=colour)
    ax.axhline(limit, color="#555555", lw=1, ls="--")
    ax.text(-0.3, limit - 0.3, "limit %g dBc" % limit, ha="left", va="top",
            fontsize=7, color="#555555")
    ax.set_xticks(list(SCALE_CODES))
    ax.set_xlim(-0.5, SCALE_CODES[-1] + 0.5)
    low = min(min(sweep["thd"]) for sweep in sweeps)
    ax.set_ylim(5 * math.floor((low - 4) / 5), limit + 8)
    ax.set_xlabel("SCALE code")
    ax.set_ylabel("THD, H2 to H7 (dBc)")
    ax.set_title("THD against the scale code, stored codes circled")
    ax.legend(loc="upper center", fontsize=7, ncol=len(sweeps))
    dates = sorted({sweep["date"] for sweep in sweeps})
    foot(fig, "%s, %s" % (", ".join(sweep["path"] for sweep in sweeps),
                          ", ".join(dates)),
         "sine bench with the search at each corner, codes from "
         "signoff/scale_code.spice")
    save(fig, out)


def draw_transfer(data, ib, out):
    plt = pyplot()
    fig, ax = figure(plt)
    x = data["iin"] / ib
    ax.plot(x, data["ideal"] / ib, color="#888888", lw=1.2, ls="--",
            label="ideal y(x)")
    ax.plot(x, data["model"] / ib, color="#1f4e9a", lw=1.8, label="model")
    ax.axhline(0, color="#888888", lw=0.6)
    ax.axvline(0, color="#888888", lw=0.6)
    ax.set_xlabel("Iin / Ib")
    ax.set_ylabel("Iout / Ib")
    ax.set_title("Static transfer, Ib = %g uA" % (ib * 1e6))
    ax.legend(loc="upper left", fontsize=8)
    foot(fig, data["path"] + (", %s" % data["date"] if data["date"] else ""))
    save(fig, out)


# COMMAND LINE

def cmd_spectrum(args):
    draw_spectrum(spectrum_data(args.folder, args.config), args.run, args.out)


def cmd_noise(args):
    draw_noise(noise_data(args.folder, args.config), args.run, args.out)


def cmd_thd_scale(args):
    sweeps = [read_sweep(path) for path in args.sweep]
    stored = read_scale_codes(args.codes)
    for sweep in sweeps:
        if sweep["corner"] not in stored:
            raise PlotError("%s: no stored code for %s"
                            % (args.codes, sweep["corner"]))
    draw_thd_scale(sweeps, stored, spec_limit(args.limits, "thd_corners", "max"),
                   args.out)


def cmd_transfer(args):
    data = read_transfer(args.input)
    ib = float(post_options(args.config, "sine", ["ib"])["ib"])
    draw_transfer(data, ib, args.out)


def parser():
    p = argparse.ArgumentParser(prog="abesin_plots.py")
    sub = p.add_subparsers(dest="plot", required=True)

    s = sub.add_parser("spectrum", help="output spectrum from a sine bench run")
    s.add_argument("folder", help="--out folder of signoff sim ... sine")
    s.add_argument("--run", required=True, help="command of the run, for the foot")
    s.add_argument("--config", default=CONFIG)
    s.add_argument("--out", required=True)
    s.set_defaults(func=cmd_spectrum)

    s = sub.add_parser("noise", help="output noise from a noise bench run")
    s.add_argument("folder", help="--out folder of signoff sim ... noise")
    s.add_argument("--run", required=True, help="command of the run, for the foot")
    s.add_argument("--config", default=CONFIG)
    s.add_argument("--out", required=True)
    s.set_defaults(func=cmd_noise)

    s = sub.add_parser("thd-scale", help="THD against SCALE from recorded sweeps")
    s.add_argument("sweep", nargs="+", help="runs/scale_sweep_CORNER.txt")
    s.add_argument("--codes", required=True, help="signoff/scale_code.spice")
    s.add_argument("--limits", default=LIMITS)
    s.add_argument("--out", required=True)
    s.set_defaults(func=cmd_thd_scale)

    s = sub.add_parser("transfer", help="static transfer from the model's table")
    s.add_argument("input", help="iin iout_model iout_ideal table, in A")
    s.add_argument("--config", default=CONFIG)
    s.add_argument("--out", required=True)
    s.set_defaults(func=cmd_transfer)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except (PlotError, measure.MeasureError) as exc:
        print("abesin_plots: error: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
