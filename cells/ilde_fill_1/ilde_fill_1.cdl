.SUBCKT ilde_fill_1 VGND VNB VPB VPWR
.ENDS
