#!/usr/bin/env python3
"""Share of each core device in the mismatch spread of T_0 at tt.

Each MOS of hadt_ptat and hadt_cs gets a source in series with its gate. One operating point at 30 and
one at 110 C for every device with that source at 2 mV give the shift of the core current's intercept
T_0 per millivolt, which times the kit's threshold mismatch A_VT / sqrt(W L) is the device's sigma of
T_0. The kit's mismatch models vary only the threshold, so the root sum of squares stands for the
sigma of T_0 at mid code.

Usage: tools/offset_spread.py [FOLDER]   (default build/offset_spread)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hadtsense.constants import TRIM_HIGH_C, TRIM_LOW_C, TRIM_VDD  # noqa: E402

# sw_mm_vth0 of models_global.spice in mV um
MISMATCH = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
SHIFT_MV = 2.0
# the DAC's mid code at tt and 27 C, and the mirror input's diode voltage
VTB = 0.4954
OUTPUT = 1.15
MOS = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+)")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

DECK = """core intercept against gate shifts
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
VDD VDD 0 {vdd}
VTB vtb 0 {vtb}
VOUT out 0 {output}
XCORE VDD 0 vtb out hadt_core
.control
option reltol=1e-4
{control}
.endc
.end
"""


def shifted_cells():
    """The core's cells with a source named V_<device> in series with every gate, and the devices."""
    devices, cells = [], []
    for cell in ("hadt_ptat", "hadt_cs", "hadt_core"):
        lines = []
        for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
            found = MOS.match(line)
            if found:
                name, drain, gate, source, bulk, model, width, length = found.groups()
                lines.append(f"{name} {drain} g_{name} {source} {bulk} " + line.split(None, 5)[5].split("$")[0])
                lines.append(f"V_{name} g_{name} {gate} 0")
                devices.append((cell, name, model, float(width), float(length)))
            else:
                lines.append(line.split("$")[0])
        cells.append("\n".join(lines))
    return "\n".join(cells) + "\n", devices


def control(devices):
    lines = []

    def points(tag):
        for temperature in (TRIM_LOW_C, TRIM_HIGH_C):
            lines.extend([f"option temp={temperature:g}", "op", f"echo point {tag} {temperature:g}",
                          "let hold = i(VOUT)", "print hold"])

    points("none")
    for cell, name, *_ in devices:
        source = f"v.xcore.{'xptat' if cell == 'hadt_ptat' else 'xcs'}.v_{name.lower()}"
        lines.append(f"alter {source} dc={SHIFT_MV * 1e-3:g}")
        points(name)
        lines.append(f"alter {source} dc=0")
    return "\n".join(lines)


def read_currents(text):
    currents, tag = {}, None
    for line in text.splitlines():
        found = re.match(r"point (\S+) (\S+)$", line.strip())
        if found:
            tag = (found[1], float(found[2]))
            continue
        found = re.match(r"hold\s*=\s*(\S+)", line.strip())
        if found and tag:
            currents[tag] = abs(float(found[1]))
            tag = None
    return currents


def intercept(currents, tag):
    low, high = currents[(tag, TRIM_LOW_C)], currents[(tag, TRIM_HIGH_C)]
    return TRIM_LOW_C - low * (TRIM_HIGH_C - TRIM_LOW_C) / (high - low)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "offset_spread").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells, devices = shifted_cells()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text(DECK.format(pdk=pdk, vdd=TRIM_VDD, vtb=VTB, output=OUTPUT,
                                                control=control(devices)))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    currents = read_currents(done.stdout)
    if done.returncode != 0 or len(currents) != 2 * (len(devices) + 1):
        sys.exit(f"ngspice failed; see {folder / 'run.log'}")

    nominal = intercept(currents, "none")
    rows = []
    for cell, name, model, width, length in devices:
        slope = (intercept(currents, name) - nominal) / SHIFT_MV
        sigma = MISMATCH[model] / math.sqrt(width * length)
        rows.append((abs(slope) * sigma, name, model, width, length, slope, sigma))
    rows.sort(reverse=True)
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    print(f"T_0 of I_core without mismatch {nominal:.2f} C, sigma of T_0 from every device {total:.2f} C")
    print("| device | model | w | l | dT_0/dV (C/mV) | sigma V_T (mV) | sigma T_0 (C) | share |")
    print("|---|---|---|---|---|---|---|---|")
    for part, name, model, width, length, slope, sigma in rows:
        if part ** 2 >= 0.01 * total ** 2:
            print(f"| {name} | {model} | {width:g} | {length:g} | {slope:+.3f} | {sigma:.2f} | {part:.2f} | "
                  f"{100 * part ** 2 / total ** 2:.1f} % |")


if __name__ == "__main__":
    main()
