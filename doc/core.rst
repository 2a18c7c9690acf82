Core
====

The core (hadt_core) is a self-biased MOS PTAT voltage generator (hadt_ptat) driving the
common-source stage (hadt_cs). Its output current is

    I_core = (V_TB + dV_1 + dV_2 + dV_3 - V_GS7) / R_S

where V_TB comes from the offset DAC and dV_i is the gate-source difference of pair i. Every
current source of the generator is a cascoded copy of a replica branch, which holds one segment
of M7 over three times R_S, so the pairs are biased from a fixed share of I_core and the loop
closes on itself. The tails of the three pairs run in saturation at every code, temperature and
corner, so V_TB reaches V_PTAT as an offset. The convex term comes from a boost current: LVT
diodes fed by four units drive standard NMOS sinks, whose current grows faster than the unit when
hot, and it is added to both the dense side and the tail of pairs 2 and 3. Every NMOS sink
mirrors eight NMOS diodes, each fed by its own unit source, because the offset between the NMOS
and PMOS units set most of the spread of T_0 (see Mismatch). A 2.9 pF MIM capacitor
on the PMOS gate line makes that line the loop's dominant pole over the boost mirrors. It was
sized on the core with one NMOS bias branch. With the eight branches the core_loop bench gave at
most 3e-5 % overshoot at tt, slow and fast even with the capacitor cut to 29 fF (a planted decimal
slip, schematic), so the gate capacitance of the parallel bias now also damps the loop. At
power-up a start-up branch pulls the PMOS gate line and the cascode gates low, until the NMOS bias
appears and holds its kick node down.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Role
   * - unit source
     - pfet_01v8_lvt w=16 l=4 under a w=16 l=2 cascode
     - every PMOS copy of the replica current
   * - NMOS bias
     - eight nfet_01v8 diodes w=8 l=2, each on one unit
     - gate line of every NMOS sink, w=8 l=2
   * - pair 1
     - pfet_01v8_lvt w=7 l=1, dense side 2, wide side 16, tail two units
     - lifts V_TB, weak inversion
   * - pair 2
     - wide side six nfet_01v8_lvt w=10 l=2, dense side two nfet_01v8 w=2.2 l=8, tail two units
     - main lift and convex term, dense side in strong inversion
   * - pair 3
     - wide side two nfet_01v8_lvt w=0.74 l=4, dense side nfet_01v8_lvt w=1.45 l=8, tail two units
     - balances the lift of pair 2 and trims the curvature
   * - boost
     - four nfet_01v8_lvt diodes w=1.7 l=4, each on one unit, nfet_01v8 sinks w=1.9 and w=0.7, l=2
     - convex term into pairs 2 and 3
   * - M7
     - three nfet_01v8 w=4 l=2, LVT cascode w=20 l=2
     - common-source stage near threshold
   * - R_S
     - four res_high_po_1p41 l=90 in series, about 85 kohm
     - source degeneration

The sink that feeds the PMOS cascode bias diode is cascoded from V_PTAT. Without that cascode the
cascode gate line followed VDD through the sink's drain voltage, and the copies with it.

Results
-------

Every figure below is from the schematic, with the offset DAC at mid code unless a source is
named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - nonlinearity
     - 0.266 C tt, 0.253 C slow, 0.294 C fast
     - ``signoff sim signoff/hadtsense.toml core_linearity --corner tt,slow,fast``
   * - nonlinearity at the crossing corners
     - 0.788 C ss_cold, 1.841 C ff_hot_low, 1.625 C ss_passives_low, 2.914 C ff_passives_high
     - ``signoff sim benches/crossings.toml core_linearity --corner NAME``
   * - loop overshoot
     - 4.3e-6 % tt, 6.5e-6 % slow, 1.2e-5 % fast
     - core_loop bench
   * - start-up error 10 us after the ramp
     - 9.7e-4 % at slow with the 1 us ramp, below 1.1e-6 % at tt and fast and with the 1000 us
       ramp
     - core_startup bench
   * - frequency at 27 C, mid codes
     - 1.013 MHz tt, 0.737 MHz slow, 1.451 MHz fast, t_f 1.657 ns at tt
     - oscillation bench
   * - supply current
     - 39.6 uA (29.5 uA with one NMOS bias branch and one boost reference)
     - current bench at tt
   * - frequency change over 1.62 to 1.98 V
     - 0.268 C at 27 C, and 0.156 % of f at 125 C read from the three supply runs of the same
       bench with ``--at temp=125`` (0.283 C and 0.200 % with one NMOS bias branch, 0.266 % at
       125 C before the cascode on the bias sink)
     - supply bench at tt, 2.5 ns step, not repeated on a finer step
   * - I_core change over 1.62 to 1.98 V at 125 C
     - 0.135 % tt, 0.172 % ff with low passives (0.210 % and 0.253 % before the cascode on the
       bias sink)
     - core with the DAC at mid code and the mirror's input as load, DC sweep of VDD, with one
       NMOS bias branch

The transient figures were checked on a step four times finer at the corner with the least
margin. The core_loop overshoot at fast went from 1.2e-5 % on the 10 ns step to 1.6e-7 % on a
2.5 ns step, and the core_startup error at slow with a 1 us ramp from 9.7e-4 % on the 20 ns step
to 1.0e-3 % on a 5 ns step, against the limits of 10 % and 1 %. With one NMOS bias branch the
start-up error there was 7.0e-7 %. I_core now lies 2.0 % below its final value 4 us after the
ramp and rises back, where the single branch approached from above (8.7e-7 % in a run of the same
bench on the earlier netlist), and the cause has not been traced.

The slow nonlinearity of the earlier run, 0.285 C, came from one point of its temperature sweep
(30 C) that settled 3.4e-4 away from a smooth current. The other points agree with the present
run to 1e-8, as the parallel branches leave every node voltage where it was.

Curvature across the corners
----------------------------

A straight V_num over res_high_po bows by several degrees about its best-fit line, because the
resistor's own coefficients (+514 ppm/K and +1.22 ppm/K²) bend I_core. The convex part of V_num
cancels that bow only at one current density of the pairs and of M7. Both the resistor corner and
the transistor corner move the balance:

* The resistor corner changes R_S and the replica by about 15 %, and I_core with them, while its
  relative temperature coefficients stay. The bows of dV_2 and dV_3, whose dense sides are in
  strong or moderate inversion, grow with the current, so a low resistor makes I_core convex and
  a high one makes it concave.
* The fast transistor corner makes dV_1 concave (bow of -1.0 mV at ff against -0.3 mV at tt,
  both with nominal resistors), and the LVT-to-standard threshold gap that sets the boost
  current moves with the transistor corner.

At the sign-off's slow corner (ss with high resistors) and fast corner (ff with low resistors) the
two effects cancel, which is why those corners hold while the crossings do not. The hand model
(``make curvature``, module hadtsense.curvature) follows the pairs with EKV devices fitted at
27 C and the kit's TC1 and TC2, and serves only to rank choices. Attempts to make the balance hold
at the crossings are listed in the design failures.

Mismatch
--------

The kit's mismatch models vary only the threshold of each MOS, with a sigma of A_VT / sqrt(W L)
and A_VT of 3.356 mV um (nfet_01v8), 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt).
``make offset-spread`` (tools/offset_spread.py) shifts the gate of each device of the core by 2 mV
in turn and takes the change of the intercept T_0 of I_core from operating points at 30 and 110 C
(tt, V_TB at 0.4954 V, schematic). Its product with the device's sigma is the device's share of the
sigma of T_0, and the root sum of squares stands for the whole spread.

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma of T_0, one NMOS bias branch (C)
     - Sigma of T_0, eight branches (C)
   * - NMOS bias diode, w=8 l=2
     - 4.80
     - 1.72 (eight diodes)
   * - its unit source
     - 3.55
     - 1.24 (eight sources)
   * - pair 1 sink, w=8 l=2
     - 1.77
     - 1.77
   * - pair 3 unit source
     - 1.55
     - 1.55
   * - pair 3 boost sink XMQ3D, w=0.7 l=2
     - 1.48
     - 1.48
   * - pair 1 dense side, each of two, w=7 l=1
     - 1.25
     - 1.25
   * - boost diode, w=1.7 l=4
     - 1.18
     - 0.58 (four diodes)
   * - pair 3 dense side, w=1.45 l=8
     - 1.11
     - 1.11
   * - every device
     - 7.87
     - 5.35

Each pair splits its tail as a difference of NMOS and PMOS units (the wide sides of pairs 2 and 3
carry two sinks less one source, the dense side of pair 1 two sources less one sink), so an
offset between the two kinds of unit moves every pair ratio by about twice as much, in the same
direction.
The single NMOS diode set that offset for every sink and carried 58 % of the variance. The bias
is now eight whole branches of a unit source and an NMOS diode, and the boost reference four, in
parallel. Every device keeps its size and current, so V_nb, V_x and the nominal core current are
unchanged. Devices were not scaled in W and L, because the shifts of threshold with length moved
the nominal T_0 or the curvature balance (see the design failures).

Offset DAC
----------

The DAC (hadt_dac, typed out by tools/gen_dac.py) is a string of two levels with a step of
0.28 mV. A coarse string of 16 res_high_po_1p41 units of 4.48 mV each carries 2 uA between long res_high_po_0p35 end pieces from
VREF to VSS. Two switch trees on OFS[7:4] connect a fine string of 16 res_high_po_0p35 units of
50 kohm across the selected coarse unit, and a third tree on OFS[3:0] selects one fine tap for
VTB. The fine string carries about 5 nA, so it loads the coarse unit by about 0.25 % and the drop
across the coarse trees stays small against a fine unit. Every path passes the same number of
switches, so the drop is the same at every coarse code. The fine current also flows through both
coarse trees (about 7.5 kohm together at tt and 30 C), which made every coarse carry 1.2 times a
fine step, so the top fine unit is shortened by that resistance (l=41.75 against 49.29). The step
was first 0.25 mV and was raised to 0.28 mV to cover the fast samples (design failures). The
figures of the table below the step row were taken with 0.25 mV and one NMOS bias branch unless
they say otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - step
     - 0.242 to 0.255 mV mean, 0.227 to 0.311 mV between any two codes before the top fine unit
       was shortened; carries of 0.243 to 0.257 mV at 30 C after it (tt, ss with high and ff with
       low resistors)
     - operating points of all 256 codes at -40, 27, 30, 110 and 125 C, tt, ss with high and ff
       with low or nominal resistors
   * - mid code
     - 0.4954 V at tt and 27 C with 1 kohm in series with VREF
     - as above
   * - leakage residue at 125 C
     - 0.06 to 0.13 mV over all codes at tt, ss with high and ff with low, nominal and high
       resistors, worst at fine taps 7 to 9 (0.49 to 0.60 mV with the previous 256-tap string at
       tt and ff)
     - departure of VTB at 125 C from the line through 30 and 110 C, operating points of the DAC
   * - reading change a code, 0.28 mV step
     - 0.213 to 0.227 C tt, 0.224 to 0.237 C slow, 0.198 to 0.214 C fast
     - trim bench at tt, slow and fast, 16 mismatch samples each, eight bias branches
   * - untrimmed offset code, 0.28 mV step
     - 104.5 to 193.7 at tt, 127.2 to 205.7 at slow, 141.0 to 241.7 at fast
     - as above
   * - reading change a code
     - 0.216 to 0.230 C tt, 0.227 to 0.241 C slow, 0.201 to 0.217 C fast
     - trim bench at tt, slow and fast, 16 mismatch samples each
   * - untrimmed offset code
     - 96.6 to 201.6 at tt, 121.8 to 214.3 at slow, 136.9 to 255.7 at fast
     - as above
   * - T_0 at mid code
     - -210.4 to -195.1 C tt, -206.6 to -191.4 C slow, -204.8 to -190.9 C fast
     - as above
   * - sigma of T_0 at mid code
     - 4.06 C tt, 4.14 C slow, 3.76 C fast (7.13, 7.66 and 6.39 C with one NMOS bias branch)
     - as above
   * - untrimmed offset code without mismatch
     - 128.06 tt, 150.86 slow, 168.4 fast
     - trim bench with ``--samples 0``

One code moves T_0 by about 0.16 C, and the reading by at most 0.24 C. The 256 codes cover about
41 C of T_0, while the mismatch samples spread T_0 at mid code over about 15 C at each corner.
The nominal part at tt needs code 128 by the definition of T_0n, and the nominal parts of the slow
and fast corners need codes 151 and 168. The untrimmed codes therefore run from 96.6 to 255.7,
and one fast sample (sample 11, the highest at every corner) lies 0.75 code beyond the range.
Their span of 159 codes would fit with 48 codes to spare at either end, but the string cannot be
moved against the nominal part, because T_0n moves with it.

The fast corner's offset comes from the gain mirror, the slow corner's from the core. Without
mismatch the intercept of I_core itself is -209.5 C at tt, -202.0 C at slow and -211.4 C at
fast, while the mirror's ratio I_osc / I_core rises from 30 to 110 C by 0.47 % at tt, 0.09 % at
slow and 1.21 % at fast (operating points of the trim bench at mid codes, ``--samples 0``). The
intercept of I_osc is then -205.1 C at tt, -201.2 C at slow and -200.2 C at fast. The trim bench reads the DAC as 16 operating points a temperature, one
for each coarse code, and the oscillation bench ran in 87 CPU seconds against 191 with the
256-tap string (13 us transient at tt).

Nominal line
------------

The tester's nominal line uses two constants frozen in hadtsense/constants.py from this core at tt,
mid codes and without mismatch (schematic).

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Run
   * - t_fn
     - 1.66 ns
     - t_f_ns of the oscillation bench at tt (1.6557 ns)
   * - T_0n
     - -205.66 C
     - t0_mid_codes_c of the trim bench at tt with ``--samples 0``, after t_fn was frozen

T_0n lies far below the plan's -103 C, because the PTAT part of V_num is small against the
constant part. Every error that scales the frequency reads larger by (T - T_0), which at 125 C
is about 331 K instead of 228 K. Raising the slope toward a T_0 near -103 C would need about
twice the PTAT voltage at the same I_core: a larger pair ratio in pair 1 or a fourth pair, with
R_S and the current density of M7 chosen again, the curvature balance found again, and the DAC
step halved in volts to keep the same step in degrees. That redesign has not been started.

Poly type
---------

``make poly-study`` simulates the core at tt from -40 to 125 C with V_TB held through 100 kohm,
once with R_S and the replica resistor in res_high_po and once with res_generic_po segments of the
same resistance. With the first core (triode tails, schematic) res_high_po gave 0.34 C and
res_generic_po 2.71 C, so res_high_po is used. The study has not been run on the present core.
