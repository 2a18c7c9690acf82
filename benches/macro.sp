* the macro at codes ofs and gain, as the benches of the whole circuit place it
.include spice/hadtsense.spice
.include benches/codes.sp
.include benches/loads.sp

vbandgap vbg 0 0.6
rbandgap vbg vref 1k
xcodes vdd 0 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 gain0 gain1 gain2 gain3 gain4 gain5
+ gain6 gain7 gain8 gain9 gain10 gain11 hadt_bench_codes ofs={ofs} gain={gain}
xdut vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 gain0 gain1 gain2 gain3 gain4 gain5
+ gain6 gain7 gain8 gain9 gain10 gain11 fout hadtsense
cload fout 0 50f
