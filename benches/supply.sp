supply sensitivity of the whole circuit at mid codes
.include benches/macro.sp
.param ofs=128 gain=2048

vsupply vdd 0 pwl(0 0 1u 1.8)

.control
set wr_singlescale
set wr_vecnames
save v(fout)

alter @vsupply[pwl] = [ 0 0 1u 1.62 ]
tran 10n 12u
wrdata supply_1p62.txt v(fout)

alter @vsupply[pwl] = [ 0 0 1u 1.98 ]
tran 10n 12u
wrdata supply_1p98.txt v(fout)

alter @vsupply[pwl] = [ 0 0 1u 1.8 ]
tran 10n 12u
wrdata supply_1p80.txt v(fout)

* slope of the frequency for the conversion to degrees
option temp=37
tran 10n 12u
wrdata supply_37c.txt v(fout)
.endc
.end
