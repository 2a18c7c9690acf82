Design failures
===============

Each failure met while the first circuit was built is kept here with its cause and its fix. The
figures come from schematic simulations at the corner named.

Standard PFET has no headroom
-----------------------------

The standard sky130_fd_pr__pfet_01v8 has a threshold of about 1 V, so a PMOS pair gated near the
offset voltage did not fit under VDD, and the mirror's input diode needed about 1 V. The core's
output node then sat near 0.5 V at 1.62 V and -40 C, which left the core's cascode 0.07 V. The
pairs, the current sources of the core and every device of the gain mirror and its copies were
moved to sky130_fd_pr__pfet_01v8_lvt, whose diode needs about 0.52 V at the unit current.

Wide copies of a narrow mirror carry too little
-----------------------------------------------

A single pfet_01v8_lvt of w=40 on the gate of forty w=1 unit diodes carried 0.65 times the input
current, because narrow and wide devices differ in threshold. Copies are therefore fingered at the
unit width (w = 40x with nf = 40x), which carried 1.04 times the input at 0.6 V of drain.

Core nonlinearity
-----------------

The first core bent downward by 4.4 C at tt. The PMOS LVT pairs were concave, V_GS7 rose with
a current that triples over the range, and the pairs' bias followed I_core. Pairs 2 and 3 were
moved to NMOS in strong inversion, which took the figure from 6.3 C to 4.4 C. The remaining fix
is recorded with the core's linearity results.

Start-up circuit stayed on when cold
------------------------------------

At -40 C the start-up device kept injecting current and bent the core current by 15 C. The NMOS
that holds its kick node low was widened to four units. A pfet_01v8 pull-up barely conducted at
1.62 V and -40 C and left the core 7.2 % short 10 us after a 1 us ramp, so it became an LVT device.

Self-bias loop overshoot
------------------------

A 0.1 uA step into the loop node overshot by 19.6 %. A 0.8 pF MIM capacitor from the loop node to
VDD makes the mirror gate the dominant pole and removed the overshoot (0.2 pF still left 11 %).

Discharge charge followed the supply
------------------------------------

A w=20 l=1 discharge switch left the ramp starting at -20 mV, scaled with VDD, which moved the
frequency by 1.06 % over 1.62 to 1.98 V. Two short stacked devices (w=8 l=0.15) bring the offset
to about -2 mV and the supply effect to 0.02 %, with leakage of 0.12 nA at fast, 125 C.

Skewed inverter threshold followed the supply
---------------------------------------------

With a weak PMOS driven by the OTA output, the inverter threshold moved 60 mV over the supply range.
The pull-up is a cascoded copy of I_core/2, so the threshold is the NMOS gate voltage that sinks
that current, which does not depend on VDD and also caps the crowbar current.

Comparator and timer outputs stopped short of mid-rail
------------------------------------------------------

The latch set on a small dip of the comparator output, the ramp discharge then turned the OTA back
within about 1 ns, and the output never crossed half the supply. A buffer with a low threshold
was added ahead of the latch, and the NAND that produces done_n was skewed so that timed_n passes
mid-rail before the latch resets.

Deep stacks in the gain mirror converged falsely
------------------------------------------------

Operating points solved one after another from the previous solution settled with the fine legs'
currents up to 12 % low. A reset before each operating point, and legs measured one at a time and
added, gave the right values (a stack solved alone with its bottom node held agreed).

Offset string bent by leakage and head resistance
-------------------------------------------------

Short tapped segments between long end pieces drifted by about 0.5 mV over temperature, because the
head resistance of res_high_po has no temperature coefficient and their head fractions differed.
Every segment is now the same (w=2 l=2.4). At 0.25 uA of string current the tree's junction leakage
pulled the string down 2.7 mV at 125 C, so the current was raised to 0.85 uA, which leaves 0.84 mV
(1.7 steps) at 125 C and tt. That residue is still open.

With the saturated-tail core the string had 256 taps of 0.28 mV at 0.9 uA and a tree of 510
switches. Its leakage residue, the departure of the mid code at 125 C from the line through -40
and 27 C, was 0.49 to 0.60 mV at tt and ff, and its resistors and switches took more than half
the CPU time of every whole-circuit transient. The string now has two levels: 16 coarse units at
2 uA and a fine string of 16 units of 50 kohm across the selected unit, with 90 switches in
three trees. The residue is 0.06 to 0.10 mV at tt, ff and ss, and the oscillation bench at tt
takes 87 CPU seconds instead of 191 (schematic).

Large time steps broke the oscillator
-------------------------------------

With the transient step limit raised from 1 ns to 5 or 10 ns to save CPU time, an earlier
oscillator ran at 0.86 and 1.57 MHz instead of 0.80 MHz, because the default truncation-error
tolerance let the latch miss transitions. With trtol=1 set for every simulation in the sign-off
configuration, the 10 ns limit gives 1.0139 MHz at tt against 1.0016 MHz on a 1 ns limit, and the
benches use the 10 ns limit to keep CI within its time.

Short fine stacks carried less than their share
-----------------------------------------------

The trim bench at tt (schematic, 110 C) showed the fine legs of the gain mirror growing by more
than two from bit to bit: two units in series carried 1/2.11 of a unit, so the seven lower codes
of GAIN6 summed to 0.918 of a unit and the carry into GAIN6 left a gap of 0.49 % of I_osc. The
three upper fine bits are now 2, 4 and 8 parallel stacks of eight units, each with its own
cascode, so they are exact multiples of GAIN3. The largest gap is then the least significant
step at code 0 (0.091 %), and whole codes agree with the sum of their legs to 1e-10.

Single periods a time step short
--------------------------------

At 125 C and tt the start-up run showed one period in about five 9.6 ns short (1.4 %), which is
one 10 ns time step. The settled-oscillation check of the start-up measurement compared the
spread of the last five periods with 1 % and refused the run. It now compares the mean of the
last five periods with the mean of the five before, which still refuses an oscillation that has
not settled but not a lone short period.

Offset voltage did not reach the PTAT output
--------------------------------------------

The trim bench at tt (schematic, 16 mismatch samples) found the tester's ratio P(30)/P(110)
moving by only about 0.3 % over all 256 offset codes, which shifts T_0 by about 2.7 C, while
the untrimmed T_0 of the samples spread from -215.6 to -194.6 C. In several samples the ratio
also turned inside the range, so the tester rejected every sample. The cause is in the PTAT
generator. The tails of pairs 2 and 3 run in triode (65 mV across the pair-2 tail at 30 C and
mid code), and their current, which sets the pairs' ratio K(T) and with it the curvature
cancellation, is what V_TB mainly moves. V_TB therefore reaches V_PTAT with a gain of about 0.2
and acts on the current more like a gain than an offset. The fix needs the pairs' tails in
saturation over every code, temperature and corner, which moves the convex term from the
triode tails elsewhere and means a new curvature balance.

A second design was worked out on the core alone. Every unit sink becomes w=8 l=2, pair 2 gets a
wide LVT input side, the DAC mid voltage moves from 0.45 to 0.53 V and pair 1 lifts more, so every
tail and pair source keeps 50 mV over its saturation voltage at every code, temperature and corner.
The convex term then comes from a boost current, an LVT diode mirrored into standard sinks, which
grows faster than the unit current when hot and is added to both the dense side and the tail of
pairs 2 and 3. The loop capacitor grows to about 2.9 pF for the boost mirrors' poles. In operating
points and the core benches (schematic) V_TB reaches V_PTAT with a gain of 1.13 to 1.46, the ratio
rises strictly with the code at tt, slow and fast, one code moves T_0 by about 0.31 C, and the
core_linearity bench gives 0.350, 0.439 and 0.489 C at tt, slow and fast. Saturated pairs alone,
without the boost, could not reach the curvature needed at a T_0 near -205 C. This design is not
in the circuit now. The M7 cascode bias source, which dropped out at the highest code, 125 C and
1.62 V, lost its own cascode, and the replica cascode keeps 8 mV over its saturation voltage at
ff, 125 C and 1.62 V at either end of the DAC range (operating points, schematic).

Runt pulses on the output
-------------------------

In the CI run of the first circuit the output gave a runt pulse now and then, a rise to about
0.97 V some 15 to 18 ns after a full pulse: in the supply bench at the fast corner and 37 C, and in
the trim bench's 30 C transient of one tt and one fast mismatch sample. The frequency measurement
counted it as an edge, so the fast corner's supply figure came out as 0.32 C from a slope three
times too steep. The measurement still refuses a reading with a period shorter than half the
median, because a counter on the output may see the same edge. The cause was the 10 ns step acting
on the pulse stage's race between set_n and the timer (next note). The oscillation, supply and
start-up benches now also print pulse_errors, the number of output and switch pulses beyond or short
of one in each charge of the timing capacitor, counted at a quarter of the supply, and refuse the
run's reading when it is not zero, so a second pulse fails the row that the bench serves.

Discharge latch fired twice
---------------------------

In the first pulse stage, dis = NAND(set_n, done_n) drove the discharge switch, done_n =
NAND(dis, timed_n) held it, and the timer was reset by done_n alone. The switch therefore followed
set_n before the latch had committed, and the timer re-armed as soon as the pulse ended, whether or
not set_n had been released. The supply bench's 37 C case at the fast corner was run again with
the latch nodes saved (schematic, whole circuit). On a 0.2 ns step limit every crossing gave one
pulse: set_n was released 4.6 ns after it was asserted and the timer ended 13 ns after it, so the
stage won its race by about 8 ns, and the periods lay within 704.2 to 704.9 ns. On the 10 ns step
the same run stepped over the comparator's transition in every second period (fire_n never crossed
mid-rail, done_n fell before dis rose and FOUT overshot to 2.1 V), and the periods alternated
between 694 and 705 ns. A stage whose single pulse rests on a race, with the set input wired
straight to the switch, is what turned those coarse steps into second and partial pulses.

The comparator now sets done_n through an AOI gate, done_n = NOT(timed_n (fire + pulse)), in which
the small inverter output pulse holds done_n low, so the stage commits to a whole pulse at the set
edge. The switch driver takes done_n, dis = NOT(done_n (set_n + timed_n)). pulse carries a far
lighter load than dis and passes its threshold before dis turns the switch on, so a set that does
not commit the latch does not move the ramp. The driver keeps dis high after the timer while set_n
is still low, so the ramp is held at zero until the comparator has recovered, and the timer is
reset only through dis_n, which cannot rise before set_n is released. The stage therefore cannot
re-arm while set is asserted. The firing path keeps three gates (fire_n, fire, done_n, dis), the
timer and detector keep their copies of I_core, and the switch is unchanged.

Pulse count missed a ramp crossing
----------------------------------

The first pulse count took a comparator crossing as the ramp rising through VREF. At the fast
corner and 125 C (oscillation bench, 2.5 ns step) the comparator fired once with the ramp 1.4 mV
short of VREF, so that cycle was merged with the next and the count read two errors for a clean
run. A cycle now starts when the ramp rises through 0.9 VREF after having fallen below 0.5 VREF,
which still merges a partial discharge with the charge that follows it.

Firing delay paired with the next period
----------------------------------------

In the same run the firing buffer, whose threshold lies below mid-rail, set the latch in one period
before fire_n crossed mid-rail, and the delay from fire_n to dis was paired with the next period's
dis edge, so t_f read 21.8 ns. Each fire_n edge is now paired with the nearest dis edge on either
side, and the release delay is taken from the later of the timer's end and the comparator's
recovery, since either can end the pulse.

Binary gain legs left gaps under mismatch
-----------------------------------------

The gain mirror with 16 base units, binary coarse groups of 1 to 16 units and a binary fine
sub-DAC of 127/64 units met the review's step only without mismatch. Its legs were measured one
at a time in operating points of the mirror alone (schematic, tt, 110 C, 32 mismatch samples):
a unit cell varies by about 4.5 %, the carry into GAIN11 by 0.21 unit and the carry into GAIN6
by 0.42 of the least significant step, because the upper fine bits were made of eight-deep stacks.
The largest gap between neighbouring settings reached 0.143 % of I_osc (0.47 C at 125 C) against
0.091 % at code 0, and 0.115 % within the range of 0.65 to 1.5. A fine full scale of 1.2 to 1.5
units, as first proposed, leaves 0.2 to 0.5 unit of overlap at the carry into GAIN11 against a
sigma of 0.21 unit there, so it was not simulated. The fix makes every carry land short of binary: GAIN10 and GAIN11 hold 7.5 and 11 units, the
base 19 units and the input 38, and the three upper fine bits repeat an element of about 13.5
least significant steps instead of 16. The largest gap is then the least significant step at code 0.
The gain mirror's design note gives the legs and the figures.

Exact binary lower fine bits gave gaps of 1.07 to 1.2 steps
-----------------------------------------------------------

The first redundant mirror kept GAIN0 to GAIN3 exactly binary (stacks of 72, 36 and 18, and 9).
With mismatch their carries stepped by up to 1.2 least significant steps, which set the largest
gap at 0.0721 % at tt and 0.0736 % at ff (16 samples each, mirror alone, schematic). Doubling the
stack of GAIN2 halved its mismatch, and GAIN3 became a ten-deep stack, 7.4 steps against 8, which
leaves 0.47 step of overlap.

Fine full scale of 1.33 units left the top of the range short
-------------------------------------------------------------

With the base at 19 units, GAIN11 at 11 and GAIN7 to GAIN10 at 1, 2, 4 and 7 units, code 4095 gave
1.512 of the mid code without mismatch, and 1.497 in the worst of 16 samples at tt, ff and ss. A
stack of two unit cells (half a unit) was added to GAIN10, which lifts the top to 1.517 at the
least and widens the overlap at that carry. GAIN10 is never on at the mid code, so the stack's
drift with temperature (1.8 % of half a unit from -40 to 125 C) does not reach the nominal ratio.

Trim bench decks drew different mismatch samples
------------------------------------------------

The kit draws a device's mismatch when it is instantiated, in the order of the deck. A first
faster trim bench fed a core deck and a mirror deck that instantiated the blocks in another order
than the oscillator deck, and in a mismatch sample at tt its oscillator current came out 4.5 %
away from the one of the previous bench, while the two agreed to 4e-5 without mismatch. Every deck
now starts with the same gain drivers, core and mirror (an unpowered core where only the mirror is
wanted), and the fine cells come last in the mirror, so that the mid-code mirror without them keeps
every other draw. The mirror deck's mid-code output must repeat the core deck's to 1e-5, which a
misaligned draw fails.

Operating points of core and mirror needed gmin stepping
--------------------------------------------------------

Each operating point of core and mirror took about 1,700 Newton iterations (1.5 to 2.5 s), because
direct iteration from the previous solution does not converge on the core: a dc sweep fell back to
gmin stepping at every point, and with 500 iterations allowed it took 4.5 times longer. Source
stepping converged in 660 iterations but moved the current by up to 3e-5 from point to point,
which the VTB fit refuses, and with fewer source steps it failed and fell back to a transient
operating point 9 % off. The trim bench now keeps gmin stepping, runs the VTB sweep on the mirror
without its fine cells (about 0.8 s a point), takes the gain legs from one run of the mirror alone,
and refuses any run whose operating point fell back to a transient one.

Oscillator transient started two periods late
---------------------------------------------

Started from its operating point, the trim bench's oscillator gave its first edge about 3.1 us in,
so a 7 us run had only four edges in one mismatch sample at tt. The ramp node is now set to 0 V
for the operating point (.ic), the first edge comes after one period, and 8 us give five edges down
to 0.65 MHz.

Frequency outside the gain window at the passives crossings
-----------------------------------------------------------

On the first core the oscillation deck ran at 1.792 MHz at 27 C at ss with low passives and at
0.623 MHz at ff with high passives, outside the 0.65 to 1.5 MHz that the gain trim can bring to
1 MHz. That core ran faster at ss than at ff (1.157 against 0.877 MHz at 27 C with typical
passives), so the MOS corner and the passives moved the frequency the same way at the passives
crossings.

The saturated-tail core runs slower at ss than at ff, as the sign-off corners do, so the MOS
corner now works against the passives at those crossings. The oscillation bench was run again at
each crossing of benches/crossings.toml on the present circuit (``signoff sim
benches/crossings.toml oscillation --corner NAME``, once at the crossing's own temperature and
once with ``--at temp=27``, schematic, mid codes, 2.5 ns step). Every run gave one pulse a period.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f at its temperature (MHz)
     - f at 27 C (MHz)
     - t_f at 27 C (ns)
     - Swing margins at 27 C (V)
   * - ss_cold (ss, 1.62 V, -40 C)
     - 0.674
     - 0.952
     - 2.36
     - 0.464, 0.736
   * - ff_hot_low (ff, 1.62 V, 125 C)
     - 1.502
     - 1.071
     - 1.85
     - 0.380, 0.658
   * - ss_passives_low (ss, 1.62 V, -40 C, low passives)
     - 0.900
     - 1.289
     - 2.19
     - 0.462, 0.744
   * - ff_passives_high (ff, 1.98 V, 125 C, high passives)
     - 1.146
     - 0.830
     - 1.63
     - 0.398, 0.631

Every crossing now lies inside 0.65 to 1.5 MHz at 27 C. The least margin is at ff_passives_high,
0.180 MHz above the lower end. Its run on a 0.625 ns step (``--at temp=27 --at tstep=0.625n``)
gave 0.83002 against 0.83019 MHz, a change of 0.1 % of that margin, and t_f of 1.60 ns. The
frequency at a crossing's own temperature has no window, and the t_f of the two runs at 125 C
(1.01 and 1.39 ns) were not repeated on the finer step.

Delay figures of two crossings missed on the 2.5 ns step
--------------------------------------------------------

At ff, 1.62 V, 125 C fire_n falls slowly, and on the 2.5 ns step dis rose up to 0.55 ns before
the fire_n crossing in some periods and 1.3 ns after it in others. The oscillation deck read t_f as
0.75 ns and the upper swing margin as 0.244 V, against 1.60 ns and 0.278 V on a 0.625 ns step,
while the frequency moved only from 1.2722 to 1.2707 MHz. At ff, 1.98 V, 27 C with high passives,
timed_n was not seen crossing mid-supply within one discharge pulse of the 2.5 ns run, so that
pulse's release was taken from set_n 20 ns earlier and t_f read 5.31 ns. On the 0.625 ns step every
pulse ends 0.37 ns after the timer, t_f reads 2.00 ns and the frequency 0.6225 against 0.6226 MHz.
The delay figures of the crossings are therefore taken from the 0.625 ns runs where those were
made. At the sign-off corners the 2.5 ns step holds every figure (bench time note).

Supply figure followed the time step
------------------------------------

The supply bench of the present circuit at the fast corner and 27 C (schematic, each run from its
operating point) reads 0.704 C on a 10 ns step, 0.343 C on 2.5 ns and 0.331 C on 0.625 ns, with one
pulse a period in every run. The 10 ns step therefore moved the period by different amounts at
1.62, 1.8 and 1.98 V, and those differences alone made up half of the figure. The benches of the
whole circuit run on the 2.5 ns step, which costs about a quarter more CPU time than 10 ns (285
against 226 s for this run), and every transient figure is checked against 0.625 ns in the bench
time note.

Core current followed the supply
--------------------------------

I_core rose by 0.21 % over 1.62 to 1.98 V at 125 C and tt (0.25 % at ff with low resistors),
against a supply term of at most 0.18 % of f at 125 C that the trim budget allows. The sink
that feeds the PMOS cascode bias diode had its drain on that diode, so the cascode gate line,
and with it the drop across every unit source, followed VDD. The sink now has an LVT cascode from
V_PTAT, and the bias diode narrowed from w=4 to w=3.6 to give the unit sources back their
headroom at -40 C. I_core then moves by 0.135 % at tt and 0.172 % at ff with low resistors (DC
sweep of the core with the DAC and the mirror's input, schematic), and the frequency by 0.200 %
at 125 C and tt (supply bench, schematic), still above the budget's 0.18 %. Longer unit sources
(w=32 l=8) took the core to 0.116 % but bent I_core at ff and 125 C to 0.67 C, and longer
cascodes made it worse.

Curvature balance held only at the sign-off corners
---------------------------------------------------

The nonlinearity of the saturated-tail core is met at tt, slow and fast, but at the crossing
corners it reached 0.79 C (ss_cold), 1.84 C (ff_hot_low), 1.63 C (ss_passives_low) and 2.91 C
(ff_passives_high) with the final core (core_linearity bench, schematic), against 0.5 C. A
low resistor raises I_core and the bows of pairs 2 and 3, whose dense sides are in strong or
moderate inversion, and the ff transistors make pair 1 concave. The slow corner (ss, high
resistors) and the fast corner (ff, low resistors) pair the two effects so that they cancel.
The attempts, each from core-alone DC sweeps with V_TB from a source at nine combinations of
transistor and resistor corner (schematic):

#. The pair-2 dense side was widened from w=2.2 to 4.4 to move it toward moderate inversion,
   with R_S set again for the same I_core and the boost sinks swept from w=1.9 to 3.4. The
   worst combination improved from 2.77 to 2.61 C (ff, high resistors), while the fast corner
   went from 0.33 to 0.48 C or more.
#. The pair-1 devices were widened from w=7 to 14 and narrowed to 3.5 to change its inversion
   level. The bow of dV_1 at ff moved from -1.03 mV to -1.61 and -0.94 mV, and the spread
   between ss and ff stayed about 1 mV. Removing the pair-1 junctions changed nothing, so
   leakage is not the cause.
#. The two-level offset DAC, with less leakage at 125 C, together with the cascode on the bias
   sink and the narrower bias diode, changed the crossings from 0.60, 2.17, 1.49 and 3.25 C to
   the figures above (core_linearity bench).

The balance needs a convex term whose size follows I_core's current density and the transistor
corner as the pairs' bows do, for example dense sides in weak inversion with the boost ratio as
the only convex term. The limit stays pending at the crossings with 2.91 C as the best figure.

Offset range narrower than the mismatch spread
----------------------------------------------

The 0.28 mV string moved the reading by 0.21 C a code at tt, and a reviewer's run with a 0.5 mV
step read 0.36 to 0.39 C. The step was set to 0.25 mV, which gives 0.202 to 0.241 C a code at
tt, slow and fast (trim bench, 16 mismatch samples a corner, schematic). The 256 codes then
cover about 41 C of T_0, while the mismatch samples spread T_0 at mid code over about 21 C at
each corner, and the slow and fast samples sit higher than those of tt. The untrimmed codes
ran from 65 to 264, so one fast sample lies 8.8 codes beyond the range and the offset range is
missed. The nominal part at tt needs code 128 whatever the string's centre, because T_0n is
frozen from it at mid code. A larger step would break the 0.25 C aim, so the spread itself has to shrink: larger
pair and boost devices for less offset, or a higher slope, which shrinks every spread in degrees.

Offset spread set by the NMOS bias
----------------------------------

This is the third attempt at the offset range, after the triode-tail core and the 0.25 mV string
on the saturated-tail core. Gate shifts of every device of the core, weighted with the kit's
threshold mismatch (``make offset-spread``, tt, schematic), put the sigma of T_0 at 7.87 C, of
which 58 % of the variance came from the single NMOS bias diode (4.80 C) and its unit source
(3.55 C). Each pair and boost device, the remedy named in the previous note, held at most 4 %.
Every pair splits its tail as a difference of NMOS and PMOS units, so the offset of the one diode
that set every sink moved all three pair ratios together.

The bias is now eight whole branches of a unit source, its cascode and an NMOS diode in parallel,
and the boost reference four. Every device keeps its size and current density, so the nominal
core current is unchanged and the tt part still needs code 128.06 (trim bench, ``--samples 0``).
The estimate from gate shifts fell to 5.35 C, and the trim bench (16 mismatch samples a corner, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - One bias branch
     - Eight bias branches
   * - sigma of T_0 at mid code, tt / slow / fast
     - 7.13 / 7.66 / 6.39 C
     - 4.06 / 4.14 / 3.76 C
   * - untrimmed offset code, tt
     - 65.0 to 208.3
     - 96.6 to 201.6
   * - untrimmed offset code, slow
     - 88.1 to 223.0
     - 121.8 to 214.3
   * - untrimmed offset code, fast
     - 91.1 to 263.8
     - 136.9 to 255.7
   * - offset_step, worst
     - 0.241 C
     - 0.241 C
   * - gain_range at fast, worst
     - -25.8 LSB
     - 20.2 LSB
   * - supply current at tt
     - 29.5 uA
     - 39.6 uA

The offset range is still missed by 0.75 code at fast sample 11, which is the highest sample at
every corner. The nominal parts need codes 151 at slow and 168 at fast, against 128 at tt, and at
fast most of that offset comes from the gain mirror's ratio rising with temperature (core note).
A new netlist draws new samples, because the kit draws mismatch instance by instance, so the two
columns compare spreads and not single parts.

Three ways of enlarging single devices were tried on operating points and the core_linearity bench
(schematic) and dropped, because a change of length moves the threshold:

#. Stacks of two by two unit devices in series and parallel, at the unit's W/L, moved the
   intercept of I_core at tt by +15 C (bias source), -1.2 C (bias diode), -7.6 C (pair 1 dense
   side), +8.9 C (boost diode), -10 C (pair 3 source) and -3.0 C (pair 3 boost sinks).
#. Pair 1 at w=14 l=2 for all eighteen devices raised the nonlinearity to 0.668, 0.482 and
   0.910 C at tt, slow and fast, and a stacked pair 1 sink raised it to 0.351, 0.386 and 0.363 C.
#. Pair 3 at twice W and L kept the nonlinearity (0.265, 0.251 and 0.296 C) and took 0.3 C off the
   estimate, but moved the intercept by -2.6 C, about 16 codes. With the wide side at 1.41 and
   the dense side at 2 times W and L the intercept held, but the nonlinearity rose to 0.410, 0.424
   and 0.398 C.

Fast corner beyond the gain range
---------------------------------

The saturated-tail core runs the fast corner at 1.451 MHz at 27 C against 1.358 MHz with the
first core (oscillation bench, schematic). In the trim bench at the fast corner (16 mismatch
samples, schematic) one sample reached 1.543 MHz at 30 C and needed a gain ratio of 0.628, below
the mirror's lowest ratio of 0.630, so gain_range is missed by 25.8 LSB there. The core's current
at ff with low resistors is 1.28 times that at tt, and either that spread or the lower end of the
gain range has to give.

VTB sweep refused a loosely converged operating point
-----------------------------------------------------

In the first 16-sample runs of the trim bench (schematic, tt and fast), one sample at each corner was
refused because the polynomial through the 125 C VTB sweep missed a point by 2.3 and 5.3 ppm, against
the 2 ppm that the fit allows. A sweep of 25 points on the tt sample showed a single operating point
4.6 ppm off an otherwise smooth oscillator current. Newton iteration had stopped within the default
reltol of 1e-3. The core deck now sets reltol to 1e-4, which brings the misfit of both samples at
125 C under 1.3e-9 and costs no more CPU time.

Mirror operating points fell back to gmin stepping
--------------------------------------------------

At the slow and fast corners most of the seven operating points of the trim bench's mirror deck ran
out of the default 100 Newton iterations and fell back to dynamic gmin stepping, so the deck took
29.3 CPU s against 2.0 s at tt and a slow sample cost 62.5 CPU s. With 400 iterations allowed every
point converges directly in 2.4 s, and the currents agree with the gmin-stepped ones to 1e-5 of the
smallest leg (slow, sample 1). The gain figures of all 16 slow samples moved by 1.2e-5 of their value at most.

Bottom of the gain range above the fastest sample's need
--------------------------------------------------------

With a base of 19 cells and GAIN11 of 11, code 0 gave 0.633 of the mid-code output (0.630 at the
least with mismatch), and one fast sample of the saturated-tail core needed 0.628, so gain_range was
missed there. The base now holds 18 cells and GAIN11 12, which keeps the mid code at 30 cells and
puts code 0 at 0.600. The least significant step at code 0 grows by 19/18, and the overlap at the
carry into GAIN11 falls from 4.8 to 3.8 units against 0.21 unit of mismatch. In the trim bench with
the saturated-tail core (16 samples at tt, slow and fast, schematic) every sample was trimmed, the
worst gain_margin_lsb is 75 at fast and the worst gain_step_c 0.233 C at slow.

On the first core the passives crossings asked 0.537 of the mid code at ss_passives_low and 1.608 at
ff_passives_high (trim bench, no mismatch, schematic), because that core ran faster at ss than at ff
and the passives crossings add the resistor and capacitor corners to it. The figures of the
crossings with the saturated-tail core are in the gain mirror note.

Sweep point 37 ppm off after gmin stepping
------------------------------------------

With the DAC step raised to 0.28 mV the VTB sweep of the trim bench grew by 12 %, and at the slow
corner one mismatch sample was refused because its fit missed a point by 2.1 ppm. Nine and eleven
points with polynomials of degree six and eight gave the same kind of refusal in another sample
(5.9 ppm). Fitting with each point left out showed one operating point at 30 C lying 37 ppm off a
curve through the other ten, whose own residues were under 0.01 ppm. Its dynamic gmin stepping had
failed, and true gmin stepping stopped within the reltol of 1e-4, which on 3 uA allows up to
100 ppm. With reltol 1e-6 on the sweep the same deck fits every point within 0.002 ppm, and the
48 samples of tt, slow and fast all passed with nine points and degree six.

Offset step raised to use the range
-----------------------------------

After the top fine unit was shortened (design review, E2), the worst offset_step of 48 samples
was 0.212 C while one fast sample needed code 255.4, 0.4 code beyond the range (trim bench, 16
samples a corner, schematic, with the eight-branch bias). The step was raised from 0.25 to 0.28 mV,
which widens the range by 12 % and keeps every code under the 0.25 C aim. The saturation margins
of the core at 1.62 V moved by at most 1 mV at the new ends of the range (operating points at tt,
ss and ff, -40 and 125 C). The same 48 samples then needed codes 104.5 to 241.7 and gave
offset_step of at most 0.237 C at slow and offset_range of at least 13.3 codes at fast.

Core vias as wide as their metal
--------------------------------

The first wired core layout drew every via1, via2 and via3 as a square as wide as the track, stub
or trunk it joined. Magic's via layers include the enclosure, so no metal extended beyond them,
and Magic's full rules reported 3 333 errors, all of them via enclosure rules (make layout). The
vias are now drawn at the minimum sizes of 0.26, 0.28 and 0.32 um. That left 7 errors: a via2 at
the end of the VDD track under the capacitor, and the metal3 minimum area of the IOUT trunk,
which has a single track. The track end is now widened around its via, and every trunk is at
least 0.8 um long, which gave 0 errors.

Offset range at the passives crossings
--------------------------------------

Without mismatch the part at ss with low passives needed offset code 321.5 and the part at ff
with high passives code -29.0, against the range of 0 to 255 (trim bench, ``signoff sim
benches/crossings.toml trim --corner NAME --samples 0``, schematic, 0.28 mV step, res_high_po end
pieces on the string). The two lie on opposite sides of the range, 350 codes or 98 mV of V_TB
apart, while the 256 codes span 71.4 mV. The string divides VREF in one kind of poly, so V_TB
stays put at every corner, while the core's need moves with both corners. From the crossings with
typical passives (codes 209.8 at ss_cold and 40.0 at ff_hot_low) the transistor corner moves it by
about +23 mV at ss and -25 mV at ff, and the resistor corner by about +31 to +35 mV with low
resistors and -17 to -19 mV with high ones, because I_core and with it the current density of M7
and pair 2 follow R_S. The sign-off's slow (ss, high resistors) and fast (ff, low resistors)
corners pair the two so that they cancel, and the passives crossings pair them so that they add.

The attempts, each run with the command above at both passives crossings:

#. The step was raised from 0.28 to 0.29 mV, the largest that keeps one code under 0.25 C (0.237 C
   at slow with 0.28 mV). The margins became -60.4 LSB at ss_passives_low (code 315.4) and
   -23.9 LSB at ff_passives_high, with offset_step of 0.243 and 0.229 C. Moving the string's
   centre cannot help, because the two crossings need room on opposite sides. Closing the gap
   with the step alone would take about 0.385 mV, 0.33 C a code at slow. Not kept.
#. The bottom end pieces were made of res_generic_po at w=0.2, whose width the kit moves with the
   transistor corner's poly bias (about +18 % in resistance at ss and -13 % at ff). That poly
   rises faster with temperature than res_high_po (892 against 514 ppm/K in the kit's body
   coefficients), so the string's centre was raised by 6.21 mV to hold the typical part. The
   margins became -30.4 LSB at ss_passives_low (code 285.4) and +42.0 LSB at ff_passives_high,
   with offset_step of 0.188 and 0.241 C, and the typical part needed code 132.06
   (``signoff sim signoff/hadtsense.toml trim --corner tt --samples 0``). res_generic_po spreads
   with the resistor corner about as res_high_po does, so this follows the transistor corner
   only. Not kept.
#. The top end piece was changed as well, to li1 (res_generic_l1, w=0.17), which spreads by -30 %
   and +35 % at the passives crossings against -18 % and +18 % for res_high_po_0p35 (operating
   points at 30 C). V_TB now rises with low resistors and falls with high ones. The bottom poly
   was narrowed to w=0.18 and the centre raised by 7.7 mV, which puts the typical part at code
   128.23 (T_0 at mid code -205.64 C against T_0n of -205.66 C). The margins became +5.9 LSB at
   ss_passives_low (code 249.1) and +68.6 LSB at ff_passives_high, with offset_step of 0.183
   and 0.241 C. With the bottom poly at w=0.2 they were +1.3 and +61.8 LSB. Not kept, for the
   reasons below.

A variant of the third attempt with a quarter of the bottom end in res_xhigh_po, to cancel the
poly's temperature coefficient, gave the trim bench an operating point with V_TB at -0.64 V. The
kit's voltage coefficient of res_xhigh_po makes its body resistance negative with a few hundred
volts across it, and the DAC deck settled on that solution, so res_xhigh_po is not used.

The sign-off trim bench on the string of the third attempt (``signoff sim signoff/hadtsense.toml trim --corner
NAME -j 2``, 16 mismatch samples a corner, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed offset code
     - offset_range (LSB)
     - offset_step (C)
     - gain_range (LSB)
     - gain_step (C)
   * - tt
     - 76.8 to 187.4
     - 67.6
     - 0.221
     - 1337
     - 0.227
   * - slow
     - 61.7 to 181.0
     - 61.7
     - 0.189
     - 581
     - 0.234
   * - fast
     - 112.4 to 227.7
     - 27.3
     - 0.243
     - 59.5
     - 0.222

The new netlist draws new mismatch samples, and the sigma of T_0 at mid code came out at 5.32,
5.38 and 5.15 C at tt, slow and fast against 4.06, 4.14 and 3.76 C before. V_TB at mid code and
30 C spreads by only 0.70 mV (2.5 codes) sigma over the tt samples, so the DAC's own share is
small. The higher centre raises the frequency at mid code by about 2.4 %, so the gain range lost
margin at fast (59.5 against 134.9 LSB).

The other benches were run on that string at mid codes (schematic). The frequency at 27 C is
1.037 MHz at tt, 0.772 MHz at slow and 1.475 MHz at fast (1.013, 0.737 and 1.451 MHz before), and
1.421 and 0.796 MHz at ss_passives_low and ff_passives_high (1.289 and 0.830 MHz before), all
inside their windows (oscillation bench, with ``--at temp=27`` at the crossings). The
nonlinearity is 0.319, 0.244 and 0.411 C at tt, slow and fast (0.266, 0.253 and 0.294 C before),
and 0.70, 1.62, 1.40 and 2.67 C at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high
(core_linearity bench). supply_error reads 0.285, 0.400 and 0.303 C at tt, slow and fast
(supply bench), the supply current 40.5 uA at tt (current bench) and the start-up 0.75 us at
slow (startup bench). The core_loop and core_startup decks drive V_TB from a source and were not
run again.

The string of the third attempt was not kept. It moves the nominal parts of the passives crossings
inside the range, but the part at ss_passives_low sits 5.9 codes from the end, while the mismatch
samples of a corner spread over about 115 codes, so about half the parts of such a lot would
still lie outside. In exchange it gives V_TB a temperature coefficient of its own and takes margin from
binding rows at the sign-off corners: the nonlinearity at fast rises from 0.294 to 0.411 C against
0.5 C, frequency_typical at tt from 1.013 to 1.037 MHz against 1.05 MHz, frequency_corners at fast
from 1.451 to 1.475 MHz against 1.5 MHz, and gain_range at fast falls from 134.9 to 59.5 LSB. The
nonlinearity and the frequency both enter trim_error, which is not measured yet. It also rests on the kit's model of li1 and of the width of poly near its minimum, which
no sign-off row checks. The string keeps its res_high_po end pieces, and the case stays listed
with the first design's margins of -66.5 LSB at ss_passives_low and -29.0 LSB at
ff_passives_high. Covering both crossings with mismatch needs more codes at the same step, or a
core whose T_0 moves less with the two corners.

Gain mirror ratio over temperature
----------------------------------

The model bench showed the ramp current at mid codes bending far more than the core's current
(0.9 against 0.26 C at tt without mismatch), and the two-point error reaching 2.5 C at tt and
6.6 C at fast. With a fixed 3 uA at IIN and IOSC held at 0.3 V (tt, 1.8 V, schematic operating
points), the mirror's output rose from 2.37304 uA at 30 C to 2.39057 uA at 125 C (+0.75 %) and was
flat below 30 C. At 125 C the lvt mains' gate voltage is only 0.36 V, and the input leg must split
it between its main and its cascode. VPC from the l=10 diode left the input cascode with 0.03 V of
drain voltage (triode), so the input main ran at 0.33 V against 0.42 V for the output mains.
Resizing the bias diode alone (w=1 to 8, l=3 to 10) still left +0.2 to +0.3 % from 30 to 125 C,
because the mains then sat within about 5 kT/q of the end of weak-inversion saturation.

A plain-diode input with its cascode bias from a replica stack of mains and cascodes (so that
every output main's drain sits at VPB like the input's) flattened the ratio to a residual of
0.004 % about its line at tt, but left 0.22 % at ff with l=1 cascodes, and the startup bench at
slow and 125 C did not settle within its run, because VPC took about 6 us to come down. A second
version with cascodes of three w=1 l=3 fingers, a replica of eight mains under ten cascodes and a
start-up branch for VPC holds the residual within 0.03 % at tt, ss and ff (mirror_ratio design
runs, extracted core where the core feeds the mirror) and starts in 1.33 us at slow and -40 C. It
doubles supply_error (0.662 C at tt, 0.742 C at slow on a 0.625 ns step), moves the nominal tt part
to offset code 102, and has not had its fresh review, a model bench run or a new T_0n. It is not
in the design yet, and trim_error stays on the pending list.

Offset ratio taken as independent of the gain code
--------------------------------------------------

The datasheet, the production trim note and hadtsense.trim stated that the charge time scales as
1/I_osc, so that the tester's ratio P(30 C) / P(110 C) would not depend on the gain code. The
comparator's tail and recovery and the pulse timer are biased from copies of I_core, and their
share of the period does not scale with I_osc. Whole-circuit transients at gain codes 0 and 4095
(extracted core, other blocks schematic, 1.8 V, offset code 128, no mismatch, 30 and 110 C,
development runs and not a CI bench) put the two ratios 12.1 offset codes apart at tt, 11.4 at
slow and 21.2 at fast. At tt about 37 ns of the period at 30 C and 30 ns at 110 C does not scale
with I_osc, against t_fn = 1.66 ns. The tester reads the offset at mid gain and then moves the
gain, so a part trimmed far from mid gain misses the nominal line at its own trim points, by up
to 0.7 C at 30 C at tt in a model of the mismatch run. The model bench takes Q at the mid gain
code and leaves this error out. The documents now say that the ratio is read at mid gain and moves
with the gain code. The circuit is unchanged, and the error stays in trim_error on the pending
list.

Offset range read as met at fast
--------------------------------

The README and the datasheet gave offset_range as met, with 11.5 codes to spare at fast, from the
trim bench. That bench converts current to frequency with the charge per period Q at 30 C alone,
while Q changes with temperature. In the CI run the model bench's tester needs offset code 281.8
for fast sample 8 and rejects the part. A model of the fast mismatch run built from transistor DC
runs of the DAC, the core and the mirror (development runs) finds two of twelve samples beyond
code 255, the worst 38.5 codes beyond, and the part without mismatch already needs code 195 to
198. The documents now give offset_range as not met at fast. The trim bench still takes Q at
30 C, and the row stays on the pending list as offset_range_q.
