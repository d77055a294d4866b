* an inverter whose pull-up is a device type with no dose entry
.subckt unknown_device A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends unknown_device
