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
    low = montecarlo.transfer([4, 4, 5, 2, 1], 2, 2)
    high = montecarlo.transfer([4, 4, 6, 2, 1], 2, 2)
    for pair in (np.vstack([low, high]), np.vstack([high, low])):
        inl, _ = montecarlo.endpoint_inl(pair)
        worst = np.abs(inl).max(axis=1)
        assert worst.max() == pytest.approx(np.abs(montecarlo.endpoint_inl(high)[0]).max())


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
