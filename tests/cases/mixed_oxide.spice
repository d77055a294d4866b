* an inverter pair, one thin-oxide lvt and one thick-oxide stage, with continuation lines
.subckt mixed_oxide A Y VGND VNB VPB VPWR
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1 as=0.1
+ w=0.65 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 as=0.1 w=1 l=0.15
* thick-oxide stage
X2 Y mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5
+ ad=0.2 as=0.2
+ w=0.75 l=0.5
C0 Y VGND 1e-15
.ends mixed_oxide
