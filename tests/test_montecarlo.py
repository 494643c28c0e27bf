import numpy as np
import pytest

from monotrim import montecarlo


def test_one_heavy_cell_against_hand_calculation():
    # Two thermometer bits and two binary bits, the third thermometer cell 5 units instead of 4.
    # Full scale 16 over 15 steps, so at code 12 the output is 13 against 12.8 on the line,
    # and at code 11 it is 11 against 11.73, the worst.
    out = montecarlo.transfer([4, 4, 5, 2, 1], 2, 2)
    inl, dnl = montecarlo.endpoint_inl(out)
    lsb = 16 / 15
    assert out[0, 12] == 13
    assert inl[0, 12] == pytest.approx(0.2 / lsb)
    assert dnl[0, 11] == pytest.approx(2 / lsb - 1)
    assert inl[0, 11] == pytest.approx((11 - 11 * lsb) / lsb)
    assert np.argmax(np.abs(inl[0])) == 11


def test_ideal_cells_give_no_error():
    inl, dnl = montecarlo.endpoint_inl(montecarlo.transfer([16] * 15 + [8, 4, 2, 1], 4, 4))
    assert np.abs(inl).max() < 1e-12
    assert np.abs(dnl).max() < 1e-12


def test_worst_is_picked_in_either_order():
    # Two thermometer and two binary bits, 15 units, at a unit sigma of 1 a draw of 1 doubles a unit.
    # Sample a: the third thermometer cell is 5 units, worst at code 11, |11 - 11 x 16/15| / (16/15) = 11/16.
    # Sample b: the binary cell of weight 2 is 3 units, worst at codes 2 and 13, (3 - 2 x 16/15) / (16/15) = 13/16.
    heavy_thermometer = np.zeros(15)
    heavy_thermometer[8] = 1
    heavy_binary = np.zeros(15)
    heavy_binary[12] = 1
    draws = np.vstack([heavy_thermometer, heavy_binary])
    assert montecarlo.worst_inl(1, 2, 2, draws=draws) == pytest.approx([11 / 16, 13 / 16])
    assert montecarlo.worst_inl(1, 2, 2, draws=draws[::-1]) == pytest.approx([13 / 16, 11 / 16])

    inl, _ = montecarlo.endpoint_inl(montecarlo.transfer([4, 4, 4, 3, 1], 2, 2))
    assert inl[0, 2] == pytest.approx(13 / 16)
    assert inl[0, 13] == pytest.approx(-13 / 16)


def test_wrong_cell_count_refused():
    with pytest.raises(ValueError, match="expected 5 cells"):
        montecarlo.transfer([4, 4, 2, 1], 2, 2)


def test_garbled_transfer_refused():
    with pytest.raises(ValueError):
        montecarlo.endpoint_inl([0, 1, float("nan"), 3])
    with pytest.raises(ValueError):
        montecarlo.endpoint_inl([3, 2, 1, 0])


def test_yield_target_outside_range_refused():
    with pytest.raises(ValueError):
        montecarlo.sigma_for_yield(1.0, 4, 4, samples=100)


def test_yield_still_met_at_the_search_bound_refused():
    # The bisection used to return its upper bound, 0.19999, here.
    with pytest.raises(ValueError, match="still met at the search bound"):
        montecarlo.sigma_for_yield(0.5, 1, 1, limit_lsb=4)


def test_yield_target_each_side_of_the_search_bound():
    # 2 + 2 bits, 1 LSB, 2000 samples of seed 1: 1928 samples pass at the bound sigma of 0.2
    bound = montecarlo.SIGMA_SEARCH[1]
    at_bound = montecarlo.inl_yield(bound, 2, 2, 1, samples=2000, seed=1)
    assert at_bound == 0.964
    with pytest.raises(ValueError, match="still met at the search bound"):
        montecarlo.sigma_for_yield(0.964, 2, 2, 1, samples=2000, seed=1)
    sigma = montecarlo.sigma_for_yield(0.9645, 2, 2, 1, samples=2000, seed=1)
    assert sigma < bound
    assert montecarlo.inl_yield(sigma, 2, 2, 1, samples=2000, seed=1) >= 0.9645


def test_sample_on_the_limit_counts_as_a_pass():
    # One binary unit of weight 2 doubled at a unit sigma of 1: worst INL 13/16 LSB at codes 2 and 13
    draws = np.zeros((1, 15))
    draws[0, 12] = 1
    limit = montecarlo.worst_inl(1, 2, 2, draws=draws)[0]
    assert limit == pytest.approx(13 / 16, abs=1e-12)
    assert montecarlo.inl_yield(1, 2, 2, limit_lsb=limit, draws=draws) == 1.0
    assert montecarlo.inl_yield(1, 2, 2, limit_lsb=np.nextafter(limit, 0), draws=draws) == 0.0


def test_sigma_for_yield_is_the_largest_that_meets_the_target():
    # 2 + 2 bits, 0.5 LSB, 2000 samples of seed 1: 1800 samples pass at the sigma found, one fewer just above it
    sigma = montecarlo.sigma_for_yield(0.9, 2, 2, 0.5, samples=2000, seed=1)
    assert montecarlo.inl_yield(sigma, 2, 2, 0.5, samples=2000, seed=1) >= 0.9
    assert montecarlo.inl_yield(sigma + 1e-6, 2, 2, 0.5, samples=2000, seed=1) < 0.9
