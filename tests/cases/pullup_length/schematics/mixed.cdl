* a pull-up, a keeper and a pull-down, with the case of w and l varied
.SUBCKT mixed A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XK Y Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XQ Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
