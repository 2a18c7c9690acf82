Gain mirror
===========

hadt_mirror copies the core current into the ramp node through a low-voltage cascode PMOS mirror
whose output is set by the gain code. Every device on the mirror gate VPB is the same unit cell,
a pfet_01v8_lvt of w=1 l=4 with a w=1 l=1 cascode on VPC, so that the ratio does not move with
temperature or corner. The netlist is typed out by tools/gen_mirror.py.

The input diode holds 38 cells and the output 18 base cells that are always on. At the mid code
(2048, GAIN11 alone) the output holds 30 cells, so I_osc = 30/38 I_core = 0.789 I_core. Copies of
VPB in the oscillator and comparator carry I_core times their width over 38.

Gain legs
---------

Each leg is steered into IOSC or into VSS by a pair of minimum NMOS switches, so VPB carries the
same load at every code. The coarse groups are unit cells. The fine bits are series stacks of unit
cells, one stack carrying about 1/depth of a unit. The weights below are the switch currents of
each leg with every leg on, at tt, 110 C and 1.8 V without mismatch (trim bench, mirror run,
schematic), in units of a base cell, measured with a base of 19 cells and GAIN11 of 11. GAIN11 now
holds 12 cells and the other legs are unchanged.

.. list-table::
   :header-rows: 1

   * - Pin
     - Cells
     - Weight (units)
   * - GAIN0
     - one stack of 76
     - 0.01226
   * - GAIN1
     - one stack of 38
     - 0.02397
   * - GAIN2
     - two stacks of 38
     - 0.04798
   * - GAIN3
     - one stack of 10
     - 0.09075
   * - GAIN4
     - two stacks of 11
     - 0.16495
   * - GAIN5
     - four stacks of 11
     - 0.32996
   * - GAIN6
     - eight stacks of 11
     - 0.65996
   * - GAIN7
     - 1 cell
     - 1.0000
   * - GAIN8
     - 2 cells
     - 2.0000
   * - GAIN9
     - 4 cells
     - 4.0000
   * - GAIN10
     - 7 cells and a stack of two
     - 7.4731
   * - GAIN11
     - 12 cells
     - 12 (11.0000 with 11 cells)

The fine bits add up to 1.33 units. By these weights code 0 gives 0.600 of the mid-code output and
code 4095 gives 1.527, so the range covers 0.65 to 1.5 of the mid code and the 0.628 that the fastest
mismatch sample of the saturated-tail core needs.

Redundancy
----------

A unit cell has a current mismatch of about 4.5 % (one sigma, sky130 mismatch models). In a plain
binary mirror the carry into GAIN11 (16 cells against 15 cells and the fine bits) then varies by
0.21 unit and the carry into a fine bit made of eight-deep stacks by 0.42 of its least significant
step, so 16 samples at tt showed gaps of up to 0.143 % of I_osc (see the design failures). Every
carry here therefore lands short of binary, so that a mismatch at the carry leaves overlap.

.. list-table::
   :header-rows: 1

   * - Carry into
     - Overlap (nominal)
     - Mismatch at the carry (one sigma)
   * - GAIN3
     - 0.47 LSB
     - 0.085 LSB
   * - GAIN4 to GAIN6
     - 1.8 LSB
     - 0.17 to 0.35 LSB
   * - GAIN7 to GAIN9
     - 0.33 unit
     - 0.08 to 0.09 unit
   * - GAIN10
     - 0.86 unit
     - 0.16 unit
   * - GAIN11
     - 3.8 units
     - 0.21 unit

The largest gap between neighbouring settings is then the least significant step at code 0, about
1/1470 of the output there. The code is not monotonic at the carries, so the tester's gain search
must pick the code whose reading lies nearest the target rather than assume that the ratio rises
with the code.

Results
-------

All figures are from the schematic at 1.8 V and 110 C. The gap is read as the change of the reading
at 125 C through the nominal line, about 0.33 C for each 0.1 % at f(125 C) = 1.42 MHz, and must stay
under 0.3 C. The range must reach the gain that every sample needs. The rows below are one run of
``signoff sim signoff/hadtsense.toml trim --corner CORNER -j 2 --samples 16`` at each corner, with the
saturated-tail core, its two-level offset string and this mirror (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_c (C)
     - gain_margin_lsb
     - Largest gap (% of I_osc)
     - Range (of mid code)
     - Gain needed
   * - tt
     - 0.221 to 0.227
     - 1324 to 1783
     - 0.0668 to 0.0687
     - 0.596 to 0.604, 1.513 to 1.538
     - 0.941 to 1.030
   * - slow
     - 0.225 to 0.233
     - 561 to 972
     - 0.0683 to 0.0705
     - 0.596 to 0.605, 1.512 to 1.540
     - 1.279 to 1.380
   * - fast
     - 0.216 to 0.223
     - 75 to 378
     - 0.0655 to 0.0676
     - 0.597 to 0.604, 1.514 to 1.536
     - 0.625 to 0.704

Every sample of the three corners was trimmed. The worst step, 0.233 C at slow, leaves 0.067 C to
the limit, and the nearest end of the range is the bottom at fast, 75 codes below the need of
sample 5. These runs took 758 CPU s at fast and 1197 CPU s for tt and slow together.

With a base of 19 cells and GAIN11 of 11, code 0 gave 0.633 of the mid code, and one fast sample of
the saturated-tail core needed 0.628. The same mirror on the first core, whose offset path let the
tester reject almost every sample, gave the gain figures below from the values that the trim bench
prints before its offset search (gain_gap_pct, gain_gap_c, gain_low, gain_high). They are one run of
``signoff sim signoff/hadtsense.toml trim --corner tt,slow,fast --samples 16`` and earlier runs of
the mirror alone.

.. list-table::
   :header-rows: 1

   * - Run (base of 19 cells)
     - Corner
     - Largest gap (% of I_osc)
     - As a reading (C)
     - Range (of mid code)
   * - trim bench, 16 samples
     - tt
     - 0.0628 to 0.0659
     - 0.206 to 0.216
     - 0.629 to 0.636, 1.510 to 1.539
   * - trim bench, 16 samples
     - slow
     - 0.0638 to 0.0671
     - 0.210 to 0.221
     - 0.629 to 0.636, 1.509 to 1.541
   * - trim bench, 16 samples
     - fast
     - 0.0613 to 0.0645
     - 0.201 to 0.212
     - 0.630 to 0.636, 1.511 to 1.537
   * - trim bench, no mismatch
     - tt
     - 0.0645
     - 0.212
     - 0.633 to 1.527
   * - mirror alone, 16 samples, fed with 4.56 uA
     - tt
     - 0.0630 to 0.0669
     - 0.208 to 0.220
     - 0.628 to 0.644, 1.517 to 1.541
   * - mirror alone, 16 samples, fed with 4.56 uA
     - ff
     - 0.0626 to 0.0665
     - 0.206 to 0.219
     - 0.628 to 0.644, 1.517 to 1.541
   * - mirror alone, 16 samples, fed with 4.56 uA
     - ss
     - 0.0634 to 0.0674
     - 0.209 to 0.221
     - 0.628 to 0.644, 1.517 to 1.542

The off legs leak 0.00088 % of I_osc through their switches at tt, code 0 and 125 C (trim bench,
gain_leak_pct, no mismatch, base of 19 cells), and up to 0.015 % at fast in the 16 samples with the
saturated-tail core.

Crossing corners
----------------

The trim bench was run once without mismatch at each crossing that the specification's ranges allow
(``signoff sim benches/crossings.toml trim --corner NAME --samples 0``), with the saturated-tail core,
this mirror and the 0.28 mV offset string (schematic). The bench runs at the tester's 1.8 V and at
its own temperatures whatever the corner, so the crossings differ from the sign-off corners in
process and passives only.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_c (C)
     - gain_margin_lsb
     - freq_30c_mhz
     - Gain needed
     - offset_margin_lsb
   * - ss_cold
     - 0.227
     - 1492
     - 0.963
     - 0.978
     - 45.2
   * - ff_hot_low
     - 0.222
     - 1616
     - 1.081
     - 1.005
     - 40.0
   * - ss_passives_low
     - 0.224
     - 288
     - 1.319
     - 0.678
     - -66.5
   * - ff_passives_high
     - 0.224
     - 674
     - 0.837
     - 1.348
     - -29.0

The mirror keeps its step and its range at every crossing. At both passives crossings the offset
code that the part needs lies beyond the offset range (codes 321.5 and -29.0), and three attempts
on the offset string are recorded in the design failures.
