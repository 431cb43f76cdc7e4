import contextlib
import io
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
SCRIPT = os.path.join(ROOT, "measure", "abesin_measure.py")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)

from measure import abesin_measure as am  # noqa: E402
import make_synthetic as syn  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*args, subproc=False):
    """Run the command line (in this process, or as a separate process);
    return (exit code, figures dict, stderr)."""
    argv = [str(a) for a in args]
    if subproc:
        env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        p = subprocess.run([sys.executable, SCRIPT] + argv, env=env,
                           capture_output=True, text=True, timeout=60)
        rc, out, err = p.returncode, p.stdout, p.stderr
    else:
        o, e = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(o), contextlib.redirect_stderr(e):
            try:
                rc = am.main(argv)
            except SystemExit as exc:            # argparse usage errors
                rc = exc.code
        out, err = o.getvalue(), e.getvalue()
    figures = {}
    for line in out.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, "unexpected output line %r" % line
        figures[name] = float(value)
    return rc, figures, err


def ok(*args, subproc=False):
    rc, fig, err = run(*args, subproc=subproc)
    assert rc == 0, err
    assert err == ""
    return fig


def fails(*args, match=None, subproc=False):
    rc, fig, err = run(*args, subproc=subproc)
    assert rc != 0
    assert fig == {}, "a figure was printed on failure"
    assert "error" in err
    if match:
        assert match in err, err
    return err


# READER

def test_reader_real_and_complex_layouts():
    d = am.read_wrdata(case("ac_bw.txt"))
    assert d.names == ["frequency", "v(p1)", "v(p1)", "v(p2)", "v(p2)"]
    h = d.complex("V(P1)")                      # case-insensitive
    assert h.dtype.kind == "c"
    assert abs(h[0] - (0.999960523 - 6.28293727e-3j)) < 1e-9
    with pytest.raises(am.MeasureError, match="complex"):
        d.real("v(p1)")
    t = am.read_wrdata(case("tran_thd.txt"))
    with pytest.raises(am.MeasureError, match="is real"):
        t.complex("v(out)")
    # one name per complex vector gives the same vectors
    a = am.read_wrdata(case("ac_synth.txt"))
    b = am.read_wrdata(case("ac_onename.txt"))
    assert np.array_equal(a.complex("ta"), b.complex("ta"))
    # scale repeated before each vector (no wr_singlescale)
    n = am.read_wrdata(case("ac_bw_nosingle.txt"))
    assert np.array_equal(n.real("frequency"), d.real("frequency"))
    assert np.array_equal(n.complex("v(p2)"), d.complex("v(p2)"))


def test_sanitise():
    assert am.sanitise("v(out)") == "v_out"
    assert am.sanitise("V(x1.n1,ref)") == "v_x1_n1_ref"
    assert am.sanitise("vin#branch") == "vin_branch"


# THD

THD_SYN = 10 * math.log10(syn.H3 ** 2 + syn.H5 ** 2)          # -33.716 dBc
PEAK_SYN = (syn.AMP * (1 - syn.H3 * math.cos(syn.PH3)
                       + syn.H5 * math.cos(syn.PH5)) / syn.IB)


@pytest.mark.parametrize("start,periods", [(0.0, 4), (0.37 * syn.T, 3),
                                           (0.25 * syn.T, 3)])
def test_thd_known_harmonics(start, periods):
    fig = ok("thd", case("thd_synth.txt"), "--signal", "i(vout)",
             "--f0", syn.F0, "--start", start, "--periods", periods,
             "--input", "i(vin)", "--ib", syn.IB)
    assert fig["thd_dbc"] == pytest.approx(THD_SYN, abs=0.1)
    assert fig["fund_amp"] == pytest.approx(syn.AMP, rel=1e-3)
    assert fig["peak_ratio"] == pytest.approx(PEAK_SYN, rel=1e-5)
    assert fig["h3_dbc"] == pytest.approx(20 * math.log10(syn.H3), abs=0.05)
    assert fig["h5_dbc"] == pytest.approx(20 * math.log10(syn.H5), abs=0.05)
    for h in (2, 4, 6, 7):
        assert fig["h%d_dbc" % h] < -100


def test_thd_inverted_and_shifted():
    args = ("--f0", syn.F0, "--start", 0.1 * syn.T, "--periods", 3,
            "--input", "i(vin)", "--ib", syn.IB)
    inv = ok("thd", case("thd_synth.txt"), "--signal", "i(vinv)", *args)
    assert inv["peak_ratio"] == pytest.approx(-PEAK_SYN, rel=1e-5)
    assert inv["thd_dbc"] == pytest.approx(THD_SYN, abs=0.1)
    # delayed by 0.37 of a mean sample, same spectrum, the value at the peak
    # taken from the delayed waveform
    dl = ok("thd", case("thd_synth.txt"), "--signal", "i(vdel)", *args)
    assert dl["thd_dbc"] == pytest.approx(THD_SYN, abs=0.1)
    assert dl["fund_amp"] == pytest.approx(syn.AMP, rel=1e-3)
    want = syn.signal(np.array(syn.T / 4 - syn.DELAY)) / syn.IB
    assert dl["peak_ratio"] == pytest.approx(float(want), rel=1e-5)


def test_thd_function_pure_sine_and_ratio_units():
    t = np.linspace(0, 10e-6, 4001)
    y = 1e-6 * np.sin(2 * np.pi * 200e3 * t) \
        + 1e-8 * np.sin(2 * np.pi * 400e3 * t)              # 2nd at -40 dBc
    x = np.sin(2 * np.pi * 200e3 * t)
    out = am.thd(t, y, 200e3, 0.0, 2, x=x, ib=0.5e-6)
    assert out["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert out["peak_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_thd_ngspice_output():
    # out of cases.sp is -2u (sin + 0.03 sin 3rd + 0.01 sin 5th), -30 dBc and
    # -0.98 * 2u at the triangle's peaks, and i(vtri) is the triangle inverted
    args = ("thd", case("tran_thd.txt"), "--signal", "v(out)", "--f0", 200e3,
            "--ib", 2e-6)
    a = ok(*args, "--start", 0, "--periods", 2, "--input", "v(tri)")
    assert a["thd_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert a["fund_amp"] == pytest.approx(2e-6, rel=1e-3)
    assert a["peak_ratio"] == pytest.approx(-0.98, abs=1e-3)
    b = ok(*args, "--start", 0.3e-6, "--periods", 1, "--input", "I(VTRI)")
    assert b["peak_ratio"] == pytest.approx(0.98, abs=1e-3)


def test_thd_errors():
    base = ("thd", case("thd_synth.txt"), "--signal", "i(vout)",
            "--f0", syn.F0)
    fails(*base, "--start", 0, "--periods", 5, match="ends")
    fails(*base, "--start", -1e-6, "--periods", 2, match="starts")
    fails(*base, "--start", 0, "--periods", 2, "--max-step", syn.T / 1000,
          match="coarser")
    fails(*base, "--start", 0, "--periods", 2, "--input", "i(vin)",
          match="together")
    fails(*base, "--start", 0, "--periods", 2, "--input", "i(vin)",
          "--ib", -2e-6, match="positive")
    fails(*base, "--start", 0, "--periods", 0, match="whole number")


# NOISE

def syn_noise_var(fmin, fmax, white=0.0):
    return ((syn.WHITE + white) * (fmax - fmin)
            + syn.FLICKER * math.log(fmax / fmin))


@pytest.mark.parametrize("fmin,fmax", [(10e3, 1e6), (1.5e4, 7e5),
                                       (1e2, 1e8)])
def test_noise_white_plus_flicker(fmin, fmax):
    fig = ok("noise", case("noise_synth.txt"), "--spectrum",
             "onoise_spectrum", "--fmin", fmin, "--fmax", fmax,
             "--signal-rms", 1e-6)
    rms = math.sqrt(syn_noise_var(fmin, fmax))
    assert fig["noise_rms_na"] == pytest.approx(rms * 1e9, rel=1e-3)
    assert fig["snr_db"] == pytest.approx(20 * math.log10(1e-6 / rms),
                                          abs=0.01)
    spot = math.sqrt(syn.WHITE + syn.FLICKER / 100e3) * 1e12
    assert fig["in_100k_pa"] == pytest.approx(spot, rel=1e-3)


def test_noise_added_white_repeats():
    w1, w2 = (2e-12) ** 2, am.four_kt_over_r(1e6, 27.0)
    fig = ok("noise", case("noise_synth.txt"), "--spectrum",
             "onoise_spectrum", "--fmin", 10e3, "--fmax", 1e6,
             "--signal-rms", 1e-6, "--add-white", w1, "--add-white", w2,
             "--spot", 1e6)
    rms = math.sqrt(syn_noise_var(10e3, 1e6, w1 + w2))
    assert fig["noise_rms_na"] == pytest.approx(rms * 1e9, rel=1e-3)
    spot = math.sqrt(syn.WHITE + syn.FLICKER / 1e6 + w1 + w2) * 1e12
    assert fig["in_100k_pa"] == pytest.approx(spot, rel=1e-3)
    fig_r = ok("noise", case("noise_synth.txt"), "--spectrum",
               "onoise_spectrum", "--fmin", 10e3, "--fmax", 1e6,
               "--signal-rms", 1e-6, "--add-white", w1, "--add-r", 1e6)
    assert fig_r["noise_rms_na"] == pytest.approx(fig["noise_rms_na"],
                                                  rel=1e-9)


def test_four_kt_over_r():
    assert am.four_kt_over_r(1e3, 27.0) == pytest.approx(1.65761e-23,
                                                         rel=1e-5)
    assert am.four_kt_over_r(2e3, -273.15 + 600.3) == pytest.approx(
        1.65761e-23, rel=1e-5)
    with pytest.raises(am.MeasureError):
        am.four_kt_over_r(0.0, 27.0)


def test_noise_ngspice_resistor():
    # 10k || 1n of cases.sp at 27 degC, 4kTR / (1 + (f/fc)^2) with fc = 15.915 kHz
    r, fc = 1e4, 1 / (2 * math.pi * 1e4 * 1e-9)
    s0 = am.four_kt_over_r(r, 27.0) * r * r
    var = s0 * fc * (math.atan(1e6 / fc) - math.atan(1e3 / fc))
    fig = ok("noise", case("noise_rc.txt"), "--spectrum", "onoise_spectrum",
             "--fmin", 1e3, "--fmax", 1e6, "--signal-rms", 1e-3)
    assert fig["noise_rms_na"] == pytest.approx(math.sqrt(var) * 1e9,
                                                rel=2e-3)
    spot = math.sqrt(s0 / (1 + (1e5 / fc) ** 2)) * 1e12
    assert fig["in_100k_pa"] == pytest.approx(spot, rel=1e-3)


def test_noise_errors():
    base = ("noise", case("noise_synth.txt"), "--spectrum",
            "onoise_spectrum", "--signal-rms", 1e-6)
    fails(*base, "--fmin", 10, "--fmax", 1e6, match="outside")
    fails(*base, "--fmin", 1e4, "--fmax", 1e9, match="outside")
    fails(*base, "--fmin", 1e6, "--fmax", 1e4, match="exceed")
    fails(*base, "--fmin", 1.01e4, "--fmax", 1.02e4, match="strictly inside")
    fails(*base, "--fmin", 1e4, "--fmax", 1e6, "--spot", 1e9,
          match="outside")
    fails(*base, "--fmin", 1e4, "--fmax", 1e6, "--add-white", -1e-24,
          match=">= 0")


# BW

@pytest.mark.parametrize("order", [("h1", "h2"), ("h2", "h1")])
def test_bw_lowest_in_both_orders(order):
    fig = ok("bw", case("ac_synth.txt"), "--col", order[0],
             "--col", order[1])
    assert fig["bw_mhz"] == pytest.approx(syn.POLE1 / 1e6, rel=0.01)
    assert fig["bw_h1_mhz"] == pytest.approx(syn.POLE1 / 1e6, rel=0.01)
    assert fig["bw_h2_mhz"] == pytest.approx(syn.POLE2 / 1e6, rel=0.01)


def test_bw_ngspice_rc_and_layouts():
    p1 = 1 / (2 * math.pi * 1e3 * 1e-9) / 1e6
    for name in ("ac_bw.txt", "ac_bw_nosingle.txt"):
        fig = ok("bw", case(name), "--col", "v(p2)", "--col", "v(p1)")
        assert fig["bw_mhz"] == pytest.approx(p1, rel=0.01)
        assert fig["bw_v_p2_mhz"] == pytest.approx(2 * p1, rel=0.01)
    one = ok("bw", case("ac_onename.txt"), "--col", "h1")
    assert one["bw_mhz"] == pytest.approx(syn.POLE1 / 1e6, rel=0.01)


def test_bw_errors():
    fails("bw", case("ac_synth.txt"), "--col", "h1", "--col", "hflat",
          match="never falls 3 dB")
    fails("bw", case("ac_synth.txt"), "--col", "h9", match="no column")
    fails("bw", case("noise_synth.txt"), "--col", "onoise_spectrum",
          match="is real")
    fails("bw", case("ac_synth.txt"), "--col", "h1", "--col", "H1",
          match="same figure name")


# PM

def two_pole_pm(a0, p1, p2):
    """Unity-gain frequency and PM of a0 / ((1 + s/p1)(1 + s/p2))."""
    lo, hi = math.log(p1), math.log(1e12)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        f = math.exp(mid)
        mag = a0 / math.hypot(1, f / p1) / math.hypot(1, f / p2)
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fu = math.exp(lo)
    return fu, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


@pytest.mark.parametrize("order", [("ta", "tb"), ("tb", "ta")])
def test_pm_two_pole_both_orders(order):
    fua, pma = two_pole_pm(syn.A0, syn.LOOP_P1, syn.LOOP_P2A)
    fub, pmb = two_pole_pm(syn.A0, syn.LOOP_P1, syn.LOOP_P2B)
    assert pma < pmb - 10 and fua < fub
    fig = ok("pm", case("ac_synth.txt"), "--col", order[0],
             "--col", order[1])
    assert fig["pm_min_deg"] == pytest.approx(pma, abs=0.5)
    assert fig["pm_ta_deg"] == pytest.approx(pma, abs=0.5)
    assert fig["pm_tb_deg"] == pytest.approx(pmb, abs=0.5)
    assert fig["ugf_min_mhz"] == pytest.approx(fua / 1e6, rel=0.01)
    assert fig["ugf_tb_mhz"] == pytest.approx(fub / 1e6, rel=0.01)


def test_pm_ngspice_loops():
    fua, pma = two_pole_pm(1000, 1e3, 2e6)
    fub, pmb = two_pole_pm(1000, 1e3, 5e6)
    fig = ok("pm", case("ac_pm.txt"), "--col", "v(tb)", "--col", "v(ta)")
    assert fig["pm_min_deg"] == pytest.approx(pma, abs=0.5)
    assert fig["pm_v_tb_deg"] == pytest.approx(pmb, abs=0.5)
    assert fig["ugf_min_mhz"] == pytest.approx(fua / 1e6, rel=0.01)


def recrossing_loop(f):
    """|T| = 1 MHz / f with a bump near 14 MHz that lifts it above 1
    again; phase -90 deg at 1 kHz falling to -180 deg at 1 GHz."""
    lf = np.log10(f)
    mag = 1e6 / f * (1 + 30 * np.exp(-((lf - 7.15) / 0.1) ** 2))
    return mag * np.exp(1j * np.radians(-90 - 90 * (lf - 3) / 6))


def test_pm_least_margin_over_recrossings():
    f = np.logspace(3, 9, 241)
    ugf, pm = am.phase_margin(f, recrossing_loop(f))
    dense = np.logspace(6.5, 8, 1_000_001)
    mag = np.abs(recrossing_loop(dense))
    last_down = dense[np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][-1]]
    assert ugf == pytest.approx(1e6, rel=0.01)
    want = 180 - 90 - 90 * (math.log10(last_down) - 3) / 6
    assert want < 45 - 5                     # worse than at the first UGF
    assert pm == pytest.approx(want, abs=0.5)


def test_pm_errors():
    fails("pm", case("ac_synth.txt"), "--col", "tlow", match="not above 1")
    fails("pm", case("ac_synth.txt"), "--col", "tneg", match="T(0)")
    fails("pm", case("ac_synth.txt"), "--col", "h1", match="not above 1")
    fails("pm", case("ac_synth.txt"), "--col", "ta", "--col", "tlow",
          match="tlow")


# ZERO

@pytest.mark.parametrize("col,want", [("rise", 0.4321), ("fall", 0.6),
                                      ("touch", 0.5)])
def test_zero_rising_falling_touching(col, want):
    fig = ok("zero", case("zero_synth.txt"), "--x", "v-sweep", "--y", col)
    assert fig["x_zero"] == pytest.approx(want, abs=1e-9)


def test_zero_ngspice_dc_and_scale():
    fig = ok("zero", case("dc_zero.txt"), "--x", "V-SWEEP", "--y", "v(y1)",
             "--scale", 1e3, subproc=True)
    assert fig["x_zero"] == pytest.approx(123.0, abs=1e-6)


def test_zero_errors():
    fails("zero", case("dc_zero.txt"), "--x", "v-sweep", "--y", "v(y2)",
          match="changes sign 2 times")
    fails("zero", case("dc_zero.txt"), "--x", "v-sweep", "--y", "v(y3)",
          match="never crosses")
    fails("zero", case("zero_synth.txt"), "--x", "v-sweep", "--y", "flat0",
          match="exactly zero")


# SETTLE

def ring_settle(band):
    """Last exit from the band of the synthetic ringing step, and its
    first entry, on a dense grid."""
    t = np.linspace(syn.STEP_AT, 4e-6, 2_000_001)
    err = np.abs(syn.step_response(t) - 1)
    out = np.nonzero(err > band)[0]
    first_in = t[np.argmax(err <= band)] - syn.STEP_AT
    return t[out[-1]] - syn.STEP_AT, first_in


def test_settle_ringing_last_exit_not_first_entry():
    last, first = ring_settle(0.02)
    assert last > 3 * first
    fig = ok("settle", case("settle_synth.txt"), "--signal", "v(ring)",
             "--from", syn.STEP_AT, "--band", 0.02, "--final-window", 1e-6)
    assert fig["settle_us"] == pytest.approx(last * 1e6, rel=0.01)


def test_settle_ngspice_rc_and_rlc():
    # RC of tau = 100 ns, 1e-3 band on a 1 V step, settling in tau ln(1000)
    fig = ok("settle", case("tran_settle.txt"), "--signal", "v(rc)",
             "--from", 1e-6, "--band", 1e-3, "--final-window", 0.5e-6)
    assert fig["settle_us"] == pytest.approx(0.1 * math.log(1e3), rel=0.01)
    # series RLC of 100 ohm, 10 uH and 100 pF
    wn = 1 / math.sqrt(10e-6 * 100e-12)
    zeta = 50 * math.sqrt(100e-12 / 10e-6)
    wd = wn * math.sqrt(1 - zeta ** 2)
    x = np.linspace(0, 1.6e-6, 1_600_001)
    y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x)
                                      + zeta * wn / wd * np.sin(wd * x))
    last = x[np.nonzero(np.abs(y - 1) > 1e-2)[0][-1]]
    fig = ok("settle", case("tran_settle.txt"), "--signal", "v(rlc)",
             "--from", 1e-6, "--band", 1e-2, "--final-window", 0.3e-6)
    assert fig["settle_us"] == pytest.approx(last * 1e6, rel=0.01)


def test_settle_errors():
    base = ("settle", case("settle_synth.txt"), "--from", syn.STEP_AT,
            "--band", 0.01)
    fails(*base, "--signal", "v(ramp)", match="band")
    fails(*base, "--signal", "v(flat)", match="never leaves")
    fails("settle", case("settle_synth.txt"), "--signal", "v(ring)",
          "--from", 5e-6, "--band", 0.01, match="ends")
    fails(*base, "--signal", "v(ring)", "--final-window", 10e-6,
          match="longer")
    fails(*base, "--signal", "v(ring)", "--final-window", 1e-12,
          match="fewer than two points")


# DELAY

@pytest.mark.parametrize("gain", [0.93, -0.94])
def test_delay_pure_and_one_pole(gain):
    f = np.logspace(3, 9, 241)
    w = 2 * math.pi * f
    tau, pole = 40e-9, 3e6
    assert am.delay(f, gain * np.exp(-1j * w * tau), 200e3) == pytest.approx(tau, rel=1e-3)
    one_pole = gain / (1 + 1j * f / pole)
    want = math.atan(200e3 / pole) / (2 * math.pi * 200e3)
    assert am.delay(f, one_pole, 200e3) == pytest.approx(want, rel=1e-3)


def test_delay_errors():
    f = np.logspace(3, 6, 121)
    with pytest.raises(am.MeasureError, match="outside the sweep"):
        am.delay(f, np.ones(f.size, complex), 2e6)
    with pytest.raises(am.MeasureError, match="no sign"):
        am.delay(f, 1j * np.ones(f.size), 200e3)


# DRIVE PATHS

DIB = 2e-6
DSWEEP = np.linspace(-1.05e-6, 1.05e-6, 421)


def closed_form_harmonics(y_of_x, n=8192):
    """Harmonics 1..7 of y over one period of a triangle of +-Ib/2, straight from a
    closed form, on a grid finer than the one drive() resamples to."""
    phase = np.arange(n) / n
    x = 0.5 * (1 - 2 * np.abs(((phase + 0.75) % 1.0) * 2 - 1))
    spec = np.abs(np.fft.rfft(y_of_x(x)))
    return spec[1:8]


def test_drive_ideal_loop_gives_the_sine_function():
    x = DSWEEP / DIB
    fig = am.drive(DSWEEP, DIB * (1 + x), DIB * (1 - x), DIB * x, -DIB * x, DIB)
    harm = closed_form_harmonics(lambda u: (u - u ** 3) / (1 + u ** 2))
    want = 10 * math.log10(sum(h ** 2 for h in harm[1:]) / harm[0] ** 2)
    assert fig["thd_dbc"] == pytest.approx(want, abs=0.05)
    assert fig["h2_dbc"] < -150
    assert fig["i5_slope"] == pytest.approx(1, rel=1e-6)
    assert fig["i6_slope"] == pytest.approx(-1, rel=1e-6)
    assert abs(fig["gain_mismatch_pct"]) < 1e-6
    assert abs(fig["i5_bow_na"]) < 1e-6 and abs(fig["i6_bow_na"]) < 1e-6


@pytest.mark.parametrize("bend", [0.05, -0.05, 0.1])
def test_drive_known_bend(bend):
    # I5 + I6 stays 2 Ib, so the loop sees x + bend x^2 exactly
    x = DSWEEP / DIB
    shift = DIB * (x + bend * x ** 2)
    fig = am.drive(DSWEEP, DIB + shift, DIB - shift, DIB * x, -DIB * x, DIB)

    def output(u):
        ue = u + bend * u ** 2
        return 2 * ue / (1 + ue ** 2) - u

    harm = closed_form_harmonics(output)
    assert fig["h2_dbc"] == pytest.approx(20 * math.log10(harm[1] / harm[0]), abs=0.05)
    assert fig["i5_bow_na"] == pytest.approx(bend * 0.25 * DIB * 1e9, rel=1e-3)
    assert fig["i6_bow_na"] == pytest.approx(-bend * 0.25 * DIB * 1e9, rel=1e-3)


def test_drive_gain_mismatch_both_orders():
    x = DSWEEP / DIB
    high = am.drive(DSWEEP, DIB * (1 + 1.03 * x), DIB * (1 - 0.97 * x), DIB * x, -DIB * x, DIB)
    low = am.drive(DSWEEP, DIB * (1 + 0.97 * x), DIB * (1 - 1.03 * x), DIB * x, -DIB * x, DIB)
    assert high["gain_mismatch_pct"] == pytest.approx(6, rel=1e-6)
    assert low["gain_mismatch_pct"] == pytest.approx(-6, rel=1e-6)
    assert high["h2_dbc"] == pytest.approx(low["h2_dbc"], abs=0.01)
    assert -50 < high["h2_dbc"] < -30
    # twice the mismatch, twice the H2
    double = am.drive(DSWEEP, DIB * (1 + 1.06 * x), DIB * (1 - 0.94 * x), DIB * x, -DIB * x, DIB)
    assert double["h2_dbc"] - high["h2_dbc"] == pytest.approx(6.02, abs=0.3)


def test_drive_offsets_are_nulled():
    x = DSWEEP / DIB
    plain = am.drive(DSWEEP, DIB * (1 + x), DIB * (1 - 1.02 * x), DIB * x, -DIB * x, DIB)
    offset = am.drive(DSWEEP, DIB * (1 + x) + 80e-9, DIB * (1 - 1.02 * x) - 30e-9, DIB * x + 5e-9, -DIB * x, DIB)
    assert offset["h2_dbc"] == pytest.approx(plain["h2_dbc"], abs=1e-6)


def test_drive_errors():
    x = DSWEEP / DIB
    good = (DIB * (1 + x), DIB * (1 - x), DIB * x, -DIB * x)
    with pytest.raises(am.MeasureError, match="does not cover"):
        am.drive(DSWEEP * 0.9, *good, DIB)
    with pytest.raises(am.MeasureError, match="increasing"):
        am.drive(DSWEEP[::-1], *good, DIB)
    with pytest.raises(am.MeasureError, match="length"):
        am.drive(DSWEEP, good[0][:-1], *good[1:], DIB)
    with pytest.raises(am.MeasureError, match="not finite"):
        bad = good[0].copy()
        bad[7] = np.nan
        am.drive(DSWEEP, bad, *good[1:], DIB)
    with pytest.raises(am.MeasureError, match="no operating point"):
        am.drive(DSWEEP, DIB * (1 + 3 * x), DIB * (1 - 3 * x), *good[2:], DIB)
    with pytest.raises(am.MeasureError, match="move apart"):
        am.drive(DSWEEP, DIB * (1 + x), DIB * (1 + x), *good[2:], DIB)


# QUADRATURE PAIR

QF0 = 200e3
QT = 1 / QF0
QAMP = 0.6e-6
QIB = 2e-6


def quad_pair(lag_deg, gain_q=0.96, t=None):
    """I: a sine with 3% third harmonic; Q: gain_q of a sine with 1% third,
    lag_deg behind I. Inputs are sines that peak where their outputs do."""
    if t is None:
        t = np.linspace(0, 4.5 * QT, 4501)
    w = 2 * np.pi * QF0
    lag = math.radians(lag_deg)
    xi = np.sin(w * t)
    xq = np.sin(w * t - lag)
    yi = QAMP * (np.sin(w * t) + 0.03 * np.sin(3 * w * t))
    yq = gain_q * QAMP * (np.sin(w * t - lag) + 0.01 * np.sin(3 * (w * t - lag)))
    return t, xi, xq, yi, yq


def write_pair(path, t, xi, xq, yi, yq):
    with open(path, "w") as fh:
        fh.write("time iin_i iin_q iout_i iout_q\n")
        for row in zip(t, xi, xq, yi, yq):
            fh.write(" ".join("%.12e" % v for v in row) + "\n")
    return str(path)


def test_quadrature_known_pair(tmp_path):
    f = write_pair(tmp_path / "quad.txt", *quad_pair(90.0))
    fig = ok("quad", f, "--signal-i", "iout_i", "--signal-q", "iout_q",
             "--input-i", "iin_i", "--input-q", "iin_q", "--ib", QIB,
             "--f0", QF0, "--start", 0.25 * QT, "--periods", 4)
    assert fig["thd_i_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert fig["thd_q_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["h3_i_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert fig["h2_q_dbc"] < -100
    assert fig["peak_i"] == pytest.approx(QAMP * 0.97 / QIB, rel=1e-3)
    assert fig["peak_q"] == pytest.approx(0.96 * QAMP * 0.99 / QIB, rel=1e-3)
    # difference over the mean, not over either one
    assert fig["amplitude_match_pct"] == pytest.approx(100 * 0.04 / 0.98,
                                                       abs=1e-3)
    assert fig["phase_deg"] == pytest.approx(90.0, abs=0.01)
    assert fig["phase_error_deg"] == pytest.approx(0.0, abs=0.01)


def test_quadrature_both_orders_and_signs():
    t, xi, xq, yi, yq = quad_pair(90.0)
    a = am.quadrature(t, yi, yq, QF0, 0.0, 4)
    b = am.quadrature(t, yq, yi, QF0, 0.0, 4)
    assert a["phase_deg"] == pytest.approx(90.0, abs=0.01)
    assert b["phase_deg"] == pytest.approx(-90.0, abs=0.01)
    assert a["amplitude_match_pct"] == pytest.approx(
        -b["amplitude_match_pct"], rel=1e-9)
    assert a["amplitude_match_pct"] > 0
    assert a["thd_i_dbc"] == pytest.approx(b["thd_q_dbc"], abs=1e-9)
    # Q's output inverted
    c = am.quadrature(t, yi, -yq, QF0, 0.0, 4)
    assert c["phase_deg"] == pytest.approx(-90.0, abs=0.01)
    assert b["phase_error_deg"] == pytest.approx(180.0, abs=0.01)
    assert c["phase_error_deg"] == pytest.approx(180.0, abs=0.01)
    # half the lag, and a lag past 180 degrees wraps to a lead
    for lag, want, error in ((45.0, 45.0, -45.0), (93.0, 93.0, 3.0),
                             (87.0, 87.0, -3.0), (200.0, -160.0, 110.0),
                             (300.0, -60.0, -150.0)):
        t, xi, xq, yi, yq = quad_pair(lag)
        d = am.quadrature(t, yi, yq, QF0, 0.0, 4)
        assert d["phase_deg"] == pytest.approx(want, abs=0.01)
        assert d["phase_error_deg"] == pytest.approx(error, abs=0.01)


def test_quadrature_errors(tmp_path):
    t, xi, xq, yi, yq = quad_pair(90.0)
    f = write_pair(tmp_path / "quad.txt", t, xi, xq, yi, yq)
    base = ("quad", f, "--signal-i", "iout_i", "--f0", QF0,
            "--periods", 4)
    fails(*base, "--signal-q", "iout_x", "--start", 0, match="no column",
          subproc=True)
    fails(*base, "--signal-q", "iout_q", "--start", 0, "--input-i", "iin_i",
          "--ib", QIB, match="go together")
    fails(*base, "--signal-q", "iout_q", "--start", 0, "--input-i", "iin_i",
          "--input-q", "iin_q", match="go together")
    fails(*base, "--signal-q", "iout_q", "--start", 0.6 * QT, match="ends")
    with pytest.raises(am.MeasureError, match="channel Q: fundamental is zero"):
        am.quadrature(t, yi, 0 * yq, QF0, 0.0, 4)
    with pytest.raises(am.MeasureError, match="both inputs"):
        am.quadrature(t, yi, yq, QF0, 0.0, 4, xi=xi, ib=QIB)


# MALFORMED INPUT THROUGH THE COMMAND LINE

@pytest.mark.parametrize("name,match", [
    ("does_not_exist.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "header only"),
    ("garbled.txt", "'1.0000000x+00' is not a number"),
    ("nan.txt", "non-finite"),
    ("short_row.txt", "line 3 has 1 columns"),
    ("no_header.txt", "wr_vecnames"),
])
def test_malformed_files_fail(name, match):
    fails("settle", case(name), "--signal", "v(out)", "--from", 0,
          "--band", 0.1, match=match, subproc=True)


def test_missing_column_fails():
    fails("thd", case("tran_thd.txt"), "--signal", "v(nowhere)", "--f0",
          200e3, "--start", 0, "--periods", 1, match="no column", subproc=True)
    fails("zero", case("dc_zero.txt"), "--x", "time", "--y", "v(y1)",
          match="no column named 'time'")


def test_bad_flags_fail():
    rc, fig, err = run("thd", case("tran_thd.txt"), "--signal", "v(out)",
                       subproc=True)
    assert rc != 0 and fig == {} and "required" in err
