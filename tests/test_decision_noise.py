import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decision_noise  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "decision_noise.py")


def test_noiseless_search_rounds_to_the_null():
    rng = np.random.default_rng(3)
    null = np.array([8.2, 8.49, 8.51, 31.5001, 54.9])
    code = decision_noise.sar(null, 6, 0.0, rng)
    assert list(code) == [8, 8, 9, 32, 55]


def test_noise_widens_the_error():
    rng = np.random.default_rng(5)
    null = rng.uniform(8, 55, 20000)
    quiet = decision_noise.sar(null, 6, 0.0, rng) - null
    noisy = decision_noise.sar(null, 6, 0.5, rng) - null
    assert np.max(np.abs(quiet)) <= 0.5
    assert np.sqrt(np.mean(noisy ** 2)) > np.sqrt(np.mean(quiet ** 2)) + 0.1


def test_bad_step_fails():
    result = subprocess.run([sys.executable, SCRIPT, "--noise-na", "10", "--step-na", "0"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "step-na" in result.stderr
