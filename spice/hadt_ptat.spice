* hadt_ptat
.subckt hadt_ptat VDD VSS VTB VPTAT VCAS VBP

* replica of m7 and its cascode
XMPR vprs VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit source, lvt for headroom at 1.62 V, long l for matching
XMPRC VBP vpc vprs VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode, gate tied below so the diode keeps the same vds as every copy
XMRC VBP VCAS vrd VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as the m7 cascode and lvt like it, keeps the replica drain off the supply
XMR vrd VPTAT vsr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one segment of m7, so the replica runs at the core density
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
XMPN xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit
XMPNC vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode
XMNB vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ nmos unit, long l for matching of the sinks

* pmos cascode bias
XMNP vpc vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit sink
XMPB vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ quarter unit at full current, leaves about 0.2 V across every unit source

* pair 1, pmos, lifts the dac voltage
* weak to moderate inversion, because a strong-inversion pmos pair is concave and pushes s1 into the tail at 1.62 V
XMT1a xmt1as VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, two units
XMT1aC s1 vpc xmt1as VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode, short l for a low saturation voltage
XMT1b xmt1bs VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, two units
XMT1bC s1 vpc xmt1bs VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode, short l for a low saturation voltage
XMA1 VSS VTB s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ dense side, gate only load on vtb
XMB1a v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ k = 16, same device as xma1
XMB1b v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1c v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1d v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1e v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1f v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1g v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1h v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1i v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1j v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1k v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1l v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1m v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1n v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1o v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMB1p v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as xmb1a
XMS1 v1 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit sink

* pair 2, nmos lvt, the main convex term
* lvt keeps s2 above the tail's saturation voltage with v1 at only about 0.6 V
XMT2a s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMT2b s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMAC2 VDD VPTAT d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drain cascode, holds xma2 off the supply against dibl
XMA2a d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ wide side, two units
XMA2b d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as xma2a
XMB2 v2 v2 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ dense side, strong inversion, its bias rising with i_core makes dv convex
XMS2 xms2s VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit source
XMS2C v2 vpc xms2s VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode, short l for a low saturation voltage

* pair 3, nmos, trims the curvature
XMT3a s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMT3b s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ tail, two units
XMAC3 VDD VPTAT d3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drain cascode, as xmac2
XMA3a d3 v2 s3 VSS sky130_fd_pr__nfet_01v8 w=0.56 l=8 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 $ wide side, 2.24 times xmb3, balances the residue of tt against fast
XMA3b d3 v2 s3 VSS sky130_fd_pr__nfet_01v8 w=0.56 l=8 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 $ as xma3a
XMB3 VPTAT VPTAT s3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ dense side, narrow and long for a strongly convex dv
XMS3 xms3s VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit source
XMS3C VPTAT vpc xms3s VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit cascode, short l for a low saturation voltage

* m7 cascode bias
* xmcb sits on the replica source and runs far denser than the cascode, so m7 keeps 0.12 to 0.22 V across it.
* xmcb and both cascodes are lvt to hold vcas low, because at 1.62 V and 125 C xmpcc otherwise drops out
* and the change in the xmcb current that flows into vsr bends the core current up by several degrees.
XMPC vpcs VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ quarter unit
XMPCC VCAS vpc vpcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ quarter unit cascode
XMCB VCAS VCAS vsr VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ narrow and long for a high gate voltage, w sets the m7 headroom at -40 C

* loop compensation
XCC VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, makes the mirror gate line the dominant pole of the self-bias loop

* start-up
XMU1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, lvt so it still turns on at 1.62 V and -40 C
XMU2 kick vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ four units, holds kick near VSS from -40 C up
XMU3 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small, l=2 for low leakage once released
XMU4 vpc kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xmu3, pulls the cascode gates down too because the cascodes otherwise stay off with no current

.ends hadt_ptat
