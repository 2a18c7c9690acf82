import math

import numpy as np
import pytest

from hadtsense import measure, model, model_bench, tester, trim, trim_bench
from hadtsense.constants import F_27, GAIN_CODES, GAIN_MID, OFFSET_CODES, OFFSET_MID, T_0N, T_FN
from hadtsense.measure import MeasureError
from hadtsense.trim_bench import BenchError

CHARGE = 2.8e-12
BOLTZMANN_300K = 4 * 1.380649e-23 * (26.85 + 273.15)


# the model part of block runs

def blocks(offset=110.3, gain=1.05, supply=1.8, temperatures=model_bench.GRID,
           oscillators=model_bench.OSCILLATOR_TEMPERATURES, charge_slope=0.0):
    """Runs of a part that lies on the nominal line at a fractional offset code and a gain ratio.

    Each code moves the intercept by 0.24 C, and the charge may move with temperature."""
    def charge(temperature):
        return CHARGE * (1 + charge_slope * (temperature - 30.0))

    codes = np.arange(OFFSET_CODES)
    ramp = {}
    for temperature in temperatures:
        shifted = temperature - 0.24 * (codes - offset)
        ramp[temperature] = charge(temperature) / (gain * (1 / trim.nominal_frequency(shifted) - T_FN))
    return model_bench.Blocks(supply, {temperature: 0.45 + 2.8e-4 * codes for temperature in temperatures},
                              {temperature: 0.598 for temperature in temperatures}, ramp,
                              {temperature: ramp[temperature][OFFSET_MID] / 0.79 for temperature in temperatures},
                              {temperature: charge(temperature) for temperature in oscillators})


def test_mid_code_frequency_is_the_equation_of_the_model():
    runs = blocks(offset=OFFSET_MID, gain=1.0)
    current = runs.ramp[30.0][OFFSET_MID]
    assert model_bench.mid_code_frequency(runs, 30.0) == pytest.approx(1 / (CHARGE / current + T_FN), rel=1e-12)
    # on the nominal line at mid codes, so 27 C reads 27 C between the simulated temperatures
    assert trim.reading(model_bench.mid_code_frequency(runs, 27.0)) == pytest.approx(27.0, abs=1e-3)


def test_a_part_of_tester_temperatures_refuses_any_other():
    runs = blocks(temperatures=model_bench.TESTER_TEMPERATURES, oscillators=model_bench.TESTER_TEMPERATURES)
    part = model_bench.part(runs, tester.nominal_gain_ratios(), nodes_only=True)
    part.frequency(110.0, 100, GAIN_MID)
    with pytest.raises(ValueError):
        part.frequency(70.0, 100, GAIN_MID)


def test_continuous_codes_are_those_of_the_part():
    part = model_bench.part(blocks(offset=110.3, gain=1.05), tester.nominal_gain_ratios())
    offset, ratio = model_bench.continuous_codes(part)
    assert offset == pytest.approx(110.3, abs=0.01)
    assert ratio == pytest.approx(1.05, rel=1e-5)
    beyond = model_bench.part(blocks(offset=270.0), tester.nominal_gain_ratios())
    with pytest.raises(BenchError):
        model_bench.continuous_codes(beyond)
    # an analysed part keeps its code beyond the range
    wide = model_bench.part(blocks(offset=270.0), tester.nominal_gain_ratios(), extrapolate=True)
    assert model_bench.continuous_codes(wide, within=False)[0] == pytest.approx(270.0, abs=0.5)


def test_quantisation_is_small_on_whole_codes_and_grows_off_them():
    ratios = tester.nominal_gain_ratios()
    whole = model_bench.quantisation(*[model_bench.part(blocks(offset=110.0, gain=float(ratios[1800])), ratios)] * 2)
    half = model_bench.quantisation(*[model_bench.part(blocks(offset=110.5, gain=float(ratios[1800])), ratios)] * 2)
    assert whole < 0.01
    # half a code of 0.24 C reads 0.08 to 0.16 C over the range
    assert 0.05 < half < 0.2


def result(offset, gain, readings=20):
    return tester.Result(offset, gain, readings)


def test_figures_of_a_part_trimmed_on_its_own_codes():
    ratios = tester.nominal_gain_ratios()
    corner = model_bench.part(blocks(offset=110.0, gain=float(ratios[1800])), ratios)
    jitter = {temperature: 1e-9 for temperature in model_bench.OSCILLATOR_TEMPERATURES}
    values, curves = model_bench.figures(corner, corner, result(110, 1800), result(OFFSET_MID, 1800), jitter)
    assert values["trim2_error_c"] < 1e-3
    # mid code moves the intercept by 18 codes of 0.24 C, and the same gain code reads that low everywhere
    assert values["trim1_error_c"] == pytest.approx(18 * 0.24, abs=0.01)
    assert values["trim1_worst_c"] == pytest.approx(-18 * 0.24, abs=0.01)
    assert values["supply_shift_c"] == 0
    assert values["offset_code"] == 110 and values["gain_code"] == 1800 and values["readings"] == 20
    assert values["jitter_ns"] == pytest.approx(1.0)
    assert curves.shape == (166, 5)
    assert curves[0, 0] == -40 and curves[-1, 0] == 125
    assert curves[:, 3] == pytest.approx(model.error(corner, model_bench.CURVE, 110, 1800))


def test_supply_shift_is_the_reading_change_at_125_c():
    ratios = tester.nominal_gain_ratios()
    trimmed = model_bench.part(blocks(offset=110.0, gain=float(ratios[1800])), ratios)
    # the same part with 0.1 % more current at the corner's supply reads 0.1 % of (125 C - T_0n) higher
    faster = blocks(offset=110.0, gain=float(ratios[1800]))
    faster.ramp = {temperature: value * 1.001 for temperature, value in faster.ramp.items()}
    corner = model_bench.part(faster, ratios)
    jitter = {temperature: 1e-9 for temperature in model_bench.OSCILLATOR_TEMPERATURES}
    values, _ = model_bench.figures(corner, trimmed, result(110, 1800), result(OFFSET_MID, 1800), jitter)
    assert values["supply_shift_c"] == pytest.approx(0.001 * (125 - T_0N), rel=0.02)
    slower = model_bench.figures(trimmed, corner, result(110, 1800), result(OFFSET_MID, 1800), jitter)[0]
    assert slower["supply_shift_c"] == pytest.approx(-values["supply_shift_c"], rel=0.01)


def test_error_terms_add_up_and_name_their_cause():
    ratios = tester.nominal_gain_ratios()
    # a charge that grows with temperature, and nothing else
    runs = blocks(offset=110.0, gain=float(ratios[1800]))
    runs.charge = {temperature: CHARGE * (1 + 3e-7 * (temperature - 30.0) ** 2) for temperature in runs.charge}
    terms = model_bench.error_terms(runs, runs, ratios, -40.0)
    total = float(model_bench.trimmed_error(runs, runs, ratios, -40.0))
    assert sum(terms.values()) == pytest.approx(total, abs=1e-9)
    assert abs(terms["charge_term_c"]) > 0.1 and abs(terms["charge_term_c"]) > 20 * abs(terms["mirror_term_c"])
    assert terms["supply_term_c"] == 0 and abs(terms["core_term_c"]) < 0.05

    # a mirror whose ratio to the core current rises by 1 % from 30 to 125 C, and nothing else
    runs = blocks(offset=110.0, gain=float(ratios[1800]))
    runs.core = {temperature: current / (1 + 1e-4 * max(temperature - 30.0, 0.0) ** 2 / 95)
                 for temperature, current in runs.core.items()}
    terms = model_bench.error_terms(runs, runs, ratios, -40.0)
    assert abs(terms["mirror_term_c"]) > 0.1 and abs(terms["charge_term_c"]) < 1e-9
    assert terms["core_term_c"] == pytest.approx(-terms["mirror_term_c"], abs=0.05)

    # the tester's supply reads 0.1 % faster at 110 C than at 30 C
    trim_runs = blocks(offset=110.0, gain=float(ratios[1800]), temperatures=model_bench.TESTER_TEMPERATURES,
                       oscillators=model_bench.TESTER_TEMPERATURES)
    trim_runs.ramp = {temperature: values * (1 + 1e-3 * (temperature - 30.0) / 80) for temperature, values in trim_runs.ramp.items()}
    terms = model_bench.error_terms(blocks(offset=110.0, gain=float(ratios[1800])), trim_runs, ratios, -40.0)
    assert abs(terms["supply_term_c"]) > 0.1


def test_nonlinearity_picks_the_worst_code_at_either_end():
    for bent in (3, 250):
        runs = blocks(offset=OFFSET_MID, gain=1.0)
        for temperature in runs.ramp:
            runs.ramp[temperature][bent] *= 1 + 2e-5 * (temperature - 42.5) ** 2 / 100
        mid, worst = model_bench.nonlinearity(model_bench.part(runs, tester.nominal_gain_ratios()))
        assert mid < 0.05
        assert worst > 0.2


def test_worst_keeps_the_sign_and_picks_either_order():
    assert model_bench.worst([1.0, -2.0]) == -2.0
    assert model_bench.worst([-2.0, 1.0]) == -2.0
    assert model_bench.worst([2.0, -1.0]) == 2.0
    assert model_bench.worst([-1.0, 2.0]) == 2.0
    for errors in ([], [1.0, np.nan]):
        with pytest.raises(BenchError):
            model_bench.worst(errors)


def test_curves_file_has_the_datasheet_header(tmp_path):
    curves = np.column_stack([model_bench.CURVE, 1e6 * np.ones(166), 1e6 * np.ones(166), np.zeros(166), np.ones(166)])
    model_bench.write_curves(tmp_path / "model_curves.csv", curves)
    lines = (tmp_path / "model_curves.csv").read_text().splitlines()
    assert lines[0] == "temperature_c,frequency_mid_hz,frequency_trim2_hz,error_trim2_c,error_trim1_c"
    assert len(lines) == 167
    assert lines[1].split(",")[0] == "-40" and lines[-1].split(",")[0] == "125"


# gain legs

def leg_points(legs, base):
    every = GAIN_CODES - 1
    text = [f"point gain 110 {OFFSET_MID}:{GAIN_MID}", f"hold = {base + legs[11]:.10e}",
            f"point gain 110 {OFFSET_MID}:{every}", f"hold = {base + sum(legs):.10e}"]
    for bit, leg in enumerate(legs):
        text += [f"point leg 110 {every} {bit}", f"hold = {leg:.10e}"]
    return "\n".join(text) + "\n"


def test_gain_ratios_from_the_legs():
    legs = [1e-7 * weight for weight in tester.GAIN_WEIGHTS]
    ratios = model_bench.gain_ratios(trim_bench.read_points(leg_points(legs, 18e-7)))
    assert ratios[GAIN_MID] == 1
    assert ratios == pytest.approx(tester.nominal_gain_ratios(), rel=1e-9)
    wrong = leg_points(legs, 18e-7).replace(f"{18e-7 + legs[11]:.10e}", f"{(18e-7 + legs[11]) * 1.01:.10e}")
    with pytest.raises(BenchError):
        model_bench.gain_ratios(trim_bench.read_points(wrong))


# noise

def white(level, start=1.0, stop=1e10, points=101):
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    return frequency, level * np.ones_like(frequency)


def test_window_variance_of_white_noise_is_half_the_window():
    frequency, density = white(1e-12)
    assert model_bench.window_variance(frequency, density, 1e-6) == pytest.approx(1e-24 * 1e-6 / 2, rel=0.01)
    assert model_bench.window_variance(frequency, density, 2e-6) == pytest.approx(1e-24 * 2e-6 / 2, rel=0.01)


def test_window_variance_of_slow_noise_grows_as_the_window_squared():
    frequency = np.logspace(0, 10, 101)
    density = 1e-10 / np.sqrt(1 + (frequency / 100) ** 8)
    # below about 100 Hz only, where the kernel is W^2
    assert model_bench.window_variance(frequency, density, 1e-6) == pytest.approx(1e-20 * 100 * 1e-12, rel=0.15)
    with pytest.raises(MeasureError):
        model_bench.window_variance(frequency, density, 0.0)


def test_noise_spectra_that_are_not_spectra_fail():
    frequency, density = white(1e-12)
    for bad in ((frequency[::-1], density), (frequency, -density), (frequency[:1], density[:1]),
                (frequency, np.where(frequency > 1e6, np.nan, density))):
        with pytest.raises(MeasureError):
            model_bench.band_power(*bad)


def test_band_power_of_white_noise():
    frequency, density = white(2e-9, 1.0, 1e6)
    assert model_bench.band_power(frequency, density) == pytest.approx(4e-18 * (1e6 - 1), rel=1e-3)


def comparator_table(gain, level=1e-8, points=101):
    frequency, density = white(level, points=points)
    return {"frequency": frequency, "onoise_spectrum": gain * density, "inoise_spectrum": density}


def test_comparator_noise_is_referred_to_the_input_by_its_gain():
    table = comparator_table(40.0)
    expected = math.sqrt(model_bench.band_power(table["frequency"], table["onoise_spectrum"])) / 40.0
    assert model_bench.comparator_input_noise(table) == pytest.approx(expected, rel=1e-9)
    assert model_bench.comparator_input_noise(comparator_table(40.0, 2e-8)) == pytest.approx(2 * expected, rel=1e-9)
    assert model_bench.comparator_input_noise(comparator_table(80.0)) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasureError):
        model_bench.comparator_input_noise(comparator_table(1.0))
    with pytest.raises(MeasureError):
        model_bench.comparator_input_noise({"frequency": table["frequency"], "onoise_spectrum": table["onoise_spectrum"]})


def resistor_tables(resistance, share, temperature=26.85):
    density = math.sqrt(share * 4 * 1.380649e-23 * (temperature + 273.15) * resistance)
    resistor = {"i-sweep": np.array([1e-6, 2e-6]), "v(rtest)": np.array([1e-6, 2e-6]) * resistance}
    noise = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([density, density])}
    return resistor, noise


def test_resistor_share_of_4ktr():
    assert model_bench.resistor_share(*resistor_tables(21e3, 1.0), 26.85) == pytest.approx((1.0, 21e3), rel=1e-9)
    assert model_bench.resistor_share(*resistor_tables(21e3, 0.25), 26.85)[0] == pytest.approx(0.25, rel=1e-9)
    resistor, noise = resistor_tables(21e3, 1.0)
    for broken in ({"i-sweep": resistor["i-sweep"][:1], "v(rtest)": resistor["v(rtest)"][:1]},
                   {"i-sweep": resistor["i-sweep"], "v(rtest)": -resistor["v(rtest)"]},
                   {"i-sweep": resistor["i-sweep"]}):
        with pytest.raises(MeasureError):
            model_bench.resistor_share(broken, noise, 26.85)


def test_rs_noise_is_added_by_hand_only_to_a_silent_poly():
    frequency, density = white(1e-12)
    table = {"frequency": frequency, "onoise_spectrum": density, "inoise_spectrum": density / 1e-5}
    kept = model_bench.ramp_density(table, 1.0, 20e3, 26.85)[1]
    assert kept == pytest.approx(density)
    # 4kT times four units of 20 kohm through 1e-5 A/V
    added = model_bench.ramp_density(table, 0.0, 20e3, 26.85)[1]
    assert added ** 2 == pytest.approx(density ** 2 + BOLTZMANN_300K * 80e3 * 1e-10, rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.ramp_density(table, 0.5, 20e3, 26.85)


def test_period_jitter_adds_charge_and_threshold_noise():
    frequency, density = white(1e-12)
    current, charge = 2.8e-6, 2.8e-12
    ramp_only = model_bench.period_jitter((frequency, density), 0.0, current, charge)
    assert ramp_only == pytest.approx(math.sqrt(1e-24 * 1e-6 / 2) / current, rel=0.01)
    # 0.1 mV on a slope of 0.6 V/us is 0.167 ns
    threshold_only = model_bench.period_jitter((frequency, 1e-30 * density), 1e-4, current, charge)
    assert threshold_only == pytest.approx(1e-4 / 0.6e6, rel=1e-6)
    both = model_bench.period_jitter((frequency, density), 1e-4, current, charge)
    assert both == pytest.approx(math.hypot(ramp_only, threshold_only), rel=1e-6)


def test_reading_noise_of_one_count():
    # 1400 periods of 1 ns each add 37.4 ns in 1 ms, 3.74e-5 of f, which reads 0.0122 C a sigma at 1.4 MHz
    expected = 3 * (27 - T_0N) / F_27 * 1.4e6 * 1e-9 * math.sqrt(1400) * 1.4e6 / 1400
    assert model_bench.reading_noise(1.4e6, 1e-9) == pytest.approx(expected, rel=1e-9)
    assert model_bench.reading_noise(1.4e6, 2e-9) == pytest.approx(2 * expected, rel=1e-9)
    for frequency, jitter in ((0.0, 1e-9), (1.4e6, -1e-9)):
        with pytest.raises(BenchError):
            model_bench.reading_noise(frequency, jitter)


# decks

MIRROR = ".subckt hadt_mirror_mid VDD VSS IIN IOSC VPB VPC\n.ends hadt_mirror_mid\n"


def test_legs_deck_reads_mid_code_and_every_leg_at_the_tester_supply():
    switches = {bit: f"xmout_{bit}" for bit in range(12)}
    text = model_bench.legs_deck("/run/header.spice", "/run/cells.spice", switches, 4.87e-6)
    assert ".include /run/header.spice" in text and "vsupply vdd 0 1.8" in text
    assert "option temp=110" in text and "isource iin 0 4.87" in text
    assert "echo point gain 110 128:2048" in text and "echo point gain 110 128:4095" in text
    assert "echo point leg 110 4095 11" in text and "@m.xmirror.xmout_11." in text
    assert text.count("\nop\n") == 2


def test_noise_decks_hold_every_oscillator_temperature_at_the_corner_supply():
    runs = blocks(supply=1.62)
    ramp = model_bench.ramp_noise_deck("/run/header.spice", "/run/cells.spice", MIRROR, runs)
    comparator = model_bench.comparator_noise_deck("/run/header.spice", "/run/cells.spice", MIRROR, runs)
    for text in (ramp, comparator):
        assert "vsupply vdd 0 1.62" in text and "klu" not in text
        for temperature in ("-40", "30", "110", "125"):
            assert f"option temp={temperature}\n" in text
    assert ramp.count("noise v(ramp_noise) vtbsource") == 4 and "wrdata ramp_noise_-40.txt" in ramp
    assert comparator.count("noise v(xcomp.ota) vcompin") == 4 and "noise v(rtest) itest" in comparator
    assert "fall=1" in comparator and "v(fire_n)=0.81" in comparator
    # the threshold search is centred on VREF as the DAC leaves it
    assert "dc vcompin 0.538000 0.618000 0.0025" in comparator
    assert comparator.index("xmirror") < comparator.index("xcomp")
    assert ramp.index("xmirror") < ramp.index("xcore")


# the bench's own steps, without ngspice

def fake_environment(monkeypatch, tmp_path, supply="1.8", seed="3"):
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", supply),
                        ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_TSTEP", raising=False)


def fake_runs(monkeypatch, offset=110.3, gain=1.05):
    legs = [1e-7 * weight for weight in tester.GAIN_WEIGHTS]
    made = []

    def block_runs(folder, header, netlist, cells, supply, temperatures, oscillators, step, name):
        made.append((name, supply, temperatures))
        return blocks(offset, gain, supply, temperatures, oscillators)

    monkeypatch.setattr(model_bench, "block_runs", block_runs)
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text: leg_points(legs, 18e-7))
    monkeypatch.setattr(model_bench.trim_bench, "leg_switches", lambda cells: {bit: f"x{bit}" for bit in range(12)})
    monkeypatch.setattr(model_bench, "noise_runs", lambda *arguments: (
        {temperature: 5e-10 for temperature in model_bench.OSCILLATOR_TEMPERATURES}, 1.0))
    return made


def printed(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if " = " in line}


def test_main_shares_the_runs_at_1v8_and_prints_every_figure(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path)
    made = fake_runs(monkeypatch)
    assert model_bench.main() == 0
    values = printed(capsys.readouterr().out)
    assert [name for name, _, _ in made] == ["corner"]
    for name in ("trim2_error_c", "trim1_error_c", "offset_code", "gain_code", "readings", "nonlinearity_mid_c",
                 "nonlinearity_worst_c", "supply_shift_c", "quantisation_c", "jitter_ns", "reading_noise_c",
                 "error_m40_c", "error_125_c", "supply_term_c", "charge_term_c", "mirror_term_c", "core_term_c"):
        assert name in values
    assert abs(values["offset_code"] - 110.3) <= 1 and values["trim2_error_c"] < 0.3 and values["readings"] <= 30
    assert values["supply_shift_c"] == 0
    assert (tmp_path / "model_curves.csv").read_text().startswith(model_bench.CURVE_HEADER)


def test_main_trims_at_1v8_away_from_it(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path, supply="1.98")
    made = fake_runs(monkeypatch)
    assert model_bench.main() == 0
    assert [(name, supply) for name, supply, _ in made] == [("corner", 1.98), ("trim", 1.8)]
    assert made[1][2] == model_bench.TESTER_TEMPERATURES


def test_main_fails_a_part_that_the_tester_rejects(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, offset=300.0)
    assert model_bench.main() == 1
    assert "rejects" in capsys.readouterr().out


def test_environment_without_a_seed_takes_the_first(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path, seed="")
    assert model_bench.environment()[4] == 1
    assert model_bench.environment()[5] == pytest.approx(0.625e-9)
    monkeypatch.setenv("SIGNOFF_TSTEP", "0.15625n")
    assert model_bench.environment()[5] == pytest.approx(0.15625e-9)
    monkeypatch.setenv("SIGNOFF_TSTEP", "2.5n")
    with pytest.raises(BenchError):
        model_bench.environment()
