* hadt_ptat
.subckt hadt_ptat VDD VSS VTB VPTAT VCAS VBP

* replica of m7 and its cascode
XMPR vprs VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit source, lvt for headroom at 1.62 V, long l for matching, wide for a low saturation voltage at -40 C
XMPRC VBP vpc vprs VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMRC VBP VCAS vrd VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ as the m7 cascode, keeps the replica drain off the supply
XMR vrd VPTAT vsr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one segment of m7, so the replica runs at the core density
* three times r_s, so the replica carries a third of the core current
XRR1 vsr rr1 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRR12 rr11 VSS VSS sky130_fd_pr__res_high_po_1p41 l=90

* nmos bias
* every pmos source is a w=16 l=4 unit with a w=16 l=2 cascode from vpc.
* eight unit branches in parallel set vnb. one branch alone set every nmos sink against the pmos units and
* carried 58 % of the mismatch variance of t_0, and copies at the unit density average it without moving vnb
XMPN_1 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit, one of eight
XMPN_2 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_3 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_4 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_5 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_6 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_7 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPN_8 xmpns VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpn_1
XMPNC_1 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode, l=2 so that the copies follow vdd as little as the replica
XMPNC_2 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_3 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_4 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_5 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_6 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_7 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMPNC_8 vnb vpc xmpns VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmpnc_1
XMNB_1 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ nmos unit, wide and short so that every tail keeps 50 mV over its saturation voltage
XMNB_2 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_3 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_4 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_5 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_6 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_7 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1
XMNB_8 vnb vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as xmnb_1

* pmos cascode bias
XMNP xmnpd vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit sink
XMNPC vpc VPTAT xmnpd VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ cascode from vptat, because vpc otherwise follows vdd through this sink and with it the drop across every unit source
XMPB vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=4 ad=1.044 as=1.044 pd=7.78 ps=7.78 nf=1 $ under a quarter of the unit at a full unit, w balances the sources at -40 C against the replica cascode at 125 C and 1.62 V

* pair 1, pmos, lifts the dac voltage
* weak inversion with k = 8, so s1 stays under the tail cascode at 1.62 V and the top code
XMT1a xmt1as VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ tail, one unit
XMT1aC s1 vpc xmt1as VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMT1b xmt1bs VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ tail, one unit
XMT1bC s1 vpc xmt1bs VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMA1a VSS VTB s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ dense side, two units, gate only load on vtb
XMA1b VSS VTB s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xma1a
XMB1a v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ sixteen units against two give k = 8
XMB1b v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1c v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1d v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1e v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1f v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1g v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1h v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1i v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1j v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1k v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1l v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1m v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1n v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1o v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMB1p v1 v1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ as xmb1a
XMS1 v1 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one unit sink

* boost reference
* the lvt diode drives standard sinks, so their current grows faster than the unit when hot.
* four unit branches in parallel halve the offset of the diode and its source at the same density
XMXP_1 xmxps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ one unit source
XMXP_2 xmxps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxp_1
XMXP_3 xmxps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxp_1
XMXP_4 xmxps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxp_1
XMXPC_1 vx vpc xmxps VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMXPC_2 vx vpc xmxps VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxpc_1
XMXPC_3 vx vpc xmxps VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxpc_1
XMXPC_4 vx vpc xmxps VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmxpc_1
XMX_1 vx vx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ narrow lvt diode, w sets the boost's rise over temperature
XMX_2 vx vx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ as xmx_1
XMX_3 vx vx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ as xmx_1
XMX_4 vx vx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ as xmx_1

* pair 2, nmos, the main lift and convex term
* the tail is saturated, so vtb reaches v2 as an offset. the boost adds the same current to xmb2 and to
* the tail, so the wide side keeps its unit while the dense side's overdrive grows faster than t.
XMT2a s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, one unit sink
XMT2b s2 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, one unit sink
XMAC2 VDD VPTAT d2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ drain cascode, holds xma2 off the supply against dibl
XMA2a d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ wide side, six units in weak inversion, low vgs leaves s2 above the tail's saturation voltage
XMA2b d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as xma2a
XMA2c d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as xma2a
XMA2d d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as xma2a
XMA2e d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as xma2a
XMA2f d2 v1 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as xma2a
XMB2a v2 v2 s2 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ dense side, two units in strong inversion, w sets i_core
XMB2b v2 v2 s2 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ as xmb2a
XMS2 xms2s VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ one unit source
XMS2C v2 vpc xms2s VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMQ2S s2 vx VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1 $ boost into the tail, w sets the curvature
XMQ2D q2c vx VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1 $ as xmq2s, feeds the boost mirror through xmq2k
XMQ2P vq2 vq2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ boost mirror diode, unit size
XMQ2M xmq2s vq2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmq2p
XMQ2C v2 vpc xmq2s VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMQ2K vq2 v1 q2c VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ copy of the wide side, holds q2c at s2

* pair 3, nmos, trims the curvature
XMT3a s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, one unit sink
XMT3b s3 vnb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ tail, one unit sink
XMAC3 VDD VPTAT d3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ drain cascode, as xmac2
XMA3a d3 v2 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.74 l=4 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ wide side, 1.5 times denser than xmb3, balances the lift of pair 2
XMA3b d3 v2 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.74 l=4 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ as xma3a
XMB3 VPTAT VPTAT s3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.45 l=8 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nf=1 $ dense side, moderate inversion keeps s3 above the tail at the lowest code
XMS3 xms3s VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ one unit source, cascoded like the boost below so vptat does not follow vdd
XMQ3S s3 vx VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 $ boost into the tail, w sets the curvature
XMQ3D q3c vx VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 $ as xmq3s, feeds the boost mirror through xmq3k
XMQ3P vq3 vq3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ boost mirror diode, unit size
XMQ3M xmq3s vq3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as xmq3p
XMS3C VPTAT vpc xms3s VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMQ3C VPTAT vpc xmq3s VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ unit cascode
XMQ3K vq3 v2 q3c VSS sky130_fd_pr__nfet_01v8_lvt w=0.74 l=4 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ copy of one wide-side device, holds q3c near s3

* m7 cascode bias
* xmcb sits on the replica source and runs far denser than the cascode, so m7 keeps 0.1 to 0.2 V across it.
* the source is not cascoded, because vcas reaches 1.3 V at 1.62 V and 125 C and a cascode there drops out,
* and the change in the xmcb current that flows into vsr then bends the core current.
XMPC VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ quarter unit, uncascoded for room under vcas, long l so vdd barely moves it
XMCB VCAS VCAS vsr VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ narrow and long for a high gate voltage, w sets the m7 headroom at -40 C

* loop compensation
XCC VBP VDD sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ about 2.9 pF, makes the mirror gate line the dominant pole over the boost mirrors too. 1.8 pF overshot by 10 % at slow

* start-up
XMU1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, lvt so it still turns on at 1.62 V and -40 C
XMU2 kick vnb VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ four nmos units, holds kick near VSS from -40 C up
XMU3 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small, l=2 for low leakage once released
XMU4 vpc kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as xmu3, pulls the cascode gates down too because the cascodes otherwise stay off with no current

.ends hadt_ptat
