.SUBCKT ilde_fill_4 VGND VNB VPB VPWR
.ENDS
