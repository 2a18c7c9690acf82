"""Trim ranges and steps of one corner and sample, from DC operating points over codes.

The macro is held with its ramp node at mid-ramp, so the current into that node is I_osc. One
transient at mid codes then gives the charge per period Q = (1/f - t_fn) I_osc, which turns any
current into a frequency as f = 1 / (Q / I_osc + t_fn). The offset code follows from the ratio of
currents at the two trim temperatures, the gain code from the reading at the upper one, with the
arithmetic of the tester. Gain legs are measured one at a time and added, and the sum is checked
against whole codes.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, trim
from .constants import (F_27, GAIN_CODES, GAIN_MID, OFFSET_CODES, OFFSET_MID, T_0N, T_FN, TRIM_HIGH_C,
                        TRIM_LOW_C, TRIM_VDD)

OFFSET_BITS, GAIN_BITS = 8, 12
TEMPERATURES = (TRIM_LOW_C, TRIM_HIGH_C, -40.0, 125.0)
RAMP_HOLD = 0.3
SUPERPOSITION_TOLERANCE = 2e-3
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def code_sources():
    lines = []
    for bus, width in (("ofs", OFFSET_BITS), ("gain", GAIN_BITS)):
        for index in range(width):
            name = f"{bus}{index}"
            lines.append(f"v{name} {name}_b 0 0")
            lines.append(f"r{name} {name}_b {name}_in 1k")
            lines.append(f"xp{name} {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
            lines.append(f"xn{name} {name} {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
    return lines


def set_codes(offset, gain):
    """alter lines for the code sources, which drive inverters, so a 1 is a low source."""
    lines = []
    for bus, width, code in (("ofs", OFFSET_BITS, offset), ("gain", GAIN_BITS, gain)):
        for index in range(width):
            lines.append(f"alter v{bus}{index} dc={0 if code >> index & 1 else TRIM_VDD}")
    return lines


def operating_point(tag, offset, gain, temperature):
    return [*set_codes(offset, gain), "op", "let hold = -i(vhold)", f"echo point {tag} {temperature:g} {offset}:{gain} $&hold"]


def gain_probes():
    """Base code 0, each bit alone, and whole codes to check that legs add."""
    return [0, *(1 << index for index in range(GAIN_BITS))], [GAIN_MID, GAIN_CODES - 1, 0b101010101010, 0b010101010101]


def deck(header, netlist):
    ports = " ".join([*(f"ofs{index}" for index in range(OFFSET_BITS)), *(f"gain{index}" for index in range(GAIN_BITS))])
    singles, wholes = gain_probes()
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temperature in TEMPERATURES:
        control.append(f"option temp={temperature:g}")
        for offset in range(OFFSET_CODES):
            control += operating_point("offset", offset, GAIN_MID, temperature)
    control.append(f"option temp={TRIM_HIGH_C:g}")
    for gain in [*singles, *wholes]:
        control += operating_point("gain", OFFSET_MID, gain, TRIM_HIGH_C)
    control.append(f"option temp={TRIM_LOW_C:g}")
    control += operating_point("transient", OFFSET_MID, GAIN_MID, TRIM_LOW_C)
    # the hold is lifted by making its resistor open, so the transient keeps this sample's mismatch
    control += ["alter rhold 1e15", "save v(fout)", "tran 2n 18u", "wrdata trim_oscillation.txt v(fout)"]
    return "\n".join([
        "trim ranges and steps",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {TRIM_VDD}",
        "vbandgap vbg 0 0.6",
        "rbandgap vbg vref 1k",
        *code_sources(),
        f"xdut vdd 0 vref {ports} fout hadtsense",
        "cload fout 0 50f",
        f"vhold hold_b 0 {RAMP_HOLD}",
        "rhold hold_b xdut.iosc 1m",
        ".control", *control, ".endc", ".end", ""])


def read_points(text):
    points = {}
    for line in text.splitlines():
        if line.startswith("point"):
            found = POINT.match(line)
            if not found:
                raise BenchError(f"unparsed line: {line!r}")
            tag, temperature, codes, value = found.groups()
            offset, gain = (int(word) for word in codes.split(":"))
            points[(tag, float(temperature), offset, gain)] = float(value)
    return points


def figures(points, frequency):
    def current(tag, temperature, offset, gain):
        key = (tag, temperature, offset, gain)
        if key not in points:
            raise BenchError(f"no operating point for {key}")
        if not points[key] > 0:
            raise BenchError(f"the current at {key} is {points[key]:g}, so the core did not start")
        return points[key]

    # charge per period, from the transient at mid codes
    charge = (1 / frequency - T_FN) * current("transient", TRIM_LOW_C, OFFSET_MID, GAIN_MID)

    def to_frequency(value):
        return 1 / (charge / np.asarray(value) + T_FN)

    by_code = {temperature: np.array([current("offset", temperature, code, GAIN_MID) for code in range(OFFSET_CODES)])
               for temperature in TEMPERATURES}

    # offset code from the ratio of charge times, as the tester forms it
    ratios = trim.ratio(to_frequency(by_code[TRIM_LOW_C]), to_frequency(by_code[TRIM_HIGH_C]))
    offset = trim.offset_code(ratios)
    offset_margin = min(offset, OFFSET_CODES - 1 - offset)
    chosen = int(round(min(max(offset, 0), OFFSET_CODES - 1)))

    # gain legs, added, and checked on whole codes
    singles, wholes = gain_probes()
    base = current("gain", TRIM_HIGH_C, OFFSET_MID, 0)
    legs = np.array([current("gain", TRIM_HIGH_C, OFFSET_MID, code) - base for code in singles[1:]])
    codes = np.arange(GAIN_CODES)
    bits = (codes[:, None] >> np.arange(GAIN_BITS)) & 1
    added = base + bits @ legs
    for code in wholes:
        measured = current("gain", TRIM_HIGH_C, OFFSET_MID, code)
        if abs(added[code] / measured - 1) > SUPERPOSITION_TOLERANCE:
            raise BenchError(f"gain legs do not add at code {code}: {added[code]:.6g} against {measured:.6g}")
    relative = added / added[GAIN_MID]

    # gain needed at the upper trim point with the chosen offset code
    high = to_frequency(by_code[TRIM_HIGH_C][chosen])
    wanted = trim.needed_gain(1.0, high)
    gain, gain_margin = trim.gain_code(relative, wanted)

    # reading steps with the trim applied
    scale = wanted
    offset_step = 0.0
    for temperature in TEMPERATURES:
        readings = trim.reading(to_frequency(scale * by_code[temperature]))
        offset_step = max(offset_step, float(np.max(np.abs(np.diff(readings)))))
    hot = to_frequency(scale * by_code[125.0][chosen])
    gap = trim.largest_gap(relative)
    gain_step = (27.0 - T_0N) / F_27 * hot * gap * (1 - T_FN * hot)

    return {
        "offset_margin_lsb": offset_margin, "gain_margin_lsb": gain_margin,
        "offset_step_c": offset_step, "gain_step_c": gain_step,
        "offset_code": offset, "gain_code": gain, "gain_ratio_needed": wanted,
        "freq_30c_mhz": frequency / 1e6,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path = folder / "trim.sp"
    path.write_text(deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|timestep too small", done.stdout):
            raise BenchError(f"ngspice failed; see {folder / 'trim.log'}")
        table = measure.read_table(folder / "trim_oscillation.txt")
        frequency = measure.frequency(measure.column(table, "time"), measure.column(table, "v(fout)"))
        values = figures(read_points(done.stdout), frequency)
    except (BenchError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: trim: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
