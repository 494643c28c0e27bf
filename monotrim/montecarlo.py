"""Brute-force Monte Carlo of a segmented current-steering DAC, after the lecture's "Monte Carlo Simulation"."""

import numpy as np

DEFAULT_SEED = 20261222
SIGMA_SEARCH = (1e-4, 0.2)


def segment_weights(msb_bits, lsb_bits):
    """Unit counts of the thermometer cells and of the binary cells, MSB first."""
    if msb_bits < 0 or lsb_bits < 0 or msb_bits + lsb_bits < 1:
        raise ValueError(f"no DAC with {msb_bits} thermometer and {lsb_bits} binary bits")
    thermometer = [2 ** lsb_bits] * (2 ** msb_bits - 1)
    binary = [2 ** k for k in reversed(range(lsb_bits))]
    return thermometer, binary


def transfer(cells, msb_bits, lsb_bits):
    """Output of every code from cell currents, shape (samples, cells) in, (samples, codes) out."""
    cells = np.atleast_2d(np.asarray(cells, dtype=float))
    thermometer_count = 2 ** msb_bits - 1
    if cells.shape[1] != thermometer_count + lsb_bits:
        raise ValueError(f"expected {thermometer_count + lsb_bits} cells, got {cells.shape[1]}")
    codes = np.arange(2 ** (msb_bits + lsb_bits))
    upper = codes >> lsb_bits
    lower = codes & (2 ** lsb_bits - 1)

    # thermometer part
    stacked = np.concatenate([np.zeros((cells.shape[0], 1)), np.cumsum(cells[:, :thermometer_count], axis=1)], axis=1)
    out = stacked[:, upper]

    # binary part, MSB of the binary word first
    for position in range(lsb_bits):
        bit = (lower >> (lsb_bits - 1 - position)) & 1
        out = out + cells[:, [thermometer_count + position]] * bit
    return out


def endpoint_inl(out):
    """INL and DNL in LSB of the endpoint line, shape (samples, codes)."""
    out = np.atleast_2d(np.asarray(out, dtype=float))
    if out.shape[1] < 3 or not np.all(np.isfinite(out)):
        raise ValueError("a transfer needs at least three finite codes")
    steps = out.shape[1] - 1
    lsb = (out[:, -1] - out[:, 0]) / steps
    if np.any(lsb <= 0):
        raise ValueError("the transfer does not rise from the first code to the last")
    line = out[:, [0]] + lsb[:, None] * np.arange(out.shape[1])
    inl = (out - line) / lsb[:, None]
    dnl = np.diff(out, axis=1) / lsb[:, None] - 1
    return inl, dnl


def unit_draws(samples, msb_bits, lsb_bits, seed=DEFAULT_SEED):
    """Standard normal unit errors, one row a sample, a column a unit."""
    thermometer, binary = segment_weights(msb_bits, lsb_bits)
    units = sum(thermometer) + sum(binary)
    return np.random.default_rng(seed).standard_normal((samples, units))


def cells_from_units(units, sigma, msb_bits, lsb_bits):
    thermometer, binary = segment_weights(msb_bits, lsb_bits)
    currents = 1 + sigma * units
    edges = np.cumsum([0] + thermometer + binary)
    return np.stack([currents[:, a:b].sum(axis=1) for a, b in zip(edges[:-1], edges[1:])], axis=1)


def worst_inl(sigma, msb_bits, lsb_bits, samples=20000, seed=DEFAULT_SEED, draws=None):
    """Largest |INL| of each sample at a unit sigma (relative)."""
    if draws is None:
        draws = unit_draws(samples, msb_bits, lsb_bits, seed)
    inl, _ = endpoint_inl(transfer(cells_from_units(draws, sigma, msb_bits, lsb_bits), msb_bits, lsb_bits))
    return np.abs(inl).max(axis=1)


def inl_yield(sigma, msb_bits, lsb_bits, limit_lsb=0.5, samples=20000, seed=DEFAULT_SEED, draws=None):
    """Share of samples whose largest |INL| stays within the limit."""
    return float(np.mean(worst_inl(sigma, msb_bits, lsb_bits, samples, seed, draws) <= limit_lsb))


def sigma_for_yield(target, msb_bits, lsb_bits, limit_lsb=0.5, samples=20000, seed=DEFAULT_SEED):
    """Largest unit sigma whose brute-force yield reaches the target, by bisection on common draws."""
    if not 0 < target < 1:
        raise ValueError(f"yield target {target} is not between 0 and 1")
    draws = unit_draws(samples, msb_bits, lsb_bits, seed)
    low, high = SIGMA_SEARCH
    if inl_yield(low, msb_bits, lsb_bits, limit_lsb, draws=draws) < target:
        raise ValueError(f"yield {target} is out of reach even at a unit sigma of {low}")

    # The bisection would return its upper bound here, which is no answer.
    if inl_yield(high, msb_bits, lsb_bits, limit_lsb, draws=draws) >= target:
        raise ValueError(f"yield {target} is still met at the search bound, a unit sigma of {high}, "
                         f"so the largest sigma is not found")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if inl_yield(middle, msb_bits, lsb_bits, limit_lsb, draws=draws) >= target:
            low = middle
        else:
            high = middle
    return low


def linearity_sigma(unit_sigma, msb_bits, lsb_bits, samples=20000, seed=DEFAULT_SEED):
    """Sample sigma of the INL at every code and of the DNL at every step, in LSB."""
    if samples < 2:
        raise ValueError(f"{samples} samples give no sigma")
    draws = unit_draws(samples, msb_bits, lsb_bits, seed)
    inl, dnl = endpoint_inl(transfer(cells_from_units(draws, unit_sigma, msb_bits, lsb_bits), msb_bits, lsb_bits))
    return inl.std(axis=0, ddof=1), dnl.std(axis=0, ddof=1)


def sequential_gradient_inl(bits, step):
    """INL in LSB of 2^bits - 1 unit cells switched in the order they sit, cell j carrying 1 + j step."""
    cells = 1 + step * np.arange(2 ** bits - 1)
    inl, _ = endpoint_inl(transfer(cells, bits, 0))
    return inl[0]
