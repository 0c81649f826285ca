* stand-in for build/extracted/sky130_fd_sc_hd__fa_1.spice without its VPB port
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPWR COUT SUM
R1 A VGND 1e12
.ends sky130_fd_sc_hd__fa_1
