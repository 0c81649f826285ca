# written by characterise/char.tcl: one measured run a line
run {id 1 file run_0001.txt pin A edge rise state {B 0} slew 0 load 0 outputs {SUM {sense positive edge rise delay 3.12e-11 transition 2.05e-11 energy 1.81e-15}} energy 1.81e-15 charge 1.96e-15} run
