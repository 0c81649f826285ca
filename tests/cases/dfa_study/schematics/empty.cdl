.SUBCKT ilde_dfa_1 A A_N B B_N CIN CIN_N CLK VGND VNB VPB VPWR COUT COUT_N SUM SUM_N
* nothing inside
.ENDS
