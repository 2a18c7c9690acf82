core self-bias loop step response

VDD VDD 0 {vdd}

* dac stand-in at mid code
VTB tbsource 0 0.497
RTB tbsource vtb 100k

XCORE VDD 0 vtb core hadt_core
VMEAS iin core 0

* 0.1 uA step out of the replica diode, a tenth of its current. the loop node is inner to the
* core, and ngspice names it xcore.vbp once flattened, so the source reaches it by that name
ISTEP xcore.vbp 0 PULSE(0 0.1u 20u 10n 10n 1 2)

* mirror input stand-in
XPD x iin VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XPC iin pc x VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
VPC pc iin -0.25

.tran 10n 60u 0 20n

.control
run
set wr_singlescale
set wr_vecnames
wrdata core_loop.txt i(VMEAS)
.endc
.end
