import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "abesin_plots.py")
CASES = os.path.join(ROOT, "tests", "cases", "plots")

# Only the parsing is imported here, so the tests run without matplotlib.
spec = importlib.util.spec_from_file_location("abesin_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT] + [str(a) for a in args],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("args, message", [
    (["transfer", "{tmp}/model_transfer_tt.txt"], "does not exist"),
    (["transfer", os.path.join(CASES, "model_transfer_garbled.txt")],
     "line 8: '1.2e-07x' is not a number"),
    (["thd-scale", os.path.join(CASES, "scale_sweep_garbled.txt"),
      "--codes", os.path.join(ROOT, "signoff", "scale_code.spice")],
     "line 10: 'fun' is not name=value"),
    (["thd-scale", os.path.join(ROOT, "runs", "scale_sweep_tt.txt"),
      "--codes", "{tmp}/scale_code.spice"], "does not exist"),
])
def test_bad_input_fails_in_one_line(tmp_path, args, message):
    out = tmp_path / "plot.png"
    result = run(*[a.format(tmp=tmp_path) for a in args], "--out", out)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and message in result.stderr
    assert not out.exists()


def test_inputs_parse_to_the_drawn_curves():
    transfer = plots.read_transfer(os.path.join(CASES, "model_transfer.txt"))
    assert len(transfer["iin"]) == 11
    assert transfer["iin"][[0, -1]] == pytest.approx([-1e-6, 1e-6])
    assert np.max(transfer["ideal"]) == pytest.approx(5.7931e-7)
    assert transfer["date"] is None

    sweep = plots.read_sweep(os.path.join(ROOT, "runs", "scale_sweep_tt.txt"))
    assert sweep["corner"] == "tt" and sweep["codes"] == list(range(16))
    assert sweep["thd"][8] == pytest.approx(-42.077)
    assert plots.read_scale_codes(
        os.path.join(ROOT, "signoff", "scale_code.spice"))["tt"] == 8
