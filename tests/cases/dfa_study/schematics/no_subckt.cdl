* a schematic of another cell
.SUBCKT ilde_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
XN1 COUT A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
