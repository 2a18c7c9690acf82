oscillation of the whole circuit at mid codes
.include benches/macro.sp
.options klu
.param ofs=128 gain=2048
.param tstep=2.5n periods=10
.csparam tstep={tstep}
.csparam periods={periods}

* started from the operating point with the ramp held at zero, since this row needs no supply ramp
vsupply vdd 0 {vdd}
.ic v(xdut.iosc)=0

.control
save v(fout) v(vdd) i(vsupply) v(xdut.iosc) v(vref) v(xdut.xosc.xcomp.ota) v(xdut.xosc.xcomp.tail)
+ v(xdut.xosc.fire_n) v(xdut.xosc.dis) v(xdut.xosc.timed_n) v(xdut.xosc.set_n)
* a run of whole periods at the slowest corner's 0.8 MHz
let stop = periods * 1.3u
tran $&tstep $&stop
let ramp = v(xdut.iosc)
let vref = v(vref)
let ota = v(xdut.xosc.xcomp.ota)
let tail = v(xdut.xosc.xcomp.tail)
let fire_n = v(xdut.xosc.fire_n)
let dis = v(xdut.xosc.dis)
let timed_n = v(xdut.xosc.timed_n)
let set_n = v(xdut.xosc.set_n)
set wr_singlescale
set wr_vecnames
wrdata oscillation.txt v(fout) v(vdd) i(vsupply) ramp vref ota tail fire_n dis timed_n set_n
.endc
.end
