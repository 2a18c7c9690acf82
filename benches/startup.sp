start-up of the whole circuit after a 10 us supply ramp
.include benches/macro.sp
.param ofs=128 gain=2048

vsupply vdd 0 pwl(0 0 10u {vdd})

.control
save v(fout) v(vdd)
tran 10n 65u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(fout) v(vdd)
.endc
.end
