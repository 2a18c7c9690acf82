* hadt_cs
.subckt hadt_cs VSS VG VCAS IOUT

XM7a d7 VG vs VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ three segments of w=4 l=2, near threshold at 3 uA
XM7b d7 VG vs VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XM7a
XM7c d7 VG vs VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XM7a
XMC IOUT VCAS d7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ weak inversion, lvt for a low vcas under the bias source at 1.62 V

* r_s, about 92 kohm in four segments for a common-centroid layout
XRS1 vs r1 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRS2 r1 r2 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRS3 r2 r3 VSS sky130_fd_pr__res_high_po_1p41 l=90
XRS4 r3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=90

.ends hadt_cs
