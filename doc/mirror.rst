Gain mirror
===========

hadt_mirror copies the core current into the ramp node through a low-voltage cascode PMOS mirror
whose output is set by the gain code. Every device on the mirror gate VPB is the same unit cell,
a pfet_01v8_lvt of w=1 l=4 with a w=1 l=1 cascode on VPC, so that the ratio does not move with
temperature or corner. The netlist is typed out by tools/gen_mirror.py.

The input diode holds 38 cells and the output 19 base cells that are always on. At the mid code
(2048, GAIN11 alone) the output holds 30 cells, so I_osc = 30/38 I_core = 0.789 I_core. Copies of
VPB in the oscillator and comparator carry I_core times their width over 38.

Gain legs
---------

Each leg is steered into IOSC or into VSS by a pair of minimum NMOS switches, so VPB carries the
same load at every code. The coarse groups are unit cells. The fine bits are series stacks of unit
cells, one stack carrying about 1/depth of a unit. The weights below are the switch currents of
each leg with every leg on, at tt, 110 C and 1.8 V without mismatch (trim bench, mirror run,
schematic), in units of a base cell.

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
     - 11 cells
     - 11.0000

The fine bits add up to 1.33 units. Code 0 gives 0.633 of the mid-code output and code 4095 gives
1.527, so the range covers 0.65 to 1.5 of the mid code.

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
     - 4.8 units
     - 0.21 unit

The largest gap between neighbouring settings is then the least significant step at code 0, about
1/1550 of the output there. The code is not monotonic at the carries, so the tester's gain search
must pick the code whose reading lies nearest the target rather than assume that the ratio rises
with the code.

Results
-------

All figures are from the schematic at 1.8 V and 110 C. The gap is read as the change of the reading
at 125 C through the nominal line, 0.329 C for each 0.1 % at f(125 C) = 1.423 MHz. The trim bench
prints this reading as gain_gap_c, together with gain_gap_pct, gain_low and gain_high, before its
offset search. On the present core the tester rejects every sample on its offset ratio, so the
gain_step and gain_range rows themselves give no value, and the rows below are read from those
figures. The gap must stay under 0.3 C and the range must reach from 0.65 or less to 1.5 or more.

.. list-table::
   :header-rows: 1

   * - Run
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

The trim bench rows are one run of ``signoff sim signoff/hadtsense.toml trim --corner tt,slow,fast
--samples 16``, in which each sample's mirror is fed with that sample's core current at 110 C. With
the offset code left at mid code the samples need 0.950 to 1.067 of the mid-code gain at tt, 1.202
to 1.358 at slow and 0.683 to 0.766 at fast (gain_needed_mid_code), inside the range. The worst gap,
0.221 C at slow, leaves 0.079 C to the limit. The top of the range is the tighter end: sample 15
reaches 1.509 to 1.511 of the mid code at every corner, 0.6 % above 1.5, because its GAIN7 to
GAIN10 groups carry 14.0 units together against 14.47 nominal (tt, from the legs of that sample).
Fast sample 7 is the one part that the tester's offset search accepted (its offset code lies 59 codes
beyond the range), and its rows read gain_step_c = 0.204 C and gain_margin_lsb = 96.6 for a needed
gain of 0.667 of the mid code.

The off legs leak 0.00088 % of I_osc through their switches at tt, code 0 and 125 C (trim bench,
gain_leak_pct, no mismatch), and up to 0.0062 % at tt and 0.025 % at fast in the 16 samples.

Crossing corners
----------------

The trim bench was run once without mismatch at each crossing that the specification's ranges allow
(``signoff sim benches/crossings.toml trim --corner NAME --samples 0``, schematic). The bench runs at
the tester's 1.8 V and at its own temperatures whatever the corner, so the crossings differ from the
sign-off corners in process and passives only. gain_needed_mid_code is the gain ratio that the part
needs at 110 C with its offset code left at mid code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest gap (% of I_osc)
     - As a reading (C)
     - Range (of mid code)
     - freq_30c_mhz
     - gain_needed_mid_code
   * - ss_cold
     - 0.0642
     - 0.211
     - 0.633 to 1.527
     - 1.185
     - 0.860
   * - ff_hot_low
     - 0.0646
     - 0.212
     - 0.633 to 1.527
     - 0.889
     - 1.126
   * - ss_passives_low
     - 0.0627
     - 0.206
     - 0.633 to 1.526
     - 1.840
     - 0.537
   * - ff_passives_high
     - 0.0660
     - 0.217
     - 0.633 to 1.527
     - 0.629
     - 1.608

The step holds at every crossing. The range misses at both passives crossings, where the part needs
0.537 and 1.608 of the mid code. The same commands were run with the PTAT generator, CS stage and
offset string of the saturated-tail design in place of the present ones. The needs at the two
passives crossings are then 0.867 and 1.428 at mid code, and the tester's arithmetic asks 1.551 at
ff_passives_high, 108 codes beyond the top of the range (gain_margin_lsb = -108), while ss_cold and
ff_hot_low keep 1,490 gain codes or more. The design failures record the cause.
