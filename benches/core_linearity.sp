core linearity over temperature at the mid offset code

VDD VDD 0 {vdd}

* dac stand-in at mid code
VTB tbsource 0 0.45
RTB tbsource vtb 100k

XCORE VDD 0 vtb core hadt_core
VMEAS iin core 0

* mirror input stand-in
XPD x iin VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XPC iin pc x VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
VPC pc iin -0.25

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata core_linearity.txt i(VMEAS)
.endc
.end
