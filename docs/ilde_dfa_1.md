# ilde_dfa_1

ilde_dfa_1 is a dual-rail full adder in differential cascode voltage switch (DCVS) logic, made for the carry-save rows of a multiplier with delayed evaluation. Every row precharges while its clock is low and evaluates when its clock rises, one tap of a four-inverter delay line after the row before, so a row evaluates only once its inputs are final (Low-Power Multiplier Design Using Delayed Evaluation, section IV). The sum is a DCVS tree with true and complement outputs, because a domino gate cannot form a three-way XOR (same paper, section III). The schematic is cells/ilde_dfa_1/ilde_dfa_1.cdl. The layout, cells/ilde_dfa_1/ilde_dfa_1.mag, is 24 sites (11.04 x 5.10 um, 56.30 um2) and is written by cells/ilde_dfa_1/draw_dfa_1.tcl.

## Circuit

The cell has four dynamic nodes, one behind each output. Each node is precharged to VPWR while CLK is low, is pulled down by its tree after CLK rises, and drives its output through an inverter.

| node | output | pulled down when | tree |
|---|---|---|---|
| sum_node | SUM | A ^ B ^ CIN | sum tree, on foot sfoot |
| sum_n_node | SUM_N | !(A ^ B ^ CIN) | sum tree, on foot sfoot |
| cout_node | COUT | MAJ(A, B, CIN) | carry tree, on foot cfoot |
| cout_n_node | COUT_N | MAJ(A_N, B_N, CIN_N) | complement carry tree, on foot cfoot |

The sum tree is one DCVS XOR3 of ten nfets shared by both sum nodes. CIN and CIN_N connect sfoot to sc1 and sc0. The B level joins them to sx1, which conducts when B ^ CIN, and to sx0, which conducts otherwise. The A level joins sx1 and sx0 to the two nodes. Each carry tree has five nfets: A and B in series, beside CIN in series with A and B in parallel (XC1 to XC5, and XCN1 to XCN5 on the complement rails). The two carry trees share one foot, because only one of them conducts in an evaluation. Each foot is an nfet gated by CLK, drawn as two fingers.

Each node has a pfet_01v8 precharge device gated by CLK and a stacked keeper of two pfet_01v8_hvt devices. The switch (XKS, XKSN, XKC, XKCN) lies on the node and is gated by the node's own output. The long device above it (XLS, XLSN, XLC, XLCN) has its gate on VGND, so it is always on and only sets the keeper's strength. The internal nets of the keepers are ks, ksn, kc and kcn.

## Pins

| pin | direction | meaning |
|---|---|---|
| A, A_N, B, B_N, CIN, CIN_N | input | dual-rail operands |
| CLK | input | low precharges, high evaluates |
| SUM, SUM_N, COUT, COUT_N | output | dual-rail results, low while CLK is low |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | body | n-well and p-well |

The subcircuit's port order is A A_N B B_N CIN CIN_N CLK VGND VNB VPB VPWR COUT COUT_N SUM SUM_N.

## Operation

While CLK is low the feet are off, every node is held at VPWR by its precharge device and all four outputs are low. The rails may change during this time. After CLK rises, the tree of exactly one node in each pair conducts, that node falls and its output rises. The other node of the pair is held high by its keeper. When CLK falls, the nodes are precharged again and the outputs fall.

While CLK is high each rail may rise at most once, and only to its final value, so a pair is either low on both rails or high on exactly one. A rail that rises wrongly discharges a node that must hold, and no keeper can restore it. A rail may fall once the row that reads it has evaluated.

The standing state is CLK low. A stopped clock is held low, so every node is held by its precharge device and does not depend on its keeper, and every output rail is low, as the next row expects during precharge.

## Devices

| instances | device | W/L (um) | count | reason |
|---|---|---|---|---|
| XS1 to XS10, XC1 to XC5, XCN1 to XCN5 | nfet_01v8 | 0.42/0.15 | 20 | the narrowest nfet_01v8 with a model, for the least node capacitance; the weakest tree still sinks 3.55 times the keeper's current at fs |
| XFS1, XFS2, XFC1, XFC2 | nfet_01v8 | 0.42/0.15 | 4 | two fingers a foot, 0.84 um in all, because the foot carries every discharge of its tree; the size of the schematic study in the design review (R14), not varied here |
| XPS, XPSN, XPC, XPCN | pfet_01v8 | 0.42/0.18 | 4 | precharge; the longer gate cuts leakage with CLK high and lets a node without its keeper fall at sf, see below |
| XKS, XKSN, XKC, XKCN | pfet_01v8_hvt | 0.42/0.15 | 4 | keeper switch, a small gate load on the output |
| XLS, XLSN, XLC, XLCN | pfet_01v8_hvt | 0.42/0.75 | 4 | keeper strength, chosen by the ratio rule below |
| XOPS, XOPSN, XOPC, XOPCN | pfet_01v8 | 1/0.18 | 4 | output rise, which sets the evaluation delay into 3.4 fF; L = 0.18 um as every static pull-up |
| XONS, XONSN, XONC, XONCN | nfet_01v8 | 0.42/0.15 | 4 | output fall in precharge |

The cell has 44 devices, or 42 with each foot counted once.

## Sizing

The sizing bench (`tclsh benches/dfa_sizing.tcl`) runs the schematic and six variants of it at tt_025C_1v80, ss_100C_1v80 and fs_100C_1v80. Every edge is a ramp of 53.1 ps from 20% to 80% and every output carries 3.40 fF, the point where the kit quotes its adders. The eight vectors run in sequence on a 4 ns clock, with the rails rising during precharge and falling after CLK falls. The figures below are from `tclsh benches/dfa_sizing.tcl run CORNER` at each corner on commit d9abf20, and reports/dfa_sizing.md, written by `tclsh benches/dfa_sizing.tcl report`, holds every table.

The tree-to-keeper ratio of a node is read at its output inverter's switching point. The tree's current is taken with CLK high, in the vector that sinks least of those that discharge the node, on a copy of the cell without the node's pull-ups. The keeper's current is taken on a copy without the node's tree, with the output held at 0 V, so the keeper is fully on as it is before the output moves.

| figure | tt_025C_1v80 | ss_100C_1v80 | fs_100C_1v80 |
|---|---|---|---|
| CLK to SUM and SUM_N rising (ps) | 154.8 | 210.7 | 195.3 |
| CLK to COUT and COUT_N rising (ps) | 136.4 | 179.3 | 162.1 |
| CLK falling to an output falling, slowest (ps) | 197.0 | 229.5 | 175.7 |
| switching point of the output inverters (V) | 0.847 | 0.902 | 0.980 |
| tree-to-keeper ratio, sum nodes | 5.80 | 4.63 | 3.55 |
| tree-to-keeper ratio, carry nodes | 7.83 | 6.33 | 4.88 |
| lowest held node in the eight-vector sequence (V) | 1.771 | 1.763 | 1.756 |
| energy per cycle from VPWR (fJ) | 67.3 | 67.7 | 70.6 |
| energy per cycle at CLK (fJ) | 14.5 | 14.4 | 15.0 |
| mean leakage, CLK low (pW) | 142 | 731 | 19060 |
| mean leakage, CLK high (pW) | 93.8 | 556 | 17647 |

CLK takes 18% of the energy of a cycle at tt (14.5 of 81.7 fJ). The lowest held node comes from one sequence of the eight vectors, not from the 64 ordered pairs that the discharge bench will run (design review, case S2). The VPWR figure includes the charge of the two 3.4 fF loads that rise in every cycle, 22.0 fJ. Leakage is given at ngspice's default gmin of 1e-12 S, as the kit's cell was measured. At gmin 1e-15 S the cell leaks 23.1 pW with CLK low and 35.4 pW with CLK high at tt, so most of the tt figure is gmin's shunts across the junctions.

### Keeper form and length

The keeper is stacked, as the first choice of the design review (R14). With both keepers 1.0 um long, the stacked form is 19.0 ps faster at tt (25.7 ps at ss) and draws 11.9 fJ less a cycle than a single 0.42/1.0 keeper, because the output then drives a 0.15 um gate instead of a 1.0 um one, and its worst ratio is higher (4.58 against 4.06 at fs). A minimum single keeper of 0.42/0.15 reaches a ratio of only 0.75 at fs, and its nodes do not discharge there.

The long device is the shortest studied length at which the weakest tree sinks at least three times the keeper's current at the switching point, at every corner. The ratio is least at fs.

| long device L (um) | tt ratio | ss ratio | fs ratio | p row taken by four keepers (um) |
|---|---|---|---|---|
| 0.5 | 4.35 | 2.93 | 2.63 | about 4.6 |
| 0.75 | 5.80 | 4.63 | 3.55 | about 5.6 |
| 1.0 | 7.35 | 5.96 | 4.58 | about 6.6 |

The rule gives 0.75 um. Between neighbouring lengths of the stacked form the delay at tt changes by less than 1 ps and the energy by at most 0.3 fJ, so the cost of a longer keeper is row length. The row figures assume a contacted p gate of length L takes L + 0.3 um of its row and each switch another 0.36 um beside its long device. They are estimates for the layout, not drawn. A single 1.0 um keeper would take about 5.2 um.

### Precharge and pull-up lengths

| change (at tt unless named) | L = 0.15 um | L = 0.18 um |
|---|---|---|
| output pull-ups: CLK to output (ps) | 154.8 | 174.1 |
| output pull-ups: mean leakage, CLK low, gmin 1e-15 S (pW) | 2019 | 23.1 |
| output pull-ups: the same at ss and at fs (pW) | 16816, 280692 | 611, 18940 |
| precharge: mean leakage, CLK high (pW) | 124 | 93.8 |
| precharge: the same at ss and at fs (pW) | 863, 41999 | 556, 17647 |
| precharge: CLK energy per cycle (fJ) | 13.6 | 14.5 |
| precharge: CLK falling to an output falling (ps) | 172.0 | 197.0 |
| precharge: carry nodes without keepers at sf 125 C, lowest level (V) | 0.878 | 0.378 |

The pull-up rows compare two variants with single 1.0 um keepers and precharge at 0.15 um, and the precharge rows compare the committed schematic with the same cell at 0.15 um. The output pull-ups are 0.18 um long, as every static pull-up of the library. With CLK low all four outputs are low and their pull-ups carry most of the leakage, which falls 87 times at tt for 19.3 ps more delay.

The precharge devices are 0.18 um long. This cuts the leakage with CLK high by 24% at tt, 36% at ss and 58% at fs, for 0.9 fJ more at CLK and 25 ps more precharge time, which lengthens CLK's least low width. It also decides whether the keeper fault can be seen through the carry nodes (see the keeper study).

## Keeper study

The keeper study (`tclsh benches/dfa_keeper_study.tcl run no_keeper_sf_125C` on commit cf21867, reported in reports/dfa_keeper_study.md) holds CLK high for 100 us at sf_125C_1v80 on the schematic without its keepers, with every rail at its legal level, in each of the eight vectors. A node's leakiest vector is the one of its four holding vectors in which it falls lowest.

| node | leakiest vector (A B CIN) | lowest level (V) | switching point (V) | below it after (us) |
|---|---|---|---|---|
| sum_node | 000 | 0.101 | 0.794 | 12.7 |
| sum_n_node | 111 | 0.101 | 0.794 | 12.7 |
| cout_node | 001 | 0.378 | 0.794 | 27.5 |
| cout_n_node | 110 | 0.378 | 0.794 | 27.5 |

Every node falls below its switching point, so the planted fault dfa_no_keeper can be caught at sf and 125 C. The sum nodes fall alike in all four holding vectors. A carry node holds at 1.19 V in the vector with all three of its rails low, where its tree is off in two stacked devices, and falls lowest when only CIN is on. The tree's leakage at the supply ranks 100 first for cout_node (198 against 175 pA), but 001 takes the node lowest.

The study also runs these cases.

| case | result |
|---|---|
| sf_125C_1v80, keepers | every node stays at 1.799 V, 1.005 V above its switching point |
| ss_125C_1v80, no keepers | every node stays at or above 1.791 V, as the design review found (R6), because the slow nfets leak far less than the precharge devices |
| ss_125C_1v80, keepers | every node stays at 1.800 V |
| sf_125C_1v80, no keepers, precharge at 0.15 um | the sum nodes fall to 0.487 V after 16.6 us, but the carry nodes hold at 0.878 V, above the switching point |

With precharge devices at 0.15 um, dfa_no_keeper could be caught only through the sum nodes, so the carry keepers would be untested. The 0.18 um precharge length chosen for leakage removes that miss.

## Clock arcs

The clock arcs are measured on the extracted netlist by `tclsh characterise/char.tcl clock`, as the characterisation page describes under Dynamic cells. They are not yet in Liberty. At tt_025C_1v80 on commit 944080a, the slowest CLK to SUM rising is 274.6 ps at grid point (2, 2) (53.1 ps, 3.40 fF), in vector 111, and CLK to COUT rising 207.4 ps, in vector 011.

| figure, range over the 49 grid points | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| clock pin energy per evaluation (fJ) | 27.8 to 27.9 | 27.7 to 27.8 |
| clock pin energy per precharge (fJ) | 27.3 to 27.5 | 27.2 to 27.4 |

The 392 runs of the clock arcs take 13% of the 3,000 allowed a cell and corner. Together with the 2,398 of the constraint searches above they leave 210 runs for the 18 data arcs, which need 1,176 with every side state swept.

## Constraints

One setup bisection was run on the schematic at tt (`tclsh benches/dfa_setup.tcl run` on commit cf21867, reported in reports/dfa_setup.md). A rises with B and CIN low, in one ngspice session that Tcl drives through a pipe. A reference run with A 1 ns early gives the time from CLK to SUM at 90%, and evaluation is taken to end 10% after it. A step passes when SUM is within 10% of the supply at that time and SUM_N stays below the switching point until then. The bracket of -300 to +300 ps is checked at both ends, and eight steps follow.

| figure | value |
|---|---|
| setup of A rising | -32.8 ps (A may rise up to 32.8 ps after CLK), within 2.3 ps |
| transient runs | 11 (reference, two bracket ends, eight steps) |
| time | 5.4 s, of which 3.5 s loading the models, 0.17 s a run |
| searches a corner for the whole set | 218 (four kinds on six rails at 3 x 3 points, and two CLK widths) |
| transient runs a corner | 2398, 80% of the 3000 allowed a cell and corner |
| transient runs, three corners | 7194, about 10 minutes on two cores at the cost of these runs |

The whole set counts setup of each rail's rise and fall and hold of its fall against CLK rising, and hold of its rise against CLK falling, with one side state a table. At 11 runs a search it leaves 602 runs a corner for the 18 data arcs and 4 clock arcs, fewer than one side state of the data arcs needs over 49 points (882). The runs of the bisection are short (1.4 ns, no settling window for energy), so a constraint run of the characteriser may cost more than 0.17 s.

## Layout notes

The cell is drawn on the template with two n rows, a p row for the output pull-ups and a p strip under VPWR for the precharge devices and keepers. It is written by cells/ilde_dfa_1/draw_dfa_1.tcl, which Magic runs from the project root. The wiring in that script was first laid out by a maze router used while the cell was planned, which is not part of the project; the script is the wiring's source and has been edited by hand since.

| part | place |
|---|---|
| carry trees and their shared foot | outer n row, y = 0.235 to 0.655 |
| sum tree and its foot | inner n row, y = 1.62 to 2.04, on the same twelve gate columns as the carry trees |
| output inverters | at both ends, SUM and COUT_N on the left, SUM_N and COUT on the right; n devices in the inner row, 1 um pull-ups in the row at y = 2.56 to 3.56 |
| precharge, keeper switches and long devices | one p strip at y = 4.31 to 4.73, from x = 0.925 to 10.115 |

Each input drives its two gate columns through a nested poly bridge, so the inputs need no wiring, and every input pin is a poly contact pad in the middle of the cell. The p strip decides the width: the four long devices of 0.75 um, the four switches, the four precharge devices and their contacts take 9.19 um in one row, where the estimate before drawing (about 9.2 um over two p rows) assumed they would share two rows. That is why the cell is 24 sites against the aim of at most 16.

| cell | area (um2) | ratio to ilde_dfa_1 |
|---|---|---|
| ilde_dfa_1 | 56.30 | 1 |
| two sky130_fd_sc_hd__fa_1, one on each rail | 40.04 | 0.71 |
| one sky130_fd_sc_hd__fa_1 and two sky130_fd_sc_hd__inv_1 for SUM_N and COUT_N | 27.53 | 0.49 |

The first routed block stopped in the router's pin access ("No access point for dadd/A_N"), and then left a short on A. A_N now carries a met1 landing pad of its own, and A's li1 reaches over the li1 of an mcon on its access point, with sx0, SUM_N and the COUT_N jog moved to make room (docs/template.md, Pins). The four dynamic nodes carry labels in the top cell.

On the extracted netlist the dynamic nodes carry 1.9 to 2.7 fF of wire capacitance and CLK 3.8 fF (sum of the coupling capacitors of build/extracted/ilde_dfa_1.spice on each net), because the output inverters stand at the ends of the cell and the nodes cross it to reach them and the keeper strip.

## Targets

The targets compare the cell at tt_025C_1v80 with the kit's sky130_fd_sc_hd__fa_1 on the project's bench (reports/kit_fa.md): a worst delay of 0.599 ns, 28.71 fJ mean energy per input change and 37.0 pW mean leakage. The extracted figures are from `tclsh benches/dfa_extracted.tcl` on commit efda4e6 (reports/dfa_extracted.md), which runs the same deck on the schematic and on the netlist that `signoff extract` writes.

| figure | schematic | extracted | target | result, extracted |
|---|---|---|---|---|
| CLK to output, slowest (ps) | 154.8 | 267.1 (SUM, vector 111) | at most 0.35 x 599 = 209.7 | missed by 57.4 ps |
| CLK to COUT, slowest (ps) | 136.4 | 198.6 (vector 011) | | |
| energy per cycle, VPWR and CLK (fJ) | 81.7 | 134.7 | at most 3 x 28.71 = 86.1 | missed by 48.6 fJ |
| of which at the CLK pin (fJ) | 14.5 | 26.9 | | |
| mean leakage, CLK low (pW) | 142 | 141 | at most 5 x 37.0 = 185 | met |

The schematic meets all three targets, and the layout misses the delay and energy targets: the extracted netlist, with the wire capacitance given under Layout notes and the drawn junctions, is 72% slower at the slowest output and takes 65% more energy a cycle. The keepers are not weakened to recover it. A layout with the output inverters beside their nodes and the keeper strip split over two rows is the likely way back, and would also make the cell narrower; it is not drawn.

## Discharge and hold benches

Two ngspice decks hold the cell to its specification rows on the netlist that signoff extracts. benches/dfa_discharge.sp is the bench dfa_discharge of signoff/ilde.toml, and benches/dfa_keeper.sp is the bench dfa_keeper for signoff/dynamic.toml. Both are written by `python3 benches/dfa_benches.py decks`, and tests/test_dfa_benches.py fails when a committed deck differs from what the script writes. signoff runs each deck and then the same script as the bench's post, which reads the measures from the run's output and prints the figures. The script's tests read stored runs in tests/cases/dfa_benches/.

Each deck measures the switching point of the output inverters in the same run, on a second instance of the same netlist. The four dynamic nodes of that instance are forced from one source, which is swept from 0 V to the supply in 5 mV steps, and a node's switching point is the input at which its inverter's output equals the input. CLK and every rail of the second instance are held high, so that none of its inner nodes floats during the sweep. Every output of the cell under test carries 3.4 fF and every edge takes 53.1 ps from 20% to 80%, as in the sizing bench.

### dfa_discharge

The bench runs 65 evaluations on a 3 ns clock, with CLK low in the first half of each period. The vectors follow a de Bruijn sequence of order 2, so every ordered pair of the 8 vectors occurs exactly once as an evaluation and the one before it. The rails of a vector rise as CLK reaches the supply and fall 1 ns later, before CLK falls. Every rail is therefore low through precharge, and the inner nodes of the trees start each evaluation as the one before left them (design review, second round, case S2). The first evaluation starts from the operating point and only opens the first pair. The largest time step is 5 ps, because at 1 or 2 ps a step lands one rounding error short of a clock edge and ngspice stops with "Timestep too small".

The deck measures each rail's level in the middle of every evaluation, from which the script reads the vector, and each node's lowest level between the 50% points of CLK's rise and fall. A node discharges in an evaluation when that level lies below its switching point. A second vector counts as a discharge of the node when the node discharges after every one of the 8 first vectors, and as a hold when it holds after every one. Any other case stops the script with an error that names the pairs, so the row cannot pass. The hold margin is the lowest level of a node in an evaluation in which the vector's logic holds it high, less its switching point, over the 64 pairs. The script also fails on a rail that is neither low nor high, a rail pair that is not one-hot, a pair that is missing or run twice, a measure that failed or was printed twice, and a value that is not a number.

The figures below are from `signoff sim signoff/ilde.toml dfa_discharge --corner CORNER` on commit 6d1219c, on the extracted netlist. `signoff run signoff/ilde.toml --only spec` on the same commit met all five dfa rows at both corners.

| figure | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| switching point of the output inverters (V) | 0.847 | 0.902 |
| discharges of sum_node, sum_n_node, cout_node, cout_n_node | 4, 4, 4, 4 | 4, 4, 4, 4 |
| hold margin (V) | 0.473 | 0.444 |
| pair that sets it | 101 then 000, sum_node at 1.320 V | 101 then 000, sum_node at 1.346 V |
| lowest held sum_n_node (V) | 1.357 (101 then 100) | 1.376 (110 then 111) |
| lowest held cout_node (V) | 1.674 (111 then 001) | 1.670 (111 then 001) |
| lowest held cout_n_node (V) | 1.701 (000 then 110) | 1.697 (000 then 110) |
| time of the `signoff sim` run (s) | 35 | 44 |

On the schematic (`--schematic`, tt, same commit) the hold margin is 0.796 V, set by sum_node at 1.644 V on 000 after 001. The schematic has no junction or wire capacitance on the inner nodes of the trees, so the extracted netlist loses 0.32 V more of the held node to charge sharing. The sizing bench, whose rails stay high into precharge, found 1.771 V for the lowest held node of the schematic at tt (see Sizing), 0.13 V above the 1.644 V found here, which is the difference that case S2 describes. A discharged node dips below 0 V as its output rises, through the output inverter's gate capacitance.

The pair 101 then 000 was also run by hand on the schematic at tt (`ngspice -b benches/dfa_one_pair.sp` on commit 6d1219c). That deck starts from the operating point, evaluates 101 and then 000 with the same edges, loads and rail timing, and measures the switching point on a separate inverter of the output inverter's sizes.

| second evaluation (000) | by hand, schematic | bench, schematic, evaluation 11 | bench, extracted, evaluation 11 |
|---|---|---|---|
| switching point (V) | 0.8472 | 0.8472 | 0.8472 |
| lowest sum_node (V) | 1.6440 | 1.6436 | 1.3205 |
| lowest sum_n_node (V) | -0.268 | -0.268 | -0.191 |
| lowest cout_node (V) | 1.7710 | 1.7725 | 1.7429 |
| lowest cout_n_node (V) | -0.310 | -0.309 | -0.254 |
| decision | sum_n_node and cout_n_node discharge, sum_node and cout_node hold | the same | the same |
| margin of sum_node (V) | 0.7968 | 0.7964 | 0.4733 |

The two schematic runs agree within 1.5 mV. In the bench the pair follows the evaluation of 000, where the hand run starts from the operating point. SUM_N is at 1.800 V and SUM at 0.03 mV 1 ns into the hand run's second evaluation.

### dfa_keeper

The bench holds CLK high for 100 us on each of the 8 vectors in turn, in one transient of 800 us with a largest step of 100 ns. The rails of a vector rise 0.6 ns into the 2 ns precharge before its hold and fall 0.3 ns after CLK falls. The margin is the lowest level of a held node, from 1 ns after CLK reaches the supply to the end of the hold, less its switching point. A node that its tree should pull down and that ends the hold above its switching point stops the script with an error.

The figures below were made on commit 33c4300, before signoff/dynamic.toml existed, through `signoff sim` on a scratch configuration that includes signoff/dynamic.limits.toml and names the bench, and by `python3 benches/dfa_benches.py plain keeper NETLIST PROCESS 125`, which runs the deck by plain ngspice with the kit's combined models. Both gave the same figures on the extracted netlist. `signoff run signoff/dynamic.toml` on commit f848129 gives the same keeper_hold, 0.854 V at ss and 0.988 V at sf, and catches the fault dfa_no_keeper, whose extracted netlist has no keepers, at sf with -0.692 V. At ss that netlist still holds, at 0.313 V. The schematic without keepers, build/dfa_no_keeper.cdl, is written by `grep -v -E '^X[KL](S|SN|C|CN) ' cells/ilde_dfa_1/ilde_dfa_1.cdl`, and the extracted netlist without keepers by dropping its eight pfet_01v8_hvt lines.

| netlist | margin at ss, 125 C (V) | lowest held node | margin at sf, 125 C (V) | lowest held node |
|---|---|---|---|---|
| switching point of the output inverters (V) | 0.915 | | 0.794 | |
| extracted, with keepers | 0.854 | sum_node on 011, 1.768 V | 0.988 | sum_n_node on 001, 1.782 V |
| schematic, with keepers | 0.884 | sum_n_node on 010, 1.799 V | 1.004 | sum_n_node on 100, 1.798 V |
| schematic, without keepers | 0.861 | sum_n_node on 100, 1.776 V | -0.694 | sum_node on 000, 0.101 V |
| extracted, without keepers | not run | | -0.722 | sum_node on 011, 0.072 V |

Without keepers at sf and 125 C the sum nodes fall to 0.101 V and the carry nodes to 0.377 and 0.378 V, as in the keeper study, so the margin is negative. At ss the same schematic stays positive, as the design review found (R6). With keepers, the extracted margin is set by the charge-sharing dip that is still being restored 1 ns after CLK rises, not by leakage, and every held node ends its hold at 1.800 V. A run takes about 18 s at ss and 10 s at sf through `signoff sim`, and 10 to 23 s by the plain command.
