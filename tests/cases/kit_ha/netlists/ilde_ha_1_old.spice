* stand-in for build/extracted/ilde_ha_1_old.spice: ports only
.subckt ilde_ha_1_old A B VGND VNB VPB VPWR COUT SUM
R1 A VGND 1e12
.ends ilde_ha_1_old
