oscillation of the whole circuit at mid codes
.include benches/macro.sp
.param ofs=128 gain=2048

vsupply vdd 0 pwl(0 0 1u {vdd})

.control
save v(fout) v(vdd) i(vsupply) v(xdut.xosc.xcomp.ota) v(xdut.xosc.xcomp.out)
tran 2n 18u
let ota = v(xdut.xosc.xcomp.ota)
let trip = v(xdut.xosc.xcomp.out)
set wr_singlescale
set wr_vecnames
wrdata oscillation.txt v(fout) v(vdd) i(vsupply) ota trip
.endc
.end
