"""Trim error of one corner and sample: the model built from block runs, trimmed by the tester's own procedure.

The tester trims at 1.8 V, so the blocks are run at 1.8 V for its readings at 30 and 110 C and again
at the corner's own supply for the error from -40 to 125 C; at 1.8 V the two share their runs. The
offset DAC alone gives V_TB of every code, and core and mid-code mirror with V_TB from a source and
the ramp node held give I_ramp of every offset code at each temperature of the run. The whole mirror
with every leg on gives the gain ratio of every code at 110 C and 1.8 V. The oscillator alone (the
mid-code mirror and hadt_osc, fed at the mirror's input with the core current of the same
temperature and mid offset code, and VREF loaded by the DAC's string) gives the charge per period
Q = (1/f - t_fn) I_ramp at -40, 30, 110 and 125 C, because the comparator's delay neither scales as
1/I_osc nor stays fixed over temperature. At the corner's supply I_ramp is the polynomial through
every temperature of GRID, and Q the cubic through its four.

The two-point error at its worst temperature is also split into the terms that add up to it: the
trim at 1.8 V, Q over temperature, the mirror's ratio over temperature and the core's own bow.

The period jitter is an estimate from .noise: ngspice's devices are silent in a transient, and it
has no periodic noise analysis. The ramp current's noise is integrated over one charge of the
timing capacitor and the comparator's noise at its threshold is referred to its input and divided
by the ramp's slope. The simulated parts carry that jitter in their counts, with the seed of the
sample.

Every deck places the mirror ahead of the core, so that the oscillator runs need no core to keep
the mirror's mismatch. A sample of this bench is therefore not the same part as the sample of the
same number in the trim bench.
"""

import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import measure, model, tester, trim, trim_bench
from .constants import (COUNTER_GATE, F_27, GAIN_CODES, GAIN_MID, OFFSET_CODES, OFFSET_MID, T_0N, T_FN, TRIM_HIGH_C,
                        TRIM_LOW_C, TRIM_VDD)
from .trim_bench import GAIN_BITS, HOT_C, RAMP_HOLD, REFERENCE, BenchError, run

# step limit of the oscillator runs: Q moved by up to 5e-4 from 2.5 to 0.3125 ns and by under 1e-4
# from 0.625 ns, and 5e-4 of Q reads 0.17 C at 125 C
STEP = 0.625e-9
COLD_C = -40.0
GRID = (COLD_C, -5.0, TRIM_LOW_C, 70.0, TRIM_HIGH_C, HOT_C)
OSCILLATOR_TEMPERATURES = (COLD_C, TRIM_LOW_C, TRIM_HIGH_C, HOT_C)
# at 1.8 V away from tt: the tester's two temperatures, and 125 C for the supply shift
TESTER_TEMPERATURES = (TRIM_LOW_C, TRIM_HIGH_C, HOT_C)
CURVE = np.arange(COLD_C, HOT_C + 1)
CURVE_HEADER = "temperature_c,frequency_mid_hz,frequency_trim2_hz,error_trim2_c,error_trim1_c"

# the comparator's threshold is searched this far below and above VREF, and the crossing
# interpolated between steps well inside the OTA's linear range of about 10 mV. At fast and 125 C
# it lies about 20 mV below VREF
TRIP_SPAN = (0.06, 0.02)
TRIP_STEP = 2.5e-3
NOISE_SWEEP = "dec 10 1 10g"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# R_S is four of these in series
POLY_UNIT = "sky130_fd_pr__res_high_po_1p41 l=90"
RS_UNITS = 4
TEST_CURRENT = 1e-6
# a poly resistor that gives less than this share of 4kTR is taken as silent, and R_S's noise is
# then added by hand; between it and NOISY_SHARE the reading is not understood and fails
SILENT_SHARE = 0.1
NOISY_SHARE = 0.9
SIGMAS = 3


@dataclass
class Blocks:
    """Block runs at one supply: V_TB, VREF, I_ramp and the core current by temperature, Q by oscillator temperature."""
    supply: float
    voltages: dict
    references: dict
    ramp: dict
    core: dict
    charge: dict


def gains():
    return " ".join(f"gain{bit}" for bit in range(GAIN_BITS))


def block_runs(folder, header, netlist, cells, supply, temperatures, oscillators, step, name):
    """Offset DAC, core with mirror, and oscillator alone at one supply, named name_offset and so on."""
    bits, fine_bits = trim_bench.dac_taps(cells)
    run(folder, f"{name}_offset", trim_bench.offset_deck(header, netlist, bits, fine_bits, temperatures, supply))
    voltages, references = read_offset(folder, name, fine_bits, temperatures)

    mirror = trim_bench.mid_code_mirror(cells)
    deck = trim_bench.core_deck(header, netlist, mirror, trim_bench.sweep_voltages(voltages), supply, mirror_first=True)
    run(folder, f"{name}_core", deck)
    ramp, core = read_core(folder, name, voltages)

    feeds = {temperature: (core[temperature], references[temperature], trim_bench.run_length(ramp[temperature][OFFSET_MID]))
             for temperature in oscillators}
    run(folder, f"{name}_oscillator", trim_bench.oscillator_deck(header, netlist, mirror, feeds, supply, step,
                                                                 name=f"{name}_oscillator"))
    return Blocks(supply, voltages, references, ramp, core, read_charge(folder, name, ramp, oscillators))


def read_offset(folder, name, fine_bits, temperatures):
    text = (Path(folder) / f"{name}_offset.log").read_text()
    return (trim_bench.offset_voltages(text, fine_bits, temperatures),
            trim_bench.reference_voltages(text, fine_bits, temperatures))


def read_core(folder, name, voltages):
    """I_ramp of every offset code and the core's current at mid code, by temperature."""
    points = trim_bench.read_points((Path(folder) / f"{name}_core.log").read_text())
    ramp, core = {}, {}
    for temperature, values in voltages.items():
        ramp[temperature] = trim_bench.sweep_currents(trim_bench.sweep_table(points, temperature), values)
        core[temperature] = float(trim_bench.sweep_currents(trim_bench.sweep_table(points, temperature, "core"),
                                                            values[OFFSET_MID:OFFSET_MID + 1])[0])
    return ramp, core


def read_charge(folder, name, ramp, oscillators):
    charge = {}
    for temperature in oscillators:
        frequency = trim_bench.oscillator_frequency(folder, f"{name}_oscillator", temperature)
        charge[temperature] = (1 / frequency - T_FN) * ramp[temperature][OFFSET_MID]
    return charge


def read_blocks(folder, cells, supply, temperatures, oscillators, name):
    """The blocks of a finished run, from its listings and waveforms."""
    voltages, references = read_offset(folder, name, trim_bench.dac_taps(cells)[1], temperatures)
    ramp, core = read_core(folder, name, voltages)
    return Blocks(supply, voltages, references, ramp, core, read_charge(folder, name, ramp, oscillators))


def legs_deck(header, netlist, switches, current, supply=TRIM_VDD):
    """The whole mirror at 110 C fed with the core's current, at mid code and with every leg on.

    Source stepping, which took 1.8 s against 6.7 s of gmin stepping for the point with every leg
    on, and the two agreed within 3e-5 on every leg."""
    lines = ["gain legs", f".include {header}", f".include {netlist}", f"vsupply vdd 0 {supply:g}",
             f"isource iin 0 {current:.10e}", f"vhold iosc 0 {RAMP_HOLD}", *trim_bench.gain_drivers(supply),
             f"xmirror vdd 0 iin {gains()} iosc vpb vpc hadt_mirror"]
    control = [f"option itl1={trim_bench.MIRROR_ITERATIONS}", "option gminsteps=0", f"option temp={TRIM_HIGH_C:g}"]
    every = GAIN_CODES - 1
    for code in (GAIN_MID, every):
        control += [f"alter vgain{bit} dc={0 if code >> bit & 1 else supply:g}" for bit in range(GAIN_BITS)]
        control += ["op", "let hold = i(vhold)", f"echo point gain {TRIM_HIGH_C:g} {OFFSET_MID}:{code}", "print hold"]
    for bit in range(GAIN_BITS):
        control += [f"let hold = @m.xmirror.{switches[bit]}.msky130_fd_pr__nfet_01v8[id]",
                    f"echo point leg {TRIM_HIGH_C:g} {every} {bit}", "print hold"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def gain_ratios(points):
    added = trim_bench.leg_sums(points, [GAIN_MID])
    return added / added[GAIN_MID]


def ramp_noise_deck(header, netlist, mirror, blocks):
    """Core and mid-code mirror with the ramp node held, the current into it read as a voltage over 1 ohm.

    One .noise run for each oscillator temperature, from V_TB at the DAC's mid-code voltage."""
    temperatures = list(blocks.charge)
    first = blocks.voltages[temperatures[0]][OFFSET_MID]
    lines = ["ramp current noise", f".include {header}", f".include {netlist}", mirror,
             f"vsupply vdd 0 {blocks.supply:g}", f"vtbsource vtb 0 dc {first:.7f} ac 1", f"vhold iosc 0 {RAMP_HOLD}",
             *trim_bench.gain_drivers(blocks.supply), f"xmirror vdd 0 iin {gains()} iosc vpb vpc hadt_mirror_mid",
             "xcore vdd 0 vtb iout hadt_core", "vsense iin iout 0", "hramp ramp_noise 0 vhold 1"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        control += [f"option temp={temperature:g}", f"alter vtbsource dc={blocks.voltages[temperature][OFFSET_MID]:.7f}",
                    f"noise v(ramp_noise) vtbsource {NOISE_SWEEP}", "setplot noise1",
                    f"wrdata ramp_noise_{temperature:g}.txt onoise_spectrum inoise_spectrum", "destroy all"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def comparator_noise_deck(header, netlist, mirror, blocks):
    """The comparator on the mid-code mirror's bias, its input held at its threshold, and a poly test resistor.

    At each oscillator temperature the mirror is fed with the core's current, a sweep of the input
    finds where the comparator's output crosses half the supply, and .noise runs there from the
    input to the OTA's output. The resistor, one unit of R_S, gives its resistance from two currents
    and its noise."""
    temperatures = list(blocks.charge)
    lines = ["comparator noise", f".include {header}", f".include {netlist}", mirror, f"vsupply vdd 0 {blocks.supply:g}",
             f"vbandgap vbg 0 {REFERENCE:g}", f"rbandgap vbg vref {trim_bench.BANDGAP_SERIES:g}",
             f"iload vref 0 {trim_bench.reference_load(blocks.references[temperatures[0]]):.10e}",
             f"isource iin 0 {blocks.core[temperatures[0]]:.10e}",
             *trim_bench.gain_drivers(blocks.supply), f"xmirror vdd 0 iin {gains()} iosc vpb vpc hadt_mirror_mid",
             f"vcompin inp 0 dc {REFERENCE:g} ac 1", "xcomp vdd 0 inp vref vpb vpc fire_n hadt_comp",
             # the firing buffer of the oscillator as the comparator's load
             "xfiren fire fire_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xfirep fire fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             f"itest 0 rtest dc {TEST_CURRENT:g} ac 1", f"xrtest rtest 0 0 {POLY_UNIT}"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        control += [f"option temp={temperature:g}", f"alter isource dc={blocks.core[temperature]:.10e}",
                    f"alter iload dc={trim_bench.reference_load(blocks.references[temperature]):.10e}",
                    f"dc vcompin {blocks.references[temperature] - TRIP_SPAN[0]:.6f} "
                    f"{blocks.references[temperature] + TRIP_SPAN[1]:.6f} {TRIP_STEP:g}",
                    f"meas dc trip when v(fire_n)={blocks.supply / 2:g} fall=1", "alter vcompin dc=$&trip",
                    "destroy all", f"noise v(xcomp.ota) vcompin {NOISE_SWEEP}", "setplot noise1",
                    f"wrdata comparator_noise_{temperature:g}.txt onoise_spectrum inoise_spectrum", "destroy all",
                    f"dc itest {TEST_CURRENT:g} {2 * TEST_CURRENT:g} {TEST_CURRENT:g}",
                    f"wrdata resistor_{temperature:g}.txt v(rtest)", "destroy all",
                    "noise v(rtest) itest dec 1 1k 10k", "setplot noise1",
                    f"wrdata resistor_noise_{temperature:g}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def spectrum(table, name="onoise_spectrum"):
    """Frequencies and a noise density of a wrdata table of a .noise run, checked."""
    frequency, density = measure.column(table, "frequency"), measure.column(table, name)
    check_spectrum(frequency, density)
    return frequency, density


def check_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise measure.MeasureError("a noise spectrum of fewer than two points, or of unequal columns")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("noise frequencies that do not rise from above zero")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("a noise density that is negative or not finite")


def log_grid(frequency, density, points=2000):
    """The squared density on a dense logarithmic grid, as straight lines in log-log between the points."""
    check_spectrum(frequency, density)
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]),
                       int(points * np.log10(frequency[-1] / frequency[0])) + 2)
    power = np.maximum(np.asarray(density, float) ** 2, 1e-300)
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def window_variance(frequency, density, window):
    """Variance of the integral of a noise over a window: the one-sided density squared times
    (sin(pi f W) / (pi f))^2, integrated over frequency.

    Beyond 50 cycles a window the kernel is taken at its mean, 1 / (2 pi^2 f^2), and below the first
    frequency the density is held, where the kernel is about W^2."""
    if not window > 0:
        raise measure.MeasureError(f"a window of {window:g} s")
    grid, power = log_grid(frequency, density)
    product = grid * window
    kernel = np.where(product < 50, (np.sin(np.pi * product) / (np.pi * np.maximum(grid, 1e-300))) ** 2,
                      1 / (2 * np.pi ** 2 * grid ** 2))
    return float(np.trapezoid(power * kernel, grid) + power[0] * grid[0] * window ** 2)


def band_power(frequency, density):
    """The density squared integrated over the frequencies of the run."""
    grid, power = log_grid(frequency, density)
    return float(np.trapezoid(power, grid))


def comparator_input_noise(table):
    """The OTA's whole output noise referred to its input by the gain at the lowest frequency, in volts.

    A gain under 2 means that the input was not held at the threshold."""
    frequency, output = spectrum(table)
    referred = measure.column(table, "inoise_spectrum")
    if not referred[0] > 0:
        raise measure.MeasureError("no input-referred noise at the lowest frequency")
    gain = output[0] / referred[0]
    if gain < 2:
        raise measure.MeasureError(f"a gain of {gain:.3g} from the input to the OTA, so it was not at its threshold")
    return math.sqrt(band_power(frequency, output)) / gain


def resistor_share(resistor, noise, temperature):
    """Noise of the test resistor against 4kTR, from its voltage at two currents and its noise density."""
    current, voltage = measure.column(resistor, "i-sweep", "itest"), measure.column(resistor, "v(rtest)")
    if len(current) < 2 or current[-1] == current[0]:
        raise measure.MeasureError("the test resistor was read at one current only")
    resistance = float((voltage[-1] - voltage[0]) / (current[-1] - current[0]))
    if not resistance > 0:
        raise measure.MeasureError(f"a test resistance of {resistance:g} ohm")
    density = float(np.mean(spectrum(noise)[1] ** 2))
    return density / (4 * BOLTZMANN * (temperature + KELVIN) * resistance), resistance


def ramp_density(table, share, resistance, temperature):
    """The ramp current's noise density, with R_S's thermal noise added by hand if the poly was silent.

    R_S sits in the loop of V_TB, so its noise reaches the ramp node through the gain from V_TB."""
    frequency, density = spectrum(table)
    if share >= NOISY_SHARE:
        return frequency, density
    if share > SILENT_SHARE:
        raise measure.MeasureError(f"the poly resistor gives {share:.3g} of 4kTR, neither silent nor whole")
    gain = density / np.maximum(measure.column(table, "inoise_spectrum"), 1e-300)
    added = 4 * BOLTZMANN * (temperature + KELVIN) * RS_UNITS * resistance * gain ** 2
    return frequency, np.sqrt(density ** 2 + added)


def period_jitter(ramp, comparator, current, charge):
    """One-sigma jitter of one period: the charge noise of the ramp over one charge time and the
    comparator's input noise over the ramp's slope. ramp is (frequency, density)."""
    ramp_time = charge / current
    slope = current * REFERENCE / charge
    return math.sqrt(window_variance(*ramp, ramp_time) / current ** 2 + (comparator / slope) ** 2)


def noise_runs(folder, header, netlist, cells, blocks):
    """Period jitter at every oscillator temperature, and the poly resistor's share of 4kTR."""
    mirror = trim_bench.mid_code_mirror(cells)
    run(folder, "ramp_noise", ramp_noise_deck(header, netlist, mirror, blocks))
    run(folder, "comparator_noise", comparator_noise_deck(header, netlist, mirror, blocks))
    jitter, shares = {}, []
    for temperature, charge in blocks.charge.items():
        def table(name):
            return measure.read_table(folder / f"{name}_{temperature:g}.txt")

        share, resistance = resistor_share(table("resistor"), table("resistor_noise"), temperature)
        shares.append(share)
        ramp = ramp_density(table("ramp_noise"), share, resistance, temperature)
        comparator = comparator_input_noise(table("comparator_noise"))
        jitter[temperature] = period_jitter(ramp, comparator, blocks.ramp[temperature][OFFSET_MID], charge)
    return jitter, min(shares)


def reading_noise(frequency, jitter, sigmas=SIGMAS):
    """Spread of the reading of one count at this frequency, as temperature, from the period jitter
    accumulated over the periods of the gate."""
    if not (frequency > 0 and jitter >= 0):
        raise BenchError(f"no reading noise at {frequency:g} Hz and a jitter of {jitter:g} s")
    periods = math.ceil(COUNTER_GATE * frequency)
    relative = jitter * math.sqrt(periods) * frequency / periods
    return sigmas * (27.0 - T_0N) / F_27 * frequency * relative


def part(blocks, ratios=None, nodes_only=False, extrapolate=False):
    """The model part of these runs. Without gain ratios it holds only the mid gain code."""
    ramp = model.RampTable(list(blocks.ramp), list(blocks.ramp.values()), nodes_only, extrapolate)
    charge = model.TemperatureTable(list(blocks.charge), list(blocks.charge.values()), nodes_only)
    return model.Part(ramp, np.ones(GAIN_CODES) if ratios is None else ratios, charge)


def mid_code_frequency(blocks, temperature):
    """The untrimmed part's frequency at mid codes, as the model computes it."""
    return float(part(blocks).frequency(temperature, OFFSET_MID, GAIN_MID))


def worst(errors):
    """The error of largest size, with its sign."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("no errors, or errors that are not finite")
    return float(errors.flat[np.argmax(np.abs(errors))])


def continuous_codes(tester_part, within=True):
    """Fractional offset code and gain ratio of the trim, by the tester's arithmetic on exact frequencies at 1.8 V.

    Without within, a code beyond the range is kept, for a part that is only analysed."""
    codes = range(OFFSET_CODES)
    low, high = (np.array([tester_part.frequency(temperature, code, GAIN_MID) for code in codes])
                 for temperature in (TRIM_LOW_C, TRIM_HIGH_C))
    offset = trim.offset_code(trim.ratio(low, high))
    if within and not -0.5 <= offset < len(low) - 0.5:
        raise BenchError(f"the part needs offset code {offset:.1f}, outside the range")
    return offset, trim.needed_gain(1.0, tester_part.continuous_frequency(TRIM_HIGH_C, offset, 1.0))


def quantisation(corner, tester_part):
    """Largest change of the error from rounding both codes, against the continuous codes."""
    offset, ratio = continuous_codes(tester_part)
    exact = trim.reading(corner.continuous_frequency(CURVE, offset, ratio)) - CURVE
    # the tester's own rounding
    whole = int(np.floor(offset + 0.5))
    wanted = trim.needed_gain(1.0, tester_part.frequency(TRIM_HIGH_C, whole, GAIN_MID))
    gain, _ = trim.gain_code(tester_part.gain_ratios / tester_part.gain_ratios[GAIN_MID], wanted)
    rounded = model.error(corner, CURVE, whole, gain)
    return float(np.max(np.abs(rounded - exact)))


def held(blocks, charge=False, mirror=False):
    """The runs with Q held at its 30 C value, or with I_ramp following the core's current at the
    mirror's ratio of 30 C."""
    ramp = blocks.ramp
    if mirror:
        ratio = blocks.ramp[TRIM_LOW_C][OFFSET_MID] / blocks.core[TRIM_LOW_C]
        ramp = {temperature: values * ratio * blocks.core[temperature] / values[OFFSET_MID]
                for temperature, values in ramp.items()}
    charges = {temperature: blocks.charge[TRIM_LOW_C] for temperature in blocks.charge} if charge else blocks.charge
    return replace(blocks, ramp=ramp, charge=charges)


def trimmed_error(corner_runs, trim_runs, ratios, temperatures):
    """Error at the corner's supply after the tester's arithmetic on exact frequencies, with continuous codes.

    The parts are only analysed, so their offset code may lie beyond the range."""
    corner = part(corner_runs, ratios, extrapolate=True)
    tester_part = corner if trim_runs is corner_runs else part(trim_runs, ratios, nodes_only=True, extrapolate=True)
    offset, ratio = continuous_codes(tester_part, within=False)
    return trim.reading(corner.continuous_frequency(temperatures, offset, ratio)) - np.asarray(temperatures, float)


def error_terms(corner_runs, trim_runs, ratios, temperature):
    """The two-point error at one temperature with continuous codes, split into terms that add up to it.

    Each term is the change of the error when its cause is taken away, one after the other: the
    trim at 1.8 V (supply), Q over temperature (charge), the mirror's ratio over temperature
    (mirror), and last the core current's own bow (core)."""
    steps = [trimmed_error(corner_runs, trim_runs, ratios, temperature),
             trimmed_error(corner_runs, corner_runs, ratios, temperature)]
    flat = held(corner_runs, charge=True)
    steps.append(trimmed_error(flat, flat, ratios, temperature))
    core = held(corner_runs, charge=True, mirror=True)
    steps.append(trimmed_error(core, core, ratios, temperature))
    steps = [float(step) for step in steps]
    return {"supply_term_c": steps[0] - steps[1], "charge_term_c": steps[1] - steps[2],
            "mirror_term_c": steps[2] - steps[3], "core_term_c": steps[3]}


def nonlinearity(corner):
    """Bow of I_ramp about its best-fit line over CURVE, as temperature, at mid code and at the worst code."""
    table = corner.ramp_current.table
    rows = table(CURVE)
    each = [measure.nonlinearity_c(CURVE, rows[:, code]) for code in range(rows.shape[1])]
    return each[OFFSET_MID], max(each)


def figures(corner, tester_part, two_point, one_point, jitter):
    """Figures of the trimmed sample, and the curves for the datasheet."""
    trim2 = model.error(corner, CURVE, two_point.offset, two_point.gain)
    trim1 = model.error(corner, CURVE, one_point.offset, one_point.gain)
    hot = trim.reading(corner.frequency(HOT_C, two_point.offset, two_point.gain))
    hot_trim_supply = trim.reading(tester_part.frequency(HOT_C, two_point.offset, two_point.gain))
    bow_mid, bow_worst = nonlinearity(corner)
    values = {
        "trim2_error_c": float(np.max(np.abs(trim2))), "trim1_error_c": float(np.max(np.abs(trim1))),
        "offset_code": two_point.offset, "gain_code": two_point.gain, "readings": two_point.readings,
        "error_m40_c": float(trim2[0]), "error_125_c": float(trim2[-1]),
        "trim2_worst_c": worst(trim2), "trim1_worst_c": worst(trim1),
        "nonlinearity_mid_c": bow_mid, "nonlinearity_worst_c": bow_worst,
        "supply_shift_c": float(hot - hot_trim_supply), "quantisation_c": quantisation(corner, tester_part),
        "jitter_ns": max(jitter.values()) * 1e9,
        "reading_noise_c": reading_noise(float(corner.frequency(HOT_C, two_point.offset, two_point.gain)), jitter[HOT_C]),
    }
    curves = np.column_stack([CURVE, corner.frequency(CURVE, OFFSET_MID, GAIN_MID),
                              corner.frequency(CURVE, two_point.offset, two_point.gain), trim2, trim1])
    return values, curves


def write_curves(path, curves):
    rows = [CURVE_HEADER] + [f"{row[0]:g},{row[1]:.7e},{row[2]:.7e},{row[3]:.5f},{row[4]:.5f}" for row in curves]
    Path(path).write_text("\n".join(rows) + "\n")


def environment():
    """The run's folder, decks, supply, seed and step from the sign-off's variables."""
    step = trim_bench.time_step(os.environ["SIGNOFF_TSTEP"], STEP) if "SIGNOFF_TSTEP" in os.environ else STEP
    # a run without mismatch has no seed, and its counts take the first
    seed = int(os.environ["SIGNOFF_SEED"] or 1)
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), seed, step)


def corner_blocks(folder, header, netlist, cells, supply, step):
    """The runs at the corner's supply, which the agreement bench repeats."""
    return block_runs(folder, header, netlist, cells, supply, GRID, OSCILLATOR_TEMPERATURES, step, "corner")


def main():
    try:
        folder, header, netlist, supply, seed, step = environment()
        cells = Path(netlist).read_text()
        corner_runs = corner_blocks(folder, header, netlist, cells, supply, step)
        if abs(supply - TRIM_VDD) < 1e-9:
            trim_runs = corner_runs
        else:
            trim_runs = block_runs(folder, header, netlist, cells, TRIM_VDD, TESTER_TEMPERATURES, TESTER_TEMPERATURES,
                                   step, "trim")
        deck = legs_deck(header, netlist, trim_bench.leg_switches(cells), trim_runs.core[TRIM_HIGH_C])
        ratios = gain_ratios(trim_bench.read_points(run(folder, "legs", deck)))
        jitter, share = noise_runs(folder, header, netlist, cells, corner_runs)

        # the tester reads whole codes only, and the rounding figure may take a fractional code half a
        # code beyond either end
        corner = part(corner_runs, ratios, extrapolate=True)
        tester_part = corner if trim_runs is corner_runs else part(trim_runs, ratios, nodes_only=True, extrapolate=True)
        # the noise runs are at the corner's supply, and the larger jitter of the two trim points is taken
        reading_jitter = max(jitter[TRIM_LOW_C], jitter[TRIM_HIGH_C])
        two_point = tester.trim(model.SimulatedPart(tester_part, seed, reading_jitter))
        one_point = tester.trim_one_point(model.SimulatedPart(tester_part, seed, reading_jitter))
        values, curves = figures(corner, tester_part, two_point, one_point, jitter)
        values["poly_noise_share"] = share
        exact = trimmed_error(corner_runs, trim_runs, ratios, CURVE)
        values["term_temperature_c"] = float(CURVE[np.argmax(np.abs(exact))])
        values.update(error_terms(corner_runs, trim_runs, ratios, values["term_temperature_c"]))
        values["frequency_27c_mhz"] = mid_code_frequency(corner_runs, 27.0) / 1e6
        write_curves(folder / "model_curves.csv", curves)
    except tester.Rejected as error:
        print(f"error: model: the tester rejects the part: {error}")
        return 1
    except (BenchError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"error: model: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
