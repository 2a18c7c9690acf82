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
    voltage = curvature.pair_voltage(celsius, 3e-6, device, 1e-6, 10.0)
    expected = 1.3 * curvature.thermal_voltage(celsius) * np.log(10.0)
    assert voltage == pytest.approx(expected, rel=1e-3)


def test_core_solution_meets_its_own_equation():
    celsius = np.array([27.0])
    current = curvature.core_current(celsius, 93.5e3, "res_high_po")
    assert current[0] == pytest.approx(3e-6, rel=0.02)
