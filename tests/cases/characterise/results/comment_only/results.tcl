# written by characterise/char.tcl: one measured run a line
