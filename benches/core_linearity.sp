core linearity over temperature at the mid offset code
* the dac is not drawn, so this bench brings its schematic where a configuration lists only the core
.include spice/hadt_dac.spice
.include benches/codes.sp
.param ofs=128 gain=2048

vsupply vdd 0 {vdd}
vbandgap vbg 0 0.6
rbandgap vbg vref 1k
xcodes vdd 0 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 gain0 gain1 gain2 gain3 gain4 gain5
+ gain6 gain7 gain8 gain9 gain10 gain11 hadt_bench_codes ofs={ofs} gain={gain}

xdac vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 vtb hadt_dac
xcore vdd 0 vtb core hadt_core
vmeas iin core 0

* mirror input: forty lvt unit cells as in hadt_mirror, fingered at the unit width, with the cascode
* gate held below the diode as the mirror's own bias branch holds it
xdiode x iin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode iin pc x vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
vcascode pc iin -0.25

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata core_linearity.txt i(vmeas)
.endc
.end
