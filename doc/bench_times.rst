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
