import numpy as np
import pytest

from hadtsense import trim_bench
from hadtsense.constants import F_27, GAIN_MID, OFFSET_MID, T_0N, T_FN
from hadtsense.trim_bench import BenchError

CHARGE = 3e-6 * 0.97e-6


def part(nominal_code=100.0, gain_scale=1.0, unit=1e-7):
    """A part whose intercept moves 0.2 C a code and which sits on the nominal line at one code."""
    def frequency(temperature, code):
        intercept = T_0N + 0.2 * (code - nominal_code)
        return F_27 * (temperature - intercept) / (27.0 - T_0N)

    def current(temperature, code):
        return CHARGE / (1 / frequency(temperature, code) - T_FN) / gain_scale

    base = 30 * unit
    legs = [unit * 2**index * 16 / 2048 for index in range(12)]

    def gain_current(gain):
        weight = base + sum(leg for index, leg in enumerate(legs) if gain >> index & 1)
        middle = base + sum(leg for index, leg in enumerate(legs) if GAIN_MID >> index & 1)
        return weight / middle

    points = {}
    for temperature in trim_bench.TEMPERATURES:
        for code in range(256):
            points[("offset", temperature, code, GAIN_MID)] = current(temperature, code)
    singles, wholes = trim_bench.gain_probes()
    for gain in [*singles, *wholes]:
        points[("gain", 110.0, OFFSET_MID, gain)] = current(110.0, OFFSET_MID) * gain_current(gain)
    points[("transient", 30.0, OFFSET_MID, GAIN_MID)] = current(30.0, OFFSET_MID)
    return points, 1 / (CHARGE / current(30.0, OFFSET_MID) + T_FN)


def test_nominal_part_needs_its_own_codes():
    points, frequency = part()
    values = trim_bench.figures(points, frequency)
    assert values["offset_code"] == pytest.approx(100.0, abs=0.05)
    assert values["offset_margin_lsb"] == pytest.approx(100.0, abs=0.05)
    assert values["gain_ratio_needed"] == pytest.approx(1.0, abs=1e-3)
    assert abs(values["gain_code"] - GAIN_MID) <= 2


def test_offset_step_is_the_intercept_step():
    points, frequency = part()
    values = trim_bench.figures(points, frequency)
    # 0.2 C of intercept a code moves the reading by 0.2 C at the intercept's own slope, less at the top
    assert 0.1 < values["offset_step_c"] < 0.3


def test_slow_part_needs_more_gain():
    points, frequency = part(gain_scale=1.1)
    values = trim_bench.figures(points, frequency)
    assert values["gain_ratio_needed"] == pytest.approx(1.1, rel=2e-3)
    assert values["gain_code"] > GAIN_MID


def test_read_points_and_refuse_garbled_lines():
    text = "point offset 30 5:2048 1.5e-06\nother line\n"
    assert trim_bench.read_points(text) == {("offset", 30.0, 5, 2048): 1.5e-6}
    with pytest.raises(BenchError):
        trim_bench.read_points("point offset 30 5:2048\n")


def test_missing_point_fails():
    points, frequency = part()
    del points[("offset", 125.0, 17, GAIN_MID)]
    with pytest.raises(BenchError):
        trim_bench.figures(points, frequency)


def test_dead_core_fails():
    points, frequency = part()
    points[("offset", 30.0, 3, GAIN_MID)] = 0.0
    with pytest.raises(BenchError):
        trim_bench.figures(points, frequency)


def test_legs_that_do_not_add_fail():
    points, frequency = part()
    points[("gain", 110.0, OFFSET_MID, 4095)] *= 1.01
    with pytest.raises(BenchError):
        trim_bench.figures(points, frequency)


def test_deck_reads_the_header_and_netlist():
    text = trim_bench.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert text.count("\nop\n") == 4 * 256 + 13 + 4 + 1
