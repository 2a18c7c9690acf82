import json
from pathlib import Path

import numpy as np
import pytest

from hadtsense import datasheet
from hadtsense.datasheet import DatasheetError, Extra
from waveforms import relaxation as oscillator

CASES = Path(__file__).parent / "cases" / "datasheet"
HEADER = "row,where,value,unit,netlist\n"


def summarize(values=None, statuses=None):
    _, specs = datasheet.read_limits(CASES / "limits.toml")
    values = datasheet.read_values(CASES / "values.csv") if values is None else values
    statuses = datasheet.read_statuses(CASES / "table.md") if statuses is None else statuses
    return datasheet.summarize(values, specs, statuses, lambda spec, group: spec.bench)


def by_title(lines):
    found = {}
    for line in lines:
        found.setdefault(line.title, []).append(line)
    return found


def values_with(tmp_path, drop=(), add=()):
    lines = (CASES / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not any(line.startswith(prefix) for prefix in drop)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(kept + list(add)) + "\n")
    return datasheet.read_values(path)


def test_least_typical_greatest_with_the_greatest_first_and_last():
    lines = by_title(summarize())
    falling, = lines["Falling"]
    rising, = lines["Rising"]
    assert (falling.low, falling.typical, falling.high) == (-1.5, 2.5, 7.25)
    assert (rising.low, rising.typical, rising.high) == (-3, 40, 90)
    assert not falling.mean and falling.limit == "at most 10" and rising.limit == "at least 0"
    assert falling.status == "met" and rising.status == "not met"


def test_the_same_figures_in_reverse_order_give_the_same_table(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text(lines[0] + "\n" + "\n".join(reversed(lines[1:])) + "\n")
    forward, backward = summarize(), summarize(datasheet.read_values(path))
    assert [(line.title, line.conditions, line.low, line.typical, line.high) for line in forward] == \
           [(line.title, line.conditions, line.low, line.typical, line.high) for line in backward]


def test_samples_give_the_mean_at_tt_and_the_span_of_every_sample():
    spread, = by_title(summarize())["Spread"]
    assert (spread.low, spread.typical, spread.high) == (0.25, 2.0, 4.5)
    assert spread.mean
    assert spread.conditions == "tt, slow, 2 samples each"


def test_each_temperature_of_a_row_is_its_own_line_from_cold_to_hot():
    cold, hot = by_title(summarize())["Hot cold"]
    assert cold.conditions == "tt, slow, fast, -40 C" and hot.conditions == "tt, slow, fast, 125 C"
    assert (cold.low, cold.typical, cold.high) == (0.0, 0.0, 0.9)
    assert (hot.low, hot.typical, hot.high) == (0.1, 0.2, 0.25)


def test_a_row_that_signoff_did_not_measure_says_so():
    unbuilt, = by_title(summarize())["Unbuilt"]
    assert unbuilt.status == "not measured"
    assert (unbuilt.low, unbuilt.typical, unbuilt.high) == (None, None, None)
    assert datasheet.line_cells(unbuilt)[2:5] == ["", "not measured", ""]


def test_a_row_with_no_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="falling has no figure in values.csv"):
        summarize(values_with(tmp_path, drop=["falling,"]))


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(DatasheetError, match="spread has no figure at 1 places, such as slow sample 2"):
        summarize(values_with(tmp_path, drop=["spread,slow sample 2,"]))


def test_a_missing_temperature_fails(tmp_path):
    with pytest.raises(DatasheetError, match="hot_cold has no figure at 1 places, such as fast temp=125"):
        summarize(values_with(tmp_path, drop=["hot_cold,fast temp=125,"]))


def test_a_figure_where_the_specification_asks_none_fails(tmp_path):
    with pytest.raises(DatasheetError, match="spread has a figure at fast sample 1"):
        summarize(values_with(tmp_path, add=["spread,fast sample 1,1.0,C,schematic"]))


def test_figures_of_a_row_that_signoff_calls_not_measured_fail(tmp_path):
    added = [f"unbuilt,{corner} sample {sample},1.0,C,schematic" for corner in ("tt", "slow", "fast") for sample in (1, 2)]
    with pytest.raises(DatasheetError, match="unbuilt has figures in values.csv"):
        summarize(values_with(tmp_path, add=added))


def test_a_row_outside_the_specification_fails(tmp_path):
    with pytest.raises(DatasheetError, match="rows that the specification does not: stray"):
        summarize(values_with(tmp_path, add=["stray,tt,1.0,C,schematic"]))


def test_a_unit_other_than_the_specifications_fails(tmp_path):
    with pytest.raises(DatasheetError, match="falling is in C, mC"):
        summarize(values_with(tmp_path, drop=["falling,fast"], add=["falling,fast,-1.5,mC,schematic"]))


def test_a_row_missing_from_signoffs_table_fails():
    statuses = datasheet.read_statuses(CASES / "table.md")
    del statuses["greatest value last"]
    with pytest.raises(DatasheetError, match="signoff's table has no line for rising"):
        summarize(statuses=statuses)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nfalling,tt,2.5,C\n", "header"),
    (HEADER + "falling,tt,2.5,C\n", "line 2: 4 fields"),
    (HEADER + "falling,tt,2.5,C,schematic,extra\n", "line 2: 6 fields"),
    (HEADER + "falling,tt,2.5x,C,schematic\n", "'2.5x' is not a number"),
    (HEADER + "falling,tt,nan,C,schematic\n", "not finite"),
    (HEADER + "falling,tt,2.5,C,\n", "empty field"),
    (HEADER + "falling,tt sample,2.5,C,schematic\n", "cannot read the place"),
    (HEADER + "falling,tt sample x,2.5,C,schematic\n", "x is not a number"),
    (HEADER + "falling,tt temp=hot,2.5,C,schematic\n", "hot is not a number"),
    (HEADER + "falling,tt,2.5,C,schematic\nfalling,tt,2.5,C,schematic\n", "a second figure of falling at tt"),
    (HEADER, "holds no figures"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


@pytest.mark.parametrize("where, place, folder", [
    ("tt", ("tt", None, ()), "tt"),
    ("fast sample 1", ("fast", 1, ()), "fast_sample_1"),
    ("tt temp=-40", ("tt", None, (("temp", -40.0),)), "tt_temp_-40"),
    ("fast, temp 27", ("fast", None, (("temp", 27.0),)), "fast_temp_27"),
    ("slow ramp_us=1000", ("slow", None, (("ramp_us", 1000.0),)), "slow_ramp_us_1000"),
])
def test_places_and_their_run_folders(where, place, folder):
    corner, sample, conditions = datasheet.parse_where(where)
    value = datasheet.Value("row", corner, sample, conditions, 1.0, "C", "schematic")
    assert value.place == place and value.folder == folder


def test_curves_are_read_by_name():
    curves = datasheet.read_curves(CASES / "curves.csv")
    assert list(curves["temperature_c"]) == [-40, 27, 125]
    assert list(curves["error_trim2_c"]) == [0.5, 0.0, -0.75]
    assert list(curves["error_trim1_c"]) == [-1.25, 0.0, 2.5]
    assert curves["frequency_mid_hz"][0] == 7.25e5


def test_curves_with_another_header_fail():
    with pytest.raises(DatasheetError, match="does not begin with the header"):
        datasheet.read_curves(CASES / "curves_header.csv")


def test_curves_with_a_garbled_line_fail():
    with pytest.raises(DatasheetError, match="line 3: 4 fields"):
        datasheet.read_curves(CASES / "curves_garbled.csv")


@pytest.mark.parametrize("line, message", [
    ("100,1.3e6,1.3e6,x,0.0", "is not numbers"),
    ("100,1.3e6,1.3e6,inf,0.0", "not finite"),
    ("130,-1.3e6,1.3e6,0.0,0.0", "not positive"),
    ("0,1.0e6,1.0e6,0.0,0.0", "do not rise"),
])
def test_curves_with_a_bad_value_fail(tmp_path, line, message):
    path = tmp_path / "model_curves.csv"
    path.write_text((CASES / "curves.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_curves(path)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_curves(tmp_path / "model_curves.csv")


def test_curves_must_hold_every_degree_of_the_range(tmp_path):
    path = CASES / "curves.csv"
    with pytest.raises(DatasheetError, match="one row a degree from -40 to 125 C"):
        datasheet.check_temperatures(datasheet.read_curves(path), path)
    temperature = np.arange(-40, 126)
    rows = [f"{t},{1e6 + 4e3 * t},{1e6 + 4e3 * t},0,0" for t in temperature]
    whole = tmp_path / "model_curves.csv"
    whole.write_text(datasheet.CURVES_HEADER + "\n" + "\n".join(rows) + "\n")
    datasheet.check_temperatures(datasheet.read_curves(whole), whole)
    whole.write_text(datasheet.CURVES_HEADER + "\n" + "\n".join(rows[:50] + rows[51:]) + "\n")
    with pytest.raises(DatasheetError, match="one row a degree"):
        datasheet.check_temperatures(datasheet.read_curves(whole), whole)


def test_netlist_words():
    mixed = {"hadt_core": True, "hadt_dac": False, "hadt_osc": False}
    assert datasheet.netlist_words({"schematic"}, mixed) == "extracted core, schematic blocks"
    assert datasheet.netlist_words({"configured"}, {"hadt_core": True}) == "extracted core"
    assert datasheet.netlist_words({"schematic"}, {"hadt_dac": False}) == "schematic"
    assert datasheet.source_words("model", "extracted core, schematic blocks") == "model"
    assert datasheet.source_words("agreement", "extracted core") == "model against extracted core"


@pytest.mark.parametrize("netlists, cells, message", [
    ({"schematic"}, {"hadt_core": True}, "every cell of the run was extracted"),
    ({"configured"}, {"hadt_core": True, "hadt_dac": False}, "holds schematic cells"),
    ({"drawn"}, {"hadt_core": True}, "cannot read the netlist column"),
    ({"schematic", "configured"}, {"hadt_core": True, "hadt_dac": False}, "cannot read the netlist column"),
])
def test_a_netlist_column_that_disagrees_with_the_run_fails(netlists, cells, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.netlist_words(netlists, cells)


CELLS = """* The cells of bench oscillation
* hadt_core, extracted by Magic
.subckt hadt_core VDD VSS VTB IOUT
* hadt_dac is not a heading here
.ends
* hadt_osc
.subckt hadt_comp VDD VSS INP INN VPB VPC OUT
.ends
"""


def test_cells_of_a_run(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert datasheet.read_cells(path) == {"hadt_core": True, "hadt_osc": False}
    path.write_text(CELLS.split("\n", 1)[1])
    with pytest.raises(DatasheetError, match="heading"):
        datasheet.read_cells(path)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_cells(tmp_path / "none.spice")


def test_printed_figures_of_a_run(tmp_path):
    (tmp_path / "post.log").write_text("freq_mhz = 1.0131\nt_f_ns = 1.65775\nnote: a line of words\n")
    assert datasheet.read_printed(tmp_path) == {"freq_mhz": 1.0131, "t_f_ns": 1.65775}
    (tmp_path / "post.log").write_text("t_f_ns = 1.6x\n")
    with pytest.raises(DatasheetError, match="cannot read 't_f_ns = 1.6x'"):
        datasheet.read_printed(tmp_path)
    with pytest.raises(DatasheetError, match="neither post.log nor command.log"):
        datasheet.read_printed(tmp_path / "empty")


def test_printed_figures_beside_a_row():
    _, specs = datasheet.read_limits(CASES / "limits.toml")
    values = datasheet.read_values(CASES / "values.csv")
    delays = {"tt": 1.5, "slow": 3.25, "fast": 1.0}
    extras = (Extra("Delay", "falling", "delay_ns", "ns"), Extra("Jitter", "unbuilt", "jitter_ns", "ns"))
    delay, jitter = datasheet.summarize_extras(values, specs, lambda spec, value: {"delay_ns": delays[value.corner]},
                                               lambda spec, group: spec.bench, extras)
    assert (delay.low, delay.typical, delay.high) == (1.0, 1.5, 3.25)
    assert jitter.status == "not measured" and jitter.typical is None
    with pytest.raises(DatasheetError, match="printed no delay_ns"):
        datasheet.summarize_extras(values, specs, lambda spec, value: {}, lambda spec, group: spec.bench, extras)


def test_status_words():
    assert datasheet.status_words("met on the schematic") == "met"
    assert datasheet.status_words("not measured (stretch)") == "not measured (stretch)"
    assert datasheet.status_words("not met") == "not met"
    with pytest.raises(DatasheetError, match="unknown status"):
        datasheet.status_words("waived")


def fake_run(root):
    """A run folder of both configurations, with the test case's figures and a folder for each."""
    for configuration in ("hadtsense", "hadt_core"):
        (root / configuration / "spec").mkdir(parents=True)
        report = {"version": "1.6c", "verdict": "OPEN", "checks": {"spec": {"items": [], "notes": []}}}
        (root / configuration / "report.json").write_text(json.dumps(report))
    spec = root / "hadtsense" / "spec"
    (spec / "values.csv").write_text((CASES / "values.csv").read_text())
    (spec / "table.md").write_text((CASES / "table.md").read_text())
    _, specs = datasheet.read_limits(CASES / "limits.toml")
    benches = {item.name: item.bench for item in specs}
    for value in datasheet.read_values(spec / "values.csv"):
        folder = spec / benches[value.row] / value.folder
        folder.mkdir(parents=True, exist_ok=True)
        cells = CELLS if value.netlist == "schematic" else CELLS.split("* hadt_osc")[0]
        (folder / "cells.spice").write_text(cells)
    return root


def test_sources_of_a_run(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    sources = {line.title: line.source for line in datasheet.summarize(run.values, run.specs, run.statuses, run.source)}
    assert sources["Falling"] == "extracted core, schematic blocks"
    assert sources["Rising"] == "extracted core"
    assert sources["Unbuilt"] == "model"


def test_a_run_folder_missing_fails(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    (tmp_path / "hadtsense" / "spec" / "trim" / "slow_sample_2" / "cells.spice").unlink()
    (tmp_path / "hadtsense" / "spec" / "trim" / "slow_sample_2").rmdir()
    with pytest.raises(DatasheetError, match="slow_sample_2 is missing, though values.csv holds spread"):
        datasheet.summarize(run.values, run.specs, run.statuses, run.source)


@pytest.mark.parametrize("removed", ["hadt_core", "hadtsense/report.json", "hadtsense/spec/values.csv",
                                     "hadtsense/spec/table.md"])
def test_a_run_without_a_folder_or_file_fails(tmp_path, removed):
    fake_run(tmp_path)
    path = tmp_path / removed
    if path.is_dir():
        for child in sorted(path.rglob("*"), reverse=True):
            child.unlink() if child.is_file() else child.rmdir()
        path.rmdir()
    else:
        path.unlink()
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.Run(tmp_path, CASES / "limits.toml")


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "signoff"), "--doc", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def write_curves(folder, error=0.5):
    temperature = np.arange(-40, 126)
    rows = [f"{t},{1e6 + 4.3e3 * t},{1e6 + 4.3e3 * t},{error},{2 * error}" for t in temperature]
    (folder / "model_curves.csv").write_text(datasheet.CURVES_HEADER + "\n" + "\n".join(rows) + "\n")


def test_model_curves_of_a_run(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    folders = sorted((tmp_path / "hadtsense" / "spec" / "model").iterdir())
    for index, folder in enumerate(folders):
        write_curves(folder, 0.25 * index)
    curves = run.curves()
    assert sorted(curves) == ["fast", "tt"] and [len(runs) for runs in curves.values()] == [2, 2]
    assert sorted(run["error_trim2_c"][0] for runs in curves.values() for run in runs) == [0.0, 0.25, 0.5, 0.75]


def test_a_run_with_a_missing_or_wrong_curve_file_fails(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    model = tmp_path / "hadtsense" / "spec" / "model"
    for folder in model.iterdir():
        write_curves(folder)
    (model / "fast_sample_2" / "model_curves.csv").unlink()
    with pytest.raises(DatasheetError, match="fast_sample_2/model_curves.csv is missing"):
        run.curves()
    (model / "fast_sample_2" / "model_curves.csv").write_text((CASES / "curves_header.csv").read_text())
    with pytest.raises(DatasheetError, match="does not begin with the header"):
        run.curves()




def write_supply(folder, frequencies):
    for vdd, frequency in zip((1.62, 1.8, 1.98), frequencies):
        time, ramp, pulse = oscillator(frequency, 10e-6, step=2e-9, vdd=vdd)
        rows = np.column_stack([time, pulse, ramp, np.full_like(time, 0.6), pulse])
        text = " time v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)\n"
        text += "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
        (folder / f"supply_{vdd:.2f}.txt".replace("1.", "1p")).write_text(text)


def test_supply_frequencies_of_a_run(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    supply = tmp_path / "hadtsense" / "spec" / "supply"
    chosen = {"tt": (0.9985e6, 1.0e6, 1.001e6), "slow": (0.74e6, 0.7385e6, 0.737e6), "fast": (1.45e6, 1.452e6, 1.455e6)}
    for corner, frequencies in chosen.items():
        write_supply(supply / f"{corner}_temp_27", frequencies)
    found = run.supply()
    for corner, frequencies in chosen.items():
        assert found[corner] == pytest.approx(frequencies, rel=1e-3)
    assert found["slow"][0] > found["slow"][2] and found["tt"][0] < found["tt"][2]


def test_a_run_with_a_missing_supply_file_fails(tmp_path):
    run = datasheet.Run(fake_run(tmp_path), CASES / "limits.toml")
    supply = tmp_path / "hadtsense" / "spec" / "supply"
    for corner in ("tt", "slow", "fast"):
        write_supply(supply / f"{corner}_temp_27", (1e6, 1e6, 1e6))
    (supply / "slow_temp_27" / "supply_1p98.txt").unlink()
    with pytest.raises(DatasheetError, match="slow_temp_27.*supply_1p98.txt is missing"):
        run.supply()


def test_curves_of_the_runs_that_wrote_them_when_signoff_gives_no_values(tmp_path):
    fake_run(tmp_path)
    spec = tmp_path / "hadtsense" / "spec"
    values = [line for line in (spec / "values.csv").read_text().splitlines() if not line.startswith("trim_error,")]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    run = datasheet.Run(tmp_path, CASES / "limits.toml")
    for index, name in enumerate(["tt_sample_2", "fast_sample_1", "tt_sample_1"]):
        folder = spec / "model" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(CELLS)
        write_curves(folder, 0.5 * index)
    curves = run.curves()
    assert {corner: len(runs) for corner, runs in curves.items()} == {"tt": 2, "fast": 1}
    assert run.missing_curves == ["fast sample 2"]
    assert sorted(curve["error_trim2_c"][0] for runs in curves.values() for curve in runs) == [0.0, 0.5, 1.0]

    (spec / "model" / "tt_sample_1" / "model_curves.csv").write_text("temperature_c\ngarbled\n")
    with pytest.raises(DatasheetError):
        run.curves()
