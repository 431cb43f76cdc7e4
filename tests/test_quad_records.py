import io
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "quad_records.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import quad_records as qr  # noqa: E402


def figures(thd_i, thd_q, match=0.0, phase=90.0, **extra):
    values = {name: 1.0 for name in qr.COLUMNS}
    values.update(thd_i_dbc=thd_i, thd_q_dbc=thd_q, amplitude_match_pct=match,
                  phase_deg=phase, phase_error_deg=phase - 90.0)
    values.update(extra)
    return values


def write_run(folder, run, values):
    path = os.path.join(folder, "spec", "quad", run)
    os.makedirs(path)
    with open(os.path.join(path, "post.log"), "w") as fh:
        for name, value in values.items():
            fh.write(f"{name} = {value}\n")


def script(*args):
    return subprocess.run([sys.executable, SCRIPT] + [str(a) for a in args],
                          capture_output=True, text=True, timeout=60)


# CORNERS

def test_corners_pick_the_worse_channel(tmp_path):
    write_run(tmp_path, "tt", figures(-38.5, -38.4))
    write_run(tmp_path, "ss_cold", figures(-42.5, -31.0))
    write_run(tmp_path, "ff_hot", figures(-34.8, -34.7))
    out = io.StringIO()
    qr.write_corners(qr.corner_rows(str(tmp_path), ["tt", "ss_cold", "ff_hot"]), out)
    text = out.getvalue()
    assert text.splitlines()[0].startswith("corner,thd_i_dbc,thd_q_dbc,")
    assert "# worst corner: ss_cold, the highest THD of either channel (-31.00 dBc)" in text

    table = tmp_path / "corners.csv"
    table.write_text(text)
    p = script("worst", table)
    assert p.returncode == 0 and p.stdout.strip() == "ss_cold"


def test_worst_both_orders():
    a = ("tt", figures(-38.0, -39.0))
    b = ("ff_hot", figures(-35.0, -36.0))
    assert qr.worst([a, b])[0] == "ff_hot"
    assert qr.worst([b, a])[0] == "ff_hot"
    # the worse channel is Q in one corner and I in the other
    c = ("ss_cold", figures(-40.0, -33.0))
    d = ("ff_hot", figures(-34.0, -41.0))
    assert qr.worst([c, d])[0] == "ss_cold"
    assert qr.worst([d, c])[0] == "ss_cold"


def test_corners_fail_on_missing_or_garbled(tmp_path):
    write_run(tmp_path, "tt", figures(-38.5, -38.4))
    broken = figures(-34.8, -34.7)
    del broken["phase_error_deg"]
    write_run(tmp_path, "ff_hot", broken)
    with pytest.raises(qr.RecordError, match="ff_hot: no figure phase_error_deg"):
        qr.corner_rows(str(tmp_path), ["tt", "ff_hot"])
    with pytest.raises(qr.RecordError, match="no run of quad at ss_cold"):
        qr.corner_rows(str(tmp_path), ["tt", "ss_cold"])
    with pytest.raises(qr.RecordError, match="no corners"):
        qr.worst([])
    p = script("corners", tmp_path, "tt", "ff_hot")
    assert p.returncode != 0 and "phase_error_deg" in p.stderr

    table = tmp_path / "garbled.csv"
    table.write_text("corner,thd_i_dbc,thd_q_dbc\ntt,-38.5\n")
    p = script("worst", table)
    assert p.returncode != 0 and "garbled" in p.stderr
    table.write_text("corner,thd_i_dbc,thd_q_dbc\ntt,-38.5,nan\n")
    p = script("worst", table)
    assert p.returncode != 0 and "not finite" in p.stderr
    p = script("worst", tmp_path / "none.csv")
    assert p.returncode != 0


# SAMPLES

def test_samples_summary(tmp_path):
    for k, (match, phase) in enumerate(((2.0, 90.1), (-4.0, 89.8), (5.0, 90.0)), 1):
        write_run(tmp_path, f"tt_sample_{k}", figures(-38.0 + k, -39.0, match, phase))
    out = io.StringIO()
    assert qr.write_samples(qr.sample_rows(str(tmp_path)), out)
    text = out.getvalue()
    assert "# thd_i_dbc: min -37, max -35, mean -36, sigma 1 over 3 samples" in text
    # sample sigma of 2, -4 and 5: mean 1, deviations 1, -5, 4
    assert "# amplitude_match_pct: min -4, max 5, mean 1, sigma 4.58 over 3 samples" in text
    assert "# phase_error_deg: min -0.2, max 0.1, " in text


def test_samples_keep_a_failed_sample(tmp_path):
    write_run(tmp_path, "tt_sample_1", figures(-38.0, -39.0))
    write_run(tmp_path, "tt_sample_2", {"trim_code_i": 31})
    write_run(tmp_path, "tt_sample_10", figures(-37.0, -36.0))
    out = io.StringIO()
    assert not qr.write_samples(qr.sample_rows(str(tmp_path)), out)
    lines = out.getvalue().splitlines()
    # numeric order of the samples, the failed one kept
    assert [line.split(",")[0] for line in lines[1:4]] == \
        ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert "# missed, tt_sample_2: no figure thd_i_dbc" in lines
    p = script("samples", tmp_path)
    assert p.returncode != 0 and "tt_sample_2" in p.stdout


def test_samples_fail_without_runs(tmp_path):
    p = script("samples", tmp_path)
    assert p.returncode != 0 and "no runs of quad" in p.stderr
    os.makedirs(tmp_path / "spec" / "quad" / "tt")
    with pytest.raises(qr.RecordError, match="no mismatch samples"):
        qr.sample_rows(str(tmp_path))
    p = script("nothing", tmp_path)
    assert p.returncode != 0
