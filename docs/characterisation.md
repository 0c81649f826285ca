# Characterisation

The static cells are characterised in ngspice on the netlists that `signoff extract` writes, with the kit's combined models (libs.tech/combined/sky130.lib.spice). The results are lib/ilde__tt_025C_1v80.lib and lib/ilde__ss_100C_1v80.lib, and the specify delays of the Verilog models in verilog/. The tap and fill cells have no signal pins and no Liberty, as in the kit.

## Conditions

| item | value |
|---|---|
| corners | tt_025C_1v80 (tt, 25 C, 1.80 V) and ss_100C_1v80 (ss, 100 C, 1.80 V), read from the corner name |
| input edge | a straight ramp; its 20% to 80% time is the table's input transition, so the full swing takes that time over 0.6 |
| input transition index | 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428 and 1.5 ns |
| load index | 0.0005, 0.0013029, 0.0033953, 0.0088477, 0.0230561, 0.0600815 and 0.1565651 pF |
| delay | 50% of the input to 50% of the output, on the output's last crossing |
| transition | 20% to 80% of the output, on its last crossings |
| units and thresholds | as in the kit's sky130_fd_sc_hd Liberty: ns, pF, V, mA, nW, kohm |
| integration | Gear, reltol 1e-4 |

The index is that of sky130_fd_sc_hd__fa_1 in the kit's Liberty, so the library's adders and the kit's can be read at the same points. The kit's fa_1 is quoted at index (2, 2), 53 ps and 3.4 fF, and the Verilog models take their specify delays from the same entry.

Trapezoidal integration rings on the current of an ideal source after a fast edge. The charge integrals of the supplies and inputs then came out wrong by up to a third, so the decks integrate with Gear. Against runs at a tenth of the step, delays and transitions agree within 1.5 ps (ilde_ha_1, pin A, the search runs at tt).

## Cell descriptions

Each cell is described in cells/CELL/CELL.tcl, one statement a line, and `#` starts a comment line. A pin must be declared before a line names it.

| line | meaning |
|---|---|
| `cell NAME` | the cell, which must match its folder |
| `class core\|welltap\|spacer` | only core cells have signal pins |
| `pin NAME input\|output` | a signal pin |
| `supply NAME power\|ground\|nwell\|pwell` | a supply pin |
| `function PIN {EXPRESSION}` | an output's function of the inputs, with `!`, `&`, `\|`, `^` and parentheses |
| `precharge PIN` | the input whose low level precharges a dynamic cell and holds every output low |
| `legal {RAIL RAIL} ...` | the rail pairs of a dual-rail dynamic cell |

Operators may be mixed only inside parentheses, because Liberty and Verilog rank `^` and `&` differently. A cell with a precharge line is dynamic. Its functions are those of the pull-down trees and must not name the precharge pin, and they may use only `&` and `|`, because a tree can only start to conduct as its rails rise. When a legal line is given, every other input must be in exactly one pair, and a legal line needs a precharge line. Errors name the file and, where there is one, the line.

## Run folders

Each cell, corner and input pin has two run folders under build/char/CORNER/CELL/, and each folder is one ngspice session with one thread that steps through its runs with `alter`. Every run drives one input edge with the other inputs held, and loads every output with the grid point's capacitance.

| folder | runs |
|---|---|
| PIN.search | each edge of the pin in each side state that switches an output, at the four corner points of the table |
| PIN.sweep | the chosen side states over all 49 points |
| leakage | an operating point in every input state |

The slowest side state of an arc is the one whose delays at the four corner points add up to the most. Where another state is slower at one of the corner points, it is swept as well, and each grid point of the arc's tables takes the state with the larger delay there. This happens in ilde_fa_1 on B and CIN to SUM, where the state with both other inputs high is faster with slow edges and slower with fast ones. Each arc is written as a timing group for each sense (positive_unate and negative_unate) without a `when`, as the kit writes its adders.

The runs of one folder are measured from ngspice's wrdata output by characterise/measure.tcl. A run fails when an output does not settle within 2% of its rail, when an output that must hold moves, or when a crossing is missing. The simulated time is the ramp, 1.5 ns and 120 ns a pF of load, which covers the slow corner.

## Figures

| figure | method |
|---|---|
| delay and transition tables | the runs of the sweep, in ns |
| internal energy | charge from the supply over the event times the supply, less the static current over the same window, less C times V squared for each output that rises; shared equally among the outputs that switch, and the larger of the two senses |
| pin capacitance | charge from the input's source over the swing, at 10 ps and 0.5 fF, the largest side state, rise and fall apart |
| leakage | the supply current times the supply in every input state; cell_leakage_power is their mean |
| max_capacitance | the load at which the slowest transition table reaches 1.5 ns, or the last load |

## Make

`make liberty` runs the folders in parallel. characterise/rules.tcl writes a make rule for every folder into build/char/rules.mk. Dynamic cells get no rules, because the static characteriser drives one input edge with the others held and cannot time a clocked cell. They are left out of the Liberty files, and `make liberty` prints a line such as `note: ilde_dfa_1 is dynamic and is left out of characterisation and Liberty` for each. `make verilog` still writes their models, without specify delays. characterise/liberty.tcl gathers a cell's folders into its Liberty group and its specify delays, then joins the groups of each corner into build/lib/. `make update-views` copies build/lib/ into lib/, where the files are committed and compared with the rebuilt ones by signoff.

A cell's area is the SIZE of its macro in build/lef/CELL.lef, the LEF that `make views` has just written, and its Liberty group is written again whenever that file changes. The committed copy in lef/ is not read, because it is older after a layout change until `make update-views` copies the new one.

Every Liberty group names its transient count in a comment, and every cell prints a line such as `time: characterise ilde_fa_1 tt_025C_1v80 978 transients 480 s`, which .ci/run collects into reports/ci-time.txt.

`make standin` characterises cmp42_standin in characterise/standin/, two extracted ilde_fa_1 joined as in ilde_cmp42_1, at both corners. It is the budget's stand-in for the largest planned cell and is not part of `make`.

## Figures

The run of `make -j2 liberty` on commit e603158 gave these counts. Its times are the sum of the run folders' wall times on two cores with two folders at a time, so they add up to about twice the elapsed time.

| cell | corner | transient runs | time |
|---|---|---|---|
| ilde_fa_1 | tt_025C_1v80 | 978 | 512 s |
| ilde_fa_1 | ss_100C_1v80 | 978 | 511 s |
| ilde_ha_1 | tt_025C_1v80 | 424 | 138 s |
| ilde_ha_1 | ss_100C_1v80 | 424 | 139 s |

The make run took 696 s in all, extraction included. ilde_fa_1 needs 96 search runs and 882 sweep runs, 18 states of 49 points, because six of its arcs at tt (five at ss) sweep a second state.

reports/kit_fa.md puts ilde_fa_1 beside the kit's sky130_fd_sc_hd__fa_1 on one bench (`tclsh benches/kit_fa.tcl`), at the grid point where the kit quotes its cell. Its worst delay agrees with the Liberty entry within 0.01% at both corners, which is the second simulation of the delay tables.

reports/kit_ha.md does the same for ilde_ha_1 (`tclsh benches/kit_ha.tcl`), with the layout of commit d551337 beside the current one and the kit's sky130_fd_sc_hd__ha_1. The bench extracts the old layout itself, under the name ilde_ha_1_old, through a signoff configuration in build/kit_ha/ that includes signoff/ilde.toml. Both benches take their deck, measurements and Liberty reader from benches/kit.tcl.

The output transition of ilde_fa_1 can be checked by hand. Its output inverters have 0.42/0.18 um pfet_01v8 pull-ups. Operating points of one such device at tt and 25 C, with its gate and source 1.8 V apart, give 59.3, 52.2 and 29.6 uA at a drain-source voltage of 1.44, 0.90 and 0.36 V (a one-device ngspice deck with the combined models, not kept in the project). Their Simpson mean over the 20% to 80% swing is 49.6 uA, so 1.08 V of swing takes 21.8 ps a fF. The SUM rise_transition table of lib/ilde__tt_025C_1v80.lib, made by `make` on commit a5b1c2e, rises from 1.372 ns at 60.1 fF to 3.543 ns at 156.6 fF, which is 22.5 ps a fF. The same two entries reach 1.5 ns at 65.8 fF by linear interpolation, and max_capacitance of SUM is 65.5 fF, the least over the rows of all its tables. With the earlier 0.15 um pull-ups the hand figure was 18.6 ps a fF against 19.3 in the table.

reports/pullup_length.md holds the study of the static cells' pull-up length (`tclsh benches/pullup_length.tcl`, about one minute on one core). It runs the schematic of ilde_ha_1 with every pfet_01v8 at 0.15, 0.16, 0.17 and 0.18 um at both corners, with the characteriser's decks and measurements, and chooses 0.18 um. ngspice places its gmin of 1e-12 S across every junction, which adds 1.8 pA for each junction reverse-biased by the supply. The leakage of the Liberty files includes these shunts. They make up 1.4% of ilde_ha_1's mean leakage at tt with its pull-ups at 0.15 um, but more than half of it at 0.18 um (34.8 against 15.0 pW at 1e-15 S), so the study gives leakage at both values.
