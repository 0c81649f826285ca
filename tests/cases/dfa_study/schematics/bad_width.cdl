.SUBCKT ilde_dfa_1 A A_N B B_N CIN CIN_N CLK VGND VNB VPB VPWR COUT COUT_N SUM SUM_N
XS1 sum_node A_N sx1 VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15
.ENDS
