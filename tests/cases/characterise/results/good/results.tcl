# written by characterise/char.tcl: one measured run a line
run {id 1 file run_0001.txt pin A edge rise state {B 0} slew 0 load 0 outputs {SUM {sense positive edge rise delay 3.12e-11 transition 2.05e-11 energy 1.81e-15}} energy 1.81e-15 charge 1.96e-15}
run {id 2 file run_0002.txt pin A edge rise state {B 0} slew 0 load 6 outputs {SUM {sense positive edge rise delay 1.184e-09 transition 1.912e-09 energy 2.04e-15}} energy 2.04e-15 charge 1.97e-15}
run {id 5 file run_0005.txt pin A edge rise state {B 1} slew 0 load 0 outputs {SUM {sense negative edge fall delay 2.87e-11 transition 1.53e-11 energy 9.5e-16} COUT {sense positive edge rise delay 3.55e-11 transition 2.31e-11 energy 9.5e-16}} energy 1.9e-15 charge 2.11e-15}
