#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
KELVIN_OFFSET = 273.15


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


# READING WRDATA FILES

class WrData:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names          # one name per column, lower case
        self.data = data            # shape (rows, columns)

    def _indices(self, name):
        key = name.lower()
        idx = [i for i, n in enumerate(self.names) if n == key]
        if not idx:
            raise MeasureError(
                "%s: no column named '%s' (header has: %s)"
                % (self.path, name, " ".join(_unique(self.names))))
        return idx

    def _finite(self, name, col):
        if not np.all(np.isfinite(col)):
            row = int(np.argmin(np.isfinite(col)))
            raise MeasureError("%s: column '%s' holds a non-finite value "
                               "(data row %d)" % (self.path, name, row + 1))
        return col

    def real(self, name):
        """A real vector (one column)."""
        idx = self._indices(name)
        cols = self.data[:, idx]
        # Without wr_singlescale the scale repeats before each vector, so identical
        # repeats are accepted.
        if len(idx) > 1:
            if _adjacent_pair(idx) and not np.array_equal(cols[:, 0],
                                                          cols[:, 1]):
                raise MeasureError(
                    "%s: column '%s' is complex (real, imaginary); a real "
                    "vector is needed" % (self.path, name))
            if not all(np.array_equal(cols[:, 0], cols[:, k])
                       for k in range(1, len(idx))):
                raise MeasureError("%s: name '%s' heads %d different "
                                   "columns" % (self.path, name, len(idx)))
        return self._finite(name, cols[:, 0].copy())

    def complex(self, name):
        """A complex vector (two adjacent columns: real, imaginary)."""
        idx = self._indices(name)
        if len(idx) == 1:
            raise MeasureError(
                "%s: column '%s' is real; a complex (real, imaginary) ac "
                "vector is needed" % (self.path, name))
        if len(idx) != 2 or not _adjacent_pair(idx):
            raise MeasureError("%s: name '%s' heads %d columns that are not "
                               "one real/imaginary pair"
                               % (self.path, name, len(idx)))
        re_ = self._finite(name, self.data[:, idx[0]])
        im_ = self._finite(name, self.data[:, idx[1]])
        return re_ + 1j * im_


def _unique(seq):
    out = []
    for s in seq:
        if s not in out:
            out.append(s)
    return out


def _adjacent_pair(idx):
    return len(idx) == 2 and idx[1] == idx[0] + 1


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames; return a WrData."""
    try:
        with open(path, "r") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError("cannot read %s: %s" % (path, exc.strerror))
    except UnicodeDecodeError:
        raise MeasureError("%s: not a text file" % path)

    lines = [(k + 1, ln.split()) for k, ln in enumerate(lines) if ln.strip()]
    if not lines:
        raise MeasureError("%s: empty file" % path)
    header = lines[0][1]
    if all(_is_number(t) for t in header):
        raise MeasureError("%s: first line is numbers, not vector names "
                           "(write it with 'set wr_vecnames')" % path)
    names = [t.lower() for t in header]
    rows = lines[1:]
    if not rows:
        raise MeasureError("%s: header only, no data rows" % path)

    ncol = len(rows[0][1])
    if ncol == len(names):
        pass
    elif len(names) > 1 and ncol == 1 + 2 * (len(names) - 1):
        # one name per complex vector, expanded to one per column
        names = [names[0]] + [n for n in names[1:] for _ in (0, 1)]
    else:
        raise MeasureError("%s: header names %d vectors but rows have %d "
                           "columns" % (path, len(names), ncol))

    data = np.empty((len(rows), ncol))
    for r, (lineno, toks) in enumerate(rows):
        if len(toks) != ncol:
            raise MeasureError("%s: line %d has %d columns, expected %d"
                               % (path, lineno, len(toks), ncol))
        try:
            data[r] = [float(t) for t in toks]
        except ValueError:
            bad = next(t for t in toks if not _is_number(t))
            raise MeasureError("%s: line %d: '%s' is not a number"
                               % (path, lineno, bad))
    return WrData(path, names, data)


def sanitise(name):
    """Vector name as a figure-name fragment: v(out) -> v_out."""
    s = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    if not s:
        raise MeasureError("column name '%s' gives an empty figure name"
                           % name)
    return s


def _increasing(x, what, strict=True):
    d = np.diff(x)
    if np.any(d < 0) or (strict and np.any(d == 0)):
        raise MeasureError("%s is not %sincreasing"
                           % (what, "strictly " if strict else ""))


def _drop_repeated_times(t, *cols):
    """wrdata prints 9 significant digits, so two close time points (near
    a breakpoint) can print alike; keep the last row of each."""
    keep = np.append(np.diff(t) > 0, True)
    return (t[keep],) + tuple(c[keep] for c in cols)


def _positive(value, what):
    if not (np.isfinite(value) and value > 0):
        raise MeasureError("%s must be a positive number, got %r"
                           % (what, value))


# THD OVER WHOLE PERIODS

SAMPLES_PER_PERIOD = 256      # resampling grid, harmonics up to 127
HARMONICS = range(2, 8)       # THD over harmonics 2..7
DEFAULT_STEP_FRACTION = 100   # coarsest accepted step, period/100


def thd(t, y, f0, start, periods, x=None, ib=None, max_step=None):
    """THD (dBc, harmonics 2..7) and fundamental amplitude of y over
    exactly `periods` whole periods of 1/f0 from `start`.

    If x (the input) and ib are given, also peak_ratio: the mean of y at
    the instants where x peaks positive (one per period), divided by ib,
    sign kept.  Returns a dict of figures.
    """
    return _thd(t, y, f0, start, periods, x, ib, max_step)[0]


def _thd(t, y, f0, start, periods, x, ib, max_step):
    """thd()'s figures and the complex amplitude of the fundamental."""
    _positive(f0, "f0")
    if int(periods) != periods or periods < 1:
        raise MeasureError("periods must be a whole number >= 1, got %r"
                           % periods)
    periods = int(periods)
    if not np.isfinite(start):
        raise MeasureError("start time must be finite")
    cols = (y,) if x is None else (y, x)
    _increasing(t, "time", strict=False)
    t, *cols = _drop_repeated_times(t, *cols)
    y = cols[0]
    if len(t) < 2:
        raise MeasureError("fewer than two time points")

    period = 1.0 / f0
    stop = start + periods * period
    tol = 1e-9 * period
    if start < t[0] - tol:
        raise MeasureError("file starts at %.6g s, after the window start "
                           "%.6g s" % (t[0], start))
    if stop > t[-1] + tol:
        raise MeasureError("file ends at %.6g s, before the window end "
                           "%.6g s (start + %d periods)"
                           % (t[-1], stop, periods))

    # coarsest raw step in the window
    i0 = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, stop, side="left")), len(t) - 1)
    steps = np.diff(t[i0:i1 + 1])
    limit = period / DEFAULT_STEP_FRACTION if max_step is None else max_step
    _positive(limit, "max step")
    if steps.size == 0 or steps.max() > limit * (1 + 1e-9):
        worst = steps.max() if steps.size else stop - start
        raise MeasureError("time step %.4g s in the window is coarser than "
                           "%.4g s (period/%g); set a smaller tran maximum "
                           "step" % (worst, limit, period / limit))

    m = SAMPLES_PER_PERIOD * periods
    tu = start + np.arange(m) * (period / SAMPLES_PER_PERIOD)
    yu = np.interp(tu, t, y)
    spec = np.fft.rfft(yu)
    p1 = abs(spec[periods]) ** 2
    if p1 == 0:
        raise MeasureError("fundamental is zero")
    ph = sum(abs(spec[h * periods]) ** 2 for h in HARMONICS)
    if ph == 0:
        raise MeasureError("harmonics 2..7 are exactly zero; THD in dB is "
                           "undefined")
    out = {"thd_dbc": 10 * math.log10(ph / p1),
           "fund_amp": 2 * abs(spec[periods]) / m}
    # each harmonic on its own, floored at -200 dBc (a synthetic zero)
    for h in HARMONICS:
        ratio = abs(spec[h * periods]) ** 2 / p1
        out["h%d_dbc" % h] = 10 * math.log10(max(ratio, 1e-20))

    if x is not None:
        if ib is None:
            raise MeasureError("peak ratio needs ib")
        _positive(ib, "ib")
        x = cols[1]
        at_peak = []
        for k in range(periods):
            a = start + k * period
            sel = np.nonzero((t >= a - tol) & (t < a + period - tol))[0]
            if sel.size == 0:
                raise MeasureError("no time point in period %d of the "
                                   "window" % (k + 1))
            j = sel[np.argmax(x[sel])]
            at_peak.append(y[j])
        out["peak_ratio"] = float(np.mean(at_peak)) / ib
    return out, 2 * spec[periods] / m


# DRIVE PATHS

DRIVE_SAMPLES = 4096          # points of the triangle's period


def drive(iin, i5, i6, c1, c2, ib, amplitude=None):
    """Static harmonics that the measured drives give an ideal translinear loop.

    iin is a swept input current (increasing, through zero), i5 and i6 the
    drives into the core's D5 and D6, c1 and c2 the copies' currents into N1
    and N2. The loop's own sources are taken as ib a side and every current
    is nulled at Iin = 0, as the search leaves them. A triangle of +-amplitude
    (default ib/2) then gives I5 = ib + di5, I6 = ib + di6, the loop
    (I1 - I2)/2 = ib (r^2 - 1)/(r^2 + 1) with r = I5/I6, and the output that
    minus (dc1 - dc2)/2. Returns h2_dbc, thd_dbc (harmonics 2..7), the
    drives' slopes at zero, their gain mismatch in % of the mean and the
    second-order part of each drive at +-amplitude, in nA.
    """
    amplitude = ib / 2 if amplitude is None else amplitude
    _positive(ib, "ib")
    _positive(amplitude, "amplitude")
    iin = np.asarray(iin, dtype=float)
    cols = [np.asarray(c, dtype=float) for c in (i5, i6, c1, c2)]
    if any(c.shape != iin.shape for c in cols):
        raise MeasureError("the drive columns differ in length from the "
                           "input sweep")
    if iin.size < 5:
        raise MeasureError("fewer than five points in the input sweep")
    _increasing(iin, "input sweep")
    tol = 1e-6 * amplitude
    if iin[0] > -amplitude + tol or iin[-1] < amplitude - tol:
        raise MeasureError("the sweep %.4g to %.4g A does not cover "
                           "+-%.4g A" % (iin[0], iin[-1], amplitude))
    if not all(np.all(np.isfinite(c)) for c in cols):
        raise MeasureError("a drive column holds a value that is not "
                           "finite")
    d5, d6, dc1, dc2 = (c - np.interp(0.0, iin, c) for c in cols)

    phase = np.arange(DRIVE_SAMPLES) / DRIVE_SAMPLES
    x = amplitude * (1 - 2 * np.abs(((phase + 0.75) % 1.0) * 2 - 1))
    top5 = ib + np.interp(x, iin, d5)
    top6 = ib + np.interp(x, iin, d6)
    if top5.min() <= 0 or top6.min() <= 0:
        raise MeasureError("a drive falls to zero or below over the input "
                           "range: the loop has no operating point")
    r2 = (top5 / top6) ** 2
    y = ib * (r2 - 1) / (r2 + 1) - (np.interp(x, iin, dc1)
                                    - np.interp(x, iin, dc2)) / 2
    t = np.append(phase, 1.0)
    figures = thd(t, np.append(y, y[0]), 1.0, 0.0, 1)

    def slope(d):
        step = amplitude / 10
        return (np.interp(step, iin, d) - np.interp(-step, iin, d)) / (2 * step)

    def bow(d):
        return (np.interp(amplitude, iin, d) + np.interp(-amplitude, iin, d)) / 2

    g5, g6 = slope(d5), slope(d6)
    if g5 <= 0 or g6 >= 0:
        raise MeasureError("the drives do not move apart with the input "
                           "(slopes %.4g and %.4g)" % (g5, g6))
    return {"h2_dbc": figures["h2_dbc"], "thd_dbc": figures["thd_dbc"],
            "i5_slope": g5, "i6_slope": g6,
            "gain_mismatch_pct": 100 * (g5 + g6) / ((g5 - g6) / 2),
            "i5_bow_na": bow(d5) * 1e9, "i6_bow_na": bow(d6) * 1e9}


# QUADRATURE PAIR


def quadrature(t, yi, yq, f0, start, periods, xi=None, xq=None, ib=None,
               max_step=None):
    """THD of each channel of an I/Q pair (and peak over ib where its
    input is given), the difference of the fundamentals over their mean
    (%, I less Q), the phase of Q's fundamental behind I's (degrees,
    in (-180, 180], +90 for Q a quarter period later) and that phase less
    90 degrees, in the same range."""
    if (xi is None) != (xq is None):
        raise MeasureError("both inputs or none")
    out = {}
    amplitude = {}
    for name, y, x in (("i", yi, xi), ("q", yq, xq)):
        try:
            one, amplitude[name] = _thd(t, y, f0, start, periods, x, ib,
                                        max_step)
        except MeasureError as exc:
            raise MeasureError("channel %s: %s" % (name.upper(), exc))
        out["thd_%s_dbc" % name] = one["thd_dbc"]
        for h in (2, 3):
            out["h%d_%s_dbc" % (h, name)] = one["h%d_dbc" % h]
        if x is not None:
            out["peak_%s" % name] = one["peak_ratio"]
    ai, aq = amplitude["i"], amplitude["q"]
    out["amplitude_match_pct"] = (200 * (abs(ai) - abs(aq))
                                  / (abs(ai) + abs(aq)))
    lag = math.degrees(np.angle(ai / aq))
    out["phase_deg"] = 180.0 if lag == -180.0 else lag
    error = math.degrees(np.angle(ai / aq * np.exp(-0.5j * np.pi)))
    out["phase_error_deg"] = 180.0 if error == -180.0 else error
    return out


# INTEGRATED OUTPUT NOISE

def four_kt_over_r(r_ohm, temp_c=27.0):
    """White current-noise PSD of a resistor, 4kT/R, in A^2/Hz."""
    _positive(r_ohm, "resistance")
    kelvin = temp_c + KELVIN_OFFSET
    _positive(kelvin, "absolute temperature")
    return 4 * BOLTZMANN * kelvin / r_ohm


def _loglog_at(f, p, fx):
    """PSD at fx by interpolation of log p against log f (linear where a
    neighbour is zero)."""
    j = int(np.searchsorted(f, fx))
    if j < len(f) and f[j] == fx:
        return p[j]
    j = min(max(j, 1), len(f) - 1)
    fa, fb, pa, pb = f[j - 1], f[j], p[j - 1], p[j]
    w = math.log(fx / fa) / math.log(fb / fa)
    if pa > 0 and pb > 0:
        return math.exp(math.log(pa) + w * math.log(pb / pa))
    return pa + w * (pb - pa)


def _powerlaw_integral(f, p):
    """Integral of p df, each interval taken as a power law p ~ f^a
    (exact for white and 1/f noise); linear where p touches zero."""
    total = 0.0
    for fa, fb, pa, pb in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if pa > 0 and pb > 0:
            r = fb / fa
            a = math.log(pb / pa) / math.log(r)
            if abs(a + 1) < 1e-9:
                total += pa * fa * math.log(r)
            else:
                total += pa * fa * (r ** (a + 1) - 1) / (a + 1)
        else:
            total += 0.5 * (pa + pb) * (fb - fa)
    return total


def noise(f, density, fmin, fmax, signal_rms, white=(), spot=100e3):
    """Integrate |density|^2 + sum(white) over [fmin, fmax].

    density: output noise in A/rtHz; white: extra white PSDs in A^2/Hz.
    Returns noise_rms_na, snr_db and in_100k_pa (spot density at `spot`).
    """
    _positive(fmin, "fmin")
    _positive(fmax, "fmax")
    _positive(signal_rms, "signal rms")
    if fmax <= fmin:
        raise MeasureError("fmax (%g) must exceed fmin (%g)" % (fmax, fmin))
    for w in white:
        if not (np.isfinite(w) and w >= 0):
            raise MeasureError("added white PSD must be >= 0, got %r" % w)
    if len(f) < 2:
        raise MeasureError("fewer than two frequency points")
    _increasing(f, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    psd = np.asarray(density, float) ** 2 + float(sum(white))

    def inside(fx, what):
        tol = 1e-6 * fx
        if fx < f[0] - tol or fx > f[-1] + tol:
            raise MeasureError("%s = %g Hz lies outside the sweep "
                               "%g .. %g Hz" % (what, fx, f[0], f[-1]))
        return min(max(fx, f[0]), f[-1])

    lo, hi = inside(fmin, "fmin"), inside(fmax, "fmax")
    sp = inside(spot, "spot frequency")
    mid = (f > lo) & (f < hi)
    if not np.any(mid):
        raise MeasureError("no sweep point strictly inside %g .. %g Hz"
                           % (fmin, fmax))
    fg = np.concatenate(([lo], f[mid], [hi]))
    pg = np.concatenate(([_loglog_at(f, psd, lo)], psd[mid],
                         [_loglog_at(f, psd, hi)]))
    var = _powerlaw_integral(fg, pg)
    if var <= 0:
        raise MeasureError("integrated noise is zero")
    rms = math.sqrt(var)
    return {"noise_rms_na": rms * 1e9,
            "snr_db": 20 * math.log10(signal_rms / rms),
            "in_100k_pa": math.sqrt(_loglog_at(f, psd, sp)) * 1e12}


# AC RESPONSES

def _log_crossing(f, level_db, target_db, i):
    """Frequency between points i and i+1 where level_db meets target_db,
    interpolating dB against log f."""
    a, b = level_db[i], level_db[i + 1]
    w = (target_db - a) / (b - a)
    return math.exp(math.log(f[i]) + w * math.log(f[i + 1] / f[i]))


def _check_sweep(f):
    if len(f) < 2:
        raise MeasureError("fewer than two frequency points")
    _increasing(f, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")


def bandwidth(f, h):
    """-3 dB frequency of the complex response h, relative to its value at
    the lowest frequency (first fall below 1/sqrt(2))."""
    _check_sweep(f)
    mag = np.abs(h)
    if mag[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")
    db = 20 * np.log10(np.maximum(mag / mag[0], 1e-300))
    target = -10 * math.log10(2)          # -3.01 dB, half power
    below = np.nonzero(db < target)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB within the sweep "
                           "(%g .. %g Hz)" % (f[0], f[-1]))
    i = int(below[0]) - 1
    return _log_crossing(f, db, target, i)


def delay(f, h, f0):
    """Delay -phase/(2 pi f0) of the complex response h at f0, interpolated in log
    frequency. The phase is taken against the sign of h at the lowest frequency, so an
    inverting path reads as its delay and not as half a period."""
    _check_sweep(f)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError("%g Hz is outside the sweep (%g .. %g Hz)" % (f0, f[0], f[-1]))
    if h[0].real == 0:
        raise MeasureError("response has no sign at the lowest frequency")
    logf = np.log(f)
    value = complex(np.interp(math.log(f0), logf, h.real), np.interp(math.log(f0), logf, h.imag))
    return -cmath.phase(value * np.sign(h[0].real)) / (2 * math.pi * f0)


PHASE0_MIN, PHASE0_MAX = -135.0, 60.0   # accepted phase of T at sweep start


def phase_margin(f, t_loop):
    """Unity-gain frequency and phase margin of the loop gain t_loop.

    Sign convention: the file holds T such that a stable negative-feedback
    loop has T(0) > 0 (real, positive at low frequency); then
    PM = 180 deg + phase(T) where |T| falls through 1.  The phase is
    unwrapped from the lowest frequency, where it is taken in (-180, 180].
    If |T| falls through 1 more than once, the first crossing gives the
    unity-gain frequency and the least margin over all crossings is kept.
    """
    _check_sweep(f)
    mag = np.abs(t_loop)
    if mag[0] <= 1:
        raise MeasureError("|T| = %.4g at the lowest frequency, not above 1"
                           % mag[0])
    phase = np.degrees(np.unwrap(np.angle(t_loop)))
    # With T(0) > 0 the phase falls from 0. The window rejects -T of a one-pole
    # loop, which starts between +90 and +180 deg, and two poles below the
    # sweep, which start near -180 deg.
    if not PHASE0_MIN < phase[0] <= PHASE0_MAX:
        raise MeasureError(
            "phase of T at the lowest frequency is %.1f deg, outside "
            "(%g, %g]: expected T(0) > 0 with the phase falling from 0 "
            "(give T, not -T, and start the sweep below the second pole)"
            % (phase[0], PHASE0_MIN, PHASE0_MAX))
    db = 20 * np.log10(np.maximum(mag, 1e-300))
    down = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if down.size == 0:
        raise MeasureError("|T| never falls through 1 within the sweep "
                           "(%g .. %g Hz)" % (f[0], f[-1]))
    ugfs, margins = [], []
    for i in (int(k) for k in down):
        fu = _log_crossing(f, db, 0.0, i)
        w = math.log(fu / f[i]) / math.log(f[i + 1] / f[i])
        ugfs.append(fu)
        margins.append(180 + phase[i] + w * (phase[i + 1] - phase[i]))
    return ugfs[0], min(margins)


# ZERO CROSSING AND SETTLING

def zero_crossing(x, y):
    """x where y changes sign, by linear interpolation; exactly one sign
    change is accepted."""
    if len(x) < 2:
        raise MeasureError("fewer than two points")
    s = np.sign(y)
    nz = np.nonzero(s)[0]
    if nz.size == 0:
        raise MeasureError("y is zero everywhere")
    changes = np.nonzero(s[nz[:-1]] != s[nz[1:]])[0]
    if changes.size == 0:
        raise MeasureError("y never crosses zero (%.4g .. %.4g)"
                           % (np.min(y), np.max(y)))
    if changes.size > 1:
        raise MeasureError("y changes sign %d times; the zero is ambiguous"
                           % changes.size)
    a, b = int(nz[changes[0]]), int(nz[changes[0] + 1])
    if b == a + 1:
        return x[a] + (x[b] - x[a]) * (0 - y[a]) / (y[b] - y[a])
    if b == a + 2:
        return x[a + 1]
    raise MeasureError("y is exactly zero over %d points; the zero is "
                       "ambiguous" % (b - a - 1))


def settling(t, y, t0, band, final_window=None):
    """Time after t0 until y stays within +-band of its final value.

    Final value: time-average of y over the last final_window seconds
    (default: the last 10 % of the run after t0).  The settling instant
    is where |y - final| last falls through band, by linear
    interpolation.  Returns seconds.
    """
    _positive(band, "band")
    _increasing(t, "time", strict=False)
    t, y = _drop_repeated_times(t, y)
    if not np.isfinite(t0) or t0 >= t[-1]:
        raise MeasureError("file ends at %.6g s, not after the start "
                           "%.6g s" % (t[-1], t0))
    if t0 < t[0]:
        raise MeasureError("file starts at %.6g s, after the start %.6g s"
                           % (t[0], t0))
    if final_window is None:
        final_window = 0.1 * (t[-1] - t0)
    _positive(final_window, "final window")
    if final_window > t[-1] - t0:
        raise MeasureError("final window %.4g s is longer than the run after "
                           "the start (%.4g s)" % (final_window, t[-1] - t0))
    wstart = t[-1] - final_window
    sel = t >= wstart
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two points in the final window")
    tw = np.concatenate(([wstart], t[sel]))
    yw = np.concatenate(([np.interp(wstart, t, y)], y[sel]))
    final = float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw))
                  / final_window)

    after = t >= t0
    ta = np.concatenate(([t0], t[after])) if t[after][0] > t0 else t[after]
    ya = np.interp(ta, t, y)
    err = np.abs(ya - final)
    out = np.nonzero(err > band)[0]
    if out.size == 0:
        raise MeasureError("signal never leaves the band +-%.4g around the "
                           "final value %.6g after %.6g s: no step seen"
                           % (band, final, t0))
    i = int(out[-1])
    if i == len(ta) - 1:
        raise MeasureError("signal never enters the band +-%.4g around the "
                           "final value %.6g" % (band, final))
    if ta[i + 1] > wstart:
        raise MeasureError("signal is still outside the band inside the "
                           "final window; run longer or shorten the window")
    ts = ta[i] + (ta[i + 1] - ta[i]) * (err[i] - band) / (err[i] - err[i + 1])
    return ts - t0


# COMMAND LINE

def _cmd_thd(a):
    d = read_wrdata(a.file)
    if (a.input is None) != (a.ib is None):
        raise MeasureError("--input and --ib go together")
    t = d.real(a.time)
    y = d.real(a.signal)
    x = d.real(a.input) if a.input is not None else None
    return thd(t, y, a.f0, a.start, a.periods, x=x, ib=a.ib,
               max_step=a.max_step)


def _cmd_quad(a):
    d = read_wrdata(a.file)
    if (a.input_i is None) != (a.ib is None) or \
            (a.input_q is None) != (a.ib is None):
        raise MeasureError("--input-i, --input-q and --ib go together")
    t = d.real(a.time)
    xi = d.real(a.input_i) if a.input_i is not None else None
    xq = d.real(a.input_q) if a.input_q is not None else None
    return quadrature(t, d.real(a.signal_i), d.real(a.signal_q), a.f0,
                      a.start, a.periods, xi=xi, xq=xq, ib=a.ib,
                      max_step=a.max_step)


def _cmd_noise(a):
    d = read_wrdata(a.file)
    white = list(a.add_white or [])
    white += [four_kt_over_r(r, a.temp) for r in (a.add_r or [])]
    return noise(d.real(a.freq), d.real(a.spectrum), a.fmin, a.fmax,
                 a.signal_rms, white=white, spot=a.spot)


def _per_column(d, a):
    f = d.real(a.freq)
    seen = {}
    for col in a.col:
        key = sanitise(col)
        if key in seen:
            raise MeasureError("columns '%s' and '%s' give the same figure "
                               "name" % (seen[key], col))
        seen[key] = col
        yield col, f, d.complex(col)


def _on_column(key, func, *args):
    try:
        return func(*args)
    except MeasureError as exc:
        raise MeasureError("column '%s': %s" % (key, exc))


def _cmd_bw(a):
    d = read_wrdata(a.file)
    each = {}
    for key, f, h in _per_column(d, a):
        each["bw_%s_mhz" % sanitise(key)] = \
            _on_column(key, bandwidth, f, h) / 1e6
    out = {"bw_mhz": min(each.values())}
    out.update(each)
    return out


def _cmd_pm(a):
    d = read_wrdata(a.file)
    pms, ugfs = {}, {}
    for key, f, tl in _per_column(d, a):
        ugf, pm = _on_column(key, phase_margin, f, tl)
        pms["pm_%s_deg" % sanitise(key)] = pm
        ugfs["ugf_%s_mhz" % sanitise(key)] = ugf / 1e6
    out = {"pm_min_deg": min(pms.values()),
           "ugf_min_mhz": min(ugfs.values())}
    out.update(pms)
    out.update(ugfs)
    return out


def _cmd_zero(a):
    d = read_wrdata(a.file)
    if not np.isfinite(a.scale):
        raise MeasureError("scale must be finite")
    return {"x_zero": zero_crossing(d.real(a.x), d.real(a.y)) * a.scale}


def _cmd_settle(a):
    d = read_wrdata(a.file)
    ts = settling(d.real(a.time), d.real(a.signal), getattr(a, "from"),
                  a.band, a.final_window)
    return {"settle_us": ts * 1e6}


def _periods_window(s):
    s.add_argument("file")
    s.add_argument("--time", default="time", help="time column")
    s.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    s.add_argument("--start", type=float, required=True,
                   help="window start, s")
    s.add_argument("--periods", type=int, required=True,
                   help="whole periods in the window")
    s.add_argument("--max-step", type=float,
                   help="coarsest accepted time step, s (default period/%d)"
                   % DEFAULT_STEP_FRACTION)


def _parser():
    p = argparse.ArgumentParser(
        prog="abesin_measure.py",
        description="Figures from ngspice wrdata files (set wr_singlescale, "
                    "set wr_vecnames).  Column names are case-insensitive.")
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("thd", help="THD over whole periods")
    _periods_window(s)
    s.add_argument("--signal", required=True, help="output column")
    s.add_argument("--input", help="input column for peak_ratio")
    s.add_argument("--ib", type=float, help="divisor of peak_ratio, A")
    s.set_defaults(run=_cmd_thd)

    s = sub.add_parser("quad", help="THD, match and phase of an I/Q pair")
    _periods_window(s)
    s.add_argument("--signal-i", required=True, help="channel I's output")
    s.add_argument("--signal-q", required=True, help="channel Q's output")
    s.add_argument("--input-i", help="channel I's input, for peak_i")
    s.add_argument("--input-q", help="channel Q's input, for peak_q")
    s.add_argument("--ib", type=float, help="divisor of the peaks, A")
    s.set_defaults(run=_cmd_quad)

    s = sub.add_parser("noise", help="integrated output noise")
    s.add_argument("file")
    s.add_argument("--freq", default="frequency", help="frequency column")
    s.add_argument("--spectrum", required=True,
                   help="noise density column, A/rtHz")
    s.add_argument("--fmin", type=float, required=True)
    s.add_argument("--fmax", type=float, required=True)
    s.add_argument("--signal-rms", type=float, required=True,
                   help="signal rms, A, for snr_db")
    s.add_argument("--add-white", type=float, action="append",
                   metavar="A2_PER_HZ", help="extra white PSD (repeatable)")
    s.add_argument("--add-r", type=float, action="append", metavar="OHM",
                   help="extra 4kT/R of a resistor (repeatable)")
    s.add_argument("--temp", type=float, default=27.0,
                   help="temperature for --add-r, degC (default 27)")
    s.add_argument("--spot", type=float, default=100e3,
                   help="spot frequency for in_100k_pa, Hz")
    s.set_defaults(run=_cmd_noise)

    for name, what in (("bw", "-3 dB bandwidth"),
                       ("pm", "phase margin of loop gains T, T(0) > 0")):
        s = sub.add_parser(name, help=what)
        s.add_argument("file")
        s.add_argument("--freq", default="frequency",
                       help="frequency column")
        s.add_argument("--col", action="append", required=True,
                       help="complex column (repeatable)")
        s.set_defaults(run=_cmd_bw if name == "bw" else _cmd_pm)

    s = sub.add_parser("zero", help="x where y crosses zero")
    s.add_argument("file")
    s.add_argument("--x", required=True)
    s.add_argument("--y", required=True)
    s.add_argument("--scale", type=float, default=1.0,
                   help="factor on x_zero")
    s.set_defaults(run=_cmd_zero)

    s = sub.add_parser("settle", help="settling time into a band")
    s.add_argument("file")
    s.add_argument("--time", default="time", help="time column")
    s.add_argument("--signal", required=True)
    s.add_argument("--from", type=float, required=True,
                   help="step instant, s")
    s.add_argument("--band", type=float, required=True,
                   help="half-width of the band, signal units")
    s.add_argument("--final-window", type=float,
                   help="averaging window for the final value, s "
                        "(default: last 10%% of the run after --from)")
    s.set_defaults(run=_cmd_settle)
    return p


_NEG_NUMBER = re.compile(r"^-(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.I)


def _join_negative_values(argv):
    """argparse takes '-2e-06' after an option for another option, so such
    values are passed as '--opt=-2e-06'."""
    out = []
    for tok in argv:
        if (out and _NEG_NUMBER.match(tok) and out[-1].startswith("--")
                and "=" not in out[-1]):
            out[-1] = out[-1] + "=" + tok
        else:
            out.append(tok)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = _parser().parse_args(_join_negative_values(argv))
    try:
        figures = args.run(args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError("%s is not finite" % name)
    except MeasureError as exc:
        print("abesin_measure: error: %s" % exc, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
