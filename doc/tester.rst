Production trim
===============

The production tester trims every part at 1.8 V onto the nominal line from readings of FOUT on a
reciprocal counter. It first finds the offset code from the ratio of charge times P(30 C) /
P(110 C) at the mid gain code, and then, still at 110 C, the gain code whose reading lies nearest
the nominal frequency at 110 C. The procedure is the Python module
hadtsense.tester, which drives the handler and the counter through three calls.

.. list-table::
   :header-rows: 1

   * - Call
     - Action
   * - ``set_codes(offset, gain)``
     - drives OFS[7:0] and GAIN[11:0]
   * - ``set_temperature(celsius)``
     - sets the handler's temperature
   * - ``count()``
     - returns the counter's raw line ``PERIODS TICKS``, or None when it has no reading

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``trim(instrument)``
     - two-point trim, a Result or Rejected
   * - ``trim_one_point(instrument)``
     - one-point trim, a Result or Rejected
   * - ``Result``
     - ``offset`` and ``gain`` (whole codes), ``readings`` (counts taken), ``offset_code``
       (fractional, two-point trim only) and ``log`` (every reading with its line)
   * - ``Rejected``
     - exception whose message is the reason, with the readings taken in ``log``

Counter readings
----------------

The counter opens its gate on an FOUT edge and closes it on the first edge after 1 ms, and reports
the whole periods counted and the ticks of its 20 MHz clock over them. The frequency is
f = PERIODS x 20 MHz / TICKS. A line is accepted only as two positive whole numbers in decimal
digits, and only if the count can come from that gate, which holds TICKS between 19998 and 20002
plus one period in ticks (TICKS / PERIODS). The slack of two ticks covers the clock's phase and the
period jitter. A reading is never repeated to replace a missing or refused one, and such a reading
rejects the part.

One tick is 0.005 % of f, which moves a reading through the nominal line by 0.012 C at 30 C and
0.016 C at 110 C. One period is 1/(f x 1 ms) of f, which on the nominal line moves the reading by
(27 C - T_0n) / (F_27 x 1 ms) = 0.233 C at every temperature. A count one period off cannot be told
from a true one by its line.

Offset trim
-----------

The part is read at mid gain (2048) at seven offset codes, first all at 30 C and then all at
110 C, so the handler changes temperature once.

.. list-table::
   :header-rows: 1

   * - Grid
     - Codes
   * - offset
     - 0, 42, 85, 128, 170, 213, 255

The ratio of charge times (1/f - t_fn at 30 C over that at 110 C) must rise or fall over the grid.
A step against the direction of the majority of steps is a turn. Both grid points of every turn
are read once more at 110 C, because the 30 C readings lie behind the temperature change, and a
ratio that still turns rejects the part. More than four such points reject the part without a
reread. A turn caused by a 30 C reading therefore rejects the part.

The fractional code at which the ratio meets the nominal ratio is found by a cubic through the
four grid points about the crossing, and the part takes the nearest whole code. Outside the grid
the code is extrapolated along a straight line from the end step, and a part whose nearest code
lies outside 0 to 255 is rejected with that code. It is never clamped. Because the ratio bows with
the code, a straight line between grid points would miss by up to 0.67 code, while the cubic
stays within 0.01 code of the exact crossing. The counter's resolution then sets the error of the
fractional code, about 0.2 code (see Verification).

Gain trim
---------

At the chosen offset code and 110 C the part is read at mid gain, and trim.needed_gain gives the
gain ratio that puts the 110 C reading on the nominal line. The nominal weights of the gain legs
(Gain mirror, section Gain legs) predict the ratio of every code against the mid code as
(18 + sum of the weights of the set bits) / 30. Each reading at a code gives that code's true
ratio, P(mid) / P(code), and its deviation from the prediction corrects every code that shares
its five coarse bits (GAIN7 to GAIN11). Codes of a group not yet read take the latest deviation.

The search reads the code whose corrected prediction lies nearest the needed ratio and corrects
again, for up to four readings or until that code has been read. It then reads the four unread
codes whose corrected predictions lie nearest. The carries are not monotonic, so the part takes
the code among all those read whose frequency lies nearest the nominal frequency at 110 C, and
never a code that was not read. When every reading lies on one side of the target, the end of the
range on that side (code 0 or 4095) is read as well. A part whose target lies below the
frequency read at code 0 or above that read at code 4095 is rejected.

One-point trim
--------------

The one-point trim leaves the offset at mid code (128) and runs the gain search at 30 C against
the nominal frequency at 30 C. It takes at most 10 readings.

Reading budget
--------------

An insertion for the two-point trim may take at most 30 readings, counted by the procedure, and
its longest path takes 28.

.. list-table::
   :header-rows: 1

   * - Step
     - Temperature
     - Readings
   * - offset grid
     - 30 C
     - 7
   * - offset grid
     - 110 C
     - 7
   * - reread of a turning ratio
     - 110 C
     - 0 to 4
   * - gain at mid code
     - 110 C
     - 1
   * - coarse gain search
     - 110 C
     - 0 to 4
   * - neighbours
     - 110 C
     - 4
   * - end of the gain range
     - 110 C
     - 0 or 1
   * - two-point trim
     -
     - 19 to 28

Reject reasons
--------------

Every reason that comes from a reading ends with the temperature and the codes of that reading.

.. list-table::
   :header-rows: 1

   * - Reason
     - Cause
   * - no reading
     - ``count()`` returned None
   * - garbled reading 'LINE'
     - not two whole numbers in decimal digits, extra words, a sign, a decimal point or a count of zero
   * - P periods in N ticks cannot come from a gate of 20000 ticks
     - TICKS below 19998, or more than one period and two ticks over the gate
   * - P periods in N ticks is X MHz, above 1/t_fn
     - a frequency with no positive charge time
   * - the offset ratio turns at codes ...
     - more than four grid points on turns
   * - the offset ratio still turns at codes ... after one reread
     - a turn that the reread at 110 C did not remove
   * - the cubic meets the nominal ratio n times between codes a and b
     - a ratio too far from smooth between two grid points
   * - needs offset code X, outside 0 to 255
     - the nearest whole offset code lies outside the range
   * - needs gain X of the mid code, below what gain code 0 gives
     - the target lies below the frequency read at code 0
   * - needs gain X of the mid code, above what gain code 4095 gives
     - the target lies above the frequency read at code 4095
   * - the budget of 30 readings is spent
     - a guard, which the longest path (28) does not reach

Verification
------------

The figures below come from ``pytest tests/test_tester.py`` on parts of the behavioural model
(hadtsense.model) built for the purpose, not from a circuit run. Each part lies exactly on the
nominal line at a chosen fractional offset code and gain ratio, so that the right codes are known,
and its mirror has either the nominal weights or weights drawn with 4.5 % mismatch a cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - cubic over the grid against the exact crossing, six shapes (DAC in either direction, bowed,
       charge and current moving with temperature)
     - within 0.008 code (limit 0.02)
   * - straight line over the same grid, bowed DAC
     - misses by 0.67 code
   * - fractional offset code through the counter, ten parts
     - within 0.20 code (limit 0.35)
   * - parts needing 0.65 and 1.5 times the gain, nominal and mismatched mirror
     - the codes of the best exact frequency, error at 30 and 110 C at most 0.034 C
   * - 24 parts with mismatched mirrors, 0.63 to 1.45 times the gain
     - 110 C error at most 0.90 of half the local gain step, 0.058 C over the best of all 4096 codes
   * - readings of 60 insertions, half with two turning grid points
     - 20 to 23 without rereads, 22 to 27 with them
   * - one count off by one tick, at every reading of four parts
     - worst reading error from -40 to 125 C grows by at most 0.029 C
   * - one count off by one period, at every reading of four parts
     - grows by up to 0.45 C, listed miss
   * - period jitter of 5 ps
     - no change of the trimmed codes on six parts

The tests also cover every refused line, a missing reading at each step, parts beyond either end of
the offset and the gain range, a turn that one reread removes, one that stays, a part whose ratio
folds, and the nearer of two gain codes in either order.

The count one period off is a listed miss. At an offset grid point it moves the offset code by
about five codes, against the 0.1 C that the trim budget gives the tester's procedure and reading
resolution, and the line itself does not show it.
