"""The lecture's relations as functions."""

import math

from scipy.stats import norm


def source_mismatch(beta_sigma, vt_sigma_v, overdrive_v):
    """Relative sigma of a drain current, (dI/I)^2 = (dbeta/beta)^2 + (2 dVT / VOV)^2 ("Current Source Mismatch").

    VOV is the effective overdrive 2 Id / gm, which makes the threshold term exact to first order.
    """
    if beta_sigma < 0 or vt_sigma_v < 0:
        raise ValueError(f"sigmas {beta_sigma} and {vt_sigma_v} V must not be negative")
    if overdrive_v <= 0:
        raise ValueError(f"overdrive {overdrive_v} V must be positive")
    return math.hypot(beta_sigma, 2 * vt_sigma_v / overdrive_v)


def degenerated_source_mismatch(beta_sigma, vt_sigma_v, overdrive_v, gm_rs, resistor_sigma):
    """The same with a source resistor Rs ("Current Source Mismatch").

    Both device terms are divided by (1 + gm Rs)^2, and the resistor's own relative sigma
    enters with the weight (gm Rs / (1 + gm Rs))^2. The bulk is taken at the source, so gm
    carries no body term.
    """
    if gm_rs < 0 or resistor_sigma < 0:
        raise ValueError(f"gm Rs {gm_rs} and resistor sigma {resistor_sigma} must not be negative")
    device = source_mismatch(beta_sigma, vt_sigma_v, overdrive_v) / (1 + gm_rs)
    return math.hypot(device, gm_rs / (1 + gm_rs) * resistor_sigma)


def beta_mismatch(a_beta_pct_um, w_um, l_um, width_nm=0.0, length_nm=0.0):
    """Relative sigma of the current factor, the area law plus a width and a length term."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"W {w_um} um and L {l_um} um must be positive")
    return math.sqrt((a_beta_pct_um / 100) ** 2 / (w_um * l_um)
                     + (width_nm / 1000 / w_um) ** 2 + (length_nm / 1000 / l_um) ** 2)


def current_mismatch(a_vt_mv_um, a_beta_pct_um, area_um2, overdrive_v):
    """source_mismatch from area-law coefficients, both single-device, so the sigma of one device."""
    if area_um2 <= 0:
        raise ValueError(f"area {area_um2} um2 must be positive")
    return source_mismatch(a_beta_pct_um / 100 / math.sqrt(area_um2),
                           a_vt_mv_um / 1000 / math.sqrt(area_um2), overdrive_v)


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
