start-up of the whole circuit after a 10 us supply ramp
.include benches/macro.sp
.options klu
.param ofs=128 gain=2048
.param tstep=10n
.csparam tstep={tstep}

vsupply vdd 0 pwl(0 0 10u {vdd})

.control
save v(fout) v(vdd) v(xdut.iosc) v(vref) v(xdut.xosc.dis)
tran $&tstep 65u
let ramp = v(xdut.iosc)
let vref = v(vref)
let dis = v(xdut.xosc.dis)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(fout) v(vdd) ramp vref dis
.endc
.end
