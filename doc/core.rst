Core
====

The core (hadt_core) is a self-biased MOS PTAT voltage generator (hadt_ptat) driving the
common-source stage (hadt_cs). Its output current is

    I_core = (V_TB + dV_1 + dV_2 + dV_3 - V_GS7) / R_S

where V_TB comes from the offset DAC and dV_i is the gate-source difference of pair i. Every
current source of the generator is a cascoded copy of a replica branch, which holds one segment
of M7 over three times R_S, so the pairs are biased from a fixed share of I_core and the loop
closes on itself. A 0.8 pF MIM capacitor on the PMOS gate line makes that line the loop's
dominant pole. At power-up a start-up branch pulls the PMOS gate line and the cascode gates
low, until the NMOS bias appears and holds its kick node down.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Role
   * - pair 1
     - pfet_01v8_lvt, w=4 l=1, dense side 1, wide side 16, tail two units
     - lifts V_TB by about 0.16 V, weak inversion
   * - pair 2
     - nfet_01v8_lvt, w=1 l=8, size ratio 2, tail two units
     - main convex term, dense side in strong inversion
   * - pair 3
     - nfet_01v8, w=0.56 and 0.5, l=8, size ratio 2.24, tail two units
     - sets the balance of the curvature between tt and the fast corner
   * - M7
     - three nfet_01v8 w=4 l=2, LVT cascode w=10 l=1
     - common-source stage near threshold
   * - R_S
     - four res_high_po w=1 l=70 in series, about 92 kohm
     - source degeneration

Curvature
---------

A straight V_num over res_high_po bows by several degrees about its best-fit line, because the
resistor's own coefficients (+514 ppm/K and +1.22 ppm/K²) bend I_core. The pairs make V_num
convex to cancel it. The tails of pairs 2 and 3 run in triode, so the wide sides' share of the
tail current grows with temperature and the pairs' ratio K falls, which adds the convex term.
The hand model (``make curvature``, module hadtsense.curvature) follows these pairs with EKV
devices fitted at 27 C and the kit's TC1 and TC2. It gives 1.46 C of bow with res_high_po and
3.21 C with res_generic_po, while the simulated core reaches 0.34 C, so the model serves only
to rank the choices and set the starting sizes.

Poly type
---------

``make poly-study`` simulates the core at tt from -40 to 125 C in steps of 5 C, with V_TB held at
0.45 V through 100 kohm, once with R_S and the replica resistor in res_high_po and once with
res_generic_po segments of the same resistance. With the present core it gave:

.. list-table::
   :header-rows: 1

   * - R_S
     - I at -40 C (uA)
     - I at 27 C (uA)
     - I at 125 C (uA)
     - Nonlinearity (C)
   * - res_high_po
     - 2.551
     - 3.573
     - 5.063
     - 0.34
   * - res_generic_po
     - 2.685
     - 3.563
     - 4.721
     - 2.71

res_high_po is used. The figures are from the schematic.

Line and linearity
------------------

With the real offset DAC at mid code and the mirror's input as its load, the core_linearity bench
gives a nonlinearity of 0.416 C at tt (``signoff sim signoff/hadtsense.toml core_linearity
--corner tt``, schematic). At the default tolerances the bench's 85 C point sits about 700 ppm
low, and a development run of the same sweep with a tighter reltol gave 0.400 C. The slow and fast corners are judged in CI, and the README's table
holds the figures of the last CI run. The frequency at mid codes rises by 0.41 %/K at 27 C
(supply bench at tt, schematic), and its line through the 30 and 110 C points meets zero at -204.65 C (trim bench operating
points at tt without mismatch, schematic). This intercept is frozen as T_0n. It lies far below
the plan's -103 C, because the PTAT part of V_num is smaller against the constant part than
planned. Every error that scales the frequency reads larger by (T - T_0), which at 125 C is
about 330 K instead of 228 K.

Offset path
-----------

The offset code does not work yet. The tails of pairs 2 and 3 in triode carry the curvature,
and V_TB moves the current mainly through them, so it changes the gain more than the intercept.
Over all 256 codes T_0 moves by about 2.7 C, against an untrimmed spread from -215.6 to
-194.6 C over the 16 mismatch samples at tt, and the tester's ratio turns inside the range in
several samples. The design failure note has the cause and a second design, with saturated
tails and a boost current for the convex term, that works on the core alone. The four trim rows
stand on the pending list.
