"""Figures of the benches, from the waveforms that their decks write.

Run as `python3 -m hadtsense.post BENCH` after the deck, in the project's root, with SIGNOFF_DIR
naming the run's folder. It prints `name = value` lines and exits non-zero when a figure cannot be
had, or when the oscillator gave other than one output pulse for each charge of its timing
capacitor.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import column, read_table


def core_linearity(folder):
    table = read_table(folder / "core_linearity.txt")
    temperature = column(table, "temp-sweep", "temp")
    current = next(value for name, value in table.items() if name not in ("temp-sweep", "temp"))
    return {"nonlinearity_c": measure.nonlinearity_c(temperature, abs(current))}


def core_loop(folder, step_time=20e-6):
    table = read_table(folder / "core_loop.txt")
    time = column(table, "time")
    current = next(value for name, value in table.items() if name != "time")
    return {"overshoot_pct": measure.overshoot_pct(time, abs(current), step_time)}


def core_startup(folder):
    table = read_table(folder / "core_startup.txt")
    time, supply = column(table, "time"), column(table, "v(vdd)", "vdd")
    current = next(value for name, value in table.items() if name not in ("time", "v(vdd)", "vdd"))
    return {"error_pct": measure.startup_error_pct(time, supply, abs(current))}


def fixed_delay(time, table, vdd):
    """Gate delays in the loop that do not scale with the current: comparator output to switch on, and
    the end of the timer or of the comparator's recovery, whichever comes later, to switch off."""
    half = vdd / 2
    dis = column(table, "dis")
    firing = measure.delay(time, column(table, "fire_n"), dis, half, half, "fall", "rise")
    release = measure.release_delay(time, dis, [(column(table, "timed_n"), half, "fall"),
                                                (column(table, "set_n"), half, "rise")], half)
    return firing + release


def oscillation(folder):
    table = read_table(folder / "oscillation.txt")
    time, output = column(table, "time"), column(table, "v(fout)", "fout")
    vdd = float(np.max(column(table, "v(vdd)", "vdd")))
    above, below = measure.swing_margins(time, column(table, "ota"), column(table, "tail"), column(table, "fire_n"), vdd)
    errors = measure.pulse_errors(time, column(table, "ramp"), column(table, "vref"), [output, column(table, "dis")], vdd)
    return {"freq_mhz": measure.frequency(time, output) / 1e6, "t_f_ns": fixed_delay(time, table, vdd) * 1e9,
            "margin_above_v": above, "margin_below_v": below, "pulse_errors": errors}


def current(folder):
    table = read_table(folder / "oscillation.txt")
    time, output = column(table, "time"), column(table, "v(fout)", "fout")
    marks = measure.edges(time, output, "rise")[2:]
    supply = column(table, "i(vsupply)", "vsupply#branch")
    return {"idd_ua": abs(measure.mean_over_periods(time, supply, marks)) * 1e6,
            "freq_mhz": measure.frequency(time, output) / 1e6}


SUPPLY_VOLTS = (1.62, 1.8, 1.98)


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def supply_run(folder, name, vdd):
    """Frequency of one run of the supply bench, and its pulse errors."""
    table = read_table(folder / f"supply_{name}.txt")
    time, output = column(table, "time"), column(table, "v(fout)", "fout")
    errors = measure.pulse_errors(time, column(table, "v(xdut.iosc)", "xdut.iosc"), column(table, "v(vref)", "vref"),
                                  [output, column(table, "v(xdut.xosc.dis)", "xdut.xosc.dis")], vdd)
    return measure.frequency(time, output), errors


def supply(folder, volts=SUPPLY_VOLTS):
    runs = {value: supply_run(folder, supply_name(value), value) for value in volts}
    warm, warm_errors = supply_run(folder, "37c", 1.8)
    errors = warm_errors + sum(count for _, count in runs.values())
    by_supply = {value: frequency for value, (frequency, _) in runs.items()}
    slope = (warm - by_supply[1.8]) / 10.0
    if slope <= 0:
        raise measure.MeasureError("the frequency does not rise from 27 to 37 C")
    error = max(abs(frequency - by_supply[1.8]) for frequency in by_supply.values()) / slope
    return {"error_c": error, "slope_pct_per_k": slope / by_supply[1.8] * 100, "pulse_errors": errors}


def startup(folder):
    table = read_table(folder / "startup.txt")
    time, supply, output = column(table, "time"), column(table, "v(vdd)", "vdd"), column(table, "v(fout)", "fout")
    settle = measure.settle_time(time, supply, output)

    # pulses are counted once the supply has settled
    after = time >= measure.ramp_end(time, supply)
    errors = measure.pulse_errors(time[after], column(table, "ramp")[after], column(table, "vref")[after],
                                  [output[after], column(table, "dis")[after]], float(supply[-1]))
    return {"settle_us": settle * 1e6, "pulse_errors": errors}


BENCHES = {function.__name__: function for function in (core_linearity, core_loop, core_startup, oscillation, current, supply, startup)}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m hadtsense.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except (measure.MeasureError, StopIteration) as error:
        # on standard output too, where the sign-off tool reads a post's errors
        print(f"error: {arguments[0]}: {error or 'no data vector'}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # a frequency read off an oscillator that fired twice, or skipped a ramp, is no reading
    if figures.get("pulse_errors", 0):
        print(f"error: {arguments[0]}: {figures['pulse_errors']:g} charges of the timing capacitor without exactly one output pulse")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
