* hadt_ptat
.subckt hadt_ptat VDD VSS VTB VPTAT VCAS VBP

* replica branch
XMPR VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit mirror device, lvt for headroom at 1.62 V, long l against supply pull
XMR VBP VPTAT vsr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one segment of m7, so the replica runs at the core density
* three times r_s, so the replica carries a third of the core current
XRR1 vsr rr1 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po w=1 l=70
XRR12 rr11 VSS VSS sky130_fd_pr__res_high_po w=1 l=70

* nmos bias
XMPN vnb VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit
XMNB vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ nmos unit, long l for matching of the sinks

* pair 1, pmos, lifts the dac voltage
* lvt with body on the common source, because the gate sits at only 0.38 to 0.51 V
XMT1a s1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, two units
XMT1b s1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, two units
XMA1 VSS VTB s1 s1 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ dense side, moderate inversion, gate only load on vtb
XMB1 v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ k = 16, sets about 0.28 V at 27 C
XMS1 v1 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit sink

* pair 2, nmos
XMT2a s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMT2b s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMA2 VDD v1 s2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ wide, keeps s2 above 0.15 V for the tail
XMB2 v2 v2 s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ strong inversion, the convex side of the core
XMS2 v2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit source

* pair 3, nmos
XMT3a s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMT3b s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMA3 VDD v2 s3 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as pair 2
XMB3 VPTAT VPTAT s3 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as pair 2
XMS3 VPTAT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit source

* cascode bias
* xmcb sits on the replica source and runs far denser than the cascode, so m7 keeps about 0.15 V across it at every temperature
XMPC VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ quarter unit
XMCB VCAS VCAS vsr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum w, long l for a high gate voltage

* loop compensation
XCC VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, makes the mirror gate line the dominant pole of the self-bias loop

* start-up
XMU1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, lvt so it still turns on at 1.62 V and -40 C
XMU2 kick vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ four units, holds kick near VSS from -40 C up
XMU3 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small, l=2 for low leakage once released

.ends hadt_ptat
