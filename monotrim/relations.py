"""The lecture's relations as functions."""

import math

import numpy as np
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


# static linearity
def _units(units):
    if isinstance(units, bool) or not isinstance(units, (int, np.integer)) or units < 2:
        raise ValueError(f"unit count {units!r} is not an integer of at least 2")
    return int(units)


def _codes(code, units):
    code = np.asarray(code, dtype=float)
    if np.any(~np.isfinite(code)) or np.any(code < 0) or np.any(code > units):
        raise ValueError(f"codes must lie between 0 and {units}")
    return code


def _sigma(sigma):
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"unit sigma {sigma} is not a finite number of at least 0")
    return sigma


def random_inl_sigma(code, units, unit_sigma):
    """INL sigma in LSB at code k of N units, endpoint line ("Random Mismatch in Resistor Ladder").

    sigma_u sqrt(k (N - k) / N), which is sqrt(N) / 2 sigma_u at mid code. Code k sums k of the
    N units whatever the segmentation, so a segmented DAC has the sigma of a unary one. N is the
    unit count at full scale, 2^bits - 1 for a DAC of that many bits.
    """
    units = _units(units)
    code = _codes(code, units)
    return _sigma(unit_sigma) * np.sqrt(code * (units - code) / units)


def segmented_dnl_sigma(thermometer_bits, binary_bits, unit_sigma):
    """DNL sigma in LSB of each step of a segmented code ("Random Mismatch in Resistor Ladder").

    A step turns units on and others off, and its error is the sum of their errors, sigma_u
    sqrt(on + off). Below a thermometer carry, t trailing ones of the binary word turn
    2^t - 1 units off and 2^t on, 2^(t+1) - 1 in all. A carry turns 2^B - 1 binary units off
    and a thermometer cell of 2^B units on, the largest step. The endpoint line takes off
    1/N of a unit variance, which we leave out.
    """
    if thermometer_bits < 0 or binary_bits < 0 or thermometer_bits + binary_bits < 1:
        raise ValueError(f"no DAC with {thermometer_bits} thermometer and {binary_bits} binary bits")
    steps = np.arange(2 ** (thermometer_bits + binary_bits) - 1)
    lower = steps % 2 ** binary_bits
    trailing = np.zeros(steps.size, dtype=int)
    for bit in range(binary_bits):
        trailing += (lower & (2 ** (bit + 1) - 1)) == 2 ** (bit + 1) - 1
    return _sigma(unit_sigma) * np.sqrt(2.0 ** (trailing + 1) - 1)


def _resistances(load_ohm, rout_ohm):
    if not (math.isfinite(load_ohm) and math.isfinite(rout_ohm)) or load_ohm <= 0 or rout_ohm <= 0:
        raise ValueError(f"load {load_ohm} ohm and output resistance {rout_ohm} ohm must be positive")
    return load_ohm / rout_ohm


def rout_inl_profile(code, units, load_ohm, rout_ohm):
    """INL in LSB of a single-ended output from the cells' output resistance r0, k (N - k) R1 / r0.

    With k cells on, the output sees R1 in parallel with r0 / k ("Current Source Finite Output
    Impedance"). The transfer, taken as the drop across R1, bows above its endpoint line.
    """
    units = _units(units)
    code = _codes(code, units)
    return code * (units - code) * _resistances(load_ohm, rout_ohm)


def rout_inl(units, load_ohm, rout_ohm):
    """Largest INL in LSB of a single-ended output, N^2 R1 / (4 r0) ("Current Source Finite Output Impedance")."""
    return _units(units) ** 2 * _resistances(load_ohm, rout_ohm) / 4


def differential_rout_inl_profile(code, units, load_ohm, rout_ohm):
    """INL in LSB of OUTP - OUTN when the cells that are off steer into the other load.

    The square terms of the two sides cancel, and the cube terms leave
    (R1 / r0)^2 u (u^2 - N^2 / 4) with u = k - N / 2, odd about mid code. This extends
    "Current Source Finite Output Impedance" one order, with the LSB of the differential output.
    """
    units = _units(units)
    u = _codes(code, units) - units / 2
    return _resistances(load_ohm, rout_ohm) ** 2 * u * (u ** 2 - units ** 2 / 4)


def differential_rout_inl(units, load_ohm, rout_ohm):
    """Largest INL in LSB of OUTP - OUTN, (R1 / r0)^2 N^3 / (12 sqrt 3), at u = N / (2 sqrt 3)."""
    return _resistances(load_ohm, rout_ohm) ** 2 * _units(units) ** 3 / (12 * math.sqrt(3))


def gradient_inl_profile(code, units, step):
    """INL in LSB of N units switched in the order they sit under a linear gradient.

    The doping gradient example of "Reference Multiplication and Division". Unit j carries
    1 + j step, so code k sums k (k - 1) / 2 steps and the profile is the parabola
    -step k (N - k) / 2, to first order in N step.
    """
    units = _units(units)
    if not math.isfinite(step):
        raise ValueError(f"gradient step {step} is not finite")
    code = _codes(code, units)
    return -step * code * (units - code) / 2


def gradient_inl(units, step):
    """Peak of the gradient profile, step N^2 / 8 in LSB at code N / 2, and its code."""
    units = _units(units)
    if not math.isfinite(step):
        raise ValueError(f"gradient step {step} is not finite")
    return -step * units ** 2 / 8, units / 2
