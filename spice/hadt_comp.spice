* hadt_comp
.subckt hadt_comp VDD VSS INP INN VPB VPC OUT

* tail source
XMTAIL tail_src VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=80 $ two units, 2 x I_core, for a short delay
XMTCAS tail VPC tail_src VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=80 $ mirror cascode scaled by two

* input pair
XMINP dio INP tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ wide for weak inversion, body on the tail for headroom
XMINN ota INN tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matches XMINP

* mirror load
XMLD dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ long for gain and matching
XMLO ota dio VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XMLD

* skewed inverter
* The pull-up is a cascoded copy of I_core rather than a pfet driven by ota,
* so the threshold is the nfet's own gate voltage and does not move with VDD.
XMSN OUT ota VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ strong, threshold near 0.6 V inside the ota swing
XMSP out_src VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=20 $ half a unit, weak, also caps the crowbar current
XMSC OUT VPC out_src VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=20 $ mirror cascode at half width

.ends hadt_comp
