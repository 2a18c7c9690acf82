oscillation of the whole circuit at mid codes
.include benches/macro.sp
.param ofs=128 gain=2048

vsupply vdd 0 pwl(0 0 1u {vdd})

.control
save v(fout) v(vdd) i(vsupply) v(xdut.xosc.xcomp.ota) v(xdut.xosc.xcomp.tail) v(xdut.xosc.fire_n)
+ v(xdut.xosc.dis) v(xdut.xosc.timed_n)
tran 10n 14u
let ota = v(xdut.xosc.xcomp.ota)
let tail = v(xdut.xosc.xcomp.tail)
let fire_n = v(xdut.xosc.fire_n)
let dis = v(xdut.xosc.dis)
let timed_n = v(xdut.xosc.timed_n)
set wr_singlescale
set wr_vecnames
wrdata oscillation.txt v(fout) v(vdd) i(vsupply) ota tail fire_n dis timed_n
.endc
.end
