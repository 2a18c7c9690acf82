"""Electrical characteristics and plots of the datasheet, from the folders of one sign-off run.

Run as `python3 -m hadtsense.datasheet RUN` in the project's root, RUN being the build/signoff
folder that `signoff run` leaves for signoff/hadtsense.toml and signoff/hadt_core.toml. It writes
doc/datasheet_table.rst, doc/datasheet_plots.rst and the plots that the run holds data for, and
exits non-zero without writing anything when a file is missing or cannot be read, or when a row of
the specification has no figure that signoff did not also report as not measured.
"""

import argparse
import csv
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post

CONFIGURATION = "hadtsense"
CORE_CONFIGURATION = "hadt_core"
LIMITS = Path("signoff/hadtsense.limits.toml")
TYPICAL = "tt"

VALUES_HEADER = "row,where,value,unit,netlist"
CURVES_HEADER = "temperature_c,frequency_mid_hz,frequency_trim2_hz,error_trim2_c,error_trim1_c"
CURVE_TEMPERATURES = np.arange(-40.0, 126.0)
CURVES_FILE = "model_curves.csv"
CURVES_ROW = "trim_error"
SUPPLY_ROW = "supply_error"

TITLES = {
    "nonlinearity": "Nonlinearity of the core current",
    "trim_error": "Error after the two-point trim",
    "offset_range": "Offset codes left beyond the needed code",
    "gain_range": "Gain codes left beyond the needed code",
    "offset_step": "Reading change a step of the offset code",
    "gain_step": "Reading change a step of the gain code",
    "supply_error": "Frequency change over 1.62 to 1.98 V, as temperature",
    "startup": "Start-up time after a 10 us supply ramp",
    "supply_current": "Supply current",
    "model_agreement": "Model against a transient of the whole circuit",
    "one_point_error": "Error after the one-point trim",
    "frequency_typical": "Output frequency, mid codes",
    "frequency_corners": "Output frequency, mid codes",
    "loop_stability": "Overshoot of the core loop",
    "core_startup": "Core current 10 us after a supply ramp, error",
}

BLOCKS = {"hadt_core": "core", "hadt_dac": "offset DAC", "hadt_mirror": "gain mirror",
          "hadt_comp": "comparator", "hadt_osc": "oscillator"}

CONDITIONS = {"temp": "{} C", "vdd": "{} V", "ramp_us": "{} us ramp"}


class DatasheetError(ValueError):
    """A run whose folders cannot give the datasheet."""


@dataclass(frozen=True)
class Extra:
    title: str
    row: str
    name: str
    unit: str


# printed figures beside the rows, taken from the runs of the row named
EXTRAS = (
    Extra("Fixed gate delay t_f", "frequency_corners", "t_f_ns", "ns"),
    Extra("Comparator swing above its threshold", "frequency_corners", "margin_above_v", "V"),
    Extra("Comparator swing below its threshold", "frequency_corners", "margin_below_v", "V"),
    Extra("Frequency slope at 27 C", SUPPLY_ROW, "slope_pct_per_k", "%/K"),
    Extra("Untrimmed T_0 at mid codes", "offset_range", "t0_mid_codes_c", "C"),
    Extra("Period jitter, one sigma, estimate", CURVES_ROW, "jitter_ns", "ns"),
    Extra("Reading noise of one count at 125 C, three sigma", CURVES_ROW, "reading_noise_c", "C"),
    Extra("Tester readings a part", CURVES_ROW, "readings", ""),
)


# places and values

def parse_where(where):
    """Corner, mismatch sample and conditions of a place such as 'fast sample 3' or 'slow temp=27'."""
    words = where.replace(",", " ").replace("=", " ").split()
    if not words or len(words) % 2 == 0 or not re.fullmatch(r"\w+", words[0]):
        raise DatasheetError(f"cannot read the place '{where}'")
    sample, conditions = None, []
    for key, text in zip(words[1::2], words[2::2]):
        try:
            float(text)
        except ValueError:
            raise DatasheetError(f"cannot read the place '{where}': {text} is not a number") from None
        if key == "sample":
            if sample is not None or not text.isdigit() or int(text) < 1:
                raise DatasheetError(f"cannot read the place '{where}': sample {text}")
            sample = int(text)
        elif re.fullmatch(r"[a-z]\w*", key, re.I) and key not in dict(conditions):
            conditions.append((key, text))
        else:
            raise DatasheetError(f"cannot read the place '{where}': {key}")
    return words[0], sample, tuple(conditions)


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    conditions: tuple
    value: float
    unit: str
    netlist: str

    @property
    def folder(self):
        """Name of the run's folder under spec/BENCH, as signoff writes it."""
        parts = [self.corner] + ([f"sample_{self.sample}"] if self.sample else [])
        return "_".join(parts + [f"{key}_{text}" for key, text in self.conditions])

    @property
    def place(self):
        return self.corner, self.sample, tuple((key, float(text)) for key, text in self.conditions)


def read_values(path):
    """Figures of signoff's values.csv, one for each row and place."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {VALUES_HEADER}")
    values, seen = [], set()
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, not 5")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: '{text}' is not a number") from None
        if not math.isfinite(value) or not row or not netlist:
            raise DatasheetError(f"{path}, line {number}: an empty field or a value that is not finite")
        try:
            corner, sample, conditions = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from None
        found = Value(row, corner, sample, conditions, value, unit, netlist)
        if (row, found.place) in seen:
            raise DatasheetError(f"{path}, line {number}: a second figure of {row} at {where}")
        seen.add((row, found.place))
        values.append(found)
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


# the specification

@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    samples: int | None
    at: tuple

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def title(self):
        return TITLES.get(self.name, self.name.replace("_", " ").capitalize())

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return f"at least {self.low:g}"

    def places(self):
        keys = [key for key, _ in self.at]
        places = set()
        for corner in self.corners:
            for combination in itertools.product(*(levels for _, levels in self.at)):
                conditions = tuple(zip(keys, (float(level) for level in combination)))
                for sample in range(1, self.samples + 1) if self.samples else [None]:
                    places.add((corner, sample, conditions))
        return places


def read_limits(path):
    """Corners and rows of the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = limits.get("corner", [])
    if not corners or any("name" not in corner for corner in corners):
        raise DatasheetError(f"{path} names no corners")
    names = tuple(corner["name"] for corner in corners)
    if TYPICAL not in names:
        raise DatasheetError(f"{path} has no corner {TYPICAL}")
    specs = []
    for row in limits.get("spec", []):
        if "name" not in row or "." not in row.get("figure", "") or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a [[spec]] row without a name, a figure or a limit ({row})")
        at = tuple((key, tuple(levels) if isinstance(levels, list) else (levels,))
                   for key, levels in row.get("at", {}).items())
        specs.append(Spec(row["name"], row["figure"], row.get("min"), row.get("max"), row.get("unit", ""),
                          row.get("about", ""), bool(row.get("stretch")), tuple(row.get("corners", names)),
                          row.get("samples"), at))
    if not specs:
        raise DatasheetError(f"{path} holds no [[spec]] rows")
    return corners, specs


# signoff's reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} holds no verdict or no spec check")
    return report


def read_statuses(path):
    """Status column of signoff's table.md, by the row's description (its about)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise DatasheetError(f"{path} is not a table")
    header = [cell.strip() for cell in lines[0][1:-1].split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path} has no Row or Status column")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line of {len(cells)} cells under {len(header)} headings")
        statuses[cells[header.index("Row")]] = status_words(cells[header.index("Status")])
    return statuses


def status_words(text):
    """signoff's status in the datasheet's words. 'met on the schematic' is 'met', since the
    source column names the netlist."""
    stretch = text.endswith("(stretch)")
    base = text.removesuffix("(stretch)").strip()
    for word in ("not measured", "not met", "met"):
        if base.startswith(word):
            return word + (" (stretch)" if stretch else "")
    raise DatasheetError(f"unknown status '{text}' in signoff's table")


def not_measured_reasons(report):
    """signoff's words for each row that it could not measure, by row name."""
    spec = report["checks"]["spec"]
    reasons = {item["name"]: item.get("text", "") for item in spec.get("items", []) if "name" in item}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\w+), not measured: (.*)", note)
        if found:
            reasons[found[1]] = found[2]
    return reasons


# folders of the runs

CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_cells(path):
    """Cells of a run's netlist and whether each was extracted, from the comment that heads each."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path} does not begin with signoff's heading")
    cells = {}
    for line, following in zip(lines, lines[1:]):
        found = CELL.match(line)
        if found and following.lower().startswith(".subckt"):
            cells[found[1]] = bool(found[2])
    if not cells:
        raise DatasheetError(f"{path} heads no cells")
    return cells


def read_printed(folder):
    """Figures that a run's post or command printed, as 'name = number' lines."""
    folder = Path(folder)
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds neither post.log nor command.log")
    figures = {}
    for line in logs[0].read_text().splitlines():
        found = PRINTED.match(line)
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise DatasheetError(f"{logs[0]}: cannot read '{line.strip()}'") from None
    return figures


def read_curves(path):
    """Columns of a model_curves.csv, by name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != CURVES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {CURVES_HEADER}")
    names = CURVES_HEADER.split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: '{line}' is not numbers") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}, line {number}: {len(row)} fields or a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two temperatures")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the temperatures do not rise from row to row")
    if np.any(data[:, 1:3] <= 0):
        raise DatasheetError(f"{path}: a frequency that is not positive")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_temperatures(curves, path, temperatures=CURVE_TEMPERATURES):
    found = curves["temperature_c"]
    if len(found) != len(temperatures) or np.max(np.abs(found - temperatures)) > 1e-6:
        raise DatasheetError(f"{path} does not hold one row a degree from {temperatures[0]:g} "
                             f"to {temperatures[-1]:g} C")


# the table

def netlist_words(netlists, cells):
    """The netlist of a figure in words, from values.csv's netlist column and the run's cells."""
    extracted = [name for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]
    if netlists == {"schematic"}:
        if not schematic:
            raise DatasheetError("values.csv says schematic, but every cell of the run was extracted")
    elif netlists and netlists <= {"configured", "layout"}:
        if schematic:
            raise DatasheetError(f"values.csv says {', '.join(sorted(netlists))}, but the run holds schematic cells")
    else:
        raise DatasheetError(f"cannot read the netlist column {', '.join(sorted(netlists))}")
    if not extracted:
        return "schematic"
    words = "extracted " + ", ".join(BLOCKS.get(name, name) for name in extracted)
    return words + ", schematic blocks" if schematic else words


def source_words(bench, netlist):
    if bench == "model":
        return "model"
    if bench == "agreement":
        return f"model against {netlist}" if netlist else "model against a transient"
    return netlist


@dataclass
class Line:
    title: str
    conditions: str
    low: float | None
    typical: float | None
    high: float | None
    unit: str
    limit: str
    source: str
    status: str
    mean: bool = False


def conditions_words(corners, samples, conditions):
    words = [", ".join(corners)]
    if samples:
        words.append(f"{samples} samples each")
    words += [CONDITIONS.get(key, key + " {}").format(text) for key, text in conditions]
    return ", ".join(words)


def spread(values):
    """Least, typical and greatest of a group of figures. The typical one is the tt figure, or the
    mean of the tt samples."""
    typical = [value.value for value in values if value.corner == TYPICAL]
    middle = float(np.mean(typical)) if typical else None
    return min(value.value for value in values), middle, max(value.value for value in values), len(typical) > 1


def groups(values):
    """Figures of one row split by their conditions (temperature, ramp), in rising order."""
    found = {}
    for value in values:
        found.setdefault(value.place[2], []).append(value)
    return [found[key] for key in sorted(found)]


def summarize(values, specs, statuses, source_of):
    """One line for each row of the specification and set of conditions.

    source_of(spec, values) gives the words for where the figures came from. A row with no figure
    must be one that signoff's table calls not measured, and a measured row must hold a figure at
    every corner, sample and condition of the specification."""
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    unknown = sorted(set(by_row) - {spec.name for spec in specs})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the specification does not: {', '.join(unknown)}")

    lines = []
    for spec in specs:
        if spec.about not in statuses:
            raise DatasheetError(f"signoff's table has no line for {spec.name} ({spec.about})")
        status = statuses[spec.about]
        found = by_row.get(spec.name, [])
        if not found:
            if not status.startswith("not measured"):
                raise DatasheetError(f"{spec.name} has no figure in values.csv, but signoff's table says {status}")
            at = tuple((key, " and ".join(f"{level:g}" for level in levels)) for key, levels in spec.at)
            lines.append(Line(spec.title, conditions_words(spec.corners, spec.samples, at), None, None, None,
                              spec.unit, spec.limit(), source_of(spec, []), status))
            continue
        if status.startswith("not measured"):
            raise DatasheetError(f"{spec.name} has figures in values.csv, but signoff's table says {status}")

        units = {value.unit for value in found}
        if units != {spec.unit}:
            raise DatasheetError(f"{spec.name} is in {', '.join(sorted(units))}, "
                                 f"the specification's unit is {spec.unit}")
        places = {value.place for value in found}
        missing, extra = sorted(spec.places() - places, key=str), sorted(places - spec.places(), key=str)
        if missing:
            raise DatasheetError(f"{spec.name} has no figure at {len(missing)} places, "
                                 f"such as {place_words(missing[0])}")
        if extra:
            raise DatasheetError(f"{spec.name} has a figure at {place_words(extra[0])}, "
                                 f"where the specification asks none")

        for group in groups(found):
            low, typical, high, mean = spread(group)
            conditions = conditions_words(spec.corners, spec.samples, group[0].conditions)
            lines.append(Line(spec.title, conditions, low, typical, high, spec.unit, spec.limit(),
                              source_of(spec, group), status, mean))
    return lines


def summarize_extras(values, specs, printed_of, source_of, extras=EXTRAS):
    """Lines of printed figures beside the rows, from the runs of the row each names.

    printed_of(spec, value) gives the figures printed in the run of that value."""
    by_name = {spec.name: spec for spec in specs}
    lines = []
    for extra in extras:
        if extra.row not in by_name:
            raise DatasheetError(f"{extra.title} is read from the runs of {extra.row}, which the specification lacks")
        spec = by_name[extra.row]
        found = [value for value in values if value.row == spec.name]
        if not found:
            lines.append(Line(extra.title, conditions_words(spec.corners, spec.samples, ()), None, None, None,
                              extra.unit, "", source_of(spec, []), "not measured"))
            continue
        for group in groups(found):
            printed = []
            for value in group:
                figures = printed_of(spec, value)
                if extra.name not in figures:
                    raise DatasheetError(f"the {spec.bench} run at {value.folder} printed no {extra.name}")
                printed.append(Value(extra.name, value.corner, value.sample, value.conditions, figures[extra.name],
                                     extra.unit, value.netlist))
            low, typical, high, mean = spread(printed)
            conditions = conditions_words(spec.corners, spec.samples, group[0].conditions)
            lines.append(Line(extra.title, conditions, low, typical, high, extra.unit, "", source_of(spec, group), "",
                              mean))
    return lines


def place_words(place):
    corner, sample, conditions = place
    words = [corner] + ([f"sample {sample}"] if sample else [])
    return " ".join(words + [f"{key}={level:g}" for key, level in conditions])


# the run

class Run:
    """A sign-off run's folders: build/signoff/hadtsense and build/signoff/hadt_core."""

    def __init__(self, folder, limits=LIMITS):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder} is missing")
        for name in (CONFIGURATION, CORE_CONFIGURATION):
            if not (self.folder / name).is_dir():
                raise DatasheetError(f"{self.folder / name} is missing, so {self.folder} is no whole sign-off run")
        self.spec_folder = self.folder / CONFIGURATION / "spec"
        self.report = read_report(self.folder / CONFIGURATION / "report.json")
        self.core_report = read_report(self.folder / CORE_CONFIGURATION / "report.json")
        self.values = read_values(self.spec_folder / "values.csv")
        self.statuses = read_statuses(self.spec_folder / "table.md")
        self.corners, self.specs = read_limits(limits)
        self.benches = {}

    def spec(self, name):
        found = [spec for spec in self.specs if spec.name == name]
        if not found:
            raise DatasheetError(f"the specification has no row {name}")
        return found[0]

    def row(self, name):
        return [value for value in self.values if value.row == name]

    def run_folder(self, spec, value):
        folder = self.spec_folder / spec.bench / value.folder
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, though values.csv holds {spec.name} at {value.folder}")
        return folder

    def netlist(self, spec, group):
        cells = {}
        for value in group:
            cells.update(read_cells(self.run_folder(spec, value) / "cells.spice"))
        try:
            words = netlist_words({value.netlist for value in group}, cells)
        except DatasheetError as error:
            raise DatasheetError(f"{spec.name}: {error}") from None
        self.benches[spec.bench] = cells
        return words

    def source(self, spec, group):
        return source_words(spec.bench, self.netlist(spec, group) if group else "")

    def printed(self, spec, value):
        return read_printed(self.run_folder(spec, value))

    def curves(self):
        """Model curves of every corner and sample, or None when the model bench was not run."""
        spec = self.spec(CURVES_ROW)
        if not self.row(spec.name):
            return self.rejected_curves(spec)
        found = {}
        for value in self.row(spec.name):
            path = self.run_folder(spec, value) / CURVES_FILE
            curves = read_curves(path)
            check_temperatures(curves, path)
            found.setdefault(value.corner, []).append(curves)
        return found

    def rejected_curves(self, spec):
        """Curves of the runs that wrote them, when signoff gives the row no values because some runs
        failed. The runs without a curve are kept in self.missing_curves, to be named in the caption."""
        self.missing_curves, found, cells = [], {}, {}
        for corner in spec.corners:
            for sample in range(1, (spec.samples or 0) + 1):
                folder = self.spec_folder / spec.bench / f"{corner}_sample_{sample}"
                path = folder / CURVES_FILE
                if not path.is_file():
                    self.missing_curves.append(f"{corner} sample {sample}")
                    continue
                curves = read_curves(path)
                check_temperatures(curves, path)
                found.setdefault(corner, []).append(curves)
                cells.update(read_cells(folder / "cells.spice"))
        if not found:
            return None
        self.curve_netlist = netlist_words({"schematic"}, cells)
        return found

    def supply(self):
        """Frequency at each supply of the supply bench, by corner, or None when it was not run."""
        spec = self.spec(SUPPLY_ROW)
        if not self.row(spec.name):
            return None
        found = {}
        for value in self.row(spec.name):
            if value.corner in found:
                raise DatasheetError(f"{spec.name} holds more than one run at {value.corner}")
            folder = self.run_folder(spec, value)
            frequencies = []
            for vdd in post.SUPPLY_VOLTS:
                try:
                    frequency, errors = post.supply_run(folder, post.supply_name(vdd), vdd)
                except measure.MeasureError as error:
                    raise DatasheetError(f"{folder}: {error}") from None
                if errors:
                    raise DatasheetError(f"{folder}, {vdd} V: {errors} charges without exactly one output pulse")
                frequencies.append(frequency)
            found[value.corner] = np.array(frequencies)
        return found

    def description(self):
        """Words naming the run: its checkout, signoff's version and the verdicts."""
        checkout = git_checkout(self.folder)
        if checkout:
            where, commit, date = checkout
            words = (f"The figures are from the sign-off run in {where} of a checkout at commit {commit} "
                     f"(committed {date})")
        else:
            words = f"The figures are from the sign-off run in {self.folder}"
        date = next((self.report[key] for key in ("date", "started", "finished") if key in self.report), None)
        words += f", run on {date}." if date else ". Its reports record no date."
        version = self.report.get("version", "of unknown version")
        words += (f" ``signoff run signoff/{CONFIGURATION}.toml`` (signoff {version})"
                  f" ended {self.report['verdict']}, and ``signoff run signoff/{CORE_CONFIGURATION}.toml`` ended"
                  f" {self.core_report['verdict']}")
        checks = [f"{name.upper()} {item['text']}" for name in ("drc", "lvs")
                  for item in self.core_report["checks"].get(name, {}).get("items", [])[:1]]
        return words + (f" ({', '.join(checks)})." if checks else ".")


def git_checkout(folder):
    """Folder within its checkout, the checkout's commit and its date, or None outside git."""
    try:
        def git(*arguments):
            return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                                  check=True).stdout.strip()
        top = Path(git("rev-parse", "--show-toplevel"))
        commit, date = git("log", "-1", "--format=%h %cs").split()
    except (OSError, ValueError, subprocess.CalledProcessError):
        return None
    return Path(folder).resolve().relative_to(top.resolve()), commit, date


# reStructuredText

def number(value):
    return "" if value is None else f"{value:.4g}"


def cell_text(cell):
    # a cell of punctuation alone, such as %, would read as a section rule
    return "\\" + cell if cell and not any(character.isalnum() for character in cell) else cell


def list_table(headings, rows, title=""):
    text = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [headings] + rows:
        text += [f"   {'*' if index == 0 else ' '} - {cell_text(cell)}".rstrip() for index, cell in enumerate(row)]
    return text + [""]


def line_cells(line, judged=True):
    typical = "not measured" if line.status.startswith("not measured") else number(line.typical)
    if line.mean:
        typical += " (mean)"
    cells = [line.title, line.conditions, number(line.low), typical, number(line.high), line.unit]
    return cells + ([line.limit, line.source, line.status] if judged else [line.source])


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = "typical" if "res" not in corner else f"resistors {corner['res']}, capacitors {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', ''):g}", f"{corner.get('temp', ''):g}",
                     passives])
    return rows


def table_rst(description, lines, extras, corners, benches, reasons, generator):
    text = [f".. Generated by {generator} from a sign-off run. Edits are lost when it runs again.", "",
            description, ""]
    text += list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"],
                       [line_cells(line) for line in lines], "Electrical characteristics")
    text += ["Typ is the figure at tt. For a row simulated with mismatch samples it is the mean of the tt samples,",
             "marked (mean), and Min and Max span every sample at every corner.", ""]
    missing = [line for line in lines if line.status.startswith("not measured")]
    if missing:
        text += ["The rows marked not measured have no figure in this run. signoff gave these reasons:", ""]
        for title, reason in reasons:
            text.append(f"* {title}: {reason}")
        text.append("")
    text += list_table(["Figure", "Conditions", "Min", "Typ", "Max", "Unit", "Source"],
                       [line_cells(line, judged=False) for line in extras], "Other printed figures")
    text += list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], corner_rows(corners), "Corners")
    rows = [[bench, ", ".join(BLOCKS.get(name, name) for name, drawn in cells.items() if drawn) or "none",
             ", ".join(BLOCKS.get(name, name) for name, drawn in cells.items() if not drawn) or "none"]
            for bench, cells in sorted(benches.items())]
    text += list_table(["Bench", "Extracted", "Schematic"], rows, "Netlists of the benches in this run")
    return "\n".join(text).rstrip() + "\n"


def figure_rst(image, alt, caption):
    return [f".. figure:: {image}", f"   :alt: {alt}", "", f"   {caption}", ""]


def plots_rst(description, drawn, reasons, generator):
    text = [f".. Generated by {generator} from a sign-off run. Edits are lost when it runs again.", "",
            description, ""]
    for name, (alt, caption) in drawn.items():
        text += figure_rst(name, alt, caption)
    for name, reason in reasons.items():
        text += [f"{name} is not drawn: {reason}", ""]
    return "\n".join(text).rstrip() + "\n"


# drawing and writing

def corner_labels(corners, supply=True):
    labels = {}
    for corner in corners:
        words = [corner.get("process", "")] + ([f"{corner.get('vdd', 0):.2f} V"] if supply else [])
        words += [f"{corner['res']} R and C"] if "res" in corner else []
        labels[corner["name"]] = f"{corner['name']} ({', '.join(words)})"
    return labels


def draw(run, curves, supply, reasons, doc):
    """Draw the plots that the run holds data for. Gives the captions of those drawn and the reasons
    for those not drawn, by file name."""
    try:
        from . import datasheet_plots as plots
    except ImportError as error:
        raise DatasheetError(f"cannot draw the plots ({error}), python3 -m pip install matplotlib installs it") from None

    labels = corner_labels(run.corners)
    drawn, undrawn = {}, {}
    if curves:
        spec = run.spec(CURVES_ROW)
        if run.row(spec.name):
            origin = f"model, block runs on the {run.netlist(spec, run.row(spec.name))}"
        else:
            origin = (f"model, block runs on the {run.curve_netlist}; no curve from "
                      f"{', '.join(run.missing_curves) or 'no run'}, whose run failed")
        plots.frequency_temperature(curves, labels, doc / "frequency_temperature.png")
        drawn["frequency_temperature.png"] = (
            "frequency against temperature at each corner, untrimmed at mid codes, with the nominal line",
            f"Output frequency at mid codes (OFS 128, GAIN 2048) before trim, against temperature at each corner's "
            f"own supply, {spec.samples} mismatch samples a corner, with the nominal line dashed ({origin}).")
        plots.trim_error(curves, labels, spec.high, doc / "trim_error.png")
        drawn["trim_error.png"] = (
            "error after the two-point trim against temperature, every sample and corner, with the limit",
            f"Error of the reading after the two-point trim at 30 and 110 C, read at each corner's own supply, "
            f"{spec.samples} mismatch samples a corner, against the specification's limit of {spec.high:g} C ({origin}).")
    else:
        for name in ("frequency_temperature.png", "trim_error.png"):
            undrawn[name] = (f"the run holds no model curves, and signoff reports for {CURVES_ROW}: "
                             f"{reasons.get(CURVES_ROW, 'no reason given')}")

    if supply:
        spec = run.spec(SUPPLY_ROW)
        plots.frequency_supply(supply, post.SUPPLY_VOLTS, corner_labels(run.corners, supply=False),
                               doc / "frequency_supply.png")
        drawn["frequency_supply.png"] = (
            "frequency change against supply at 27 C at each corner",
            f"Change of the output frequency at mid codes from its value at 1.8 V, against the supply, at 27 C and "
            f"each corner's process and passives, without mismatch, from the supply bench's transients "
            f"({run.netlist(spec, run.row(spec.name))}).")
    else:
        undrawn["frequency_supply.png"] = f"signoff reports for {SUPPLY_ROW}: {reasons.get(SUPPLY_ROW, 'no reason given')}"
    return drawn, undrawn


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtsense.datasheet",
                                     description="Datasheet table and plots from a sign-off run's build/signoff folder.")
    parser.add_argument("run", type=Path, help="the build/signoff folder of a sign-off run")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="where the table and plots go")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(arguments)
    generator = "hadtsense/datasheet.py (make datasheet)"

    # every file is read and checked before anything is written
    try:
        run = Run(options.run, options.limits)
        lines = summarize(run.values, run.specs, run.statuses, run.source)
        extras = summarize_extras(run.values, run.specs, run.printed, run.source)
        curves, supply = run.curves(), run.supply()
        reasons = not_measured_reasons(run.report)
        missing = [(f"{spec.title} ({spec.name})", reasons.get(spec.name, "no reason given"))
                   for spec in run.specs if not run.row(spec.name)]
        description = run.description()
        drawn, undrawn = draw(run, curves, supply, reasons, options.doc)
    except DatasheetError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1

    # a plot of an earlier run must not stand beside this run's table
    for name in undrawn:
        (options.doc / name).unlink(missing_ok=True)

    table = table_rst(description, lines, extras, run.corners, run.benches, missing, generator)
    (options.doc / "datasheet_table.rst").write_text(table)
    (options.doc / "datasheet_plots.rst").write_text(plots_rst(description, drawn, undrawn, generator))
    for name in ["datasheet_table.rst", "datasheet_plots.rst", *drawn]:
        print(f"wrote {options.doc / name}")
    for name, reason in undrawn.items():
        print(f"not drawn: {name}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
