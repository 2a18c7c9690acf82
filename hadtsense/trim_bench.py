"""Trim ranges and steps of one corner and sample, from quasi-static runs over codes.

Four runs, all at the tester's 1.8 V. The offset DAC alone, with one operating point for each
coarse code, gives every tap of the fine string across each coarse unit at each temperature. Its
code bits and fine taps are read from its netlist, and its step and mid-code voltage from that run,
so a new string needs no change here. Core and mirror at mid codes, wired as in the top level with
VTB from a source and the ramp node held at mid-ramp so that the current into it is I_osc, are
swept in VTB over the span of those taps at each temperature, and the DAC's voltages are looked up
on that sweep. VTB drives only a MOS gate, so the source stands in for the DAC without loading
it. The mirror alone, fed with the core's current at the upper trim point, gives each gain leg as
the current of its own switch in one run with every leg on. One transient of the mid-code mirror
and the oscillator at the lower trim point, fed with the core's current there, gives the charge
per period Q = (1/f - t_fn) I_osc, which turns any current into a frequency as
f = 1 / (Q / I_osc + t_fn).
The offset code follows from the ratio at the two trim temperatures and the gain code from the
reading at the upper one, with the arithmetic of the tester.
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

GAIN_BITS = 12
HOT_C = 125.0
TEMPERATURES = (TRIM_LOW_C, TRIM_HIGH_C, -40.0, HOT_C)
RAMP_HOLD = 0.3
REFERENCE = 0.6
BANDGAP_SERIES = 1e3
# VTB points a temperature, at the extrema of a Chebyshev polynomial over the taps' span and a
# little beyond; seven points and a quintic missed by 2.7 and 6.9 ppm at ff with either passives
SWEEP_POINTS = 9
SWEEP_MARGIN = 0.02
FIT_DEGREE = 6
# 2 ppm is 0.0005 C at 125 C
FIT_TOLERANCE = 2e-6
SWEEP_RELTOL = 1e-6
MIRROR_ITERATIONS = 400
# the oscillator alone: step limit and whole periods measured after the first edge. The charge per
# period is about that at tt and mid codes, and only sizes each run, which fails if it falls short
STEP = 2.5e-9
PERIODS = 3
EXPECTED_CHARGE = 2.8e-12
SUPERPOSITION_TOLERANCE = 2e-4
# the whole mirror's mid-code output against the core deck's, which has no fine cells
DECK_TOLERANCE = 1e-5
POINT = re.compile(r"^point gain (\S+) (\d+):(\d+)\s*$")
VTB_POINT = re.compile(r"^point (vtb|core) (\S+) (\S+)\s*$")
LEG_POINT = re.compile(r"^point leg (\S+) (\d+) (\d+)\s*$")
VALUE = re.compile(r"^hold\s*=\s*(\S+)\s*$")
FINE_CELL = re.compile(r"^XMF\d+_\w+\s", re.I)
# a failed operating point falls back to a transient one, which can settle anywhere
FAILED_OP = re.compile(r"(?mi)^\s*error|simulation interrupted|timestep too small|transient op started")


class BenchError(RuntimeError):
    pass


def driver(name, level):
    """A bench source behind a real inverter, as the tester's pins drive the macro."""
    return [f"v{name} {name}_b 0 {level}", f"r{name} {name}_b {name}_in 1k",
            f"xp{name} {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xn{name} {name} {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58"]


def dac_taps(netlist_text):
    """Code bits and fine-string taps of hadt_dac, as its netlist has them.

    The code splits into coarse units and the taps of the fine string (fbot, f1, f2 and so on), and
    the DAC must have every tap of its fine bits and as many codes as the tester's arithmetic counts."""
    found = re.search(r"(?ms)^\.subckt hadt_dac\s+(.*?)$(.*?)^\.ends", netlist_text)
    if not found:
        raise BenchError("no hadt_dac in the netlist")
    bits = sorted(int(pin[3:]) for pin in found[1].split() if re.fullmatch(r"OFS\d+", pin, re.I))
    if not bits or bits != list(range(len(bits))):
        raise BenchError(f"offset pins OFS{bits} are not a run of bits from 0")
    if 2 ** len(bits) != OFFSET_CODES:
        raise BenchError(f"hadt_dac has {2 ** len(bits)} codes against {OFFSET_CODES} in the tester's arithmetic")
    nodes = set()
    for line in found[2].splitlines():
        if line.strip()[:1] in ("", "*"):
            continue
        nodes.update(word.lower() for word in line.split("$")[0].split()[1:])
    taps = sorted(int(node[1:]) for node in nodes if re.fullmatch(r"f\d+", node))
    fine_bits = len(taps + [0]).bit_length() - 1
    if "fbot" not in nodes or taps != list(range(1, 1 << fine_bits)) or fine_bits >= len(bits):
        raise BenchError(f"hadt_dac has fine taps {taps} and fbot {'fbot' in nodes}, not a whole fine string")
    return len(bits), fine_bits


def fine_nodes(fine_bits):
    return ["fbot"] + [f"f{tap}" for tap in range(1, 1 << fine_bits)]


def offset_deck(header, netlist, bits, fine_bits, temperatures=TEMPERATURES, supply=TRIM_VDD):
    """The DAC alone, one operating point a coarse code and temperature, printing VTB and every fine tap.

    The fine code stays at mid code's, so the fine tree adds the same offset at every operating point."""
    lines = ["offset dac taps", f".include {header}", f".include {netlist}", f"vsupply vdd 0 {supply:g}",
             "vbandgap vbg 0 0.6", "rbandgap vbg vref 1k"]
    for bit in range(bits):
        lines += driver(f"ofs{bit}", 0 if OFFSET_MID >> bit & 1 else supply)
    ports = " ".join(f"ofs{bit}" for bit in range(bits))
    lines += [f"xdac vdd 0 vref {ports} vtb hadt_dac",
              "xgate 0 vtb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58", ".control"]
    taps = " ".join(f"v(xdac.{node})" for node in fine_nodes(fine_bits))
    for temperature in temperatures:
        lines.append(f"option temp={temperature:g}")
        for coarse in range(OFFSET_CODES >> fine_bits):
            code = coarse << fine_bits | OFFSET_MID & (1 << fine_bits) - 1
            lines += [f"alter vofs{bit} dc={0 if code >> bit & 1 else supply:g}" for bit in range(fine_bits, bits)]
            lines += ["op", f"echo temperature {temperature:g} coarse {coarse}", f"print v(vtb) v(vref) {taps}"]
    return "\n".join(lines + [".endc", ".end", ""])


def mirror_subcircuit(netlist_text):
    found = re.search(r"(?ms)^\.subckt hadt_mirror\s.*?$(.*?)^\.ends", netlist_text)
    if not found:
        raise BenchError("no hadt_mirror in the netlist")
    return found[1].strip("\n").splitlines()


def mid_code_mirror(netlist_text):
    """The mirror without the cells of its fine bits, which are all off at mid code, as hadt_mirror_mid.

    The fine cells come last in the mirror, so the cells left draw the same mismatch as in the whole
    mirror, and they are all that the core and the ramp node see of it at mid code. Their switches
    stay, so the off legs still leak into the ramp node."""
    body = mirror_subcircuit(netlist_text)
    kept = [line for line in body if not FINE_CELL.match(line)]
    if len(kept) == len(body):
        raise BenchError("no fine cells found in hadt_mirror")
    header = re.search(r"(?m)^\.subckt hadt_mirror\s(.*)$", netlist_text)[1]
    return "\n".join([f".subckt hadt_mirror_mid {header}", *kept, ".ends hadt_mirror_mid", ""])


def leg_switches(netlist_text):
    """Instance of the switch that steers each gain bit's leg into IOSC, by bit."""
    switches = {}
    for line in mirror_subcircuit(netlist_text):
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("X") and words[1].upper() == "IOSC":
            found = re.fullmatch(r"GAIN(\d+)", words[2], re.I)
            if found:
                switches[int(found[1])] = words[0].lower()
    missing = [bit for bit in range(GAIN_BITS) if bit not in switches]
    if missing:
        raise BenchError(f"no output switch for gain bits {missing}")
    return switches


def sweep_voltages(voltages):
    """VTB points of each temperature over the span of its taps."""
    points = {}
    for temperature, taps in voltages.items():
        centre, half = (taps.max() + taps.min()) / 2, (taps.max() - taps.min()) / 2 * (1 + SWEEP_MARGIN)
        nodes = np.cos(np.pi * np.arange(SWEEP_POINTS) / (SWEEP_POINTS - 1))[::-1]
        points[temperature] = centre + half * nodes
    return points


def gain_drivers(supply=TRIM_VDD):
    # every deck starts with the same devices in the same order, because the kit draws mismatch
    # instance by instance: core and mirror then carry the same sample in each deck
    lines = []
    for bit in range(GAIN_BITS):
        lines += driver(f"gain{bit}", 0 if GAIN_MID >> bit & 1 else supply)
    return lines


def core_deck(header, netlist, mirror, sweeps, supply=TRIM_VDD, mirror_first=False):
    """Core and mirror at mid codes with VTB from a source and the ramp node held, one operating point a voltage.

    The mirror is the mid-code one, and the oscillator is left out: it only loads the mirror's bias
    gates, and its comparator, poised at its threshold, slows every operating point. sweeps holds
    the VTB points of each temperature, in the order run. mirror_first places the mirror ahead of
    the core, which draws the mirror's mismatch as a deck without the core does."""
    gains = " ".join(f"gain{bit}" for bit in range(GAIN_BITS))
    blocks = ["xcore vdd 0 vtb iout hadt_core", "vsense iin iout 0",
              f"xmirror vdd 0 iin {gains} iosc vpb vpc hadt_mirror_mid"]
    lines = ["core and mirror over vtb", f".include {header}", f".include {netlist}", mirror,
             f"vsupply vdd 0 {supply:g}", f"vtbsource vtb 0 {np.median(next(iter(sweeps.values()))):.7f}",
             f"vhold iosc 0 {RAMP_HOLD}", *gain_drivers(supply), *(blocks[::-1] if mirror_first else blocks)]
    # a reltol of 1e-3, and later 1e-4, let one operating point in a sweep settle 5 to 37 ppm off
    # the others after gmin stepping, more than the fit allows
    control = [f"option reltol={SWEEP_RELTOL:g}"]
    # each operating point starts afresh: a dc sweep from the last solution took longer here
    for temperature in sweeps:
        control.append(f"option temp={temperature:g}")
        for vtb in sweeps[temperature]:
            control += [f"alter vtbsource dc={vtb:.7f}", "op", f"echo point vtb {temperature:g} {vtb:.7f}",
                        "let hold = i(vhold)", "print hold", f"echo point core {temperature:g} {vtb:.7f}",
                        "let hold = i(vsense)", "print hold"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def mirror_deck(header, netlist, switches, cores):
    """The whole mirror with the ramp node held, fed with the core's current at the mid offset code.

    Printed at the upper trim point: the output and the current of every leg's switch with all legs
    on, and the output at a few whole codes; hot: the switch currents with all legs off, which is
    their leakage into the ramp node. An unpowered core ahead of the mirror keeps the mirror's
    mismatch that of the other decks."""
    gains = " ".join(f"gain{bit}" for bit in range(GAIN_BITS))
    lines = ["mirror over gain codes", f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {TRIM_VDD}", "isource iin 0 1u", f"vhold iosc 0 {RAMP_HOLD}", *gain_drivers(),
             "xcore 0 0 0 0 hadt_core", f"xmirror vdd 0 iin {gains} iosc vpb vpc hadt_mirror"]
    # with the default 100 iterations most points at the slow and fast corners fell back to gmin
    # stepping, 29 s against 2.4 s for the deck, and both ways agreed to 1e-5 of the smallest leg
    control = [f"option itl1={MIRROR_ITERATIONS}"]

    def point(temperature, gain, legs=False):
        control.extend(f"alter vgain{bit} dc={0 if gain >> bit & 1 else TRIM_VDD}" for bit in range(GAIN_BITS))
        # echo rounds to six digits, so each value is printed, which gives numdgt digits
        control.extend(["op", "let hold = i(vhold)", f"echo point gain {temperature:g} {OFFSET_MID}:{gain}", "print hold"])
        for bit in range(GAIN_BITS) if legs else ():
            control.extend([f"let hold = @m.xmirror.{switches[bit]}.msky130_fd_pr__nfet_01v8[id]",
                            f"echo point leg {temperature:g} {gain} {bit}", "print hold"])

    every, checks = gain_probes()
    control += [f"option temp={TRIM_HIGH_C:g}", f"alter isource dc={cores[TRIM_HIGH_C]:.10e}"]
    for code in [GAIN_MID, *checks]:
        point(TRIM_HIGH_C, code)
    point(TRIM_HIGH_C, every, legs=True)
    control += [f"option temp={HOT_C:g}", f"alter isource dc={cores[HOT_C]:.10e}"]
    point(HOT_C, 0, legs=True)
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def run_length(ramp_current, periods=PERIODS):
    """Time from the held ramp to its first edge, then the whole periods to be measured and one spare."""
    if not ramp_current > 0:
        raise BenchError(f"no run length for a ramp current of {ramp_current:g} A")
    return periods_time(EXPECTED_CHARGE / ramp_current + T_FN, periods)


def periods_time(period, periods=PERIODS):
    """The same run length for a known period."""
    return (1 - RAMP_HOLD / REFERENCE + periods + 1) * period


def reference_load(reference):
    """Current that the DAC's string draws through the bandgap's 1 kohm, from VREF as the offset deck reads it."""
    return (REFERENCE - reference) / BANDGAP_SERIES


def oscillator_deck(header, netlist, mirror, feeds, supply=TRIM_VDD, step=STEP, core_ahead=False, name="oscillator"):
    """The mid-code mirror and the oscillator, the mirror fed at its input from a source, one transient a temperature.

    feeds maps each temperature to the core current fed in, VREF as the DAC leaves it, and the run's
    length. The DAC's string is stood in for by its current drawn from VREF, since it lowers the
    comparator's threshold by about 2 mV, which is 0.33 % of f. Each run starts from an operating
    point with the ramp held at RAMP_HOLD and the pulse latch idle, and writes FOUT to
    NAME_TEMPERATURE.txt. core_ahead places
    an unpowered core ahead of the mirror, for the mismatch of decks that hold the core before the
    mirror; it doubles the run's time."""
    gains = " ".join(f"gain{bit}" for bit in range(GAIN_BITS))
    current, reference, _ = next(iter(feeds.values()))
    lines = ["oscillator alone", f".include {header}", f".include {netlist}", mirror, f"vsupply vdd 0 {supply:g}",
             f"vbandgap vbg 0 {REFERENCE:g}", f"rbandgap vbg vref {BANDGAP_SERIES:g}",
             f"iload vref 0 {reference_load(reference):.10e}", f"isource iin 0 {current:.10e}",
             *gain_drivers(supply), *(["xcore 0 0 0 0 hadt_core"] if core_ahead else []),
             f"xmirror vdd 0 iin {gains} iosc vpb vpc hadt_mirror_mid", "xosc vdd 0 vref iosc vpb vpc fout hadt_osc",
             "cload fout 0 50f",
             # estimated wire loads, as the benches of the whole circuit place them
             "cwire_iosc iosc 0 15f", "cwire_vpb vpb 0 20f", "cwire_vpc vpc 0 20f",
             # an operating point poised at the comparator's threshold delayed the first edge by two periods,
             # and one with the pulse latch at its balance point fired a discharge at once (slow, -40 C),
             # so the latch starts idle
             f".ic v(iosc)={RAMP_HOLD} v(xosc.done_n)={supply:g}"]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(fout)"]
    for temperature, (current, reference, stop) in feeds.items():
        control += [f"option temp={temperature:g}", f"alter isource dc={current:.10e}",
                    f"alter iload dc={reference_load(reference):.10e}", f"tran {step:g} {stop:.4g}",
                    f"wrdata {name}_{temperature:g}.txt v(fout)", "destroy all"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def oscillator_frequency(folder, name, temperature, periods=PERIODS):
    """Frequency over the last whole periods of one run of the oscillator deck."""
    table = measure.read_table(Path(folder) / f"{name}_{temperature:g}.txt")
    return measure.settled_frequency(measure.column(table, "time"), measure.column(table, "v(fout)"), periods)


def gain_probes():
    """The code with every leg on, whose switch currents give the legs, and whole codes to check that legs add."""
    return GAIN_CODES - 1, [0, 0b101010101010, 0b010101010101]


def tap_blocks(text):
    """Voltages printed by the offset deck, by temperature and coarse code."""
    blocks, key = {}, None
    for line in text.splitlines():
        found = re.match(r"^temperature (\S+) coarse (\d+)\s*$", line.strip())
        if found:
            key = (float(found[1]), int(found[2]))
            blocks[key] = {}
            continue
        found = re.match(r"^v\(([\w.]+)\)\s*=\s*(\S+)", line.strip(), re.I)
        if found and key is not None:
            blocks[key][found[1].lower()] = float(found[2])
    return blocks


def reference_voltages(text, fine_bits, temperatures=TEMPERATURES):
    """VREF behind its 1 kohm with the DAC's string drawn from it, at the mid code of each temperature."""
    blocks = tap_blocks(text)
    references = {}
    for temperature in temperatures:
        value = blocks.get((temperature, OFFSET_MID >> fine_bits), {}).get("vref")
        if value is None:
            raise BenchError(f"no VREF read at mid code and {temperature:g} C")
        if not REFERENCE - 0.05 < value <= REFERENCE:
            raise BenchError(f"VREF of {value:g} V at {temperature:g} C, which the DAC cannot draw from {REFERENCE:g} V")
        references[temperature] = value
    return references


def offset_voltages(text, fine_bits, temperatures=TEMPERATURES):
    """VTB of every code and temperature: the fine taps of each coarse code, moved by the fine tree's offset.

    The fine tree carries no current but leakage, so it adds the same small offset to whichever fine
    tap it selects. That offset is read at mid code and applied to every tap."""
    fine_codes, coarse_codes = 1 << fine_bits, OFFSET_CODES >> fine_bits
    blocks = tap_blocks(text)
    voltages = {}
    names = ["vtb"] + [f"xdac.{node}" for node in fine_nodes(fine_bits)]
    for temperature in temperatures:
        values = np.zeros(OFFSET_CODES)
        for coarse in range(coarse_codes):
            block = blocks.get((temperature, coarse))
            if block is None:
                raise BenchError(f"no taps read at coarse code {coarse} and {temperature:g} C")
            missing = [name for name in names if name not in block]
            if missing:
                raise BenchError(f"{', '.join(missing)} not read at coarse code {coarse} and {temperature:g} C")
            values[coarse * fine_codes:(coarse + 1) * fine_codes] = [block[f"xdac.{node}"] for node in fine_nodes(fine_bits)]
        mid = blocks[(temperature, OFFSET_MID >> fine_bits)]
        voltages[temperature] = values + mid["vtb"] - values[OFFSET_MID]
    for temperature, values in voltages.items():
        if not np.all(np.diff(values) > 0):
            raise BenchError(f"the offset taps are not monotonic at {temperature:g} C")
    return voltages


def sweep_currents(table, voltages):
    """Core current at the DAC's voltages, from a polynomial through the VTB sweep.

    The current is smooth in VTB; a fit that misses any point by more than FIT_TOLERANCE of its
    current fails."""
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

    A gain probe is 'point gain TEMPERATURE OFFSET:GAIN', the current of one leg's switch is
    'point leg TEMPERATURE GAIN BIT', and a point of the VTB sweep is 'point vtb TEMPERATURE VOLTS'
    for the oscillator's current and 'point core TEMPERATURE VOLTS' for the core's."""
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
            found, sweep, leg = POINT.match(line), VTB_POINT.match(line), LEG_POINT.match(line)
            try:
                if found:
                    key = ("gain", float(found[1]), int(found[2]), int(found[3]))
                elif sweep:
                    key = (sweep[1], float(sweep[2]), float(sweep[3]))
                elif leg:
                    key = ("leg", float(leg[1]), int(leg[2]), int(leg[3]))
                else:
                    raise ValueError
            except ValueError:
                raise BenchError(f"unparsed line: {line!r}") from None
    if key is not None:
        raise BenchError(f"no value after point {key}")
    return points


def sweep_table(points, temperature, kind="vtb"):
    """The VTB sweep of one temperature from the operating points, in the form of a wrdata table."""
    found = sorted((key[2], value) for key, value in points.items() if key[0] == kind and key[1] == temperature)
    if not found:
        raise BenchError(f"no point of the VTB sweep at {temperature:g} C")
    source, current = (np.array(values) for values in zip(*found))
    return {"v-sweep": source, "i(vhold)": current}


def point_value(points, key, positive=True):
    if key not in points:
        raise BenchError(f"no operating point for {key}")
    if positive and not points[key] > 0:
        raise BenchError(f"the current at {key} is {points[key]:g}, so the circuit did not start")
    return points[key]


def gap_reading(gap_pct, frequency):
    """Change of the reading through the nominal line for a relative gain gap at this frequency.

    The charge time, not the period, scales with the gain, so the fixed delay takes its share off."""
    gap_pct, frequency = float(gap_pct), float(frequency)
    if not (gap_pct >= 0 and 0 < frequency < 1 / T_FN):
        raise BenchError(f"no reading step for a gap of {gap_pct:g} % at {frequency:g} Hz")
    return (27.0 - T_0N) / F_27 * frequency * gap_pct / 100 * (1 - T_FN * frequency)


def leg_sums(points, checks=()):
    """Output of every gain code at the upper trim point, as the base and the legs that the code turns on.

    The base is the output with every leg on less the switch currents of the legs. Each code in
    checks must agree with its own operating point."""
    every = GAIN_CODES - 1
    legs = np.array([point_value(points, ("leg", TRIM_HIGH_C, every, bit)) for bit in range(GAIN_BITS)])
    base = point_value(points, ("gain", TRIM_HIGH_C, OFFSET_MID, every)) - legs.sum()
    if not base > 0:
        raise BenchError(f"the legs carry more than the whole output ({base:g} A left for the base)")
    codes = np.arange(GAIN_CODES)
    bits = (codes[:, None] >> np.arange(GAIN_BITS)) & 1
    added = base + bits @ legs
    for code in checks:
        measured = point_value(points, ("gain", TRIM_HIGH_C, OFFSET_MID, code))
        if abs(added[code] / measured - 1) > SUPERPOSITION_TOLERANCE:
            raise BenchError(f"gain legs do not add at code {code}: {added[code]:.6g} against {measured:.6g}")
    return added


def gain_figures(points, mid_code=None):
    """Relative ratio of every gain code at the upper trim point, from the legs, and what the legs alone show.

    mid_code is the core deck's output at mid codes and the upper trim point, which the mirror deck
    must repeat."""
    every, checks = gain_probes()
    added = leg_sums(points, [GAIN_MID, *checks])
    relative = added / added[GAIN_MID]
    if mid_code is not None:
        measured = point_value(points, ("gain", TRIM_HIGH_C, OFFSET_MID, GAIN_MID))
        if abs(measured / mid_code - 1) > DECK_TOLERANCE:
            raise BenchError(f"the mirror alone gives {measured:.7g} A at mid codes against {mid_code:.7g} A with the core")

    # off legs at code 0 and the hot end, as leakage of their switches into the ramp node
    hot = point_value(points, ("gain", HOT_C, OFFSET_MID, 0))
    leak = sum(abs(point_value(points, ("leg", HOT_C, 0, bit), positive=False)) for bit in range(GAIN_BITS))
    gap = 100 * trim.largest_gap(relative)
    # a trimmed part runs on the nominal line, so its hot frequency is the line's at 125 C
    values = {"gain_gap_pct": gap, "gain_gap_c": gap_reading(gap, trim.nominal_frequency(HOT_C)),
              "gain_low": float(relative.min()), "gain_high": float(relative.max()), "gain_leak_pct": 100 * leak / hot}
    return relative, values


def mid_code_gain(by_code, frequency):
    """Gain ratio that the part needs at the upper trim point with its offset code left at mid code.

    The offset search can reject a part, and this still shows whether the gain range reaches it."""
    currents = [by_code.get(temperature, [])[OFFSET_MID:OFFSET_MID + 1] for temperature in (TRIM_LOW_C, TRIM_HIGH_C)]
    if not (all(len(current) == 1 and current[0] > 0 for current in currents) and 0 < frequency < 1 / T_FN):
        raise BenchError("no positive mid-code current at both trim points, or no frequency, to find the gain from")
    charge = (1 / frequency - T_FN) * currents[0][0]
    return trim.needed_gain(1.0, 1 / (charge / currents[1][0] + T_FN))


def figures(by_code, points, frequency):
    for temperature in TEMPERATURES:
        if temperature not in by_code or len(by_code[temperature]) != OFFSET_CODES:
            raise BenchError(f"no current for every offset code at {temperature:g} C")
        if not np.all(by_code[temperature] > 0):
            raise BenchError(f"a current that is not positive at {temperature:g} C, so the core did not start")
    relative, values = gain_figures(points, by_code[TRIM_HIGH_C][OFFSET_MID])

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
    hot = to_frequency(scale * by_code[HOT_C][chosen])
    gain_step = gap_reading(values["gain_gap_pct"], hot)

    return {
        "offset_margin_lsb": offset_margin, "gain_margin_lsb": gain_margin,
        "offset_step_c": offset_step, "gain_step_c": gain_step,
        "offset_code": offset, "gain_code": gain, "gain_ratio_needed": wanted,
        "freq_30c_mhz": frequency / 1e6,
        "t0_mid_codes_c": intercept, "gain_needed_mid_code": mid_code_gain(by_code, frequency), **values,
    }


# the settings of the sign-off's own start-up file that these decks rely on: one thread, ten digits
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run(folder, name, text, init=SPICE_INIT):
    (folder / ".spiceinit").write_text(init)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED_OP.search(done.stdout + done.stderr):
        raise BenchError(f"ngspice failed; see {folder / name}.log")
    return done.stdout


def time_step(text, limit=STEP):
    """The transient's step limit from a SPICE number such as 2.5n, for a convergence run."""
    found = re.fullmatch(r"\s*([0-9.]+(?:e-?\d+)?)\s*([munp]?)s?\s*", text, re.I)
    if not found:
        raise BenchError(f"unreadable time step {text!r}")
    value = float(found[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[found[2].lower()]
    if not 0 < value <= limit:
        raise BenchError(f"a time step of {value:g} s is not finer than the bench's own {limit:g} s")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    early = {}
    try:
        step = time_step(os.environ["SIGNOFF_TSTEP"]) if "SIGNOFF_TSTEP" in os.environ else STEP
        cells = Path(netlist).read_text()
        bits, fine_bits = dac_taps(cells)
        text = run(folder, "offset", offset_deck(header, netlist, bits, fine_bits))
        voltages = offset_voltages(text, fine_bits)
        points = read_points(run(folder, "core", core_deck(header, netlist, mid_code_mirror(cells), sweep_voltages(voltages))))
        by_code = {temperature: sweep_currents(sweep_table(points, temperature), voltages[temperature])
                   for temperature in TEMPERATURES}
        cores = {temperature: float(sweep_currents(sweep_table(points, temperature, "core"),
                                                   voltages[temperature][OFFSET_MID:OFFSET_MID + 1])[0])
                 for temperature in (TRIM_LOW_C, TRIM_HIGH_C, HOT_C)}
        points.update(read_points(run(folder, "mirror", mirror_deck(header, netlist, leg_switches(cells), cores))))
        early = gain_figures(points, by_code[TRIM_HIGH_C][OFFSET_MID])[1]
        feeds = {TRIM_LOW_C: (cores[TRIM_LOW_C], reference_voltages(text, fine_bits)[TRIM_LOW_C],
                              run_length(by_code[TRIM_LOW_C][OFFSET_MID]))}
        run(folder, "oscillation", oscillator_deck(header, netlist, mid_code_mirror(cells), feeds, step=step,
                                                   core_ahead=True))
        frequency = oscillator_frequency(folder, "oscillator", TRIM_LOW_C)
        early["freq_30c_mhz"] = frequency / 1e6
        early["gain_needed_mid_code"] = mid_code_gain(by_code, frequency)
        values = figures(by_code, points, frequency)
    except trim.TrimError as error:
        # a part that the tester rejects still shows what its gain legs can do
        for name, value in early.items():
            print(f"{name} = {value:.6g}")
        print(f"error: trim: {error}")
        return 1
    except (BenchError, measure.MeasureError) as error:
        print(f"error: trim: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
