import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim")


def ramp(zero, slope=1.0, t0=0.0, t1=8e-6, lo=-160e-9, hi=160e-9, n=401):
    """Rows (t, iin, d) of a linear Iin ramp whose d crosses zero at Iin = zero."""
    rows = []
    for k in range(n):
        t = t0 + (t1 - t0) * k / (n - 1)
        iin = lo + (hi - lo) * k / (n - 1)
        rows.append((t, iin, slope * (iin - zero)))
    return rows


def test_zero_known_answer_and_sign():
    assert trim.zero_in(ramp(23.7e-9), 0, 8e-6, "t") == pytest.approx(23.7e-9, abs=1e-12)
    assert trim.zero_in(ramp(-41.3e-9), 0, 8e-6, "t") == pytest.approx(-41.3e-9, abs=1e-12)
    # a falling d (swapped sign) gives the same zero, not its negative
    assert trim.zero_in(ramp(23.7e-9, slope=-2.0), 0, 8e-6, "t") == pytest.approx(23.7e-9, abs=1e-12)


def test_zero_only_inside_its_window():
    rows = ramp(50e-9, t0=0, t1=8e-6) + ramp(-70e-9, t0=10e-6, t1=18e-6)
    assert trim.zero_in(rows, 0, 8e-6, "a") == pytest.approx(50e-9, abs=1e-12)
    assert trim.zero_in(rows, 10e-6, 18e-6, "b") == pytest.approx(-70e-9, abs=1e-12)


def test_zero_missing_or_twice_fails():
    with pytest.raises(SystemExit):
        trim.zero_in(ramp(500e-9), 0, 8e-6, "none")
    wiggle = [(k * 1e-7, k * 1e-9, (-1) ** k * 1e-8) for k in range(6)]
    with pytest.raises(SystemExit):
        trim.zero_in(wiggle, 0, 1e-6, "many")


def test_value_at_time_interpolates_and_ends():
    rows = [(0.0, 0.0, 0.0), (1e-6, 0.0, 2.0), (2e-6, 0.0, -2.0)]
    assert trim.at(rows, 0.5e-6) == pytest.approx(1.0)
    assert trim.at(rows, 1.75e-6) == pytest.approx(-1.0)
    with pytest.raises(SystemExit):
        trim.at(rows, 3e-6)


@pytest.mark.parametrize("name", ["steps_garbled.txt", "steps_short.txt"])
def test_garbled_steps_file_fails(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "codes.txt")
    with pytest.raises(SystemExit):
        trim.read_steps(str(tmp_path), "codes.txt")


def test_missing_steps_file_fails(tmp_path):
    with pytest.raises((SystemExit, OSError)):
        trim.read_steps(str(tmp_path), "codes.txt")


def test_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit):
        trim.main()


def test_sar_code_is_the_last_below_zero():
    out = [c - 20.3 for c in range(64)]
    assert trim.sar_code(out) == 20
    assert trim.sar_code([c + 1.0 for c in range(64)]) == 0
    assert trim.sar_code([c - 100.0 for c in range(64)]) == 63


def test_nearest_code():
    assert trim.nearest_code([c - 7.6 for c in range(32)]) == 8
    assert trim.nearest_code([c - 7.4 for c in range(32)]) == 7
    assert trim.nearest_code([c + 3.0 for c in range(32)]) == 0


def test_codes_crossing_twice_fail():
    out = [1.0, -1.0, 1.0, 2.0]
    with pytest.raises(SystemExit):
        trim.sar_code(out)
    with pytest.raises(SystemExit):
        trim.nearest_code(out)


def test_code_steps_against_the_core_curve():
    # a core curve that flattens at both ends, with one step 0.5 codes long at the carry
    x = [(c - 31.5) / 100 for c in range(64)]
    core = [8e-6 * (v - v ** 3 / 3) for v in x]
    core[32:] = [v + 40e-9 for v in core[32:]]
    steps, local = trim.code_steps(core)
    assert max(steps) == pytest.approx(1.5, abs=0.01)
    assert local[31] == pytest.approx(80e-9, rel=0.02)
    assert min(steps) > 0.8
    with pytest.raises(SystemExit):
        trim.code_steps([-c for c in range(64)])


def test_linear_codes_around_the_null():
    parked = [max(-2.0e-6, min(2.0e-6, (c - 30.2) * 78e-9)) for c in range(64)]
    lo, hi = trim.linear_codes(parked)
    assert (lo, hi) == (11, 49)
    with pytest.raises(SystemExit):
        trim.linear_codes([3e-6] * 64)
