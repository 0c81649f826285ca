# Block timing

The test block ilde_block is a 4-bit ripple-carry adder, P[4:0] = A[3:0] + B[3:0], of one ilde_ha_1 (add0) and three ilde_fa_1 (add1 to add3). Its longest path is the carry chain, which starts at A[0] or B[0], runs through the nets carry[0], carry[1] and carry[2] and ends at P[4]. The block also holds one ilde_dfa_1 (dadd) on ports of its own, which shares no net with the adder. The block's timing is found twice on the routed layout. OpenSTA reads the project's Liberty, the routed netlist and the wire parasitics that OpenRCX extracts. ngspice simulates the extracted transistor netlists of the four cells, joined by the same wires. The two delays of the carry chain must agree within 10% at tt_025C_1v80.

Both methods drive the inputs with the same edge and load the outputs with the same capacitance. These are grid points of the Liberty tables.

| setting | value |
|---|---|
| input transition | 0.0531329 ns from 20% to 80%, a straight ramp of 88.55 ps over the full swing |
| output load | 0.0033953 pF on every output port |
| delay | from 50% of the switching input to 50% of the output |

## Parasitics

block/parasitics.tcl reads build/block/ilde_block.odb into OpenROAD and extracts the routed signal wires with `extract_parasitics`. The RC rules are the sky130hd rules of OpenROAD-flow-scripts, read where they lie at `$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` (`RCX_RULES` overrides the path). The result is build/block/ilde_block.spef. Only the routed wires are in it, because the wiring inside each cell is already in the cell's extracted netlist. OpenRCX grounds coupling capacitances below 0.1 fF and keeps the larger ones as coupling between the two nets.

The script fails when the database or the rules file is missing, when the SPEF is empty, or when a signal net that joins two or more terminals has no `*D_NET` in it. The SPEF is first written beside its final name and moved into place only after these checks.

```
openroad -no_splash -exit block/parasitics.tcl
```

## Static timing

block/sta.tcl runs in OpenSTA (`sta -no_splash -exit block/sta.tcl`) and is set up by the environment.

| variable | default | meaning |
|---|---|---|
| CORNER | tt_025C_1v80 | corner name, used in the default paths |
| LIBERTY | lib/ilde__CORNER.lib | Liberty file |
| BLOCK_NETLIST | build/block/ilde_block.v | routed netlist |
| BLOCK_SPEF | build/block/ilde_block.spef | parasitics |
| STA_REPORT | build/block/sta_CORNER.txt | report |
| STA_CASE | empty | inputs held by `set_case_analysis`, as PORT=0 or PORT=1 pairs |
| STA_CHAIN_FROM, STA_CHAIN_TO | A[0] B[0], P[4] | ends of the carry chain |

Every input and output is constrained against a virtual clock of 100 ns with zero input and output delays, so the arrival time at an output is the path delay. The report gives the worst path from any input to any output, the slowest of the four pairs of start and end edges (block/worst.tcl, where the pair found first wins a tie), and the carry chain from each of its starts for a rising and for a falling input. The chain is positive unate, so a rising input gives a rising P[4]. The lines that begin with `path:` hold the figures, and the full path reports follow them.

The script exits with status 1 in these cases.

- The Liberty file, the netlist or the SPEF is missing.
- OpenSTA prints any warning or error while it reads the files or links the design. A cell that the Liberty lacks becomes a black box with a warning, and a SPEF pin that the netlist lacks is also only a warning. The black box of a dynamic cell is the one exception, described below.
- A dynamic cell's description cannot be read.
- A driver has no parasitics. The block's VPWR and VGND ports are exempt, because the routed netlist carries them without a driver.
- An instance has no library cell, or an output lacks a timing arc from an input that its Liberty function reads.
- No path is found from an input to an output, or the chain has no path for either edge.

A dynamic cell has no Liberty until its own characterisation is done, so OpenSTA links it as a black box. The script lets that warning through only when the cell's description (cells/CELL/CELL.tcl, or under `CELL_DESCRIPTIONS` when it is set) has a precharge pin. Such a cell has no timing arcs, so no path of the static cells passes through it, and its ports are left unconstrained. The report and the log name each such cell on a line of its own.

```
not timed: ilde_dfa_1 (no Liberty yet)
```

A static cell that the Liberty lacks, a cell without a description, and every other warning still stop the script. Once the Liberty holds the dynamic cell, it is timed like the others.

## Carry-chain deck

block/chain/chain.py writes and runs the transistor-level deck of the whole block at one corner.

```
python3 block/chain/chain.py tt_025C_1v80
```

The deck is generated from the files of the routed block, so nothing in it is typed by hand.

| part | source |
|---|---|
| cells | build/extracted/ilde_ha_1.spice and ilde_fa_1.spice, included, with their ports joined as in build/block/ilde_block.v; other instances are left out |
| wires | every resistor, grounded capacitor and coupling capacitor of build/block/ilde_block.spef, at the nodes that the SPEF names |
| models | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt or ss, with the corner's temperature and supply |
| inputs | an ideal source at each input port, ahead of the port's wire resistance |
| outputs | the output load at each output port |

Before it writes the deck, the script checks that every net joins exactly the same terminals in the netlist and in the SPEF. A coupling capacitor is written once, although the SPEF lists it under both of its nets.

Only the instances that nets join to the chain's ports go into the deck. Any other instance (dadd, the ilde_dfa_1) is left out with its nets and ports, and it is named in the deck's second line and in the results file (`left out: dadd (ilde_dfa_1), joined to no net of the chain`). Its inputs would be held in every run, so its nets are quiet, and a coupling capacitor between one of them and a chain net is written from the chain's node to ground. The netlist and the SPEF must still agree on the nets that are left out. The run folder build/block/chain/CORNER/ holds the deck, the ngspice log and its own .spiceinit. ngspice runs in batch mode with one thread, and it loads the models once for all runs, which step through the input states with `alter`. The largest time step is 5 ps, at which the delays agree within 0.5 ps with runs at 2 ps. The script takes about 65 s at either corner.

Each run raises the switching input and lowers it again 4 ns later. After each edge every output must settle to the sum's level within 10% of the supply, so a run whose carry did not ripple, or a deck with crossed wires, stops the script. The figures go to build/block/chain/chain_CORNER.txt, one `vector:` line for each input state and one `slowest:` line for each edge.

## Sensitising vectors

A change of A[0] reaches P[4] only when B[0] is 1 and every higher bit propagates, that is when A[i] and B[i] differ for i = 1 to 3. A change of B[0] needs A[0] = 1 in the same way. With either input the sum moves between 15 and 16, so all five outputs switch. The deck runs all 16 such states, both choices of the switching input and both ways of propagating in each of the three higher bits, and the chain delay of each edge is the slowest of them. The slowest states are these.

| edge | corner | switching input | held inputs |
|---|---|---|---|
| rise | tt_025C_1v80 | B[0] | A[0] = 1, A[3:1] = 001, B[3:1] = 110 |
| rise | ss_100C_1v80 | B[0] | A[0] = 1, A[3:1] = 000, B[3:1] = 111 |
| fall | both | B[0] | A[0] = 1, A[3:1] = 111, B[3:1] = 000 |

At tt_025C_1v80 the rise delay varies by 0.5% over the 16 states and the fall delay by 7.4%, and at ss_100C_1v80 by 1.1% and 5.9%. The rise delays lie so close together that the slowest state differs between the corners. Each full adder whose A is high rather than its B adds about 20 ps to the falling carry.

## Comparison

block/chain/compare.py reads build/block/chain/chain_CORNER.txt and runs block/sta.tcl once for each slowest state, with that state's held inputs set by `set_case_analysis` and the chain started at its switching input. STA therefore reports the same path with the same edges and the same side inputs as ngspice. The difference is (STA - ngspice) / ngspice for each edge. The script prints both delays and the difference of each edge. It exits with status 1 when either difference exceeds 10% in size, or when an input is missing or an STA run fails, and it writes the table to build/block/chain/compare_CORNER.txt only when it passes. A difference of exactly 10% passes. The difference is rounded to 1e-12 before it is compared, because two delays that differ by exactly 10% on paper can come out a few parts in 1e16 past the limit in floating point, while the reports give delays to 1 fs.

```
python3 block/chain/compare.py tt_025C_1v80
```

The two methods differ in known ways. STA grounds every coupling capacitor, while ngspice sees the coupling between carry nets that switch together. Each Liberty arc holds the slowest side state that its `when` allows, and its table is interpolated between grid points.

The ngspice figures were made by `python3 block/chain/chain.py CORNER`, and the STA figures by `python3 block/chain/compare.py CORNER`, at tt_025C_1v80 by `make` on commit a5b1c2e and at ss_100C_1v80 on commit 4bb9fc0, with the cells and the Liberty files that c01f6d0 commits.

| corner | edge | ngspice (ns) | STA (ns) | difference |
|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.9524 | 0.9355 | -1.77% |
| tt_025C_1v80 | fall | 1.2994 | 1.3023 | +0.23% |
| ss_100C_1v80 | rise | 1.2149 | 1.1862 | -2.36% |
| ss_100C_1v80 | fall | 1.5677 | 1.5663 | -0.09% |

Without case analysis, and with the same Liberty files, the worst path of the block is B[0] falling to P[3] rising, 1.5031 ns at tt_025C_1v80 and 1.8192 ns at ss_100C_1v80 (`make sta`). `make` runs the comparison at tt_025C_1v80 only.
