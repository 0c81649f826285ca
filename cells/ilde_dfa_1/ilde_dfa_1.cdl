* ilde_dfa_1: dual-rail DCVS full adder with clocked feet, precharge and stacked keepers; outputs low while CLK is low
.SUBCKT ilde_dfa_1 A A_N B B_N CIN CIN_N CLK VGND VNB VPB VPWR COUT COUT_N SUM SUM_N

* sum tree: sum_node falls when A ^ B ^ CIN, sum_n_node otherwise
XS1 sum_node A_N sx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2 sum_node A sx0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS3 sum_n_node A sx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS4 sum_n_node A_N sx0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS5 sx1 B_N sc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS6 sx1 B sc0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS7 sx0 B sc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS8 sx0 B_N sc0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS9 sc1 CIN sfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS10 sc0 CIN_N sfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFS1 sfoot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFS2 sfoot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* carry trees: cout_node falls on MAJ(A, B, CIN), cout_n_node on MAJ(A_N, B_N, CIN_N)
XC1 cout_node B ca VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2 ca A cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3 cout_node CIN cc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC4 cc A cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC5 cc B cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN1 cout_n_node B_N can VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN2 can A_N cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN3 cout_n_node CIN_N ccn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN4 ccn A_N cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN5 ccn B_N cfoot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC1 cfoot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC2 cfoot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* precharge
XPS sum_node CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPSN sum_n_node CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPC cout_node CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPCN cout_n_node CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* keepers: a switch on the node under a long device held on
XKS sum_node SUM ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XLS ks VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XKSN sum_n_node SUM_N ksn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XLSN ksn VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XKC cout_node COUT kc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XLC kc VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XKCN cout_n_node COUT_N kcn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XLCN kcn VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75

* output inverters
XOPS SUM sum_node VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XONS SUM sum_node VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPSN SUM_N sum_n_node VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XONSN SUM_N sum_n_node VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPC COUT cout_node VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XONC COUT cout_node VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPCN COUT_N cout_n_node VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XONCN COUT_N cout_n_node VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
