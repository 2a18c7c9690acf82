import numpy as np
import pytest

from hadtsense import model, trim
from hadtsense.constants import GAIN_CODES, GAIN_MID, OFFSET_CODES, T_FN

GRID = (-40.0, -5.0, 30.0, 70.0, 110.0, 125.0)


def cubic(temperature):
    temperature = np.asarray(temperature, float)
    return 2.8e-12 * (1 + 1e-4 * temperature - 3e-7 * temperature ** 2 + 1e-9 * temperature ** 3)


def test_table_passes_through_its_temperatures_and_follows_a_polynomial_between():
    table = model.TemperatureTable(GRID, cubic(GRID))
    assert table(np.array(GRID)) == pytest.approx(cubic(GRID), rel=1e-12)
    between = np.arange(-40.0, 126.0, 7.0)
    assert table(between) == pytest.approx(cubic(between), rel=1e-12)
    assert np.ndim(table(27.0)) == 0


def test_table_takes_its_temperatures_in_any_order():
    order = [3, 0, 5, 1, 4, 2]
    table = model.TemperatureTable([GRID[index] for index in order], [cubic(GRID[index]) for index in order])
    assert float(table(27.0)) == pytest.approx(float(cubic(27.0)), rel=1e-12)


def test_table_refuses_outside_its_span():
    table = model.TemperatureTable(GRID, cubic(GRID))
    for temperature in (-40.5, 125.5, [30.0, 126.0]):
        with pytest.raises(ValueError):
            table(temperature)


def test_table_of_nodes_gives_only_what_was_simulated():
    table = model.TemperatureTable((30.0, 110.0, 125.0), [1.0, 2.0, 3.0], nodes_only=True)
    assert table(110.0) == 2.0
    assert list(table(np.array([125.0, 30.0]))) == [3.0, 1.0]
    for temperature in (27.0, 70.0, [30.0, 31.0]):
        with pytest.raises(ValueError):
            table(temperature)


def test_table_refuses_bad_rows():
    for temperatures, values in (((30.0, 30.0, 110.0), [1.0, 2.0, 3.0]), ((30.0, 110.0), [1.0, 2.0, 3.0]),
                                 ((30.0, 110.0), [1.0, np.nan]), ((30.0,), [1.0])):
        with pytest.raises(ValueError):
            model.TemperatureTable(temperatures, values)


def ramp_rows(temperatures):
    """Currents that rise 1e-3 a code and follow the temperature's cube, so that the table must be exact."""
    codes = np.arange(OFFSET_CODES)
    return [cubic(temperature) / 1e-6 * (1 + 1e-3 * codes) for temperature in temperatures]


def test_ramp_table_gives_whole_and_fractional_codes():
    table = model.RampTable(GRID, ramp_rows(GRID))
    expected = float(cubic(27.0)) / 1e-6
    assert table(27.0, 128) == pytest.approx(expected * 1.128, rel=1e-12)
    assert table(27.0, 127.25) == pytest.approx(expected * 1.12725, rel=1e-12)
    assert table(27.0, 255) == pytest.approx(expected * 1.255, rel=1e-12)
    assert table(np.array([27.0, 30.0]), 0).shape == (2,)


def test_ramp_table_refuses_codes_outside_the_range_and_dead_currents():
    table = model.RampTable(GRID, ramp_rows(GRID))
    for code in (-0.5, 255.5, 300):
        with pytest.raises(ValueError):
            table(27.0, code)
    rows = ramp_rows(GRID)
    rows[2][7] = 0.0
    with pytest.raises(ValueError):
        model.RampTable(GRID, rows)
    with pytest.raises(ValueError):
        model.RampTable(GRID, [row[:200] for row in ramp_rows(GRID)])


def test_ramp_table_extrapolates_only_when_asked():
    table = model.RampTable(GRID, ramp_rows(GRID), extrapolate=True)
    expected = float(cubic(27.0)) / 1e-6
    assert table(27.0, -10.0) == pytest.approx(expected * 0.99, rel=1e-12)
    assert table(27.0, 265.0) == pytest.approx(expected * 1.265, rel=1e-12)
    assert table(27.0, 100) == pytest.approx(expected * 1.1, rel=1e-12)


def test_continuous_frequency_meets_the_part_at_whole_codes():
    ratios = np.linspace(0.6, 1.5, GAIN_CODES)
    ratios = ratios / ratios[GAIN_MID]
    part = model.Part(model.RampTable(GRID, ramp_rows(GRID)), ratios, model.TemperatureTable(GRID, cubic(GRID)))
    gain = 3000
    assert part.continuous_frequency(50.0, 140, ratios[gain]) == pytest.approx(part.frequency(50.0, 140, gain), rel=1e-12)
    # a gain ratio of 1.1 shortens the charge time, not the fixed delay, by 1.1
    charge_time = 1 / part.continuous_frequency(50.0, 140.5, 1.0) - T_FN
    assert 1 / part.continuous_frequency(50.0, 140.5, 1.1) - T_FN == pytest.approx(charge_time / 1.1, rel=1e-12)
    assert trim.reading(part.continuous_frequency(50.0, 140.5, 1.0)) > trim.reading(part.continuous_frequency(50.0, 140.0, 1.0))
