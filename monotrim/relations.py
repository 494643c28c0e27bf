"""The lecture's relations as functions."""

import math

from scipy.stats import norm


def current_mismatch(a_vt_mv_um, a_beta_pct_um, area_um2, overdrive_v):
    """Relative sigma of a drain current, (dI/I)^2 = (dbeta/beta)^2 + (2 dVT / VOV)^2 ("Current Source Mismatch").

    The coefficients are single-device ones, so the result is the sigma of one device.
    """
    if area_um2 <= 0 or overdrive_v <= 0:
        raise ValueError(f"area {area_um2} um2 and overdrive {overdrive_v} V must be positive")
    beta_term = a_beta_pct_um / 100 / math.sqrt(area_um2)
    threshold_term = 2 * a_vt_mv_um / 1000 / math.sqrt(area_um2) / overdrive_v
    return math.hypot(beta_term, threshold_term)


def area_for_mismatch(sigma, a_vt_mv_um, a_beta_pct_um, overdrive_v):
    """Gate area that gives a relative current sigma at an overdrive (the inverse of current_mismatch)."""
    if sigma <= 0 or overdrive_v <= 0:
        raise ValueError(f"sigma {sigma} and overdrive {overdrive_v} V must be positive")
    unit_area = current_mismatch(a_vt_mv_um, a_beta_pct_um, 1.0, overdrive_v)
    return (unit_area / sigma) ** 2


def bosch_sigma(bits, yield_fraction):
    """Unit sigma for an INL yield after van den Bosch et al. ("Case Study for DAC Calibration")."""
    if not 0 < yield_fraction < 1:
        raise ValueError(f"yield {yield_fraction} is not between 0 and 1")
    c = norm.ppf(0.5 + yield_fraction / 2)
    return 1 / (2 * c * math.sqrt(2 ** bits))


def bosch_yield(bits, sigma):
    """Inverse of bosch_sigma."""
    if sigma <= 0:
        raise ValueError(f"sigma {sigma} must be positive")
    c = 1 / (2 * sigma * math.sqrt(2 ** bits))
    return 2 * norm.cdf(c) - 1
