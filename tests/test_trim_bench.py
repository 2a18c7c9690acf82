import numpy as np
import pytest

from hadtsense import trim_bench
from hadtsense.constants import F_27, GAIN_MID, OFFSET_MID, T_0N, T_FN, VTB_MID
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

    by_code = {temperature: np.array([current(temperature, code) for code in range(256)])
               for temperature in trim_bench.TEMPERATURES}
    points = {}
    singles, wholes = trim_bench.gain_probes()
    for gain in [*singles, *wholes]:
        points[("gain", 110.0, OFFSET_MID, gain)] = current(110.0, OFFSET_MID) * gain_current(gain)
    return by_code, points, 1 / (CHARGE / current(30.0, OFFSET_MID) + T_FN)


def test_nominal_part_needs_its_own_codes():
    by_code, points, frequency = part()
    values = trim_bench.figures(by_code, points, frequency)
    assert values["offset_code"] == pytest.approx(100.0, abs=0.05)
    assert values["offset_margin_lsb"] == pytest.approx(100.0, abs=0.05)
    assert values["gain_ratio_needed"] == pytest.approx(1.0, abs=1e-3)
    assert abs(values["gain_code"] - GAIN_MID) <= 2


def test_offset_step_is_the_intercept_step():
    by_code, points, frequency = part()
    values = trim_bench.figures(by_code, points, frequency)
    # 0.2 C of intercept a code moves the reading by 0.2 C at the intercept's own slope, less at the top
    assert 0.1 < values["offset_step_c"] < 0.3


def test_slow_part_needs_more_gain():
    by_code, points, frequency = part(gain_scale=1.1)
    values = trim_bench.figures(by_code, points, frequency)
    assert values["gain_ratio_needed"] == pytest.approx(1.1, rel=2e-3)
    assert values["gain_code"] > GAIN_MID


def test_read_points_and_refuse_garbled_lines():
    text = "point gain 110 128:5\nhold = 1.234567890e-06\nother line\npoint gain 110 128:6\nhold = 2.5e-06\n"
    assert trim_bench.read_points(text) == {("gain", 110.0, 128, 5): 1.23456789e-6, ("gain", 110.0, 128, 6): 2.5e-6}
    for garbled in ("point gain 110 128:5\n", "point gain 110 128:5\nother line\n", "point gain 110 128\nhold = 1e-6\n",
                    "point gain 110 128:5\nhold = 1.2.3e-6\n"):
        with pytest.raises(BenchError):
            trim_bench.read_points(garbled)


def test_read_sweep_points_into_a_table():
    text = "\n".join(f"point vtb -40 {vtb:.6f}\nhold = {1e-6 + vtb * 1e-6:.9e}" for vtb in trim_bench.SWEEP[::-1])
    text += "\npoint vtb 30 0.450000\nhold = 5e-06\n"
    table = trim_bench.sweep_table(trim_bench.read_points(text), -40.0)
    assert np.all(np.diff(table["v-sweep"]) > 0)
    assert table["i(vhold)"] == pytest.approx(1e-6 + trim_bench.SWEEP * 1e-6)
    with pytest.raises(BenchError):
        trim_bench.sweep_table(trim_bench.read_points(text), 125.0)
    with pytest.raises(BenchError):
        trim_bench.read_points("point vtb -40 0.4x\nhold = 1e-6\n")


def test_missing_point_fails():
    by_code, points, frequency = part()
    del points[("gain", 110.0, OFFSET_MID, 16)]
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_dead_core_fails():
    by_code, points, frequency = part()
    by_code[30.0][3] = 0.0
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_legs_that_do_not_add_fail():
    by_code, points, frequency = part()
    points[("gain", 110.0, OFFSET_MID, 4095)] *= 1.01
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_short_offset_table_fails():
    by_code, points, frequency = part()
    by_code[125.0] = by_code[125.0][:200]
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_decks_read_the_header_and_netlist():
    for text in (trim_bench.offset_deck("/run/header.spice", "/run/cells.spice"),
                 trim_bench.dc_deck("/run/header.spice", "/run/cells.spice", VTB_MID),
                 trim_bench.oscillation_deck("/run/header.spice", "/run/cells.spice", VTB_MID)):
        assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text


def tap_listing(temperatures, shift=0.0, taps=256):
    lines = []
    for temperature in temperatures:
        lines.append(f"temperature {temperature:g}")
        lines.append(f"v(vtb) = {0.38 + 128 * 0.5e-3 + shift:.9e}")
        lines += [f"v(xdac.tap{tap}) = {0.38 + tap * 0.5e-3:.9e}" for tap in range(taps)]
    return "\n".join(lines)


def test_offset_voltages_carry_the_tree_offset():
    voltages = trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES, shift=-2e-4))
    assert voltages[125.0][0] == pytest.approx(0.38 - 2e-4)
    assert voltages[30.0][255] == pytest.approx(0.38 + 255 * 0.5e-3 - 2e-4)


def test_offset_voltages_with_a_missing_tap_or_temperature_fail():
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES, taps=255))
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES[:3]))


def sweep(current):
    source = trim_bench.SWEEP
    return {"v-sweep": source, "i(vhold)": current(source)}


def test_sweep_gives_a_smooth_current_between_its_points():
    def curve(vtb):
        return 2.9e-6 * (1 + 0.4 * (vtb - VTB_MID) + 3.0 * (vtb - VTB_MID) ** 2)
    voltages = VTB_MID + np.array([-0.0646, -0.04, -0.0007, 0.0627])
    assert trim_bench.sweep_currents(sweep(curve), voltages) == pytest.approx(curve(voltages), rel=1e-9)


def test_sweep_outside_the_dac_range_fails():
    table = sweep(lambda vtb: 1e-6 + 2e-5 * vtb)
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(table, np.array([VTB_MID - 0.15, VTB_MID]))


def test_sweep_that_the_fit_cannot_follow_fails():
    # a kink of 1 % at mid code, as a branch that switches half-way would give
    table = sweep(lambda vtb: 3e-6 * (1 + 0.01 * (vtb > VTB_MID)))
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(table, np.array([VTB_MID]))


def test_short_or_dead_sweep_fails():
    table = sweep(lambda vtb: 1e-6 + 2e-5 * vtb)
    short = {name: values[:5] for name, values in table.items()}
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(short, np.array([VTB_MID]))
    dead = dict(table, **{"i(vhold)": table["i(vhold)"] - 1.2e-5})
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(dead, np.array([VTB_MID]))


def test_untrimmed_intercept_of_a_nominal_part():
    by_code, points, frequency = part(nominal_code=OFFSET_MID)
    values = trim_bench.figures(by_code, points, frequency)
    assert values["t0_mid_codes_c"] == pytest.approx(T_0N, abs=0.05)
    by_code, points, frequency = part(nominal_code=OFFSET_MID - 10)
    assert trim_bench.figures(by_code, points, frequency)["t0_mid_codes_c"] == pytest.approx(T_0N + 2.0, abs=0.05)
