#!/usr/bin/env python3
"""Nonlinearity of the core current with R_S in res_high_po and in res_generic_po at tt.

Usage: tools/poly_study.py [FOLDER]   (default build/poly_study)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hadtsense.constants import VTB_MID  # noqa: E402
from hadtsense.measure import nonlinearity_c  # noqa: E402

HIGH_SHEET, HIGH_HEAD = 325.0, 345.8312
GENERIC_SHEET, GENERIC_WIDTH, GENERIC_SHRINK = 48.2, 0.33, 0.056
HIGH_LINE = re.compile(r"^(X\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po w=1 l=([0-9.]+)", re.MULTILINE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

DECK = """core nonlinearity with {poly}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include hadt_ptat.spice
.include hadt_cs.spice
.include hadt_core.spice
VDD VDD 0 {{vdd}}
VTB tbsource 0 {vtb}
RTB tbsource vtb 100k
XCORE VDD 0 vtb core hadt_core
VMEAS iin core 0
XPD x iin VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XPC iin pc x VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
VPC pc iin -0.25
.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata linearity.txt i(VMEAS)
.endc
.end
"""


def high_po_ohms(length):
    return HIGH_SHEET * (length + 0.247) / 0.999 + HIGH_HEAD / (0.999 + 0.1558)


def generic_po_length(ohms):
    return ohms * (GENERIC_WIDTH - GENERIC_SHRINK) / GENERIC_SHEET


def to_generic(text):
    def swap(match):
        name, a, b, length = match.groups()
        new_length = generic_po_length(high_po_ohms(float(length)))
        return f"{name} {a} {b} sky130_fd_pr__res_generic_po w={GENERIC_WIDTH} l={new_length:.2f}"
    return HIGH_LINE.sub(swap, text)


def run(folder, poly, pdk):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for cell in ("hadt_ptat", "hadt_cs", "hadt_core"):
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        (folder / f"{cell}.spice").write_text(to_generic(text) if poly == "res_generic_po" else text)
    (folder / "deck.sp").write_text(DECK.format(poly=poly, pdk=pdk, vtb=VTB_MID))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    table = np.loadtxt(folder / "linearity.txt", skiprows=1)
    return table[:, 0], np.abs(table[:, 1])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "poly_study").resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    print("| R_S | I at -40 C (uA) | I at 27 C (uA) | I at 125 C (uA) | nonlinearity (C) |")
    print("|---|---|---|---|---|")
    for poly in ("res_high_po", "res_generic_po"):
        celsius, current = run(folder / poly, poly, pdk)
        at = np.interp([-40, 27, 125], celsius, current) * 1e6
        print(f"| {poly} | {at[0]:.3f} | {at[1]:.3f} | {at[2]:.3f} | {nonlinearity_c(celsius, current):.2f} |")


if __name__ == "__main__":
    main()
