* stand-in for build/extracted/ilde_fa_1.spice: ports only
.subckt ilde_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
R1 A VGND 1e12
.ends ilde_fa_1
