"""Trim ranges and steps of one corner and sample, from quasi-static runs over codes.

Three runs, all at the tester's 1.8 V. The offset DAC alone, at mid code, gives every tap of its
string at each temperature. Core and mirror, wired as in the top level with VTB from a source and
the ramp node held at mid-ramp so that the current into it is I_osc, are swept in VTB over the
DAC's span at each temperature, and the DAC's voltages are looked up on that sweep. VTB drives
only a MOS gate, so the source stands in for the DAC without loading it. One transient of core,
mirror and oscillator at mid codes and the lower trim point gives the charge per period
Q = (1/f - t_fn) I_osc, which turns any current into a frequency as f = 1 / (Q / I_osc + t_fn).
The offset code follows from the ratio at the two trim temperatures and the gain code from the
reading at the upper one, with the arithmetic of the tester. Gain legs are measured one at a time
and added, and the sum is checked against whole codes.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, trim
from .constants import (F_27, GAIN_CODES, GAIN_MID, OFFSET_CODES, OFFSET_MID, T_0N, T_FN, TRIM_HIGH_C,
                        TRIM_LOW_C, TRIM_VDD, VTB_MID)

OFFSET_BITS, GAIN_BITS = 8, 12
TEMPERATURES = (TRIM_LOW_C, TRIM_HIGH_C, -40.0, 125.0)
RAMP_HOLD = 0.3
SWEEP = np.linspace(VTB_MID - 0.07, VTB_MID + 0.07, 9)
FIT_DEGREE = 6
# a sextic follows the tt sweeps to 0.4 ppm; 2 ppm is 0.0005 C at 125 C
FIT_TOLERANCE = 2e-6
TRAN = (10e-9, 10e-6)
SUPERPOSITION_TOLERANCE = 2e-3
POINT = re.compile(r"^point gain (\S+) (\d+):(\d+)\s*$")
VTB_POINT = re.compile(r"^point vtb (\S+) (\S+)\s*$")
VALUE = re.compile(r"^hold\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def driver(name, level):
    """A bench source behind a real inverter, as the tester's pins drive the macro."""
    return [f"v{name} {name}_b 0 {level}", f"r{name} {name}_b {name}_in 1k",
            f"xp{name} {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xn{name} {name} {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58"]


def offset_deck(header, netlist):
    """The DAC alone at mid code, one operating point a temperature, printing every tap and VTB."""
    lines = ["offset dac taps", f".include {header}", f".include {netlist}", f"vsupply vdd 0 {TRIM_VDD}",
             "vbandgap vbg 0 0.6", "rbandgap vbg vref 1k"]
    for bit in range(OFFSET_BITS):
        lines += driver(f"ofs{bit}", 0 if OFFSET_MID >> bit & 1 else TRIM_VDD)
    ports = " ".join(f"ofs{bit}" for bit in range(OFFSET_BITS))
    lines += [f"xdac vdd 0 vref {ports} vtb hadt_dac",
              "xgate 0 vtb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58", ".control"]
    taps = " ".join(f"v(xdac.tap{tap})" for tap in range(OFFSET_CODES))
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature:g}", "op", f"echo temperature {temperature:g}", f"print v(vtb) {taps}"]
    return "\n".join(lines + [".endc", ".end", ""])


def dc_deck(header, netlist, vtb_high):
    """Core and mirror as the top level wires them, with VTB from a source and the ramp node held.

    The oscillator is left out: it only loads the mirror's bias gates, and its comparator, poised at
    its threshold, slows every operating point. VTB is swept over the DAC's span at each temperature,
    then the gain probes are read at the upper trim point with VTB at the DAC's mid-code voltage."""
    gains = " ".join(f"gain{bit}" for bit in range(GAIN_BITS))
    lines = ["core and mirror over vtb and gain", f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {TRIM_VDD}", f"vtbsource vtb 0 {VTB_MID:g}", f"vhold iosc 0 {RAMP_HOLD}"]
    for bit in range(GAIN_BITS):
        lines += driver(f"gain{bit}", 0 if GAIN_MID >> bit & 1 else TRIM_VDD)
    lines += ["xcore vdd 0 vtb iout hadt_core", f"xmirror vdd 0 iout {gains} iosc vpb vpc hadt_mirror",
]
    control = []
    # one operating point a voltage, each from the last solution: a dc sweep took twice as long here
    for temperature in TEMPERATURES:
        control.append(f"option temp={temperature:g}")
        for vtb in SWEEP:
            control += [f"alter vtbsource dc={vtb:.6f}", "op", "let hold = i(vhold)",
                        f"echo point vtb {temperature:g} {vtb:.6f}", "print hold"]
    control += [f"option temp={TRIM_HIGH_C:g}", f"alter vtbsource dc={vtb_high:.7f}"]
    singles, wholes = gain_probes()
    for gain in [*singles, *wholes]:
        control += [f"alter vgain{bit} dc={0 if gain >> bit & 1 else TRIM_VDD}" for bit in range(GAIN_BITS)]
        # echo rounds to six digits, so the value is printed, which gives numdgt digits
        control += ["op", "let hold = i(vhold)", f"echo point gain {TRIM_HIGH_C:g} {OFFSET_MID}:{gain}", "print hold"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def oscillation_deck(header, netlist, vtb_low):
    """Core, mirror and oscillator at mid gain and the lower trim point, VTB from a source at the DAC's
    mid-code voltage: the one transient of the sample, which gives its charge per period."""
    gains = " ".join(f"gain{bit}" for bit in range(GAIN_BITS))
    lines = ["oscillator at mid codes", f".include {header}", f".include {netlist}", f"vsupply vdd 0 {TRIM_VDD}",
             "vbandgap vbg 0 0.6", "rbandgap vbg vref 1k", f"vtbsource vtb 0 {vtb_low:.7f}"]
    for bit in range(GAIN_BITS):
        lines += driver(f"gain{bit}", 0 if GAIN_MID >> bit & 1 else TRIM_VDD)
    lines += ["xcore vdd 0 vtb iout hadt_core", f"xmirror vdd 0 iout {gains} iosc vpb vpc hadt_mirror",
              "xosc vdd 0 vref iosc vpb vpc fout hadt_osc", "cload fout 0 50f",
              # estimated wire loads, as the benches of the whole circuit place them
              "cwire_iout iout 0 10f", "cwire_iosc iosc 0 15f", "cwire_vpb vpb 0 20f", "cwire_vpc vpc 0 20f",
              f".temp {TRIM_LOW_C:g}"]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(fout)", f"tran {TRAN[0]:g} {TRAN[1]:g}",
               "wrdata trim_oscillation.txt v(fout)"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def gain_probes():
    """Base code 0, each bit alone, and whole codes to check that legs add."""
    return [0, *(1 << index for index in range(GAIN_BITS))], [GAIN_MID, GAIN_CODES - 1, 0b101010101010, 0b010101010101]


def offset_voltages(text):
    """VTB of every code and temperature: the tap voltages, moved by the tree's own offset at mid code.

    The switch tree carries no current but leakage, so it adds the same small offset to whichever tap
    it selects. That offset is read at mid code and applied to every tap."""
    voltages, temperature, taps = {}, None, {}

    def close():
        if temperature is None:
            return
        if len(taps) != OFFSET_CODES + 1:
            raise BenchError(f"{len(taps) - 1} taps read at {temperature:g} C")
        values = np.array([taps[code] for code in range(OFFSET_CODES)])
        voltages[temperature] = values + taps[-1] - values[OFFSET_MID]

    for line in text.splitlines():
        if line.startswith("temperature "):
            close()
            temperature, taps = float(line.split()[1]), {}
            continue
        found = re.match(r"^v\((vtb|xdac\.tap(\d+))\)\s*=\s*(\S+)", line.strip(), re.I)
        if found and temperature is not None:
            taps[-1 if found[1].lower() == "vtb" else int(found[2])] = float(found[3])
    close()
    missing = [value for value in TEMPERATURES if value not in voltages]
    if missing:
        raise BenchError(f"no taps read at {missing}")
    for temperature, values in voltages.items():
        if not np.all(np.diff(values) > 0):
            raise BenchError(f"the offset taps are not monotonic at {temperature:g} C")
    return voltages


def sweep_currents(table, voltages):
    """I_osc at the DAC's voltages, from a polynomial through the VTB sweep.

    The current is smooth in VTB, so a sextic through nine points holds it to well under a part per million;
    a fit that misses any point by more than FIT_TOLERANCE of its current fails."""
    source = measure.column(table, "v-sweep", "vtbsource")
    current = measure.column(table, "i(vhold)")
    if len(source) < FIT_DEGREE + 3:
        raise BenchError(f"{len(source)} points on the VTB sweep")
    if voltages.min() < source.min() or voltages.max() > source.max():
        raise BenchError(f"VTB from {voltages.min():.4f} to {voltages.max():.4f} V lies outside the sweep")
    if not np.all(current > 0):
        raise BenchError("a current on the VTB sweep that is not positive, so the core did not start")
    centre, half = (source.max() + source.min()) / 2, (source.max() - source.min()) / 2
    fit = np.polynomial.Polynomial.fit((source - centre) / half, current, FIT_DEGREE)
    worst = float(np.max(np.abs(fit((source - centre) / half) / current - 1)))
    if worst > FIT_TOLERANCE:
        raise BenchError(f"the fit through the VTB sweep misses a point by {worst:.2e}")
    return fit((np.asarray(voltages) - centre) / half)


def read_points(text):
    """Operating points, each a 'point' line and then 'hold = VALUE'.

    A gain probe is 'point gain TEMPERATURE OFFSET:GAIN' and a point of the VTB sweep is
    'point vtb TEMPERATURE VOLTS'."""
    points, key = {}, None
    for line in text.splitlines():
        line = line.strip()
        if key is not None:
            found = VALUE.match(line)
            if not found:
                raise BenchError(f"no value after point {key}: {line!r}")
            try:
                points[key] = float(found[1])
            except ValueError:
                raise BenchError(f"unparsed value after point {key}: {line!r}") from None
            key = None
        elif line.startswith("point"):
            found, sweep = POINT.match(line), VTB_POINT.match(line)
            try:
                if found:
                    key = ("gain", float(found[1]), int(found[2]), int(found[3]))
                elif sweep:
                    key = ("vtb", float(sweep[1]), float(sweep[2]))
                else:
                    raise ValueError
            except ValueError:
                raise BenchError(f"unparsed line: {line!r}") from None
    if key is not None:
        raise BenchError(f"no value after point {key}")
    return points


def sweep_table(points, temperature):
    """The VTB sweep of one temperature from the operating points, in the form of a wrdata table."""
    found = sorted((key[2], value) for key, value in points.items() if key[0] == "vtb" and key[1] == temperature)
    if not found:
        raise BenchError(f"no point of the VTB sweep at {temperature:g} C")
    source, current = (np.array(values) for values in zip(*found))
    return {"v-sweep": source, "i(vhold)": current}


def figures(by_code, points, frequency):
    def current(tag, temperature, offset, gain):
        key = (tag, temperature, offset, gain)
        if key not in points:
            raise BenchError(f"no operating point for {key}")
        if not points[key] > 0:
            raise BenchError(f"the current at {key} is {points[key]:g}, so the core did not start")
        return points[key]

    for temperature in TEMPERATURES:
        if temperature not in by_code or len(by_code[temperature]) != OFFSET_CODES:
            raise BenchError(f"no current for every offset code at {temperature:g} C")
        if not np.all(by_code[temperature] > 0):
            raise BenchError(f"a current that is not positive at {temperature:g} C, so the core did not start")

    # charge per period, from the transient at mid codes
    charge = (1 / frequency - T_FN) * by_code[TRIM_LOW_C][OFFSET_MID]

    def to_frequency(value):
        return 1 / (charge / np.asarray(value) + T_FN)

    # intercept of the untrimmed line at mid codes, through the two trim points
    low_mid, high_mid = to_frequency(by_code[TRIM_LOW_C][OFFSET_MID]), to_frequency(by_code[TRIM_HIGH_C][OFFSET_MID])
    intercept = float(TRIM_LOW_C - low_mid * (TRIM_HIGH_C - TRIM_LOW_C) / (high_mid - low_mid))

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
        "t0_mid_codes_c": intercept,
    }


# the settings of the sign-off's own start-up file that these decks rely on: one thread, ten digits
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run(folder, name, text):
    (folder / ".spiceinit").write_text(SPICE_INIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|timestep too small", done.stdout):
        raise BenchError(f"ngspice failed; see {folder / name}.log")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        voltages = offset_voltages(run(folder, "offset", offset_deck(header, netlist)))
        text = run(folder, "dc", dc_deck(header, netlist, voltages[TRIM_HIGH_C][OFFSET_MID]))
        points = read_points(text)
        by_code = {temperature: sweep_currents(sweep_table(points, temperature), voltages[temperature])
                   for temperature in TEMPERATURES}
        run(folder, "oscillation", oscillation_deck(header, netlist, voltages[TRIM_LOW_C][OFFSET_MID]))
        table = measure.read_table(folder / "trim_oscillation.txt")
        frequency = measure.frequency(measure.column(table, "time"), measure.column(table, "v(fout)"))
        values = figures(by_code, points, frequency)
    except (BenchError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: trim: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
