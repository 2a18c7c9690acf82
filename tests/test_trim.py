import numpy as np
import pytest

from hadtsense import trim
from hadtsense.constants import F_27, T_0N, T_FN


def test_nominal_line_passes_its_anchor():
    assert trim.nominal_frequency(27.0) == pytest.approx(F_27)
    assert trim.reading(trim.nominal_frequency(110.0)) == pytest.approx(110.0)
    assert trim.nominal_frequency(T_0N) == pytest.approx(0.0, abs=1e-6)


def test_nominal_ratio_by_hand():
    low = 1 / trim.nominal_frequency(30.0) - T_FN
    high = 1 / trim.nominal_frequency(110.0) - T_FN
    assert trim.nominal_ratio() == pytest.approx(low / high)
    assert trim.nominal_ratio() > 1


@pytest.mark.parametrize("rising", [True, False])
def test_offset_code_interpolates_in_either_direction(rising):
    target = trim.nominal_ratio()
    codes = np.arange(256)
    ratios = target + 1e-3 * (codes - 100.25)
    if not rising:
        ratios = target - 1e-3 * (codes - 100.25)
    assert trim.offset_code(ratios) == pytest.approx(100.25, abs=1e-6)


def test_offset_code_outside_the_range_is_not_clamped():
    target = trim.nominal_ratio()
    ratios = target + 1e-3 * (np.arange(256) + 10)
    assert trim.offset_code(ratios) == pytest.approx(-10, abs=1e-6)
    ratios = target + 1e-3 * (np.arange(256) - 265)
    assert trim.offset_code(ratios) == pytest.approx(265, abs=1e-6)


def test_offset_code_refuses_a_ratio_that_turns():
    ratios = np.concatenate([np.linspace(1.0, 2.0, 128), np.linspace(1.99, 1.5, 128)])
    with pytest.raises(trim.TrimError):
        trim.offset_code(ratios)


def test_charge_time_refuses_a_dead_reading():
    with pytest.raises(trim.TrimError):
        trim.charge_time([1e6, 0.0])


def test_needed_gain_doubles_for_half_the_frequency():
    nominal = trim.nominal_frequency(110.0)
    slow = 1 / (2 * (1 / nominal - T_FN) + T_FN)
    assert trim.needed_gain(1.0, slow) == pytest.approx(2.0, rel=1e-9)


def test_gain_code_and_margin():
    ratios = np.linspace(0.65, 1.5, 4096)
    code, margin = trim.gain_code(ratios, ratios[1000])
    assert code == 1000 and margin == pytest.approx(1000)
    code, margin = trim.gain_code(ratios, ratios[4000])
    assert code == 4000 and margin == pytest.approx(95)
    code, margin = trim.gain_code(ratios, 1.5 + 10 * (0.85 / 4095))
    assert code == 4095 and margin == pytest.approx(-10)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_finds_the_carry(order):
    ratios = np.concatenate([np.linspace(0.65, 1.0, 10000), np.linspace(1.003, 1.5, 10000)])[::order]
    assert trim.largest_gap(ratios) == pytest.approx(0.003, rel=1e-6)
