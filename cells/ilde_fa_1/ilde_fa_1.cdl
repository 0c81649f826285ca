* ilde_fa_1: SUM = A ^ B ^ CIN, COUT = MAJ(A, B, CIN), 28-transistor mirror adder
.SUBCKT ilde_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM

* carry, cob = !MAJ(A, B, CIN)
XNC cob CIN x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1 cob A x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC cob CIN px2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPA2 px2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPB2 px2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPA1 cob A px1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPB1 px1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* sum, sb = !(A ^ B ^ CIN)
XNSA sb A y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB y1 B y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSC y2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNPA sb A y3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNPB sb B y3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNPC sb CIN y3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK y3 cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPSA sb A py1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPSB py1 B py2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPSC py2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPPA sb A py3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPPB sb B py3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPPC sb CIN py3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPK py3 cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* output inverters
XNCO COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPCO COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XNSO SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPSO SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ENDS
