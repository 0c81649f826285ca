* ilde_ha_1: SUM = A ^ B, COUT = A & B
.SUBCKT ilde_ha_1 A B VGND VNB VPB VPWR COUT SUM

* nand2, n1 = !(A & B)
XNA n1 A x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* carry inverter
XNC COUT n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPC COUT n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* oai21, xn = !((A | B) & n1)
XNO xn n1 x2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOA x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOB x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPOA x3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPOB xn B x3 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPO xn n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* sum inverter
XNS SUM xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPS SUM xn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
