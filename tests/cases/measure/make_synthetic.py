#!/usr/bin/env python3
"""Synthetic wrdata inputs with known answers for tests/test_measure.py."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# thd_synth.txt: 200 kHz, 4 periods, uneven time steps (mean period/200)
F0 = 200e3
T = 1 / F0
AMP = 3e-6                        # fundamental amplitude
H3, H5 = 0.02, 0.005              # 3rd and 5th harmonic, relative
PH3, PH5 = 0.7, -1.1              # their phases, rad
DELAY = 0.37 * T / 200            # 0.37 of a mean sample step
IB = 2e-6                         # triangle input amplitude

# ac_synth.txt: log sweep 1 kHz .. 1 GHz, 10 points a decade
POLE1, POLE2 = 1.234e6, 3.3e6     # single-pole responses
A0, LOOP_P1 = 1e4, 100.0          # two-pole loops: A0, first pole
LOOP_P2A, LOOP_P2B = 1e6, 3e6     # second poles of the two loops

# noise_synth.txt: PSD = WHITE + FLICKER / f, A^2/Hz, 10 points a decade
WHITE = (3e-12) ** 2
FLICKER = (3e-12) ** 2 * 50e3     # 1/f corner at 50 kHz

# settle_synth.txt: step at 1 us, ringing second-order response
STEP_AT = 1e-6
ZETA, FN = 0.2, 5e6


def signal(t):
    th = 2 * np.pi * F0 * t
    return AMP * (np.sin(th) + H3 * np.sin(3 * th + PH3)
                  + H5 * np.sin(5 * th + PH5))


def triangle(t):
    """IB * triangle with positive peaks at T/4 + kT, in phase with sin."""
    ph = (t / T + 0.25) % 1.0
    return IB * (4 * np.abs(ph - 0.5) - 1) * -1


def two_pole(f, p2):
    s = 1j * f
    return A0 / ((1 + s / LOOP_P1) * (1 + s / p2))


def step_response(t):
    wn = 2 * np.pi * FN
    wd = wn * np.sqrt(1 - ZETA ** 2)
    x = np.clip(t - STEP_AT, 0, None)
    y = 1 - np.exp(-ZETA * wn * x) * (np.cos(wd * x) + ZETA * wn / wd
                                      * np.sin(wd * x))
    return np.where(t >= STEP_AT, y, 0.0)


def write(name, header, cols):
    data = np.column_stack(cols)
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("".join(" %-15s" % h for h in header) + "\n")
        for row in data:
            fh.write("".join(" % .9e" % v for v in row) + "\n")


def main():
    rng = np.random.default_rng(1)

    # Uneven grid, steps 0.5 .. 1.5 of period/200, with the triangle's
    # peak instants on the grid (as ngspice puts breakpoints there).
    steps = T / 200 * rng.uniform(0.5, 1.5, 1000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < 4 * T]
    peaks = T / 4 + T * np.arange(4)
    t = np.unique(np.concatenate((t, peaks, [4 * T])))
    y = signal(t)
    write("thd_synth.txt", ["time", "i(vin)", "i(vout)", "i(vinv)",
                            "i(vdel)"],
          [t, triangle(t), y, -y, signal(t - DELAY)])

    f = np.logspace(3, 9, 61)
    h1 = 1 / (1 + 1j * f / POLE1)
    h2 = 2.5 / (1 + 1j * f / POLE2)         # gain 2.5: normalised away
    hflat = 1 / (1 + 1j * f / 1e12)
    ta, tb = two_pole(f, LOOP_P2A), two_pole(f, LOOP_P2B)
    tlow = 0.5 / (1 + 1j * f / 1e6)
    cols = [f]
    for h in (h1, h2, hflat, ta, tb, tlow, -ta):
        cols += [h.real, h.imag]
    names = ["h1", "h2", "hflat", "ta", "tb", "tlow", "tneg"]
    write("ac_synth.txt", ["frequency"] + [n for n in names for _ in (0, 1)],
          cols)
    # Same data, one name per complex vector.
    write("ac_onename.txt", ["frequency"] + names, cols)

    fn = np.logspace(2, 8, 61)
    write("noise_synth.txt", ["frequency", "onoise_spectrum"],
          [fn, np.sqrt(WHITE + FLICKER / fn)])

    x = np.linspace(-1, 1, 201)
    write("zero_synth.txt", ["v-sweep", "rise", "fall", "touch", "flat0"],
          [x, 2 * (x - 0.4321), 0.3 - 0.5 * x, x - x[150],
           np.where(np.abs(x) < 0.05, 0.0, x)])

    ts = np.linspace(0, 4e-6, 801)
    ramp = np.clip(ts - STEP_AT, 0, None) / 3e-6
    write("settle_synth.txt", ["time", "v(ring)", "v(ramp)", "v(flat)"],
          [ts, step_response(ts), ramp, np.full_like(ts, 0.7)])


if __name__ == "__main__":
    main()
