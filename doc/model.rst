Behavioural model
=================

The model turns block simulations of one corner and mismatch sample into a part that the
production tester can trim and read at any temperature. It is the Python module hadtsense.model,
filled by the model bench (hadtsense.model_bench) and checked against the whole circuit by the
agreement bench (hadtsense.agreement_bench).

Equations
---------

The current into the ramp node and the output frequency are

    I_osc(T, ofs, gain) = r(gain) I_ramp(T, ofs)

    f(T, ofs, gain) = 1 / (Q(T) / I_osc + t_fn)

and the tester reads f through the nominal line, T_read = T_0n + (27 C - T_0n) f / F_27. I_ramp is
the current into the ramp node at the mid gain code, r the gain ratio against the mid gain code and
Q the charge per period, which holds C_T V_REF and every delay of the oscillator except t_fn. The
error of a part is T_read - T.

Block runs
----------

Each parameter comes from a block simulation through the sign-off's header and netlist, so the
core is the extracted one and the other blocks are schematics. The tester trims at 1.8 V whatever
supply the part will run from, so the blocks are run at 1.8 V for its readings and again at the
corner's own supply for the error. At tt the two supplies are the same and the runs are shared.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - At 1.8 V (slow, fast)
     - At the corner's supply
   * - V_TB of every offset code, VREF
     - offset DAC alone, one operating point for each coarse code (trim bench's deck)
     - 30, 110, 125 C
     - GRID
   * - I_ramp of every offset code, core current at mid code
     - core and mid-code mirror, V_TB from a source swept over the DAC's taps, ramp node held at 0.3 V
     - 30, 110, 125 C
     - GRID
   * - r of every gain code
     - whole mirror fed with the core's current at mid code, ramp node held, one operating point
       with every leg on (each leg is the current of its switch) and one at mid code
     - 110 C
     - not run
   * - Q
     - oscillator alone: mid-code mirror and hadt_osc, fed at the mirror's input with the core's
       current of the same temperature, VREF loaded by the DAC's current
     - 30, 110, 125 C
     - -40, 30, 110, 125 C
   * - period jitter
     - .noise of the ramp current and of the comparator at its threshold
     - not run
     - -40, 30, 110, 125 C

Q = (1/f - t_fn) I_ramp(T, 128) from each oscillator run, which is measured over three whole
periods on a 0.625 ns step (a 2.5 ns step moved Q by up to 5e-4, see the bench time note). The run starts from an operating point with the ramp held at 0.3 V and the
pulse latch idle, lasts for the first edge, three periods and one spare period of the expected
period, and is measured over its last three periods, which must agree within 1 %. An operating
point with the latch at its balance point fired a discharge at once in one slow sample at -40 C,
which the idle latch and the check now exclude. The oscillator is run alone at each temperature
because the comparator's delay neither scales as 1/I_osc nor stays fixed over temperature, so one
run at one temperature cannot give Q(T). The DAC draws about 2 uA from VREF through the bandgap's
1 kohm, which lowers the comparator's threshold by 2 mV. Without that load in the oscillator runs
the model read 0.32 % low against the whole circuit at tt and 27 C.

The kit draws mismatch device by device in the order of the deck. Every deck of the model bench
places the mirror ahead of the core, so that the oscillator runs need no core to keep the mirror's
sample (an unpowered core doubles a run's time). A sample of the model bench is therefore another
part than the sample of the same number in the trim bench.

Temperature grid
----------------

At the corner's supply I_ramp is run at GRID = -40, -5, 30, 70, 110 and 125 C, and each offset
code's current is the polynomial of fifth degree through the six. Q is the cubic through its four
temperatures. The tester's part at 1.8 V away from tt answers only at 30, 110 and 125 C, the
temperatures that were run. The grid was checked once against a denser run
(``tools/model_grid.py`` on the header and cells of a model run at tt without mismatch, extracted
core, 0.625 ns step, 360 CPU s): the core deck every 5 C from -40 to 125 C and the oscillator every
15 C and at 30 C, each error read as temperature through (T - T_0n) times the relative error.

.. list-table::
   :header-rows: 1

   * - Interpolation
     - Worst error
     - Where
   * - I_ramp over GRID, any code
     - 0.020 C
     - -25 C, code 8
   * - I_ramp over GRID, mid code
     - 0.015 C
     -
   * - I_ramp through -40, 30, 110 and 125 C only (not used)
     - 0.29 C
     - -15 C, code 8
   * - Q, cubic through four temperatures
     - 0.076 C
     - 65 C

Both stay under a tenth of a degree against the specification's 2 C.

Tester
------

The bench trims each sample with the production procedure itself (hadtsense.tester, described in
the production trim note). The part at 1.8 V goes on a SimulatedPart whose counts carry the period
jitter of the noise runs (the larger of 30 and 110 C) and the clock phase, both drawn from the
sample's seed (the first seed without mismatch). tester.trim gives the two-point codes and
tester.trim_one_point the one-point codes, and the error of each is read at the corner's supply
from -40 to 125 C in 1 C steps. A part that the tester rejects fails the run with the tester's
reason.

Period jitter
-------------

The jitter is an estimate from .noise. The ngspice devices are silent in a transient and there is
no periodic noise analysis, so the noise of one period is built from two small-signal runs at each
oscillator temperature (no KLU):

* Core and mid-code mirror with the ramp node held at 0.3 V, V_TB from a source at the DAC's mid
  code. The current into the held node is read as a voltage over 1 ohm. Its density S_i is
  integrated over one charge time T_r = Q / I_ramp with the kernel (sin(pi f T_r) / (pi f))^2, which
  gives the charge noise of one ramp (S_i^2 T_r / 2 for white noise). Noise slower than a period is
  counted within the period only.
* The comparator on the mirror's bias, loaded by the firing buffer, with its input held where its
  output crosses half the supply (found by a DC sweep 60 mV below to 20 mV above VREF in 2.5 mV
  steps). The OTA's output noise over 1 Hz to 10 GHz is referred to its input by its gain at
  1 Hz.

sigma_t^2 = var(charge) / I_ramp^2 + (v_n,comp / slope)^2 with slope = I_ramp V_REF / Q. The kit's
res_high_po is not silent in ngspice: a test unit of R_S (res_high_po_1p41, l=90) in the noise deck
gives 4kTR within 1e-6 at every temperature, corner and sample that was run (poly_noise_share), so
the thermal noise of R_S is already in the ramp current and nothing is added by hand. The bench
would add 4kT R_S times the gain from V_TB to the ramp current if the resistor read less than a
tenth of 4kTR.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Ramp current (ns)
     - Comparator (ns)
     - Period jitter (ns)
   * - -40 C
     - 1.011
     - 0.302
     - 1.055
   * - 30 C
     - 0.673
     - 0.230
     - 0.712
   * - 110 C
     - 0.498
     - 0.206
     - 0.539
   * - 125 C
     - 0.475
     - 0.201
     - 0.515

(tt without mismatch, one sigma, ``signoff sim signoff/hadtsense.toml model --corner tt
--samples 0``.) The noise of the ramp current is about 1.8 pA/rtHz near 1 MHz at 30 C and rises as
flicker noise below about 100 kHz, and the comparator's input noise is 0.13 to 0.17 mV. A 1 ms
count adds the jitter of its periods, which reads 0.019 C at three sigma at 125 C, against the
counter's own step of 0.016 C for one tick. Noise slower than a period (flicker noise, the core's
loop) accumulates faster than the square root of the periods over a count, which the estimate
leaves out.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - trim2_error_c, trim2_worst_c
     - largest error from -40 to 125 C after the two-point trim, and the same with its sign
   * - trim1_error_c, trim1_worst_c
     - the same after the one-point trim (gain at 30 C, offset at mid code)
   * - error_m40_c, error_125_c
     - two-point error at -40 and 125 C
   * - offset_code, gain_code, readings
     - the tester's two-point codes and the readings it took
   * - nonlinearity_mid_c, nonlinearity_worst_c
     - bow of I_ramp about its best-fit line from -40 to 125 C, as temperature, at mid code and at
       the worst of every offset code (corner's supply)
   * - supply_shift_c
     - reading at 125 C with the trimmed codes at the corner's supply less that at 1.8 V
   * - quantisation_c
     - largest change of the error from rounding both codes, against the continuous codes that
       the tester's arithmetic finds on exact frequencies
   * - jitter_ns, reading_noise_c
     - largest one-sigma period jitter of the four temperatures, and three sigma of one 1 ms count
       at 125 C
   * - term_temperature_c and supply_term_c, charge_term_c, mirror_term_c, core_term_c
     - the two-point error with continuous codes at its worst temperature, split into terms that
       add up to it
   * - frequency_27c_mhz, poly_noise_share
     - the untrimmed part at mid codes and 27 C, and the test resistor's noise against 4kTR

The terms are taken away one after the other, each time trimming the part again: the trim at 1.8 V
(supply, the part trimmed at the corner's own supply instead), Q over temperature (charge, Q held
at its 30 C value), the mirror's ratio I_ramp / I_core over temperature (mirror, I_ramp made to
follow the core current at the 30 C ratio), and what is left, the core current's own bow (core).

The bench writes model_curves.csv in its run folder for the datasheet: one row for each degree
from -40 to 125 C with the untrimmed frequency at mid codes, the frequency and error after the
two-point trim and the error after the one-point trim, all at the corner's supply.

Agreement with the whole circuit
--------------------------------

The agreement bench computes the model's frequency at mid codes and 27 C with the model bench's
own runs at the corner's supply and its own interpolation, and runs the whole circuit there (the
top level as benches/macro.sp places it, with the DAC, the codes through inverters, FOUT into
50 fF and the estimated wire loads), started like the oscillator runs and measured over its last
three periods. It prints error_pct = 100 |f_model / f_circuit - 1|.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Model (MHz)
     - Circuit (MHz)
     - error_pct
     - Run
   * - tt, 27 C
     - 1.0129
     - 1.0130
     - 0.0077
     - ``signoff sim signoff/hadtsense.toml agreement --corner tt,slow,fast -j 2``
   * - slow, 27 C
     - 0.73651
     - 0.73658
     - 0.0090
     - same run
   * - fast, 27 C
     - 1.4513
     - 1.4512
     - 0.0047
     - same run

The run took 426 CPU s for the three corners. The bench was also run with ``--at temp=T`` on the
2.5 ns step of an earlier version, whose oscillator runs were measured over the first three periods
after the first edge (no mismatch): at tt 0.0009 % at -40 C, 0.027 % at 110 C and 0.035 % at
125 C, at slow 0.0043 % at -40 C and 0.042 % at 125 C, and at fast 0.0004 % at -40 C, 0.031 % at
110 C and 0.013 % at 125 C. The model reads low at the hot end by up to 0.04 %, which is 0.14 C at
125 C.

What the model leaves out
-------------------------

**Q is taken at the mid gain code.** The pulse timer, the comparator's tail and its recovery are
biased from copies of I_core, whose share of the period does not change with the gain code, and the
legs that a code turns on add their own capacitance to the ramp node. The oscillator alone with the
whole mirror at other gain codes (no mismatch, extracted core, 2.5 ns step) gave Q against the
model's:

.. list-table::
   :header-rows: 1

   * - Gain code (r)
     - fast, -40 C
     - fast, 110 C
     - tt, 110 C
   * - 0 (0.600)
     - -1.30 %
     - -1.56 %
     - -1.41 %
   * - 198 (0.657)
     - -0.99 %
     - -1.11 %
     -
   * - 1024 (0.849)
     - -0.48 %
     - -0.56 %
     - -0.51 %
   * - 1536 (0.982, coarse legs only)
     -
     -
     - -0.06 %
   * - 1637 (1.017, with four fine bits)
     -
     -
     - +0.33 %
   * - 1663 (1.027, every fine bit)
     -
     -
     - +0.48 %
   * - 3072 (1.249)
     - +0.79 %
     - +0.84 %
     -
   * - 4095 (1.526)
     - +1.99 %
     - +2.20 %
     - +2.11 %

The coarse codes follow Q (1 + a (r - 1)) with a of 0.03 to 0.04, and the fine bits add up to
0.4 %. A uniform error of Q is taken out by the tester's own gain search, so what reaches the
trimmed error is its change over temperature. The whole circuit at the codes that the model's
tester chose at fast without mismatch (offset 190, gain 198, 2.5 ns step) ran 0.94 % (-40 C), 1.04 % (30 C),
1.32 % (110 C) and 1.29 % (125 C) faster than the model. By a straight line through its 30 and
110 C errors, which a trim of the circuit itself would remove, its error is 6.8 C at -40 C and
2.4 C at 125 C against the model's 6.2 and 2.5 C, so on this account the model reads the fast
corner's two-point error at -40 C about 0.6 C low. The same run with the whole mirror at gain code
198 and the oscillator alone agreed with the whole circuit within 0.05 %.

**The mid-code mirror.** The oscillator runs leave out the mirror's fine cells, which are off at
mid code but load VPB and VPC. At 125 C and tt the whole mirror ran 0.054 % faster than the
mid-code mirror fed with the same current (0.004 % at 30 C), and the agreement runs above show the
model up to 0.04 % low at 110 and 125 C.

**The gain ratio is taken at 110 C and 1.8 V** for every temperature and supply. The legs are unit
cells of one kind, and the tester reads the gain at 110 C.

**Noise** slower than a period, the noise of VREF (a source in every deck) and of the DAC's
resistors (V_TB from a source in the noise deck) are not in the jitter.

Results
-------

Each corner was run once with its 16 mismatch samples (``signoff sim signoff/hadtsense.toml model
--corner CORNER -j 2``, extracted core and the other blocks as schematics, oscillator runs on the
0.625 ns step). Every figure below is from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trim2_error_c (two-point)
     - 1.467 to 2.536 C, 8 of 16 over 2.0 C
     - 0.535 to 0.941 C
     - 5.505 to 6.650 C, every sample over 2.0 C; sample 8 rejected
   * - trim1_error_c (one-point)
     - 1.487 to 6.758 C
     - 0.581 to 6.675 C
     - 4.921 to 9.205 C
   * - error_m40_c
     - 1.401 to 2.536 C
     - -0.941 to 0.464 C
     - 5.505 to 6.650 C
   * - error_125_c
     - 0.760 to 0.905 C
     - -0.301 to -0.096 C
     - 2.364 to 2.963 C
   * - offset_code
     - 18 to 164
     - 46 to 169
     - 85 to 240, and 281.8 for sample 8
   * - gain_code
     - 1368 to 2325
     - 3185 to 3764
     - 91 to 428
   * - readings
     - 21 to 23
     - 21 to 23
     - 21 to 23
   * - nonlinearity_mid_c
     - 1.071 to 1.460 C
     - 0.388 to 0.802 C
     - 1.370 to 1.816 C
   * - nonlinearity_worst_c
     - 1.244 to 1.707 C
     - 0.635 to 1.098 C
     - 1.373 to 1.867 C
   * - supply_shift_c
     - 0
     - -0.593 to -0.392 C
     - 0.095 to 0.197 C
   * - quantisation_c
     - 0.008 to 0.054 C
     - 0.012 to 0.058 C
     - 0.011 to 0.071 C
   * - jitter_ns
     - 0.94 to 1.12 ns
     - 1.35 to 1.60 ns
     - 0.65 to 0.76 ns
   * - reading_noise_c
     - 0.018 to 0.020 C
     - 0.024 to 0.027 C
     - 0.013 to 0.015 C
   * - frequency_27c_mhz
     - 0.981 to 1.086 MHz
     - 0.712 to 0.792 MHz
     - 1.407 to 1.553 MHz
   * - CPU s of the 16 samples
     - 1560
     - 2431
     - 1943

The tester rejected fast sample 8, which needs offset code 281.8, so that corner's trim_error and
one_point_error have 15 values and the run fails. The offset codes that the tester finds differ from
the trim bench's, which takes one Q for every temperature: Q(T) moves the ratio of charge times,
and the nominal parts without mismatch need codes 97 at tt, 115 at slow and 187 at fast against
128, 151 and 168 from the trim bench. The trim bench's offset_range therefore reads the fast
corner's margin about 19 codes too high.

Trim error
----------

trim_error is met at slow and missed at tt and fast. The error is a bow: after the trim at 30 and
110 C every sample at tt and fast reads high at both ends, most at -40 C. The terms of the worst
sample of each corner at its worst temperature, and their spread over the 16 samples:

.. list-table::
   :header-rows: 1

   * - Term
     - tt, sample 2 at -40 C
     - slow, sample 4 at -40 C
     - fast, sample 6 at -40 C
     - tt, 16 samples
     - fast, 15 samples
   * - supply (trim at 1.8 V)
     - 0
     - -0.633 C
     - 0.105 C
     - 0
     - 0.08 to 0.16 C
   * - charge, Q(T)
     - -0.018 C
     - -0.910 C
     - 2.566 C
     - -0.11 to 0.10 C
     - 2.01 to 2.57 C
   * - mirror, I_ramp / I_core over T
     - 1.328 C
     - 0.304 C
     - 2.674 C
     - 0.99 to 1.34 C
     - 2.67 to 2.86 C
   * - core, the core's own bow
     - 1.190 C
     - 0.283 C
     - 1.208 C
     - 0.38 to 1.33 C
     - 0.23 to 1.57 C
   * - sum (continuous codes)
     - 2.500 C
     - -0.956 C
     - 6.553 C
     -
     -
   * - error with the tester's codes
     - 2.536 C
     - -0.941 C
     - 6.650 C
     -
     -

The term that dominates is the mirror's ratio. I_ramp / I_core at mid code (ramp node at 0.3 V,
no mismatch) moves by 0.03 % at tt and 0.10 % at fast from -40 to 30 C and then rises, by 0.69 %
to 125 C at tt and by 1.64 % at fast, so the current into the ramp node bends upward at the hot end although the core
current does not. Its bow about the line through 30 and 110 C reads 1.0 to 1.3 C at -40 C at tt
and 2.7 to 2.9 C at fast. The cause inside the mirror was not traced. The core's own bow comes
next (0.27 C about its best-fit line at tt in the core_linearity bench, but 0.4 to 1.3 C at -40 C
when extrapolated from the trim points), and at fast Q(T) adds 2.0 to 2.6 C, because Q falls by
1.1 % from 30 to 125 C there while it rises at tt. At slow the mirror and Q terms are small or
cancel, and the supply term (I_ramp 0.1 % lower at 1.62 V than at 1.8 V) sets the worst
temperature of most samples near 75 C. Quantisation (under 0.07 C) and reading noise (under
0.03 C) are small against all of these. The one-point trim leaves the offset at mid code, so the
spread of T_0 between samples (sigma of about 4 C) stays in its error.
