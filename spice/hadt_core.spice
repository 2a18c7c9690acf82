* hadt_core
.subckt hadt_core VDD VSS VTB IOUT
XPTAT VDD VSS VTB vptat vcas vbp hadt_ptat
XCS VSS vptat vcas IOUT hadt_cs
.ends hadt_core
