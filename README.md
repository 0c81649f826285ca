# ILDE

ILDE is a standard-cell library for the SkyWater SKY130 process on a 15-track row (5.10 um high, 0.46 um sites), made for carry-save and Booth multipliers. It contains static adders, a dual-rail DCVS dynamic full adder whose rows evaluate on clocks delayed by a four-inverter tap, the tap itself, and the support cells that a placed and routed block needs. Every cell is a hand-placed Magic layout with a hand-written CDL schematic.

The row template is described in [docs/template.md](docs/template.md).

## Cells

| cell | function | state |
|---|---|---|
| ilde_fa_1 | SUM = A ^ B ^ CIN, COUT = MAJ(A, B, CIN) | drawn, 9 sites, characterised at tt and ss |
| ilde_ha_1 | SUM = A ^ B, COUT = A & B | drawn, 6 sites, characterised at tt and ss |
| ilde_dfa_1 | dual-rail SUM, SUM_N, COUT, COUT_N, all low while CLK is low | schematic sized and described, with a functional Verilog model; not drawn or characterised ([docs/ilde_dfa_1.md](docs/ilde_dfa_1.md)) |
| ilde_tap_1 | ties VPB to VPWR and VNB to VGND | drawn, 1 site |
| ilde_fill_1, ilde_fill_4 | row fill | drawn, 1 and 4 sites |

signoff/pending lists every cell, check and study that is not finished yet.

## Use

The PDK is read from `$PDK_ROOT` (sky130A). Two commands are used:

| command | does |
|---|---|
| `make -j$(nproc)` | builds every view: GDS in build/gds/ and LEF in build/lef/ from the Magic layouts, the extracted netlists, Liberty in build/lib/ from ngspice runs on them, and Verilog models in build/verilog/ from the cell descriptions and Liberty, then places, routes and times the test block in build/block/ |
| `make -j$(nproc) check` | first brings build/ up to date as `make` does, then compares the cell list with cells/ and lef/, builds and times every other design in block/, runs the project's tests with pytest (including the template check on every cell), runs `signoff run` on every configuration in signoff/, then prints signoff/pending; fails when any of these fails |

Make runs one job at a time unless it is given `-j`. Most of the build is characterisation, which runs one ngspice process in each job, so the commands above give make as many jobs as the machine has cores. On a shared machine a smaller count can be given instead.

Because `make check` depends on everything that `make` builds, a source that is newer than its part of build/ (a layout, a script of the block flow, a cell description) is rebuilt before the tests and signoff read it, and a rebuild that fails stops the check before anything is signed off.

The library's cells are listed once, as `cells` under `[library]` in signoff/ilde.toml. The Makefile reads that list through magic/cells.py, and `magic/cells.py --check` names every cell that is missing from the list, from cells/ (as cells/CELL/CELL.mag) or from lef/ (every `lef/ilde_*_[0-9].lef`, which leaves out the site file lef/ilde_15t.lef). A new cell must therefore be added in all three places.

Every signoff/*.toml except the included *.limits.toml files is a sign-off configuration, and `make check` runs each of them even when an earlier one fails. signoff/ilde.toml judges the whole library at tt_025C_1v80 and ss_100C_1v80. signoff/dynamic.toml judges ilde_dfa_1 with the tap at tt_025C_1v80, ss_100C_1v80 and sf_100C_1v80, because the keeper of the dynamic cell must hold at sf, where fast nfets leak against slow pfets. The time of each run is printed as `time: signoff NAME N s`. A check that finds no configuration fails.

The views build fails when Magic cannot read a layout (a format error, or a technology other than sky130A), when a Tcl error stops the script, or when build/views.log holds an error line from Magic. The old GDS and LEF of every listed cell are deleted before the build starts, so a failed build never leaves views from an earlier run.

Each cell with logic gets a Verilog model, written from cells/CELL/CELL.tcl by characterise/verilog.tcl, whose specify delays are Liberty entries at tt_025C_1v80. As in the kit's models, the supply pins are ports only when `USE_POWER_PINS` is defined.

A dynamic cell's model holds state as the cell does. Each output rail is set while the precharge clock is high and its pull-down tree conducts, and is cleared only while the clock is low, so a rail that is set stays high when the inputs change or fall. Dynamic cells are left out of the static characterisation and the Liberty files, and `make liberty` prints a note for each one. Their models therefore carry no specify delays.

The characteriser in characterise/ runs ngspice on the extracted netlists at tt_025C_1v80 and ss_100C_1v80 and writes the Liberty files. [docs/characterisation.md](docs/characterisation.md) describes its runs and figures. `make liberty` runs only this part. `make reference` makes the reference that tests/test_reference.py holds the Liberty of ilde_fa_1 to, and must be run again whenever the extracted ilde_fa_1 changes. `make standin` measures the characteriser's cost on the stand-in of the largest planned cell. Neither is part of `make`.

After a layout, description or circuit change, `make update-views` copies the rebuilt LEF into lef/, the Liberty files into lib/ and the models into verilog/, where they are committed. Within the build, every reader of a cell's LEF (the Liberty area, the block flow and the template check) takes build/lef/, so one `make update-views` after a layout change commits Liberty and reports/block.md made from the new layout. lef/ also holds the site file lef/ilde_15t.lef, which is a source and is read from there.

## Blocks

The flow in block/ routes any block of library cells. Each block has a design file, block/NAME.mk, in the form of an OpenROAD-flow-scripts config.mk. It names the top module, the Verilog, the constraints, the target utilisation, a behavioural model that gives the expected outputs and, where there is one, the carry chain. The test block's file is block/ilde_block.mk, and the second design, csa_add3 (R = X + Y + Z of three 4-bit operands, in six ilde_fa_1 and two ilde_ha_1), has block/csa_add3.mk.

| command | does |
|---|---|
| `make block` | builds the test block in build/block/ |
| `make block DESIGN=NAME` | builds the design of block/NAME.mk in build/blocks/NAME/ |
| `make sta DESIGN=NAME` | times it at both corners |

To add a design, put its structural Verilog, a constraints file, a model with the same ports and a design file into block/, then run `make block sta DESIGN=NAME`. `make check` builds and times every design in block/ except the test block. [docs/block.md](docs/block.md) lists the settings of a design file and the outputs of each step.

## Test block

The test block ilde_block (block/ilde_block.v) is a 4-bit ripple-carry adder, P[4:0] = A[3:0] + B[3:0], of one ilde_ha_1 and three ilde_fa_1, with one ilde_dfa_1 (instance dadd) beside it on ports of its own. It grows into the multiplier and the dynamic strip as their cells are drawn, and it must hold every row cell of the library, because signoff's routed check wants each one in a routed block.

| port | direction | width | use |
|---|---|---|---|
| A, B | input | 4 | adder operands |
| P | output | 5 | adder sum |
| CLK | input | 1 | clock of ilde_dfa_1, low to precharge and high to evaluate |
| DA, DA_N, DB, DB_N, DC, DC_N | input | 1 each | rails A, A_N, B, B_N, CIN and CIN_N of ilde_dfa_1 |
| DS, DS_N, DCO, DCO_N | output | 1 each | rails SUM, SUM_N, COUT and COUT_N of ilde_dfa_1 |

The ports of ilde_dfa_1 begin with D to keep clear of the names that the dynamic strip will take (X, Y, Z, U, V, S, S_N, C, C_N, CO and CO_N). The strip will be clocked from the same CLK.

`make block`, which `make` runs, writes these files of the test block into build/block/.

| step | made by | output |
|---|---|---|
| netlist check | block/synth.tcl (Yosys) | ilde_block.synth.v |
| placement and routing | block/flow.tcl (OpenROAD) | ilde_block.odb, ilde_block.def, routed netlist ilde_block.v |
| GDS | block/gds.tcl (Magic) | ilde_block.gds |
| gate-level simulation | block/sim.sh with block/tb_ilde_block.v and block/ilde_block_model.v (Icarus Verilog) | sim.log |
| report | block/report.py | block.md, which `make update-views` copies to reports/block.md |

The netlist check reads the models of the listed cells as black boxes and fails on an instance of any other cell, on Verilog logic outside the cells and on a pin that a cell lacks. It also fails on a constant, with a message that names the net, because the library has no tie cell (ilde_conb_1) yet and the router cannot reach a net that a constant drives. OpenROAD links and places the block from LEF alone. It reads the kit's technology LEF where it lies under `$PDK_ROOT`, the site from lef/ilde_15t.lef and each listed cell from build/lef/, and it fails when any of these files is missing. The Makefile passes the cell list in `CELLS`. The core is sized for the design file's utilisation (50% for the test block) on at least four rows, with its corner a whole number of met2 and met1 pitches from the die's corner, so that every pin access point lies on a track. tapcell places ilde_tap_1 at both ends of every row and, in longer rows, in a checkerboard at the kit platform's spacing of 14 um. The flow then checks that every logic cell lies within 15 um of a tap along each of its wells. Supplies run on the met1 rails of the cells and on met4 straps, which carry the block's VPWR and VGND pins. Signals are routed on met1 to met4. Gaps are filled with ilde_fill_4 and ilde_fill_1. The flow fails when check_placement fails, when the block lacks the tap or either fill cell, when a cell lies too far from a tap, or when the router leaves a violation. Its time is printed as `time: block flow N s`.

The block is timed by OpenSTA with the project's Liberty and the parasitics of its routed wires, and its carry chain is simulated in ngspice on the extracted cells and wires for comparison (`make sta chain`, which `make` runs). ilde_dfa_1 has no Liberty yet, so STA names it as not timed, and the carry-chain deck leaves it out, because no net joins it to the chain. [docs/block.md](docs/block.md) describes both.

The GDS step fails on the same Magic error lines as the views build. The testbench drives the routed netlist with the cells' functional models and takes every expected output from the block's model, block/ilde_block_model.v. It first applies every combination of the adder's 8 inputs (256 vectors) while ilde_dfa_1 stays in precharge. It then applies the 8 combinations of A, B and CIN to ilde_dfa_1 with legal rails, so that a rail rises only while CLK is low and falls only after the cell has evaluated. Each of these vectors is checked four times, and one more precharge check follows the last, for 33 checks.

| check | CLK | rails | DS, DS_N, DCO, DCO_N |
|---|---|---|---|
| precharge | low | all low | all 0 |
| set-up | low | the vector's one-hot values | all 0 |
| evaluate | high | the vector's one-hot values | SUM = A ^ B ^ CIN and COUT = MAJ(A, B, CIN) on their rails |
| hold | high | all low | as evaluated |

The testbench fails on any mismatch, on an x or z output, and on a run of fewer vectors or checks than planned. It prints the adder's count as `vectors: N of 256, mismatches: M` and the dynamic adder's as `dynamic vectors: N of 8, checks: K of 33, mismatches: M`. The hold check is the one that tells the cell's state-holding model from a combinational one.

## Tools

The flow needs Magic, Netgen, ngspice, OpenROAD, OpenSTA, Yosys, Icarus Verilog, KLayout's Python module, pytest 9.2.0 and the sign-off command `signoff`. `signoff` judges DRC, LVS, extraction, LEF, abutment, originality, the routed block, the cells' logic and Liberty, and the specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The project's tests are run from the project root with `$PYTHON_EXE -m pytest` (or `python3 -m pytest`), and pytest's exit status is the tests' result. [tests/README.md](tests/README.md) describes their inputs and the naming of stored tool output.

`.ci/run` is the continuous-integration entry point. It checks the tools and installs the KLayout module and pytest with pip when they do not import, then runs `make` and `make check` with an empty HOME. Make is given as many jobs as `nproc` reports, and that core count is written into build/ci-time.txt with the time of each part.
