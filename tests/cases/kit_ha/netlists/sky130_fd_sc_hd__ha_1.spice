* stand-in for build/extracted/sky130_fd_sc_hd__ha_1.spice: ports in another order
.subckt sky130_fd_sc_hd__ha_1 VPWR VGND VPB VNB SUM COUT B A
R1 A VGND 1e12
.ends sky130_fd_sc_hd__ha_1
