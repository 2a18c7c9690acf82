supply sensitivity of the whole circuit at mid codes
.include benches/macro.sp
.options klu
.param ofs=128 gain=2048
.param tstep=2.5n periods=6 warm=37
.csparam tstep={tstep}
.csparam periods={periods}
.csparam warm={warm}

* each run starts from its own operating point with the ramp held at zero
vsupply vdd 0 1.8
.ic v(xdut.iosc)=0

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)
let stop = periods * 1.4u

alter vsupply dc = 1.62
tran $&tstep $&stop
wrdata supply_1p62.txt v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)

alter vsupply dc = 1.98
tran $&tstep $&stop
wrdata supply_1p98.txt v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)

alter vsupply dc = 1.8
tran $&tstep $&stop
wrdata supply_1p80.txt v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)

* slope of the frequency for the conversion to degrees, 10 K above the row's 27 C
option temp=$&warm
tran $&tstep $&stop
wrdata supply_37c.txt v(fout) v(xdut.iosc) v(vref) v(xdut.xosc.dis)
.endc
.end
