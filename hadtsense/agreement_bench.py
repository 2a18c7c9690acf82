"""The model's frequency at mid codes against a transient of the whole circuit, at one corner and temperature.

The model's side is the model bench's own: its runs at the corner's supply (offset DAC, core and
mirror over GRID, the oscillator alone at its four temperatures) and the same interpolation. The
whole circuit is the top level of hadtsense as the oscillation bench places it (benches/macro.sp:
VREF through 1 kohm, the codes through inverters, FOUT into 50 fF and the estimated wire loads),
started with the ramp held at RAMP_HOLD, run for the first edge, PERIODS whole periods and a spare
one by the model's own period, and measured over its last PERIODS periods.
"""

import os
import sys
from pathlib import Path

from . import measure, model_bench, trim_bench
from .constants import GAIN_MID, OFFSET_MID
from .trim_bench import PERIODS, RAMP_HOLD, BenchError, run

ROOT = Path(__file__).resolve().parent.parent


def circuit_deck(header, netlist, supply, temperature, stop, step=model_bench.STEP):
    """The whole circuit at mid codes, from the macro deck of the benches, writing FOUT to circuit.txt.

    It starts as the oscillator alone does, with the ramp held and the pulse latch idle."""
    lines = ["whole circuit at mid codes", f".include {header}", f".include {netlist}", ".include benches/macro.sp",
             ".options klu", f".param ofs={OFFSET_MID} gain={GAIN_MID}", "vsupply vdd 0 {vdd}",
             f".ic v(xdut.iosc)={RAMP_HOLD} v(xdut.xosc.done_n)={supply:g}"]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(fout)", f"option temp={temperature:g}",
               f"tran {step:g} {stop:.4g}",
               "wrdata circuit.txt v(fout)"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def error_pct(model, circuit):
    if not (model > 0 and circuit > 0):
        raise BenchError(f"frequencies of {model:g} and {circuit:g} Hz")
    return 100 * abs(model / circuit - 1)


def main():
    try:
        folder, header, netlist, supply, _, step = model_bench.environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        cells = Path(netlist).read_text()
        blocks = model_bench.corner_blocks(folder, header, netlist, cells, supply, step)
        model = model_bench.mid_code_frequency(blocks, temperature)

        # the macro deck includes the cells by their paths in the project
        init = trim_bench.SPICE_INIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
        stop = trim_bench.periods_time(1 / model)
        run(folder, "circuit", circuit_deck(header, netlist, supply, temperature, stop, step), init)
        table = measure.read_table(folder / "circuit.txt")
        circuit = measure.settled_frequency(measure.column(table, "time"), measure.column(table, "v(fout)"), PERIODS)
        values = {"error_pct": error_pct(model, circuit), "model_mhz": model / 1e6, "circuit_mhz": circuit / 1e6}
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"error: agreement: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
