Bench times
===========

Each bench was run once at tt with ``signoff sim signoff/hadtsense.toml BENCH --corner tt`` on an
8-core machine, with one ngspice thread a run, and its user CPU time was taken by
``/usr/bin/time``. Some of these runs shared the cores with other simulations, so the times are
upper figures. All runs are of the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU s at tt
     - Runs in a CI run
     - CPU s in a CI run
   * - trim (one sample: DAC taps, 53 core and mirror operating points, one 10 us transient)
     - 1
     - 112
     - 48 (16 samples at three corners)
     - 5380
   * - startup (65 us transient of the whole circuit)
     - 2 (-40 and 125 C)
     - 1024
     - 6
     - 3070
   * - supply (four 12 us transients)
     - 1
     - 339
     - 3
     - 1020
   * - core_linearity (DC sweep of temperature with the offset DAC)
     - 1
     - 195
     - 3
     - 590
   * - oscillation (14 us transient)
     - 2 (frequency_typical and frequency_corners)
     - 255
     - 4
     - 510
   * - current (the oscillation deck)
     - 1
     - 94
     - 1
     - 94
   * - core_startup
     - 2 (1 us and 1 ms ramps)
     - 4
     - 6
     - 12
   * - core_loop
     - 1
     - 2
     - 3
     - 6

A whole CI run therefore needs about 10,700 CPU seconds: about 22 minutes on 8 cores if the runs
pack well, and about 90 minutes on 2 cores. The longest single run is a start-up transient of
about 9 minutes. The trim bench is the largest share, and within it the 53 operating points
(about 90 s), so they are the first place to cut if CI grows.

Measured CI run
---------------

One whole CI run (``bash .ci/run`` on a clean clone, with an empty HOME) took 62 minutes of wall
time and 344 CPU minutes on the 8-core machine, while a core design search kept about three of
the cores busy. The wall time of each bench's runs, read from the run folders and inflated by that
sharing, was:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed wall time (s)
     - Longest run (s)
   * - trim
     - 48
     - 15790
     - 497
   * - startup
     - 6
     - 5720
     - 1403
   * - supply
     - 3
     - 1660
     - 693
   * - core_linearity
     - 3
     - 1330
     - 457
   * - oscillation
     - 4
     - 680
     - 204
   * - current
     - 1
     - 190
     - 186
   * - core_startup
     - 6
     - 15
     - 4
   * - core_loop
     - 3
     - 7
     - 2

A second whole run of the same circuit on a clean clone, with the cores otherwise idle, took 42
minutes of wall time and 279 CPU minutes and ended SIGNOFF OPEN.

The estimate above was low by about a factor of two. A mismatch sample of the trim bench ran for
about 240 CPU seconds against 142 s for the nominal one at tt, and the start-up transients at the
fast corner ran for over 20 minutes. Even on idle cores the run needs 42 minutes on 8 cores, and
would need well over 2 hours on 2, which misses the 30-minute aim. The trim bench's operating points and
the length of the start-up transients are the places to cut, and the aim stands on the pending list
until a run meets it.

Trim bench
----------

A sample of the trim bench runs four ngspice decks at 1.8 V: the offset DAC alone (four operating
points), core and mid-code mirror over VTB (36 operating points), the whole mirror over gain codes
(seven operating points) and one 8 us transient of core, mirror and oscillator at mid codes on a
10 ns step limit. The decks of sample 1 of each corner were rerun one after another under
``/usr/bin/time`` (schematic), while other simulations shared the machine.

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
at slow. With the offset string and core of the saturated-tail design in place of the present ones,
two samples at tt took 74 CPU s together.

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
