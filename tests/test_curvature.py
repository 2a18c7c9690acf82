import numpy as np
import pytest

from hadtsense import curvature


def test_straight_voltage_over_high_po_bows_by_a_few_degrees():
    assert 2.0 < curvature.bow_of_straight_voltage("res_high_po") < 4.0


def test_generic_po_bows_more_than_high_po():
    assert curvature.bow_of_straight_voltage("res_generic_po") > curvature.bow_of_straight_voltage("res_high_po")


def test_straight_voltage_over_flat_resistor_is_straight(monkeypatch):
    monkeypatch.setitem(curvature.POLY, "flat", (0.0, 0.0, 30.0))
    assert curvature.bow_of_straight_voltage("flat") == pytest.approx(0.0, abs=1e-9)


def test_weak_inversion_pair_is_proportional_to_absolute_temperature():
    celsius = np.array([-40.0, 27.0, 125.0])
    device = (1.3, 1e-6, 1.5)
    current = 1e-9 / curvature.UNIT_SHARE
    voltage = curvature.pair_voltage(celsius, current, curvature.side(device, 1e3), curvature.side(device, 1e4), (0.0, 0.0))
    expected = 1.3 * curvature.thermal_voltage(celsius) * np.log(10.0)
    assert voltage == pytest.approx(expected, rel=1e-3)


def test_threshold_offset_adds_with_its_drift():
    celsius = np.array([-40.0, 27.0, 125.0])
    device = (1.3, 1e-6, 1.5)
    dense, wide = curvature.side(device, 1.0), curvature.side(device, 4.0)
    plain = curvature.pair_voltage(celsius, 3e-6, dense, wide, (0.0, 0.0))
    shifted = curvature.pair_voltage(celsius, 3e-6, dense, wide, (0.1, -1e-4))
    assert shifted - plain == pytest.approx(0.1 - 1e-4 * (celsius - 27.0))


def test_core_solution_meets_its_own_equation():
    r_30 = curvature.resistor_for(curvature.I_NOMINAL, "res_high_po")
    current = curvature.core_current(np.array([27.0]), r_30, "res_high_po")
    assert current[0] == pytest.approx(curvature.I_NOMINAL, rel=1e-3)


def test_resistor_for_present_pairs_is_near_the_drawn_value():
    assert 80e3 < curvature.resistor_for(curvature.I_NOMINAL, "res_high_po") < 110e3


def test_share_law_meets_its_points_and_scales_the_side():
    law = curvature.share_law([1.1, 1.3, 1.6])
    assert law(np.array([-40.0, 27.0, 125.0])) == pytest.approx([1.1, 1.3, 1.6])
    celsius = np.array([27.0])
    device = (1.3, 1e-6, 1.5)
    boosted = curvature.pair_voltage(celsius, 3e-6, curvature.side(device, 1.0, [1.1, 1.3, 1.6]), curvature.side(device, 1.0), (0.0, 0.0))
    plain = curvature.pair_voltage(celsius, 3e-6, curvature.side(device, 1.0), curvature.side(device, 1.0), (0.0, 0.0))
    assert plain == pytest.approx(0.0, abs=1e-12) and boosted > 0
