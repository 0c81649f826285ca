* stand-in of ilde_cmp42_1: the first full adder takes X2, X3 and X4, the
* second X1, the inner sum and CIN; ilde_fa_1 comes from its extraction
.subckt cmp42_standin X1 X2 X3 X4 CIN VGND VNB VPB VPWR CARRY COUT SUM
xfirst X2 X3 X4 VGND VNB VPB VPWR COUT inner ilde_fa_1
xsecond X1 inner CIN VGND VNB VPB VPWR CARRY SUM ilde_fa_1
.ends
