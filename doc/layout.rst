Core layout
===========

The core layout (hadt_core) is drawn and wired by one Magic script, layout/hadt_core.tcl, from
the sky130A device generators. Every device of hadt_ptat and hadt_cs is placed as its own
instance at the netlist's type, W and L (parallel devices are repeated, never drawn with m), and
the result is flattened into the leaf cell hadt_core. The script then draws a tap ring around
every row, the two N-wells, every net with straight metal segments and the four port pins.
`make layout` writes build/hadt_core.gds and build/hadt_core.mag in about 2 s, and
`make layout-png` renders the picture below from that GDS with the kit's KLayout layer colours
(tools/layout_png.py).

.. image:: hadt_core_layout.png
   :alt: hadt_core layout, resistor row and MIM capacitor at the bottom, PMOS rows on top,
         metal3 trunks on the left

The script takes each device's nets from the block netlists (spice/hadt_ptat.spice and
spice/hadt_cs.spice), with the block ports renamed to the core's nets as spice/hadt_core.spice
connects them, so the layout follows the schematic without a second copy of its connections.

Devices
-------

Devices whose names begin with D are dummies at the ends of the matched rows.

=====================================  =======  ==========  =========
device                                 netlist  dummies     placed
=====================================  =======  ==========  =========
sky130_fd_pr__nfet_01v8                27       6           33
sky130_fd_pr__nfet_01v8_lvt            21       4           25
sky130_fd_pr__pfet_01v8_lvt            61       10          71
sky130_fd_pr__res_high_po_1p41 (l=90)  16       2           18
sky130_fd_pr__cap_mim_m3_1 (38 x 38)   1        0           1
total                                  126      22          148
=====================================  =======  ==========  =========

The placed column was counted in the Magic extraction of the wired cell that
`signoff extract signoff/hadt_core.toml hadt_core` writes.

Every MOS is generated with its gate contact on the top end only and with full-height metal1 over
the drain and the source, so a gate leaves upward and a drain or source leaves downward.

Floorplan
---------

Rows are centred on a common vertical axis and stacked from the bottom up, with 1.5 um between
devices. Each row sits in its own tap ring together with its wiring tracks, and neighbouring
rings are 1 um apart, except the 2.5 um between the pair 1 well and the VDD well. The NMOS rows
sit above the resistors and the PMOS rows on top.

===============================  ===========================================================
row (bottom to top)              contents
===============================  ===========================================================
resistors                        R_S (RS1 to RS4) and the replica string (RR1 to RR12), with
                                 the MIM capacitor to the right of the row
NMOS unit sinks                  MNB_1 to MNB_8, MNP, MS1, MT2a/b, MT3a/b
M7, lower                        M7c
M7, upper                        M7a, MR, M7b
NMOS cascodes                    MAC2, MRC, MNPC, MC, MAC3
pair 2                           MA2a to MA2f around MB2a/b
pair 3                           MA3a, MB3, MA3b, with MQ3K outside the dummies
boost                            MX_1 to MX_4 between MQ2S/MQ2D and MQ3S/MQ3D
NMOS start-up and bias           MU2, MU3, MU4, MCB, MQ2K
pair 1, two rows                 MB1a to MB1p around MA1a and MA1b
PMOS unit sources                MPR, MPN_1 to MPN_8, MXP_1 to MXP_4, MT1a/b, MS2, MS3, MQ2P,
                                 MQ2M, MQ3P, MQ3M
PMOS unit cascodes               in the column order of their sources, with dummies above
                                 the diodes MQ2P and MQ3P
PMOS bias and start-up           MPB, MPC, MU1
===============================  ===========================================================

The bounding box is 176.81 um by 320.35 um (56 702 um², the hadt_core.area_um2 figure of
`signoff run signoff/hadt_core.toml --only lvs`). The PMOS source row, 148.6 um across its ring,
is the widest row. The metal3 trunks take about 20 um more on the left, and the capacitor beside
the resistors sets the right edge.

Matching
--------

The resistor row holds 16 equal segments of res_high_po_1p41 at l = 90 um. R_S takes positions
3, 7, 10 and 14 of the 16 (counted from 1), which places its four segments in two mirror pairs
about the row centre, so R_S and the replica string share one centroid. In the NMOS sink row the
eight bias diodes (MNB) sit in mirror pairs about the centre, as do the tails of pair 2 (at the
ends) and pair 3 (at the centre). The replica segment MR is placed between M7a and M7b with M7c
below it, so M7 and MR share a centroid along the row axis. Each pair is placed with its dense
side in the middle of the row and its wide side split evenly on both sides. Pair 1 uses two rows
of eight MB1 devices with MA1a and MA1b in the centre column. In the PMOS unit rows the replica
source MPR is in the centre, and the eight MPN units, the four MXP units and the two MT1 tails
sit in mirror pairs about it. The boost mirror of pair 2 (MQ2P, MQ2M) and that of pair 3 (MQ3P,
MQ3M) mirror each other near the ends of the row.

The wiring moves no device. The tracks of matched devices are not balanced in length, so the
wiring resistance of a matched group is not equal across it.

Wiring
------

Every net is drawn as straight boxes, on three layers apart from the capacitor's top plate:

* metal1 stubs, one from each terminal to its track, with a via1 at the track
* metal2 tracks along each row, one a net on each side of the row
* metal3 trunks, vertical, left of all rings, with a via2 at each track of their net

The drain and source tracks of a row start just under the lowest top of a drain or source strip
in that row and go downward at 0.6 um pitch. Where a strip spans a track the via sits on the
strip, and a row with short devices or many nets continues its tracks in a channel under the
devices. The gate tracks lie above the tallest device of the row. A resistor's bottom contact
goes to the lower tracks and its top contact to the upper ones, and series segments alternate
their ends so that each link of R_S and of the replica string stays on one side of the row.

A net on the tracks of more than one row side gets a trunk. Trunks whose vertical spans are
more than 1 um apart share a column, which packs the other 34 trunks into 22 columns, and VTB
and IOUT take the two outer columns of their own. A net on one row side
only (a link between resistor segments, for example) stays on its track.

==========================  ===========  ============
item                        width (um)   pitch (um)
==========================  ===========  ============
metal1 stub                 0.32
metal2 track                0.32         0.6
metal3 trunk                0.4          0.8
via1, via2, via3 squares    0.26, 0.28,
                            0.32
==========================  ===========  ============

The vias are drawn at the minimum size of Magic's via layers, which include the enclosure, so
that the wider metal around them meets the enclosure rules.

Every dummy has all of its terminals on the net of its well or substrate: VSS for the NMOS and
resistor dummies, VDD for the PMOS dummies in the VDD well and s1 for DP1a to DP1d. Extraction
therefore finds them shorted, and LVS drops them.

The MIM capacitor XCC has its top plate on vbp and its bottom plate on VDD. A 0.8 um metal4
strip runs from the top plate to the vbp trunk and lands on it with a via3. A metal3 tab runs from
the bottom edge of the bottom plate down to the VDD track, which is the lowest track under the
resistor row, and lands on it with a via2 clear of the capacitor. No other metal3 comes near the
capacitor.

Tap rings and N-wells
---------------------

Every row is enclosed by its own tap ring, which is also the guard ring of the matched group in
that row. The ring is 0.5 um wide and 0.5 um off the devices and the tracks. Each side is a
straight box of tap diffusion, local interconnect and metal1 with a 0.2 um strip of licon and
mcon along its centre. Where a row has a track of the ring's net, that track crosses the left
side of the ring and lands on it with a via1. 0.5 um metal1 straps join neighbouring rings of the
same net at both ends of the narrower ring, and the NMOS cascode row, which has no VSS track, is
tied by its straps alone.

=======================  ==============  =======  ============================================
rows                     tap             net      well
=======================  ==============  =======  ============================================
resistors to NMOS bias   P+ (psubdiff)   VSS      substrate
pair 1, both rows        N+ (nsubdiff)   s1       own N-well, the body of MA1a/b, MB1a to MB1p
                                                  and their dummies
PMOS sources to bias     N+ (nsubdiff)   VDD      one N-well
=======================  ==============  =======  ============================================

The N-wells enclose their rings by 0.4 um, and the wells of neighbouring rows on the same net
meet in the middle of the ring gap. The 2.5 um between the pair 1 ring and the PMOS source ring
leaves 1.7 um between the two wells, above the 1.27 um N-well spacing of the kit. The resistor
ring also encloses the MIM capacitor.

Ports
-----

Every port is a metal label made a Magic port in the top cell.

======  ======  =============================================================================
port    layer   position
======  ======  =============================================================================
VDD     metal1  top side of the PMOS bias ring, at the centre
VSS     metal1  bottom side of the resistor ring, at its centre
VTB     metal2  left edge, at the left end of its gate track in the lower pair 1 row
IOUT    metal2  left edge, at the left end of its drain track in the NMOS cascode row
======  ======  =============================================================================

Checks
------

The figures below come from the runs named, on the GDS that `make layout` wrote.

======================  ================================================  ===========================
check                   run                                               result
======================  ================================================  ===========================
DRC, Magic              `make layout` (drc(full) style)                   0 errors
DRC, sign-off           `signoff run signoff/hadt_core.toml --only drc`   PASS (kit KLayout deck and
                                                                          Magic full rules)
LVS                     `signoff extract signoff/hadt_core.toml           netgen: circuits match
                        hadt_core`                                        uniquely, 59 devices and
                                                                          36 nets a side
LVS, sign-off           `signoff run signoff/hadt_core.toml --only lvs`   PASS
parasitics              `signoff run signoff/hadt_core.toml --only pex`   hadt_core.wiring_fF 2 841 fF
======================  ================================================  ===========================

The 59 devices of the match are those left after parallel devices and series resistors are
merged and the shorted dummies dropped. Most of the parasitic capacitance lies between VSS and
VDD (the rings and the N-wells), and vbp carries 369 fF besides the MIM capacitor (sum of the
coupling capacitors on each net in the extracted netlist of the pex run).

Not checked here: antenna rules and density (the sign-off does not run them on this cell) and
the current density of the wiring.

Extracted against schematic
---------------------------

The extraction is of capacitance only, so the extracted core holds the schematic's devices at the
same sizes and adds 458 wiring capacitors. The nonlinearity of core_linearity, a DC sweep, is
therefore the same on both to six digits:

=======  =====================  =====================
corner   schematic (C)          extracted (C)
=======  =====================  =====================
tt       0.265647               0.265647
slow     0.253864               0.253864
fast     0.293306               0.293306
=======  =====================  =====================

Both columns come from `signoff sim signoff/hadt_core.toml core_linearity --corner NAME`, with
`--schematic` for the first. The capacitances act in the transient benches only (oscillation,
supply, start-up and the loop and start-up benches of the core), whose figures on the extracted
core are in the bench time note and in the results of the README.

Before the tap rings were drawn the placed devices gave 187 Magic errors, all of them tap rules
(nwell.4, LU.2 and LU.3), because the devices are generated without their own guard rings.
