core start-up after a supply ramp

VDD VDD 0 PWL(0 0 {ramp_us*1u} {vdd})

* dac stand-in at mid code, following the supply as the real string does
VTB tbsource 0 PWL(0 0 {ramp_us*1u} 0.497)
RTB tbsource vtb 100k

XCORE VDD 0 vtb core hadt_core
VMEAS iin core 0

* mirror input stand-in, its cascode gate 0.25 V under the diode
XPD x iin VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XPC iin pc x VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
VPC pc iin -0.25

* gear, because trapezoidal integration rang from step to step on the current by about 1 % at slow
.option method=gear
.tran 20n {(ramp_us+60)*1u} 0 100n

.control
run
set wr_singlescale
set wr_vecnames
wrdata core_startup.txt v(VDD) i(VMEAS)
.endc
.end
