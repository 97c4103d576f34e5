# ----------------------------------------------------------------------
#  failure.py     Bit and macro failure probability
# ----------------------------------------------------------------------
import numpy as np
from scipy.stats import norm


def margin_failure(mean, sigma):
    """Phi(-mu/sigma): the chance that a Gaussian margin is below zero."""
    if sigma < 0:
        raise ValueError("negative sigma")
    if sigma == 0:
        return 0.0 if mean > 0 else 1.0
    return float(norm.cdf(-mean / sigma))


def sense_failure(veq_mean, veq_sigma, split_of_veq, offset_mean, offset_sigma, points=2001):
    """P(dV < offset) for either data value: V_eq ~ N(mu, sigma) maps to the split, the
    amplifier's offset ~ N(mu_o, sigma_o) works against one data value or the other."""
    if veq_sigma == 0:
        voltages, weights = np.array([veq_mean]), np.array([1.0])
    else:
        voltages = veq_mean + veq_sigma * np.linspace(-8, 8, points)
        weights = norm.pdf(voltages, veq_mean, veq_sigma)
        weights /= weights.sum()
    splits = np.array([split_of_veq(v) for v in voltages])
    if offset_sigma == 0:
        against_zero = (splits < offset_mean).astype(float)
        against_one = (splits < -offset_mean).astype(float)
    else:
        against_zero = norm.sf(splits, offset_mean, offset_sigma)
        against_one = norm.sf(splits, -offset_mean, offset_sigma)
    return float(np.sum(weights * 0.5 * (against_zero + against_one)))


def bit_failure(write, stability, sense):
    """Write margin, read SNM, each (mean, sigma), plus the sense failure."""
    return margin_failure(*write) + margin_failure(*stability) + sense


def macro_failure(bit, cells=256):
    return float(-np.expm1(cells * np.log1p(-bit))) if bit < 1 else 1.0
