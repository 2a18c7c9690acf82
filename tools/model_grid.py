#!/usr/bin/env python3
"""Interpolation error of the model bench's temperature grid against a denser run.

The core and mirror are run every 5 C from -40 to 125 C and the oscillator alone every 15 C and at
30 C, with the header and cells of a finished model run. The model's I_ramp over GRID and its Q
through the four oscillator temperatures are then compared with every denser point, each error read
as temperature through (T - T_0n) times the relative error.

Usage: tools/model_grid.py RUN [FOLDER]   (RUN holds header.spice and cells.spice; default FOLDER build/model_grid)
"""

import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hadtsense import model, model_bench  # noqa: E402
from hadtsense.constants import OFFSET_MID, T_0N  # noqa: E402

DENSE = tuple(float(value) for value in np.arange(-40, 126, 5))
OSCILLATORS = tuple(sorted(set(float(value) for value in np.arange(-40, 126, 15)) | {30.0}))


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__.strip().splitlines()[-1])
        return 2
    source = Path(arguments[0])
    folder = (Path(arguments[1]) if len(arguments) == 2 else ROOT / "build" / "model_grid").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(source / name, folder / name)
    supply = float(next(line.split("=")[1] for line in (folder / "header.spice").read_text().splitlines()
                        if line.startswith(".param vdd=")))
    cells = (folder / "cells.spice").read_text()
    dense = model_bench.block_runs(folder, str(folder / "header.spice"), str(folder / "cells.spice"), cells, supply,
                                   DENSE, OSCILLATORS, model_bench.STEP, "dense")

    temperatures = np.array(DENSE)
    rows = np.array([dense.ramp[temperature] for temperature in DENSE])
    grid = model.RampTable(model_bench.GRID, [dense.ramp[temperature] for temperature in model_bench.GRID])
    ramp_error = (grid.table(temperatures) / rows - 1) * (temperatures[:, None] - T_0N)
    worst = np.unravel_index(np.argmax(np.abs(ramp_error)), ramp_error.shape)
    print(f"I_ramp over GRID: worst {ramp_error[worst]:+.4f} C at {temperatures[worst[0]]:g} C and code {worst[1]}, "
          f"mid code {np.max(np.abs(ramp_error[:, OFFSET_MID])):.4f} C")

    nodes = model_bench.OSCILLATOR_TEMPERATURES
    charge = model.TemperatureTable(nodes, [dense.charge[temperature] for temperature in nodes])
    for temperature in OSCILLATORS:
        error = (float(charge(temperature)) / dense.charge[temperature] - 1) * (temperature - T_0N)
        print(f"Q at {temperature:g} C: {dense.charge[temperature] * 1e12:.5f} pC, cubic {error:+.4f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
