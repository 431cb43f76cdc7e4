import argparse
import sys

import numpy as np


def sar(null, bits, sigma, rng):
    """Codes a successive-approximation search ends on, for nulls in codes.

    Each decision sees the output at the trial code, less its half unit, plus a fresh
    Gaussian sample of sigma codes, so that with no noise the search rounds to the null.
    """
    code = np.zeros(null.shape, dtype=int)
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        keep = null - (trial - 0.5) + sigma * rng.standard_normal(null.shape) > 0
        code = np.where(keep, trial, code)
    return code


def spread(error):
    return {"rms": float(np.sqrt(np.mean(error ** 2))),
            "p99.87": float(np.quantile(np.abs(error), 0.9987)),
            "max": float(np.max(np.abs(error)))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise-na", type=float, required=True, help="output noise rms at a decision")
    parser.add_argument("--step-na", type=float, required=True, help="output step of one input code, copies parked")
    parser.add_argument("--copy-step-na", type=float, default=20.0, help="output step of one copy code")
    parser.add_argument("--x-per-code", type=float, default=1.0, help="core shift of one input code, % in x")
    parser.add_argument("--ib-na", type=float, default=2000.0)
    parser.add_argument("--samples", type=int, default=200000)
    parser.add_argument("--seed", type=int, default=1)
    a = parser.parse_args()
    for name in ("noise_na", "step_na", "copy_step_na", "x_per_code"):
        if not getattr(a, name) > 0:
            sys.exit("decision_noise: --%s must be positive" % name.replace("_", "-"))

    rng = np.random.default_rng(a.seed)

    # PHASE 1, INPUT DAC, COPIES PARKED
    # Nulls well inside the range, so that no end code clips the search.
    null = rng.uniform(8, 55, a.samples)
    sigma = a.noise_na / a.step_na
    quiet = sar(null, 6, 0.0, rng) - null
    noisy = sar(null, 6, sigma, rng) - null
    q, n = spread(quiet * a.x_per_code), spread(noisy * a.x_per_code)
    widening = np.sqrt(max(n["rms"] ** 2 - q["rms"] ** 2, 0.0))
    moved = float(np.mean(np.abs(np.round(noisy - quiet)) > 0))

    # PHASE 2, COPY DAC
    null2 = rng.uniform(3, 28, a.samples)
    sigma2 = a.noise_na / a.copy_step_na
    quiet2 = (sar(null2, 5, 0.0, rng) - null2) * a.copy_step_na
    noisy2 = (sar(null2, 5, sigma2, rng) - null2) * a.copy_step_na
    q2, n2 = spread(quiet2), spread(noisy2)

    print("noise_na = %.3f" % a.noise_na)
    print("phase1_sigma_codes = %.3f" % sigma)
    print("phase1_codes_moved_pct = %.2f" % (100 * moved))
    print("core_shift_rms_quiet_pct = %.3f" % q["rms"])
    print("core_shift_rms_noisy_pct = %.3f" % n["rms"])
    print("core_shift_widening_pct = %.3f" % widening)
    print("core_shift_p9987_quiet_pct = %.3f" % q["p99.87"])
    print("core_shift_p9987_noisy_pct = %.3f" % n["p99.87"])
    print("phase2_sigma_codes = %.3f" % sigma2)
    print("residual_rms_quiet_na = %.2f" % q2["rms"])
    print("residual_rms_noisy_na = %.2f" % n2["rms"])
    print("residual_p9987_quiet_na = %.2f" % q2["p99.87"])
    print("residual_p9987_noisy_na = %.2f" % n2["p99.87"])
    print("residual_p9987_noisy_pct_ib = %.3f" % (100 * n2["p99.87"] / a.ib_na))


if __name__ == "__main__":
    main()
