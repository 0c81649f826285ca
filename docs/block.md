# Blocks

A block is routed with the library by the flow in block/, which serves any design that a design file describes. The test block ilde_block is the default design. A second design, csa_add3, is built by `make check` to show that the flow runs on a block other than the test block.

## Designs

Each design has a design file block/NAME.mk in the form of an OpenROAD-flow-scripts config.mk. It is a makefile of plain assignments, with paths given from the project root.

| setting | required | meaning |
|---|---|---|
| DESIGN_NAME | yes | top module |
| DESIGN_SUMMARY | yes | one sentence on the block, which opens its report |
| VERILOG_FILES | yes | structural Verilog of library cells |
| SDC_FILE | yes | constraints that STA reads |
| CORE_UTILIZATION | yes | target utilisation of the core in percent |
| MODEL | yes | behavioural Verilog module with the top's ports, which gives the expected outputs |
| TESTBENCH | no | a testbench of the design's own; without one, a testbench is generated |
| CHAIN_FROM, CHAIN_TO | no | starts and end of the carry chain that STA reports and ngspice simulates |
| CHAIN_CELLS | with a chain | cells whose extracted netlists the carry-chain deck reads |

The design file of the second design needs six settings.

```
DESIGN_NAME = csa_add3
DESIGN_SUMMARY = The block csa_add3 adds three 4-bit operands, R[5:0] = X + Y + Z, with a carry-save row of four ilde_fa_1 and a ripple of two ilde_ha_1 and two ilde_fa_1.
VERILOG_FILES = block/csa_add3.v
SDC_FILE = block/csa_add3.sdc
CORE_UTILIZATION = 50
MODEL = block/csa_add3_model.v
```

A design is built with `make block DESIGN=NAME`, and `make sta DESIGN=NAME` times it. Without DESIGN, make reads block/ilde_block.mk. Make stops when the design file is missing or leaves out a required setting. Settings that the file leaves out are cleared before it is read, so none is taken from the environment. The test block is built into build/block/, where signoff's routed check reads it, and every other design into build/blocks/NAME/. The files of a design's folder are these.

| step | made by | output |
|---|---|---|
| netlist check | block/synth.tcl (Yosys) | DESIGN_NAME.synth.v |
| placement and routing | block/flow.tcl (OpenROAD) | DESIGN_NAME.odb, DESIGN_NAME.def, routed netlist DESIGN_NAME.v |
| GDS | block/gds.tcl (Magic) | DESIGN_NAME.gds |
| gate-level simulation | block/sim.sh (Icarus Verilog) | sim.log |
| report | block/report.py | block.md |
| parasitics | block/parasitics.tcl (OpenRCX) | DESIGN_NAME.spef |
| STA | block/sta.tcl (OpenSTA) | sta_CORNER.txt |
| carry chain | block/chain/chain.py and compare.py | chain/chain_CORNER.txt, chain/compare_CORNER.txt |

`make check` builds and times every design in block/ except the test block with `make block sta DESIGN=NAME`, before it runs the tests, and prints `time: design NAME N s` for each. On commit a7a6b0d, `make check-designs` built csa_add3 from its netlist check to STA in 5 s, with 0 router violations, 4,096 of 4,096 vectors without a mismatch, and a worst path from X[1] rising to R[4] rising of 1.7376 ns at tt_025C_1v80 and 2.1250 ns at ss_100C_1v80. The test block is built by `make` and judged by signoff. `make chain` fails on a design that names no carry chain, and `make` runs it only on a design that names one.

To add a design, write its Verilog of library cells, a constraints file (a copy of block/csa_add3.sdc times every path from an input to an output), a model and the design file, then run `make block sta DESIGN=NAME`. The scripts take every name from the design file, so none of them is copied or changed.

### Netlist check

The netlist check reads the models of the listed cells as black boxes and fails on an instance of any other cell, on Verilog logic outside the cells and on a pin that a cell lacks. A constant (1'b0, 1'b1, or a net assigned one) is tied by ilde_conb_1, and while the library lacks that cell the check fails with a message that names each net or pin that a constant drives.

```
synth: constant_output ties the net P[2] to 1'b0, but the library has no tie cell yet (ilde_conb_1)
```

The router cannot reach a net that a constant drives (DRT-0305), which is why the constant is refused here. Once ilde_conb_1 is listed, Yosys ties every 0 and 1 to it with `hilomap`, and a constant x or z still fails.

### Floorplan

The core is sized for CORE_UTILIZATION on at least four rows. Every other step of the flow is the same for every design and is described in the README.

### Gate-level simulation

The testbench holds the routed netlist, run with the cells' functional models, to the design's model. A design without a testbench of its own gets one written by block/testbench.py into its sim/ folder. That testbench applies every combination of the inputs when they have at most 16 bits, and otherwise 65,536 vectors drawn with seed 1. It fails on any mismatch, on an x or z output, on a model that gives x, on a run of fewer vectors than planned, and when the netlist and the model differ in their ports. It prints `vectors: N of M, mismatches: K`. The test block has its own testbench, block/tb_ilde_block.v, because ilde_dfa_1 must be driven through precharge and evaluation in order. It takes every expected output from block/ilde_block_model.v. The report of a block that holds a dynamic cell requires the dynamic checks of the testbench as well.

## Test block timing

The test block ilde_block is a 4-bit ripple-carry adder, P[4:0] = A[3:0] + B[3:0], of one ilde_ha_1 (add0) and three ilde_fa_1 (add1 to add3). Its longest path is the carry chain, which starts at A[0] or B[0], runs through the nets carry[0], carry[1] and carry[2] and ends at P[4]. The block also holds one ilde_dfa_1 (dadd) on ports of its own, which shares no net with the adder. The block's timing is found twice on the routed layout. OpenSTA reads the project's Liberty, the routed netlist and the wire parasitics that OpenRCX extracts. ngspice simulates the extracted transistor netlists of the four cells, joined by the same wires. The two delays of the carry chain must agree within 10% at tt_025C_1v80.

Both methods drive the inputs with the same edge and load the outputs with the same capacitance. These are grid points of the Liberty tables.

| setting | value |
|---|---|
| input transition | 0.0531329 ns from 20% to 80%, a straight ramp of 88.55 ps over the full swing |
| output load | 0.0033953 pF on every output port |
| delay | from 50% of the switching input to 50% of the output |

## Parasitics

block/parasitics.tcl reads the routed database (BLOCK_ODB, build/block/ilde_block.odb for the test block) into OpenROAD and extracts the routed signal wires with `extract_parasitics`. The RC rules are the sky130hd rules of OpenROAD-flow-scripts, read where they lie at `$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` (`RCX_RULES` overrides the path). The result is written to BLOCK_SPEF. Only the routed wires are in it, because the wiring inside each cell is already in the cell's extracted netlist. OpenRCX grounds coupling capacitances below 0.1 fF and keeps the larger ones as coupling between the two nets.

The script fails when the database or the rules file is missing, when the SPEF is empty, or when a signal net that joins two or more terminals has no `*D_NET` in it. The SPEF is first written beside its final name and moved into place only after these checks.

```
DESIGN_NAME=ilde_block BLOCK_ODB=build/block/ilde_block.odb BLOCK_SPEF=build/block/ilde_block.spef \
    openroad -no_splash -exit block/parasitics.tcl
```

## Static timing

block/sta.tcl runs in OpenSTA (`sta -no_splash -exit block/sta.tcl`) and is set up by the environment.

| variable | default | meaning |
|---|---|---|
| DESIGN_NAME | none, required | top module |
| SDC_FILE | none, required | constraints |
| CORNER | tt_025C_1v80 | corner name, used in the default paths |
| LIBERTY | lib/ilde__CORNER.lib | Liberty file |
| BLOCK_NETLIST | build/block/DESIGN_NAME.v | routed netlist |
| BLOCK_SPEF | build/block/DESIGN_NAME.spef | parasitics |
| STA_REPORT | build/block/sta_CORNER.txt | report |
| STA_CASE | empty | inputs held by `set_case_analysis`, as PORT=0 or PORT=1 pairs |
| STA_CHAIN_FROM, STA_CHAIN_TO | empty | ends of the carry chain, both or neither |

The Makefile sets them from the design file. The constraints of both designs in block/ put every input and output against a virtual clock of 100 ns with zero input and output delays, so the arrival time at an output is the path delay. The input transition and the output load are set by the script. The report gives the worst path from any input to any output, taken over the four pairs of start and end edges (block/worst.tcl, where the pair found first wins a tie). When the design names a carry chain, it also gives the chain from each of its starts for a rising and for a falling input. The chain is positive unate, so a rising input gives a rising P[4]. A design without a chain gets the worst path alone and the line `carry chain: none named`. The lines that begin with `path:` hold the figures, and the full path reports follow them.

The script exits with status 1 in these cases.

- DESIGN_NAME or SDC_FILE is not set, only one end of the chain is given, or the Liberty file, the netlist, the SPEF or the constraints are missing.
- OpenSTA prints any warning or error while it reads the files, links the design or reads the constraints. A cell that the Liberty lacks becomes a black box with a warning, and a SPEF pin that the netlist lacks is also only a warning. The black box of a dynamic cell is the one exception, described below.
- A dynamic cell's description cannot be read.
- A driver has no parasitics. The block's VPWR and VGND ports are exempt, because the routed netlist carries them without a driver.
- An instance has no library cell, or an output lacks a timing arc from an input that its Liberty function reads.
- No path is found from an input to an output, or a named chain has no path for either edge.

A dynamic cell has no Liberty until its own characterisation is done, so OpenSTA links it as a black box. The script lets that warning through only when the cell's description (cells/CELL/CELL.tcl, or under `CELL_DESCRIPTIONS` when it is set) has a precharge pin. Such a cell has no timing arcs, so no path of the static cells passes through it, and its ports are left unconstrained. The report and the log name each such cell on a line of its own.

```
not timed: ilde_dfa_1 (no Liberty yet)
```

A static cell that the Liberty lacks, a cell without a description, and every other warning still stop the script. Once the Liberty holds the dynamic cell, it is timed like the others.

## Carry-chain deck

block/chain/chain.py writes and runs the transistor-level deck of the whole block at one corner. The deck serves a ripple-carry adder P = A + B whose chain starts at A[0] or B[0] and ends at the top bit of P, and `make chain` runs it with the test block's files.

```
python3 block/chain/chain.py tt_025C_1v80 --top ilde_block --from "A[0] B[0]" --to "P[4]" \
    --netlist build/block/ilde_block.v --spef build/block/ilde_block.spef --work build/block/chain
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
python3 block/chain/compare.py tt_025C_1v80 --liberty build/lib/ilde__tt_025C_1v80.lib --top ilde_block --to "P[4]" \
    --netlist build/block/ilde_block.v --spef build/block/ilde_block.spef --sdc block/ilde_block.sdc --work build/block/chain
```

The two methods differ in known ways. STA grounds every coupling capacitor, while ngspice sees the coupling between carry nets that switch together. Each Liberty arc holds the slowest side state that its `when` allows, and its table is interpolated between grid points.

The ngspice figures were made by `python3 block/chain/chain.py CORNER`, and the STA figures by `python3 block/chain/compare.py CORNER`, before these took the design's files as arguments, at tt_025C_1v80 by `make` on commit a5b1c2e and at ss_100C_1v80 on commit 4bb9fc0, with the cells and the Liberty files that c01f6d0 commits.

| corner | edge | ngspice (ns) | STA (ns) | difference |
|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.9524 | 0.9355 | -1.77% |
| tt_025C_1v80 | fall | 1.2994 | 1.3023 | +0.23% |
| ss_100C_1v80 | rise | 1.2149 | 1.1862 | -2.36% |
| ss_100C_1v80 | fall | 1.5677 | 1.5663 | -0.09% |

Without case analysis, and with the same Liberty files, the worst path of the block is B[0] falling to P[3] rising, 1.5031 ns at tt_025C_1v80 and 1.8192 ns at ss_100C_1v80 (`make sta`). `make` runs the comparison at tt_025C_1v80 only.
