Core layout
===========

The core layout (hadt_core) is drawn by one Magic script, layout/hadt_core.tcl, from the sky130A
device generators. Every device of hadt_ptat and hadt_cs is placed as its own instance at the
netlist's type, W and L (parallel devices are repeated, never drawn with m), and the result is
flattened into the leaf cell hadt_core. `make layout` writes build/hadt_core.gds and
build/hadt_core.mag in under 2 s.

The script places devices only. Wiring, guard rings, substrate and well taps, port labels and
the ties of the dummies are not drawn yet, so the cell cannot be extracted against the netlists.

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

The bounding box is 155.11 um by 280.55 um (43 516 um²). The PMOS source row is the widest row,
and the capacitor beside the resistors sets the right edge.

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

Design rule check
-----------------

Magic (drc(full) style) reports 187 errors on the placed cell. All of them are tap rules:
nwell.4 (every N-well needs a tap), LU.2 and LU.3 (diffusion within 15 um of a tap). The
devices are generated without their own guard rings because the guard rings are to be drawn
around each matched group.

Still to be drawn
-----------------

* wiring of every net with straight segments, and the ties of the dummies to their rails
* guard rings around the matched groups, with the substrate and N-well taps that clear the tap
  rules above
* labels on metal for the ports VDD, VSS, VTB and IOUT
* LVS of the extracted cell against spice/hadt_core.spice
