* hadt_osc
.subckt hadt_osc VDD VSS VREF IOSC VPB VPC FOUT

* timing capacitor
XCT IOSC VSS sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF, about 0.99 MHz at the 2.8 uA that mid gain code gives at tt, dead time included

XCOMP VDD VSS IOSC VREF VPB VPC fire_n hadt_comp

* firing buffer
XMF1N fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong, so fire_n passes mid-rail before the latch sets
XMF1P fire fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, puts the threshold below mid-rail
XMF2N set_n fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set_n only holds the switch driver
XMF2P set_n fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nfet

* pulse latch
* The comparator sets done_n directly and pulse holds it low, so the stage commits to a whole pulse
* before the switch moves. The switch driver acts on done_n alone and never on set_n.
XMLTP done_n timed_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ releases done_n when the timer trips
XMLFP l_mid fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds done_n high while idle
XMLPP done_n pulse l_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches XMLFP
XMLTN done_n timed_n l_low VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong stack, the set edge is the critical one
XMLFN l_low fire VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XMLTN
XMLPN l_low pulse VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only holds the latch
XMPN pulse done_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small feedback inverter, light load on done_n
XMPP pulse done_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nfet

* switch driver
* dis stays high after the timer while set_n is still low, so the ramp is held at zero until the
* comparator has recovered, and dis_n keeps the timer from re-arming until then.
XMDP dis done_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ charges the switch gate in a fraction of a ns
XMDSP d_mid set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only holds dis
XMDTP dis timed_n d_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches XMDSP
XMDN dis done_n d_low VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ strong stack for a fast release
XMDSN d_low set_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matches XMDN
XMDTN d_low timed_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeps dis low while the timer recovers
XMRN dis_n dis VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ timer reset, minimum
XMRP dis_n dis VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nfet

* pulse timer
XMTS timer_src VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=10 $ quarter unit, I_core/4 sets the pulse width
XMTC timer VPC timer_src VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=10 $ mirror cascode at quarter width
XCTM timer VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 11 fF, linear and larger than the gate on it
XMTR timer dis_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, little junction on the timer
XMTD timed_n timer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trips at its own gate voltage, whatever the supply
XMTL timed_src VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=5 $ eighth unit, detector load
XMTLC timed_n VPC timed_src VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=5 $ mirror cascode at eighth width

* discharge switch
* Short stacked devices are used instead of one long device, because the
* channel charge dumped on the ramp at turn-off scales with the supply.
XMDIS1 IOSC dis dis_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ stack cuts leakage, 0.1 nA at 125 C fast
XMDIS2 dis_mid dis VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 0.9 ns reset time constant with XMDIS1

* output buffer
XMFN FOUT done_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small, keeps the load on done_n light
XMFP FOUT done_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nfet for similar edges into 50 fF

.ends hadt_osc
