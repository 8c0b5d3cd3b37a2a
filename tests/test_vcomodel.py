import numpy as np
import pytest

from secband_vco import vcomodel


def band(steps=32, top=2.7e9, step=15e6):
    return top - step * np.arange(steps)


def test_correction_recovers_a_quadratic_ratio():
    ac = np.array([2.70e9, 2.41e9, 2.10e9])
    ratio = 1.001 + 0.03 * (2.70 - ac / 1e9) ** 2
    coefficients = vcomodel.fit_correction(ac, ac * ratio)
    others = np.array([2.60e9, 2.25e9])
    expected = others * (1.001 + 0.03 * (2.70 - others / 1e9) ** 2)
    assert np.allclose(vcomodel.corrected(others, coefficients), expected, rtol=1e-12)


def test_correction_keeps_the_fit_codes():
    ac = np.array([2.7e9, 2.4e9, 2.1e9])
    transient = np.array([2.703e9, 2.445e9, 2.163e9])
    table = vcomodel.corrected(ac, vcomodel.fit_correction(ac, transient))
    assert np.allclose(table, transient, rtol=1e-12)


@pytest.mark.parametrize("ac, transient", [
    ([2.7e9, 2.4e9], [2.71e9, 2.45e9]),
    ([2.7e9, 2.4e9, 2.1e9], [2.71e9, 2.45e9]),
    ([2.7e9, 2.4e9, np.nan], [2.71e9, 2.45e9, 2.16e9]),
    ([2.7e9, 2.4e9, 2.4e9], [2.71e9, 2.45e9, 2.46e9]),
    ([2.7e9, -2.4e9, 2.1e9], [2.71e9, 2.45e9, 2.16e9]),
])
def test_correction_refuses_garbled_input(ac, transient):
    with pytest.raises(ValueError):
        vcomodel.fit_correction(ac, transient)


def test_relative_gain_known_answer():
    mid = np.array([2.7e9, 2.4e9])
    low = mid * (1 - 0.7 * 0.02)
    high = mid * (1 + 0.7 * 0.02)
    assert vcomodel.relative_gain(low, mid, high, 0.2, 1.6) == pytest.approx(0.02, rel=1e-9)
    # swapped ends give the sign away
    assert vcomodel.relative_gain(high, mid, low, 0.2, 1.6) == pytest.approx(-0.02, rel=1e-9)


def test_relative_gain_refuses_garbled_input():
    with pytest.raises(ValueError):
        vcomodel.relative_gain([1e9], [1e9, 2e9], [1e9], 0.2, 1.6)
    with pytest.raises(ValueError):
        vcomodel.relative_gain([1e9], [1e9], [1e9], 1.6, 0.2)


def test_targets_cover_the_band():
    positions = vcomodel.target_positions()
    assert len(positions) == 9
    assert positions[0] == 0 and positions[-1] == 31
    assert any(p == int(p) for p in positions[1:-1])
    assert any(p != int(p) for p in positions)


def test_target_half_way_between_codes():
    table = band()
    assert vcomodel.target_hz(table, 3.5) == pytest.approx((table[3] + table[4]) / 2)
    assert vcomodel.target_hz(table, 8) == table[8]
    with pytest.raises(ValueError):
        vcomodel.target_hz(table, 31.5)


def test_target_count_known_answer():
    # 2.45 GHz / 16 counted over 1024 cycles of 32 MHz
    assert vcomodel.target_count(2.45e9) == 4900
    with pytest.raises(ValueError):
        vcomodel.target_count(140e9)


def test_residual_in_local_steps():
    table = band()
    # 0.3 step above code 5 (towards code 4) and 0.4 step below it
    assert vcomodel.residual_steps(table, table[5] + 0.3 * 15e6, 5) == pytest.approx(0.3)
    assert vcomodel.residual_steps(table, table[5] - 0.4 * 15e6, 5) == pytest.approx(0.4)


def test_residual_uses_the_step_on_the_target_side():
    # steps of 10 MHz above code 5 and 20 MHz below it
    table = np.concatenate([2.7e9 - 10e6 * np.arange(6), 2.65e9 - 20e6 * np.arange(1, 27)])
    assert vcomodel.residual_steps(table, table[5] + 5e6, 5) == pytest.approx(0.5)
    assert vcomodel.residual_steps(table, table[5] - 5e6, 5) == pytest.approx(0.25)


def test_residual_beyond_the_band_ends():
    table = band()
    assert vcomodel.residual_steps(table, table[0] + 30e6, 0) == pytest.approx(2.0)
    assert vcomodel.residual_steps(table, table[31] - 15e6, 31) == pytest.approx(1.0)


def test_targets_follow_the_band_when_codes_are_out_of_order():
    table = band()
    swapped = table.copy()
    swapped[8:16], swapped[16:24] = table[16:24], table[8:16]
    assert vcomodel.target_hz(swapped, 8) == table[8]
    assert vcomodel.target_hz(swapped, 19.5) == pytest.approx((table[19] + table[20]) / 2)


def test_residual_counts_steps_along_the_band():
    table = band()
    swapped = table.copy()
    swapped[8:16], swapped[16:24] = table[16:24], table[8:16]
    # code 23 now gives table[15]; a target at table[16] is one band step away,
    # though code 24, the neighbouring code, lies 9 steps lower
    assert vcomodel.residual_steps(swapped, table[16], 23) == pytest.approx(1.0)
    # and one at table[19.5] is 4.5 steps away
    assert vcomodel.residual_steps(swapped, (table[19] + table[20]) / 2, 23) == pytest.approx(4.5)


def test_residual_refuses_garbled_input():
    table = band()
    with pytest.raises(ValueError):
        vcomodel.residual_steps(table, 2.5e9, 32)
    with pytest.raises(ValueError):
        vcomodel.residual_steps(table[:1], 2.5e9, 0)
    flat = table.copy()
    flat[6] = flat[5]
    with pytest.raises(ValueError):
        vcomodel.residual_steps(flat, flat[5] - 1e6, 5)
