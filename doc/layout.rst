Core layout
===========

The core layout (hadt_core) is drawn by one Magic script, layout/hadt_core.tcl, from the sky130A
device generators. Every device of hadt_ptat and hadt_cs is placed as its own instance at the
netlist's type, W and L (parallel devices are repeated, never drawn with m), and the result is
flattened into the leaf cell hadt_core. The script then draws a tap ring around every row, the
N-well over the PMOS rows and the four port pins. `make layout` writes build/hadt_core.gds and
build/hadt_core.mag in about 2 s.

The devices are not wired yet and the dummies are left floating, so the cell cannot be
extracted against the netlists.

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

The counts of the placed column, and every W and L, were read from a Magic extraction of the
placed cell.

Floorplan
---------

Rows are centred on a common vertical axis and stacked from the bottom up, with 1.5 um between
devices and 3 um between rows. The NMOS rows sit above the resistors and the PMOS rows on top.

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

The bounding box is 157.51 um by 282.95 um (44 567 um²) with the tap rings and the N-well. The
PMOS source row is the widest row and sets the left edge, and the capacitor beside the resistors
sets the right edge.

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

Tap rings and N-well
--------------------

Every row is enclosed by its own tap ring, which is also the guard ring of the matched group in
that row. The ring is 0.5 um wide and 0.5 um off the device outlines, so the rings of two
neighbouring rows leave 1 um of metal1 spacing in the 3 um row gap. Each side is a straight box
of tap diffusion, local interconnect and metal1 with a 0.2 um strip of licon and mcon along its
centre.

=======================  ==============  =====================================================
rows                     tap             connection
=======================  ==============  =====================================================
resistors to NMOS bias   P+ (psubdiff)   one ring per row, joined by metal1 straps to VSS
pair 1 to PMOS bias      N+ (nsubdiff)   one ring per row, joined by metal1 straps to VDD
=======================  ==============  =====================================================

The straps are 0.5 um wide and sit at both ends of the narrower of two neighbouring rings. The
N-well encloses every PMOS ring by 0.4 um, and the wells of neighbouring PMOS rows meet in the
middle of the row gap, so the five rows share one N-well. The resistor ring also encloses the
MIM capacitor.

Ports
-----

Every port is a metal label made a Magic port in the top cell.

======  ======  =============================================================================
port    layer   position
======  ======  =============================================================================
VDD     metal1  top side of the PMOS bias ring, at the centre
VSS     metal1  bottom side of the resistor ring, at its centre
VTB     metal2  1 um square on the left edge, 30 um above the bottom of the resistor row
IOUT    metal2  1 um square on the left edge, 20 um above the bottom of the resistor row
======  ======  =============================================================================

VTB and IOUT are not connected to the devices yet.

Design rule check
-----------------

Magic (drc(full) style) reports 0 errors on the cell. Before the tap rings were drawn the placed
devices gave 187 errors, all of them tap rules (nwell.4, LU.2 and LU.3), because the devices
are generated without their own guard rings.

Still to be drawn
-----------------

* wiring of every net with straight segments, from the devices to the rings and to the VTB and
  IOUT pins
* the ties of the dummies to their rails
* LVS of the extracted cell against spice/hadt_core.spice
* a rendered image (PNG) of the cell
