* ilde_dfa_1 schematic, the pair 101 then 000 by hand, tt and 25 C
* run from the project root: ngspice -b benches/dfa_one_pair.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ilde_dfa_1/ilde_dfa_1.cdl
.temp 25
.option reltol=1e-4 method=gear

vvdd vdd 0 1.8
xdut a a_n b b_n cin cin_n clk 0 0 vdd vdd cout cout_n sum sum_n ilde_dfa_1
csum sum 0 3.4f
csum_n sum_n 0 3.4f
ccout cout 0 3.4f
ccout_n cout_n 0 3.4f

* two evaluations, CLK high from 1.5 to 3 ns and from 4.5 to 6 ns
vclk clk 0 pwl(0 0 1.5n 0 1.5885n 1.8 3n 1.8 3.0885n 0 4.5n 0 4.5885n 1.8 6n 1.8 6.0885n 0)

* 101 in the first, 000 in the second; rails rise once CLK is high and fall before it falls
va a 0 pwl(0 0 1.5885n 0 1.677n 1.8 2.6n 1.8 2.6885n 0)
vb_n b_n 0 pwl(0 0 1.5885n 0 1.677n 1.8 2.6n 1.8 2.6885n 0 4.5885n 0 4.677n 1.8 5.6n 1.8 5.6885n 0)
vcin cin 0 pwl(0 0 1.5885n 0 1.677n 1.8 2.6n 1.8 2.6885n 0)
va_n a_n 0 pwl(0 0 4.5885n 0 4.677n 1.8 5.6n 1.8 5.6885n 0)
vcin_n cin_n 0 pwl(0 0 4.5885n 0 4.677n 1.8 5.6n 1.8 5.6885n 0)
vb b 0 0

* output inverter alone, at the schematic's sizes
xpull out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
xdown out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vin in 0 0

.control
set num_threads=1
dc vin 0 1.8 0.5m
meas dc switching when v(out)=v(in)
set switching = "$&switching"
tran 1p 6.5n 0 3p
meas tran first_sum find v(xdut.sum_node) at=2.9n
meas tran first_sum_n find v(xdut.sum_n_node) at=2.9n
meas tran sum_low min v(xdut.sum_node) from=4.54425n to=6.04425n
meas tran sum_n_low min v(xdut.sum_n_node) from=4.54425n to=6.04425n
meas tran cout_low min v(xdut.cout_node) from=4.54425n to=6.04425n
meas tran cout_n_low min v(xdut.cout_n_node) from=4.54425n to=6.04425n
meas tran sum_out find v(sum) at=5.5n
meas tran sum_n_out find v(sum_n) at=5.5n
let margin = sum_low - $switching
print margin
.endc
.end
