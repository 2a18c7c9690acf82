Bench times
===========

The benches of the whole circuit are ngspice transients with KLU and trtol=1. The
step limit is the tran command's print step (tstep), which ngspice also takes as the largest
internal step. The figures of the first tables are from the schematic, and those of the section
on the extracted core from the drawn core with the other blocks as schematics. They were run on an
8-core machine shared with other simulations, with one ngspice thread a run. CPU times are the
user time of ``signoff sim`` under ``/usr/bin/time``, so they are upper figures. The time step and
convergence tables below were first made on the saturated-tail core before its bias became eight
parallel branches and before the DAC step became 0.28 mV. The figures of least margin were run
again on the present circuit with the extracted core (last section of the convergence).

Time steps
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Step limit
     - Run
   * - oscillation, current
     - 2.5 ns
     - 13 us (10 periods at 0.8 MHz) from an operating point with the ramp held at zero
   * - supply
     - 2.5 ns
     - four runs of 8.4 us (1.62, 1.98, 1.8 V and 37 C), each from its own operating point
   * - startup
     - 2.5 ns
     - 10 us supply ramp, then until the output has settled, at most 65 us

The start-up run is paused every 2 us from 20 us on, and the deck takes the last eleven rising
edges of FOUT at half the supply. The run ends when the mean of the last five periods agrees with
the mean of the five before within 0.2 % and none of the ten lies more than 2 % from their mean.
Otherwise it goes on to 65 us, so a run with too few edges or a drifting period is judged by the
measurement on the whole run. The stop rule is tighter than the measurement's own check (1 % on the
same means), and a period that still changed by 5 % after such a stop would need a time constant
above about 100 us. In every start-up run of the present circuit the rule ended the run at 20 or
22 us.

The first circuit ran every bench on a 10 ns step. Most of the CPU time goes into the time points
at the switching edges, so a finer limit on the slow ramp adds little. The supply bench of the
present circuit at the fast corner took 226 CPU s on 10 ns and 285 s on 2.5 ns for 2.5 times as
many points, but read 0.704 C against 0.343 C (design failures).

Convergence
-----------

A transient figure counts once a run on a step four times finer moves it by at most a tenth of its
margin to the limit. Each figure was run at tt and at the corner where its margin is least. The
limits are those of the sign-off rows. t_f has no row and is judged against the 4 ns to which the
design holds it (design review, finding R2), and the swing margins against zero. The fine runs of the oscillation
figures used the current bench, which runs the same deck once, with the oscillation measurement
applied to its waveforms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corner
     - 2.5 ns
     - 0.625 ns
     - Margin
     - Change / margin
     - Result
     - CPU s (2.5 / 0.625 ns)
   * - oscillation
     - freq_mhz
     - tt
     - 1.00190
     - 1.00179
     - 0.048 MHz
     - 0.2 %
     - pass
     - 95 / 216
   * - oscillation
     - freq_mhz
     - fast, 27 C
     - 1.34414
     - 1.34385
     - 0.156 MHz
     - 0.2 %
     - pass
     - 117 / 222
   * - oscillation
     - freq_mhz
     - slow, 27 C
     - 0.80655
     - 0.80653
     - 0.157 MHz
     - 0.02 %
     - pass
     - 82 / 230
   * - oscillation
     - t_f_ns
     - tt
     - 1.667
     - 1.660
     - 2.33 ns
     - 0.3 %
     - pass
     - (tt run above)
   * - oscillation
     - t_f_ns
     - slow, -40 C
     - 3.570
     - 3.584
     - 0.430 ns
     - 3.2 %
     - pass
     - 83 / 206
   * - oscillation
     - margin_above_v
     - tt
     - 0.4197
     - 0.4189
     - 0.420 V
     - 0.2 %
     - pass
     - (tt run above)
   * - oscillation
     - margin_above_v
     - fast, 125 C
     - 0.2912
     - 0.2904
     - 0.291 V
     - 0.3 %
     - pass
     - 112 / 274
   * - oscillation
     - margin_above_v
     - ff, 1.62 V, 125 C (crossing)
     - 0.2435
     - 0.2778
     - 0.244 V
     - 14 %
     - fail
     - 94 / 184
   * - oscillation
     - t_f_ns
     - ff, 1.62 V, 125 C (crossing)
     - 0.746
     - 1.603
     - 3.25 ns
     - 26 %
     - fail
     - (crossing run above)
   * - oscillation
     - t_f_ns
     - ff, 1.98 V, 27 C, passives high (crossing)
     - 5.31
     - 2.00
     - 2.00 ns
     - 166 %
     - fail
     - 82 / 225
   * - oscillation
     - margin_below_v
     - tt
     - 0.7054
     - 0.7063
     - 0.705 V
     - 0.1 %
     - pass
     - (tt run above)
   * - oscillation
     - margin_below_v
     - fast, 125 C
     - 0.5906
     - 0.5914
     - 0.591 V
     - 0.1 %
     - pass
     - (fast run above)
   * - current
     - idd_ua
     - tt
     - 26.191
     - 26.192
     - 33.8 uA
     - 0.003 %
     - pass
     - 92 / 216
   * - supply
     - error_c
     - tt
     - 0.4185
     - 0.4099
     - 0.58 C
     - 1.5 %
     - pass
     - 234 / 590
   * - supply
     - error_c
     - fast
     - 0.3433
     - 0.3309
     - 0.66 C
     - 1.9 %
     - pass
     - 285 / 645
   * - supply
     - error_c
     - slow
     - 0.6357
     - 0.6119
     - 0.36 C
     - 6.5 %
     - pass
     - 238 / 529
   * - startup
     - settle_us
     - tt, -40 C
     - 0
     - 0
     - 50 us
     - 0
     - pass
     - 131 / 317
   * - startup
     - settle_us
     - fast, -40 C
     - 0
     - 0
     - 50 us
     - 0
     - pass
     - 148 / 354

The corner of least margin is fast at 27 C for frequency_corners, with slow at 27 C only 1 kHz
further from its limit, slow for t_f, fast at 125 C for the swing margin above the inverter's
threshold among the sign-off corners, and slow for supply_error (0.636 C on the 2.5 ns step,
against 0.419 C at tt and 0.343 C at fast). Every start-up run of the present circuit settles at
once, so the start-up runs were taken at -40 C, where the first circuit took longest.
pulse_errors was 0 in every run of the table.

The upper swing margin is least at the crossing of ff, 1.62 V and 125 C, which CI does not run.
There the 2.5 ns step does not resolve the firing delay, and t_f and the upper swing margin fail
the rule. At ff, 1.98 V, 27 C with high passives one discharge pulse of the 2.5 ns run lost its
timer edge and t_f failed as well (design failures). The delay figures of those crossings come
from the 0.625 ns step. Their frequencies move by 0.12 % and 0.02 %.

Convergence with the extracted core
-----------------------------------

Every bench of the whole circuit now simulates the drawn core with its extracted capacitances,
while the offset DAC, the gain mirror and the oscillator stay schematics. The figures were run
again on that netlist with ``signoff sim signoff/hadtsense.toml BENCH --corner C --samples 0
--at tstep=2.5n`` and with ``--at tstep=0.625n`` at tt and at the corners of least margin (no
mismatch, one ngspice thread a run). The core benches core_loop and core_startup have fixed steps
in their decks (10 ns with at most 20 ns, and 20 ns with at most 100 ns), which a copy of each deck
cut by four. The limits are those of the sign-off rows, and t_f is judged against the 4 ns to which
the design holds it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corner
     - CI step
     - Step / 4
     - Margin
     - Change against margin
     - CPU s (CI step / step / 4)
   * - oscillation
     - frequency (MHz)
     - tt, 27 C
     - 1.01310
     - 1.01301
     - 0.037 MHz
     - 0.2 %
     - 77 / 159
   * - oscillation
     - frequency (MHz)
     - fast, 27 C
     - 1.45166
     - 1.45124
     - 0.048 MHz
     - 0.9 %
     - 73 / 151
   * - oscillation
     - t_f (ns)
     - tt, 27 C
     - 1.658
     - 1.647
     - 2.34 ns
     - 0.5 %
     - (tt run above)
   * - oscillation
     - t_f (ns)
     - slow, -40 C
     - 3.886
     - 3.908
     - 0.09 ns
     - 24 %
     - 52 / 153
   * - oscillation
     - swing margin above (V)
     - fast, 125 C
     - 0.2909
     - 0.2901
     - 0.29 V
     - 0.3 %
     - 95 / 178
   * - oscillation
     - swing margin below (V)
     - fast, 125 C
     - 0.5916
     - 0.5923
     - 0.59 V
     - 0.1 %
     - (fast run above)
   * - current
     - supply current (uA)
     - tt, 27 C
     - 39.614
     - 39.614
     - 20.4 uA
     - under 0.01 %
     - not timed
   * - supply
     - supply_error (C)
     - tt, 27 C
     - 0.3054
     - 0.2778
     - 0.69 C
     - 4.0 %
     - 176 / 419
   * - supply
     - supply_error (C)
     - slow, 27 C
     - 0.3767
     - 0.3511
     - 0.62 C
     - 4.1 %
     - 165 / 402
   * - startup
     - settle time (us)
     - slow, 125 C
     - 0.243
     - 0.245
     - 49.8 us
     - under 0.01 %
     - 70 / 231
   * - core_loop
     - overshoot (%)
     - tt
     - 2.2e-6
     - 4.9e-7
     - 10 %
     - under 0.01 %
     - 6 / 13
   * - core_loop
     - overshoot (%)
     - fast
     - 6.7e-7
     - 3.5e-7
     - 10 %
     - under 0.01 %
     - 6 / 12
   * - core_startup
     - error 10 us after the ramp (%)
     - tt
     - 1.9e-7
     - 2.5e-7
     - 1 %
     - under 0.01 %
     - 14 / 35
   * - core_startup
     - error 10 us after the ramp (%)
     - slow
     - 4.19e-3
     - 4.33e-3
     - 1 %
     - 0.01 %
     - 12 / 34

Every figure of a sign-off row moves by less than a tenth of its margin, and every run gave
pulse_errors 0. The supply figure reads about 0.03 C high on the 2.5 ns step with the extracted
core, against 0.001 C on the schematic core, because the step error of the three supply runs no
longer cancels as well. The worst of it, 4.1 % of the margin at slow, is well inside the rule.

t_f at slow and -40 C, which no sign-off row reads, moves by 0.022 ns and lies within 0.1 ns of
the 4 ns to which the design holds it, so its figure is taken from the 0.625 ns run (3.91 ns).
The frequency of the same runs moves by 0.006 %.

CPU time a run
--------------

The earlier figures are those of the first circuit on the 10 ns step, from the same kind of run at
tt. The start-up bench on the full 65 us was also run at the fast corner and -40 C on the 10 ns
step of the first circuit. It took 469 CPU s and read 0 us, as did the same run ended at 20 us by
the stop rule (132 s). The present bench takes 148 s there on the 2.5 ns step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a CI run
     - CPU s a run at tt, first circuit
     - CPU s a run at tt, now
     - Longest run now (CPU s)
     - CPU s in a CI run, now
   * - oscillation
     - 4 (frequency_typical at tt, frequency_corners at tt, slow and fast)
     - 128
     - 95
     - 117 (fast, 27 C)
     - 390
   * - current
     - 1
     - 94
     - 92
     - 92
     - 92
   * - supply
     - 3
     - 339
     - 234
     - 285 (fast)
     - 760
   * - startup
     - 6 (-40 and 125 C at three corners)
     - 512
     - 131 (-40 C), 114 (125 C)
     - 148 (fast, -40 C)
     - 770

The frequency_typical and frequency_corners rows each run the oscillation deck at tt, so the tt run
is made twice.

CI time
-------

The CI run of the present circuit with the drawn core was made with ``bash .ci/run`` on a clean
clone, with an empty HOME, on the 8-core machine with no other simulation running. It ran pytest,
``make layout``, ``signoff run signoff/hadt_core.toml`` (DRC, LVS, extraction, core_linearity on
the extracted core at three corners and the layout fault), which ended SIGNOFF PASS, and ``signoff
run signoff/hadtsense.toml`` with the extracted core in every bench and the circuit fault, which
ended SIGNOFF OPEN. It took 9 minutes 37 seconds of wall time and 4,058 CPU seconds (67.6 CPU
minutes, 3,992 s user and 67 s system, from ``/usr/bin/time``). On two cores the same work needs
about 34 minutes if the runs pack well. The span of each run of the whole circuit, read from the
times of the files in its run folder, was:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed (s)
     - Longest run (s)
   * - trim
     - 48
     - 2628
     - 85 (tt, sample 10)
   * - supply
     - 3
     - 486
     - 181 (fast)
   * - startup
     - 6
     - 473
     - 101 (fast, -40 C)
   * - oscillation
     - 4
     - 236
     - 67 (fast, 27 C)
   * - current
     - 1
     - 64
     - 64
   * - core_linearity
     - 3
     - 41
     - 16
   * - core_startup
     - 6
     - 25
     - 7
   * - core_loop
     - 3
     - 8
     - 3

The hadt_core configuration took 34 s of checks (DRC 6 s, LVS 3 s, extraction 3 s, core_linearity
18 s, layout fault 4 s), and the circuit fault of the whole circuit 12 s, since each fault reruns
only the row or check it is aimed at. The whole ``make test`` therefore stays within the 150 CPU
minutes and 30 minutes on 8 cores, and no run comes near 600 CPU s.

First CI run
------------

One whole CI run of the first circuit (``bash .ci/run`` on a clean clone, with an empty HOME) took
62 minutes of wall time and 344 CPU minutes on the 8-core machine, while a core design search kept
about three of the cores busy. A second run of the same circuit with the cores otherwise idle took
42 minutes of wall time and 279 CPU minutes and ended SIGNOFF OPEN. The longest single runs were a
start-up transient of 1,403 s and a trim sample of 497 s of wall time.

Trim bench
----------

A sample of the trim bench runs four ngspice decks at 1.8 V: the offset DAC alone, core and mid-code
mirror over VTB (36 operating points), the whole mirror over gain codes (seven operating points) and
one 8 us transient of core, mirror and oscillator at mid codes on a 10 ns step limit. The figures
below are of the first core and its 256-tap string (four DAC operating points). The decks of sample 1
of each corner were rerun one after another under ``/usr/bin/time`` (schematic), while other
simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s at tt
     - CPU s at slow
     - CPU s at fast
   * - offset DAC
     - 5.0
     - 5.1
     - 4.2
   * - core over VTB
     - 26.3
     - 33.8
     - 23.7
   * - mirror over gain codes
     - 2.2
     - 2.6
     - 2.1
   * - oscillator transient
     - 19.4
     - 17.0
     - 20.9
   * - sample
     - 52.9
     - 58.5
     - 50.9

The whole runs of 16 samples (``signoff sim signoff/hadtsense.toml trim --corner CORNER -j 2
--samples 16``, schematic) took the user CPU time below, which includes signoff's own share.

.. list-table::
   :header-rows: 1

   * - Bench state
     - Corner
     - CPU s for 16 samples
     - CPU s a sample
   * - default Newton limits
     - tt
     - 806
     - 50
   * - default Newton limits
     - slow
     - 1000
     - 62
   * - default Newton limits
     - fast
     - 829
     - 52
   * - reltol 1e-4 on the VTB sweep
     - tt
     - 820
     - 51
   * - and 400 iterations in the mirror deck
     - slow
     - 796
     - 50
   * - and 400 iterations in the mirror deck
     - fast
     - 802
     - 50

One run of all 48 samples (``--corner tt,slow,fast -j 2 --samples 16``) then took 2,419 CPU s and
21 minutes of wall time on two cores, against about 240 CPU s a sample (11,500 s) in the first
measured CI run. The longest single simulation is the core deck, at 34 CPU s
at slow. With the saturated-tail core, its two-level offset string and the mirror of 18 base cells,
16 samples took 758 CPU s at fast and 32 samples 1197 CPU s at tt and slow, about 47 and 37 CPU s a
sample.

The transient gives only the charge per period Q, which turns currents into frequencies. The offset
ratio does not depend on Q, because Q cancels in the ratio of charge times, and neither does the gain
step, because the trimmed part's hot frequency is set by the gain that it needs. The needed gain
ratio moves with Q. The transient was run again at tt on a step four times finer
(``--samples 2 --at tstep=2.5n``):

.. list-table::
   :header-rows: 1

   * - Sample
     - freq_30c_mhz on 10 ns
     - freq_30c_mhz on 2.5 ns
     - Change
     - CPU s of the transient (10 ns, 2.5 ns)
   * - 1
     - 1.01684
     - 1.01685
     - 1e-5
     - 18.0, 29.7
   * - 2
     - 1.06162
     - 1.06164
     - 2e-5
     - not timed

A change of 2e-5 in Q moves the needed gain ratio by 2e-5, about 0.05 of the finest gain step at
mid code (4.1e-4 of the output), so gain_margin_lsb moves by about 0.05 of a code. That is under a
tenth of the margin for any part that keeps more than half a code to the end of the range, and the
10 ns step is kept.

The transient was then replaced by the oscillator alone at 30 C (the mid-code mirror and hadt_osc,
fed at the mirror's input with the core deck's current at 30 C and mid code, VREF loaded by the
DAC's current, with an unpowered core ahead of the mirror so that the mirror keeps the core deck's
mismatch), on a 2.5 ns step and measured over the last three of its periods. The decks of the trim bench
at tt without mismatch (``signoff sim signoff/hadtsense.toml trim --corner tt --samples 0``,
extracted core, other blocks schematic) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - 8 us transient of core, mirror and oscillator, 10 ns
     - oscillator alone, 2.5 ns
   * - freq_30c_mhz
     - 1.0258
     - 1.0253
   * - gain_ratio_needed
     - 0.98741
     - 0.98787
   * - gain_code
     - 1549
     - 1550
   * - gain_margin_lsb
     - 1530.9
     - 1534.3
   * - offset_code, offset_margin_lsb, offset_step_c, gain_step_c, t0_mid_codes_c
     - 127.93, 127.07, 0.22248, 0.22483, -205.68
     - unchanged
   * - CPU s of the run (user, ``/usr/bin/time``)
     - 107.8
     - 64.3
   * - CPU s of the frequency's deck
     - 52.1
     - 7.2

The offset figures do not depend on Q, and the gain figures move by 5e-4 of the needed ratio, about
1.1 gain codes. The whole circuit at tt and 30 C runs at 1.0254 MHz on a 2.5 ns step (agreement
bench at 30 C), so the new figure is the closer one.

Model and agreement benches
---------------------------

A sample of the model bench runs, at the corner's supply, the offset DAC over its six grid
temperatures, core and mirror over the same temperatures (54 operating points), the oscillator alone
at four temperatures on a 0.625 ns step, the mirror with every leg on and the two noise decks.
Away from tt it runs the DAC, core and oscillator again at 1.8 V at three temperatures. The
agreement bench repeats the runs at the corner's supply and adds one transient of the whole circuit
on the same step. CPU times are the user time of ``signoff sim`` under ``/usr/bin/time``, on the
machine shared with other simulations (extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s
     - CPU s a run
   * - model, tt, 16 samples
     - 1560
     - 97
   * - model, slow, 16 samples
     - 2431
     - 152
   * - model, fast, 16 samples (one rejected by the tester)
     - 1943
     - 121
   * - agreement, tt, slow and fast
     - 426
     - 142
   * - model, tt without mismatch
     - 106
     - 106
   * - model, slow without mismatch
     - 189
     - 189

The oscillator runs first used a 2.5 ns step, on which the 16 samples took 1082, 1552 and 1377 CPU
s at tt, slow and fast (68 to 97 s a run) and the agreement runs 76 s each. That step moved Q by up
to 5e-4 against a 0.3125 ns step at tt, unevenly over temperature, and the nominal tt part's
two-point error by 0.09 C against 0.625 ns, so the step became 0.625 ns. The decks of the model
bench at tt without mismatch, rerun one after another under ``/usr/bin/time``, took:

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s
   * - offset DAC, six temperatures
     - 3.3
   * - core and mirror, 54 operating points
     - 32.5
   * - oscillator alone, four runs on 0.625 ns (16.9 s on 2.5 ns)
     - 45.3
   * - mirror with every leg on
     - 1.4
   * - ramp current noise
     - 2.5
   * - comparator noise (23.8 s with a first threshold search in 0.5 mV steps)
     - 8.5

The legs take 1.4 s because their operating points use source stepping: gmin stepping took 6.7 s
for the point with every leg on, and the two agreed within 3e-5 on every leg at tt and exactly at
fast.

The average of 123 CPU s a model run on this machine is above the aim of 70 s. The trim bench at tt
without mismatch took 107.8 CPU s here against 55 s a run in the measured CI run, so the shared
machine roughly doubles the figures. No single run comes near 600 CPU s.

CI time with the model
----------------------

Before the CI run below, the runs above gave this estimate: the whole
``make test`` would take the 67.6 CPU minutes of the measured CI run, plus 48 model runs
(5,934 CPU s here) and three agreement runs (426 s), less the trim bench's replaced transient
(about 45 s a run here, 2,160 s for 48): about 137 CPU minutes counted in this machine's seconds, or
about 102 minutes with the model, agreement and trim figures halved as the trim bench's own
comparison suggests. The CI run with the model (next section) measured 187.5 CPU minutes, above both.

Convergence of the model and agreement benches
----------------------------------------------

The oscillator runs of the model bench and the transient of the agreement bench were run again on
a step four times finer (``--at tstep=0.15625n``) at tt and at slow, the corner of least margin
among those that meet trim_error, without mismatch. trim_error is missed at fast by more than 3 C,
and the 2.5 ns against 0.625 ns runs there moved its figure by 0.16 C. The margin of trim2_error_c
and error_m40_c is taken from the worst sample of the 16 (tt 2.536 C, slow 0.941 C), since the
nominal tt part lies only 0.025 C under the limit. Figures without a limit are judged against the
2 C of trim_error.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corner
     - 0.625 ns
     - 0.15625 ns
     - Margin
     - Change against margin
     - CPU s (0.625 / 0.15625 ns)
   * - model
     - trim2_error_c (C)
     - tt
     - 1.9746
     - 1.9819
     - 0.54 C
     - 1.4 %
     - 106 / 231
   * - model
     - trim2_error_c (C)
     - slow
     - 0.6528
     - 0.6169
     - 1.06 C
     - 3.4 %
     - 189 / 391
   * - model
     - trim1_error_c (C)
     - tt
     - 3.382
     - 3.402
     - 3.76 C
     - 0.5 %
     - (tt run above)
   * - model
     - trim1_error_c (C)
     - slow
     - 1.332
     - 1.341
     - 3.68 C
     - 0.2 %
     - (slow run above)
   * - model
     - error_125_c (C)
     - tt
     - 0.829
     - 0.795
     - 1.17 C
     - 2.9 %
     - (tt run above)
   * - model
     - error_m40_c (C)
     - slow
     - -0.096
     - -0.151
     - 1.06 C
     - 5.2 %
     - (slow run above)
   * - model
     - error_125_c (C)
     - slow
     - -0.216
     - -0.166
     - 1.78 C
     - 2.8 %
     - (slow run above)
   * - model
     - supply_shift_c (C)
     - slow
     - -0.441
     - -0.450
     - 1.56 C
     - 0.6 %
     - (slow run above)
   * - model
     - quantisation_c (C)
     - tt
     - 0.015
     - 0.035
     - 1.99 C
     - 1.0 %
     - (tt run above)
   * - model
     - offset_code, gain_code
     - tt / slow
     - 97, 1627 / 115, 3523
     - 97, 1627 / 114, 3526
     -
     - one and three codes at slow
     - (runs above)
   * - agreement
     - error_pct (%)
     - tt
     - 0.0077
     - 0.0126
     - 1.99 %
     - 0.25 %
     - 142 / 320
   * - agreement
     - error_pct (%)
     - slow
     - 0.0090
     - 0.0104
     - 1.99 %
     - 0.07 %
     - 165 / 435

Every figure moves by less than a tenth of its margin. The noise and nonlinearity figures come from
operating points and .noise runs, which have no time step, and did not move (jitter_ns 1.0551 and
1.5131 ns, nonlinearity_mid_c 1.3078 and 0.6184 C at tt and slow).

CI run with the model bench
---------------------------

``bash .ci/run`` on a clean clone with an empty HOME, with the model and agreement benches and the
oscillator-alone run of the trim bench, took 42 min 27 s of wall time and 11,251 CPU s (187.5 CPU
minutes, ``/usr/bin/time -v``) on this 8-core machine, while other simulations shared the machine
for most of the run. That is above the 150 CPU minutes that keep a 2-core machine within 120
minutes, and the pending list holds it. The model bench runs its oscillator decks on a 0.625 ns
step, and its 48 runs make up most of the time.
