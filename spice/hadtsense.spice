* hadtsense
.subckt hadtsense VDD VSS VREF OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 GAIN6 GAIN7 GAIN8 GAIN9 GAIN10 GAIN11 FOUT

* offset trim
xdac VDD VSS VREF OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7 VTB hadt_dac

* sensing core
xcore VDD VSS VTB IOUT hadt_core

* gain trim
xmirror VDD VSS IOUT GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 GAIN6 GAIN7 GAIN8 GAIN9 GAIN10 GAIN11
+ IOSC VPB VPC hadt_mirror

* relaxation oscillator
xosc VDD VSS VREF IOSC VPB VPC FOUT hadt_osc

.ends hadtsense
