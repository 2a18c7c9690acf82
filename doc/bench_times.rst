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
