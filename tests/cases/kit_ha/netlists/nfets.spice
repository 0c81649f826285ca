* stand-in for an extracted netlist without a pfet
.subckt nfets A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
.ends nfets
