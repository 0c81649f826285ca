* stand-in for an extracted netlist with a pfet whose length is lost
.subckt no_length A VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1
.ends no_length
