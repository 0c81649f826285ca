* stand-in for an extracted netlist: pfets at two lengths, one of them hvt
.subckt pfets A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.18
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.5
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.18
Cw0 A Y 1e-16
.ends pfets
