* ilde_dfa_1 held with CLK high for 100 us on each of the 8 vectors, written by benches/dfa_benches.py
.option reltol=1e-4 method=gear

vvdd vdd 0 {vdd}
xdut a a_n b b_n cin cin_n clk 0 0 vdd vdd cout cout_n sum sum_n ilde_dfa_1
csum sum 0 3.4f
csum_n sum_n 0 3.4f
ccout cout 0 3.4f
ccout_n cout_n 0 3.4f

* vectors 000 to 111, each set in precharge and held for the whole slot
vclk clk 0 pwl(0n 0 2n 0 2.0885n {vdd} 100002.0885n {vdd} 100002.177n 0 100004.0885n 0 100004.177n {vdd}
+ 200004.177n {vdd} 200004.2655n 0 200006.177n 0 200006.2655n {vdd} 300006.2655n {vdd} 300006.354n 0
+ 300008.2655n 0 300008.354n {vdd} 400008.354n {vdd} 400008.4425n 0 400010.354n 0 400010.4425n {vdd}
+ 500010.4425n {vdd} 500010.531n 0 500012.4425n 0 500012.531n {vdd} 600012.531n {vdd} 600012.6195n 0
+ 600014.531n 0 600014.6195n {vdd} 700014.6195n {vdd} 700014.708n 0 700016.6195n 0 700016.708n {vdd}
+ 800016.708n {vdd} 800016.7965n 0)
va a 0 pwl(0n 0 400008.954n 0 400009.0425n {vdd} 500010.7425n {vdd} 500010.831n 0 500011.0425n 0
+ 500011.131n {vdd} 600012.831n {vdd} 600012.9195n 0 600013.131n 0 600013.2195n {vdd}
+ 700014.9195n {vdd} 700015.008n 0 700015.2195n 0 700015.308n {vdd} 800017.008n {vdd} 800017.0965n 0)
va_n a_n 0 pwl(0n 0 0.6n 0 0.6885n {vdd} 100002.3885n {vdd} 100002.477n 0 100002.6885n 0 100002.777n {vdd}
+ 200004.477n {vdd} 200004.5655n 0 200004.777n 0 200004.8655n {vdd} 300006.5655n {vdd} 300006.654n 0
+ 300006.8655n 0 300006.954n {vdd} 400008.654n {vdd} 400008.7425n 0)
vb b 0 pwl(0n 0 200004.777n 0 200004.8655n {vdd} 300006.5655n {vdd} 300006.654n 0 300006.8655n 0
+ 300006.954n {vdd} 400008.654n {vdd} 400008.7425n 0 600013.131n 0 600013.2195n {vdd}
+ 700014.9195n {vdd} 700015.008n 0 700015.2195n 0 700015.308n {vdd} 800017.008n {vdd} 800017.0965n 0)
vb_n b_n 0 pwl(0n 0 0.6n 0 0.6885n {vdd} 100002.3885n {vdd} 100002.477n 0 100002.6885n 0 100002.777n {vdd}
+ 200004.477n {vdd} 200004.5655n 0 400008.954n 0 400009.0425n {vdd} 500010.7425n {vdd} 500010.831n 0
+ 500011.0425n 0 500011.131n {vdd} 600012.831n {vdd} 600012.9195n 0)
vcin cin 0 pwl(0n 0 100002.6885n 0 100002.777n {vdd} 200004.477n {vdd} 200004.5655n 0 300006.8655n 0
+ 300006.954n {vdd} 400008.654n {vdd} 400008.7425n 0 500011.0425n 0 500011.131n {vdd}
+ 600012.831n {vdd} 600012.9195n 0 700015.2195n 0 700015.308n {vdd} 800017.008n {vdd} 800017.0965n 0)
vcin_n cin_n 0 pwl(0n 0 0.6n 0 0.6885n {vdd} 100002.3885n {vdd} 100002.477n 0 200004.777n 0 200004.8655n {vdd}
+ 300006.5655n {vdd} 300006.654n 0 400008.954n 0 400009.0425n {vdd} 500010.7425n {vdd} 500010.831n 0
+ 600013.131n 0 600013.2195n {vdd} 700014.9195n {vdd} 700015.008n 0)

* switching points: a second instance with its four dynamic nodes forced from one swept source. A node's
* switching point is the input at which its output inverter's output equals the input, in 5 mV steps.
* CLK and every rail of the instance are high, so that no inner node floats.
xprobe vdd vdd vdd vdd vdd vdd vdd 0 0 vdd vdd probe_cout probe_cout_n probe_sum probe_sum_n ilde_dfa_1
vsweep sweep 0 0
vforce_sum_node sweep xprobe.sum_node 0
vforce_sum_n_node sweep xprobe.sum_n_node 0
vforce_cout_node sweep xprobe.cout_node 0
vforce_cout_n_node sweep xprobe.cout_n_node 0

.control
set num_threads=1
op
let supply = v(vdd)
dc vsweep 0 $&supply 5m
meas dc sum_node_switch when v(probe_sum)=v(sweep) cross=1
meas dc sum_n_node_switch when v(probe_sum_n)=v(sweep) cross=1
meas dc cout_node_switch when v(probe_cout)=v(sweep) cross=1
meas dc cout_n_node_switch when v(probe_cout_n)=v(sweep) cross=1

tran 10p 800018.708n 0 100n
meas tran supply find v(vdd) at=1n
* vector 000, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_0 min v(xdut.sum_node) from=3.0885n to=100002.0885n
meas tran sum_node_end_0 find v(xdut.sum_node) at=100002.0885n
meas tran sum_n_node_low_0 min v(xdut.sum_n_node) from=3.0885n to=100002.0885n
meas tran sum_n_node_end_0 find v(xdut.sum_n_node) at=100002.0885n
meas tran cout_node_low_0 min v(xdut.cout_node) from=3.0885n to=100002.0885n
meas tran cout_node_end_0 find v(xdut.cout_node) at=100002.0885n
meas tran cout_n_node_low_0 min v(xdut.cout_n_node) from=3.0885n to=100002.0885n
meas tran cout_n_node_end_0 find v(xdut.cout_n_node) at=100002.0885n
* vector 001, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_1 min v(xdut.sum_node) from=100005.177n to=200004.177n
meas tran sum_node_end_1 find v(xdut.sum_node) at=200004.177n
meas tran sum_n_node_low_1 min v(xdut.sum_n_node) from=100005.177n to=200004.177n
meas tran sum_n_node_end_1 find v(xdut.sum_n_node) at=200004.177n
meas tran cout_node_low_1 min v(xdut.cout_node) from=100005.177n to=200004.177n
meas tran cout_node_end_1 find v(xdut.cout_node) at=200004.177n
meas tran cout_n_node_low_1 min v(xdut.cout_n_node) from=100005.177n to=200004.177n
meas tran cout_n_node_end_1 find v(xdut.cout_n_node) at=200004.177n
* vector 010, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_2 min v(xdut.sum_node) from=200007.2655n to=300006.2655n
meas tran sum_node_end_2 find v(xdut.sum_node) at=300006.2655n
meas tran sum_n_node_low_2 min v(xdut.sum_n_node) from=200007.2655n to=300006.2655n
meas tran sum_n_node_end_2 find v(xdut.sum_n_node) at=300006.2655n
meas tran cout_node_low_2 min v(xdut.cout_node) from=200007.2655n to=300006.2655n
meas tran cout_node_end_2 find v(xdut.cout_node) at=300006.2655n
meas tran cout_n_node_low_2 min v(xdut.cout_n_node) from=200007.2655n to=300006.2655n
meas tran cout_n_node_end_2 find v(xdut.cout_n_node) at=300006.2655n
* vector 011, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_3 min v(xdut.sum_node) from=300009.354n to=400008.354n
meas tran sum_node_end_3 find v(xdut.sum_node) at=400008.354n
meas tran sum_n_node_low_3 min v(xdut.sum_n_node) from=300009.354n to=400008.354n
meas tran sum_n_node_end_3 find v(xdut.sum_n_node) at=400008.354n
meas tran cout_node_low_3 min v(xdut.cout_node) from=300009.354n to=400008.354n
meas tran cout_node_end_3 find v(xdut.cout_node) at=400008.354n
meas tran cout_n_node_low_3 min v(xdut.cout_n_node) from=300009.354n to=400008.354n
meas tran cout_n_node_end_3 find v(xdut.cout_n_node) at=400008.354n
* vector 100, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_4 min v(xdut.sum_node) from=400011.4425n to=500010.4425n
meas tran sum_node_end_4 find v(xdut.sum_node) at=500010.4425n
meas tran sum_n_node_low_4 min v(xdut.sum_n_node) from=400011.4425n to=500010.4425n
meas tran sum_n_node_end_4 find v(xdut.sum_n_node) at=500010.4425n
meas tran cout_node_low_4 min v(xdut.cout_node) from=400011.4425n to=500010.4425n
meas tran cout_node_end_4 find v(xdut.cout_node) at=500010.4425n
meas tran cout_n_node_low_4 min v(xdut.cout_n_node) from=400011.4425n to=500010.4425n
meas tran cout_n_node_end_4 find v(xdut.cout_n_node) at=500010.4425n
* vector 101, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_5 min v(xdut.sum_node) from=500013.531n to=600012.531n
meas tran sum_node_end_5 find v(xdut.sum_node) at=600012.531n
meas tran sum_n_node_low_5 min v(xdut.sum_n_node) from=500013.531n to=600012.531n
meas tran sum_n_node_end_5 find v(xdut.sum_n_node) at=600012.531n
meas tran cout_node_low_5 min v(xdut.cout_node) from=500013.531n to=600012.531n
meas tran cout_node_end_5 find v(xdut.cout_node) at=600012.531n
meas tran cout_n_node_low_5 min v(xdut.cout_n_node) from=500013.531n to=600012.531n
meas tran cout_n_node_end_5 find v(xdut.cout_n_node) at=600012.531n
* vector 110, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_6 min v(xdut.sum_node) from=600015.6195n to=700014.6195n
meas tran sum_node_end_6 find v(xdut.sum_node) at=700014.6195n
meas tran sum_n_node_low_6 min v(xdut.sum_n_node) from=600015.6195n to=700014.6195n
meas tran sum_n_node_end_6 find v(xdut.sum_n_node) at=700014.6195n
meas tran cout_node_low_6 min v(xdut.cout_node) from=600015.6195n to=700014.6195n
meas tran cout_node_end_6 find v(xdut.cout_node) at=700014.6195n
meas tran cout_n_node_low_6 min v(xdut.cout_n_node) from=600015.6195n to=700014.6195n
meas tran cout_n_node_end_6 find v(xdut.cout_n_node) at=700014.6195n
* vector 111, from 1 ns after CLK rises to the end of the hold
meas tran sum_node_low_7 min v(xdut.sum_node) from=700017.708n to=800016.708n
meas tran sum_node_end_7 find v(xdut.sum_node) at=800016.708n
meas tran sum_n_node_low_7 min v(xdut.sum_n_node) from=700017.708n to=800016.708n
meas tran sum_n_node_end_7 find v(xdut.sum_n_node) at=800016.708n
meas tran cout_node_low_7 min v(xdut.cout_node) from=700017.708n to=800016.708n
meas tran cout_node_end_7 find v(xdut.cout_node) at=800016.708n
meas tran cout_n_node_low_7 min v(xdut.cout_n_node) from=700017.708n to=800016.708n
meas tran cout_n_node_end_7 find v(xdut.cout_n_node) at=800016.708n
.endc
.end
