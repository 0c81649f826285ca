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
| PIN.sweep | each edge and side state that some arc sweeps, once, at the 45 points that are not corner points |
| leakage | an operating point in every input state |

Each arc is written as a timing group for each sense (positive_unate and negative_unate) without a `when`, as the kit writes its adders. An arc without a `when` must cover every side state that sensitises it, so each of its figures takes, at every grid point, the largest value over the side states swept: the delay of the slowest state, the transition of the state with the slowest edge and the energy of the state that draws the most (liberty::largest_points). These can be three different states at one point. A state is swept when it gives the arc's largest delay, transition or energy at any of the four corner points of the search, where ties go to the state met first (char::sweep_states). The sweep runs each edge and side state once, whichever arcs need it, and leaves out the four corner points, whose search runs are the same decks, so the tables take those entries from the search. Each timing group's comment names the states swept for it, and the internal power of a pin takes the larger of its two senses at every point.

The runs of one folder are measured from ngspice's wrdata output by characterise/measure.tcl. A run fails when a crossing is missing, when an output does not end within 2% of its rail, when a switching output does not start within 2% of the supply from the rail that its edge starts from, or when an output that must hold is more than 10% of the supply from its rail at any sample. The start is the first sample, the operating point before the input edge. The simulated time is the ramp, 1.5 ns and 120 ns a pF of load, which covers the slow corner.

### Held outputs

An output that does not switch in a run must stay within 10% of the supply of its rail at every sample, 0.18 V at 1.8 V (measure::hold_share), and end within 2% of it. The bound is set by what a fanout can see. An output 0.18 V from its rail drives the gate of a following device with at most 0.18 V, which is under half the threshold of a 0.42 um nfet_01v8 or pfet_01v8 at 1.8 V drain at every corner tried (0.40 V, pfet_01v8 at fs and 100 C, is the least; tt at 25 C, ss, sf, fs and ff at 100 C, ff at -40 C, one-device ngspice decks with the combined models, not kept in the project), and gives it at most 0.03% of its on-current (22 nA against 81 uA, the same pfet_01v8). No fanout switches on such a bump, while an output that goes past it is one that switched, or half switched, where its function says it holds. A check of the last sample alone accepted the stored ilde_ha_1 run with COUT pulsed to 1.2 V between 100 and 120 ps, which now fails (tests/cases/characterise/runs/ha_a_rise_cout_pulse).

What the adders' held outputs do is the coupling of the input edge through the cell. Every run keeps each held output's largest distance from its rail in its results line (held). Over the 1,568 held outputs of the run of commit 9a4bf5a below, the largest is 57.9 mV, COUT of ilde_fa_1 at ss with A rising, B and CIN high, at the fastest edge and the lightest load; at tt it is 53.3 mV. ilde_ha_1 reaches 16.1 mV at tt and 21.2 mV at ss. The bound is about three times the largest. The 2% that an output must end within would be too tight a bound on the bump: COUT of ilde_fa_1 moves more than 36 mV in 16 runs, at the fastest edge with the two lightest loads, at both corners.

A switching output must start within 2% of the supply, 36 mV, of the rail that its edge starts from (measure::started), because the operating point before the edge settles to the rail. An output that starts at its final rail and glitches to the other before its edge would otherwise pass, since the delay and transition are taken on the last crossings (tests/cases/characterise/runs/ha_a_rise_sum_starts_high).

### Side states swept

`tclsh characterise/states.tcl build/char "tt_025C_1v80 ss_100C_1v80" cells/ilde_fa_1/ilde_fa_1.tcl cells/ilde_ha_1/ilde_ha_1.tcl`, on the run folders that `make -j2 liberty` wrote on commit 9a4bf5a, gives the states swept for each arc. Beside each state are the counts of corner points at which it gives the arc's largest delay (d), transition (t) and energy (e). Every one of ilde_fa_1's 24 pairs of input edge and side state is swept at both corners: a state that is never the slowest still has the slowest edge or draws the most at some corner point. ilde_ha_1 has one side state for each sense of each arc.

| cell | input | output | sense | output edge | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|---|---|---|---|
| ilde_fa_1 | A | SUM | positive | rise | !B&!CIN (t1 e4), B&CIN (d4 t3) | !B&!CIN (t1 e4), B&CIN (d4 t3) |
| ilde_fa_1 | A | SUM | positive | fall | !B&!CIN (d4 t4), B&CIN (e4) | !B&!CIN (d4 t4), B&CIN (e4) |
| ilde_fa_1 | A | SUM | negative | rise | !B&CIN (d4 t3 e4), B&!CIN (t1) | !B&CIN (d4 t3 e4), B&!CIN (t1) |
| ilde_fa_1 | A | SUM | negative | fall | B&!CIN (d4 t4 e4) | B&!CIN (d4 t4 e4) |
| ilde_fa_1 | A | COUT | positive | rise | !B&CIN (t1), B&!CIN (d4 t3 e4) | !B&CIN (t1), B&!CIN (d4 t3 e4) |
| ilde_fa_1 | A | COUT | positive | fall | !B&CIN (d4 t2 e4), B&!CIN (t2) | !B&CIN (d4 t1 e4), B&!CIN (t3) |
| ilde_fa_1 | B | SUM | positive | rise | !A&!CIN (d1 e4), A&CIN (d3 t4) | !A&!CIN (d1 e4), A&CIN (d3 t4) |
| ilde_fa_1 | B | SUM | positive | fall | !A&!CIN (d3 t4), A&CIN (d1 e4) | !A&!CIN (d3 t4), A&CIN (d1 e4) |
| ilde_fa_1 | B | SUM | negative | rise | !A&CIN (d4 t2 e4), A&!CIN (t2) | !A&CIN (d4 t2 e4), A&!CIN (t2) |
| ilde_fa_1 | B | SUM | negative | fall | !A&CIN (t1), A&!CIN (d4 t3 e4) | !A&CIN (t3), A&!CIN (d4 t1 e4) |
| ilde_fa_1 | B | COUT | positive | rise | !A&CIN (d4 t1), A&!CIN (t3 e4) | !A&CIN (d4 t1), A&!CIN (t3 e4) |
| ilde_fa_1 | B | COUT | positive | fall | !A&CIN (d4 t4 e4) | !A&CIN (d4 t4 e4) |
| ilde_fa_1 | CIN | SUM | positive | rise | !A&!B (d2 t2 e4), A&B (d2 t2) | !A&!B (d2 t2 e4), A&B (d2 t2) |
| ilde_fa_1 | CIN | SUM | positive | fall | !A&!B (d2 t4), A&B (d2 e4) | !A&!B (d3 t4), A&B (d1 e4) |
| ilde_fa_1 | CIN | SUM | negative | rise | !A&B (t2 e1), A&!B (d4 t2 e3) | !A&B (t2 e2), A&!B (d4 t2 e2) |
| ilde_fa_1 | CIN | SUM | negative | fall | !A&B (d1 t4), A&!B (d3 e4) | !A&B (d1 t4 e1), A&!B (d3 e3) |
| ilde_fa_1 | CIN | COUT | positive | rise | !A&B (d3 t2), A&!B (d1 t2 e4) | !A&B (d4 t2 e1), A&!B (t2 e3) |
| ilde_fa_1 | CIN | COUT | positive | fall | !A&B (t4 e1), A&!B (d4 e3) | !A&B (t4 e2), A&!B (d4 e2) |
| ilde_ha_1 | A | SUM | positive | rise | !B (d4 t4 e4) | !B (d4 t4 e4) |
| ilde_ha_1 | A | SUM | positive | fall | !B (d4 t4 e4) | !B (d4 t4 e4) |
| ilde_ha_1 | A | SUM | negative | rise | B (d4 t4 e4) | B (d4 t4 e4) |
| ilde_ha_1 | A | SUM | negative | fall | B (d4 t4 e4) | B (d4 t4 e4) |
| ilde_ha_1 | A | COUT | positive | rise | B (d4 t4 e4) | B (d4 t4 e4) |
| ilde_ha_1 | A | COUT | positive | fall | B (d4 t4 e4) | B (d4 t4 e4) |
| ilde_ha_1 | B | SUM | positive | rise | !A (d4 t4 e4) | !A (d4 t4 e4) |
| ilde_ha_1 | B | SUM | positive | fall | !A (d4 t4 e4) | !A (d4 t4 e4) |
| ilde_ha_1 | B | SUM | negative | rise | A (d4 t4 e4) | A (d4 t4 e4) |
| ilde_ha_1 | B | SUM | negative | fall | A (d4 t4 e4) | A (d4 t4 e4) |
| ilde_ha_1 | B | COUT | positive | rise | A (d4 t4 e4) | A (d4 t4 e4) |
| ilde_ha_1 | B | COUT | positive | fall | A (d4 t4 e4) | A (d4 t4 e4) |

## Figures

| figure | method |
|---|---|
| delay and transition tables | the runs of the sweep and the search's runs at the corner points, in ns; at each point the largest over the side states swept |
| internal energy | charge from the supply (the one source that feeds VPWR and VPB) from the start of the input edge to the end of the run, less the supply's static current over the same window, taken as the mean of its values at the two ends, times the supply, less C times V squared for each output that rises; shared equally among the outputs that switch, at each point the largest over the side states swept, and the larger of the two senses |
| pin capacitance | charge that the input's source delivers from the start of its edge until the end of the run, when every output has settled within 2% of its rail, less its static current over that window, over the swing (the supply); the run ends the ramp, 1.5 ns and 120 ns a pF of load after the edge starts, so the window is 1.58 ns at the point used, 10 ps and 0.5 fF. Each edge takes the largest over the side states of the search at that point, rise_capacitance and fall_capacitance apart, and capacitance is their mean. The charge includes what the gate takes back through the Miller capacitance as the cell's inner nodes and outputs switch |
| leakage | at the operating point of every input state, the current of the one source that feeds VPWR and VPB together, times the supply; VGND and VNB are on ground, and the currents of the input sources are not counted. Each state is a leakage_power group with its `when`, and cell_leakage_power is the mean over the states. ngspice's gmin of 1e-12 S across each junction is in the figure (see the pull-up study below) |
| max_capacitance | the load at which the slowest transition table reaches 1.5 ns, or the last load |

## Make

`make liberty` runs the folders in parallel. characterise/rules.tcl writes a make rule for every folder into build/char/rules.mk. Dynamic cells get no rules, because the static characteriser drives one input edge with the others held and cannot time a clocked cell. They are left out of the Liberty files, and `make liberty` prints a line such as `note: ilde_dfa_1 is dynamic and is left out of characterisation and Liberty` for each. `make verilog` still writes their models, without specify delays. characterise/liberty.tcl gathers a cell's folders into its Liberty group and its specify delays, then joins the groups of each corner into build/lib/. `make update-views` copies build/lib/ into lib/, where the files are committed and compared with the rebuilt ones by signoff.

A cell's area is the SIZE of its macro in build/lef/CELL.lef, the LEF that `make views` has just written, and its Liberty group is written again whenever that file changes. The committed copy in lef/ is not read, because it is older after a layout change until `make update-views` copies the new one.

Every Liberty group names its transient count in a comment, and every cell prints a line such as `time: characterise ilde_fa_1 tt_025C_1v80 1176 transients 913 s`, which .ci/run collects into reports/ci-time.txt.

`make standin` characterises cmp42_standin in characterise/standin/, two extracted ilde_fa_1 joined as in ilde_cmp42_1, at both corners. It is the budget's stand-in for the largest planned cell and is not part of `make`.

## Figures

The run of `make -j2 liberty` on commit 9a4bf5a, held to two cores with taskset, gave these counts, beside those of the rule before it (commit e603158, the delay-slowest state and a second state where another was slower at a corner point).

| cell | corner | transient runs | search | sweep | before |
|---|---|---|---|---|---|
| ilde_fa_1 | tt_025C_1v80 | 1,176 | 96 | 1,080, 24 states of 45 points | 978 |
| ilde_fa_1 | ss_100C_1v80 | 1,176 | 96 | 1,080, 24 states of 45 points | 978 |
| ilde_ha_1 | tt_025C_1v80 | 392 | 32 | 360, 8 states of 45 points | 424 |
| ilde_ha_1 | ss_100C_1v80 | 392 | 32 | 360, 8 states of 45 points | 424 |

Every input edge and side state of ilde_fa_1 is swept under the new rule, 24 pairs, against 18 before. The sweep leaves out the four corner points, which the search has run, so ilde_ha_1 takes 32 runs fewer a corner than before though it sweeps the same 8 states. The run's times, the sum of the run folders' wall times (ilde_fa_1 913 s at tt and 881 s at ss, ilde_ha_1 244 s and 192 s; 19 minutes elapsed), were taken while other sessions' ngspice runs shared the same two cores, and are not a measure of the cost of a run. Before, on a machine to itself, the times were 512 s, 511 s, 138 s and 139 s, and the make run took 696 s with extraction.

Against the Liberty of the rule before (lib/ at commit cf5f1ff), the delay tables of both cells and every figure of ilde_ha_1 are unchanged, except four cell_rise entries of A to COUT of ilde_fa_1 at tt, up to 0.14%, where the state now swept for its transition is the slower at inner points. Of the 3,941 entries of each file (table entries, pin capacitances, max_capacitance and cell_leakage_power), 253 at tt and 282 at ss grew by more than 5%, all transitions and energies of ilde_fa_1, and none fell. The largest are B to SUM fall_transition, +57.8% at (6, 3) at tt (0.1290 to 0.2035 ns) and +68.1% at (5, 0) at ss (0.0577 to 0.0970 ns), and CIN to SUM fall_power, +21.9% at tt and +22.7% at ss, both at (0, 0). max_capacitance of COUT fell by 0.05% at tt and 0.06% at ss.

reports/kit_fa.md puts ilde_fa_1 beside the kit's sky130_fd_sc_hd__fa_1 on one bench (`tclsh benches/kit_fa.tcl`), at the grid point where the kit quotes its cell. Its worst delay agrees with the Liberty entry within 0.01% at both corners, which is the second simulation of the delay tables.

reports/kit_ha.md does the same for ilde_ha_1 (`tclsh benches/kit_ha.tcl`), with the layout of commit d551337 beside the current one and the kit's sky130_fd_sc_hd__ha_1. The bench extracts the old layout itself, under the name ilde_ha_1_old, through a signoff configuration in build/kit_ha/ that includes signoff/ilde.toml. Both benches take their deck, measurements and Liberty reader from benches/kit.tcl.

The output transition of ilde_fa_1 can be checked by hand. Its output inverters have 0.42/0.18 um pfet_01v8 pull-ups. Operating points of one such device at tt and 25 C, with its gate and source 1.8 V apart, give 59.3, 52.2 and 29.6 uA at a drain-source voltage of 1.44, 0.90 and 0.36 V (a one-device ngspice deck with the combined models, not kept in the project). Their Simpson mean over the 20% to 80% swing is 49.6 uA, so 1.08 V of swing takes 21.8 ps a fF. The SUM rise_transition table of lib/ilde__tt_025C_1v80.lib, made by `make` on commit a5b1c2e, rises from 1.372 ns at 60.1 fF to 3.543 ns at 156.6 fF, which is 22.5 ps a fF. The same two entries reach 1.5 ns at 65.8 fF by linear interpolation, and max_capacitance of SUM is 65.5 fF, the least over the rows of all its tables. With the earlier 0.15 um pull-ups the hand figure was 18.6 ps a fF against 19.3 in the table.

reports/pullup_length.md holds the study of the static cells' pull-up length (`tclsh benches/pullup_length.tcl`, about one minute on one core). It runs the schematic of ilde_ha_1 with every pfet_01v8 at 0.15, 0.16, 0.17 and 0.18 um at both corners, with the characteriser's decks and measurements, and chooses 0.18 um. ngspice places its gmin of 1e-12 S across every junction, which adds 1.8 pA for each junction reverse-biased by the supply. The leakage of the Liberty files includes these shunts. They make up 1.4% of ilde_ha_1's mean leakage at tt with its pull-ups at 0.15 um, but more than half of it at 0.18 um (34.8 against 15.0 pW at 1e-15 S), so the study gives leakage at both values.
