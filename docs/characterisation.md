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
| integration | Gear, reltol 1e-4, trtol 1, chgtol 1e-16 C, largest step 100 ps |
| simulated time | the ramp, then 1.5 ns and 120 ns a pF of load |

The index is that of sky130_fd_sc_hd__fa_1 in the kit's Liberty, so the library's adders and the kit's can be read at the same points. The kit's fa_1 is quoted at index (2, 2), 53 ps and 3.4 fF, and the Verilog models take their specify delays from the same entry.

Trapezoidal integration rings on the current of an ideal source after a fast edge. The charge integrals of the supplies and inputs then came out wrong by up to a third, so the decks integrate with Gear.

## Step control

Every run measures energy, so every run keeps the whole settling window. The window ends when the output has settled within 2% of its rail at a slow corner and a slow internal node has stopped drawing current. A run that ended at its delay plus six transitions lost up to 20% of an energy entry.

The cost of a run is therefore set by its time steps. ngspice limits a step by its truncation test, whose charge tolerance is reltol times the larger of a node's charge and chgtol. The default chgtol of 1e-14 C is larger than the few fC on a cell's internal nodes, so the test accepts any step, and only the largest step (TMAX) limits it. The deck of commit e1f5c69 therefore ran every run at its largest step, a twentieth of the output edge (1.2 ps at 0.5 fF, 20 ps at the heaviest loads). With chgtol at 1e-16 C the test sees the internal nodes' charge, and trtol 1 (default 7) tightens it, so the step follows each edge by itself. The largest step is then raised to 100 ps, so that the step grows once the nodes have settled. One run of ilde_fa_1 (B rising with A and CIN low) shows the difference.

| grid point | deck of e1f5c69 | these settings |
|---|---|---|
| (0, 0), 1.63 ns simulated | 1,370 time points, 32 within SUM's 20% to 80% | 171, 13 within SUM's edge |
| (6, 6), 22.8 ns simulated | 1,158 time points, 177 within SUM's edge | 343, 38 within SUM's edge |

The settings are held to a reference of the same runs at a fifth of the step of the deck of e1f5c69, with its default chgtol and trtol and the full window. Every delay and transition entry must agree with the reference within 1% or 1 ps, and every energy entry within 3% or 0.5 fJ, whichever is wider. The pin capacitance is compared where the Liberty reads it, at the first grid point. Each input of both cells was run over the whole table in every side state, with both settings (`tclsh characterise/reference.tcl run` with `library` and `reference`, compared by `tclsh characterise/reference.tcl study`), with the settings of commit 54a5221. No entry was outside its bound. The largest differences, taken over every pin, were these.

| cell | corner | delay | transition | energy | capacitance at (0, 0) |
|---|---|---|---|---|---|
| ilde_fa_1 | tt_025C_1v80 | 0.12%, 1.2 ps | 0.61% (0.72% in one state), 2.0 ps | 0.44%, 0.07 fJ (0.14 fJ in one state) | 0.03% (0.05% in one state) |
| ilde_fa_1 | ss_100C_1v80 | 0.12%, 1.4 ps | 0.58% (0.71% in one state), 2.8 ps | 0.29%, 0.05 fJ (0.13 fJ in one state) | 0.03% (0.04% in one state) |
| ilde_ha_1 | tt_025C_1v80 | 0.18%, 0.8 ps | 0.59%, 1.7 ps | 0.47%, 0.08 fJ (0.20 fJ in one state) | 0.04% |
| ilde_ha_1 | ss_100C_1v80 | 0.14%, 0.8 ps | 0.58%, 1.9 ps | 0.32%, 0.05 fJ (0.17 fJ in one state) | 0.03% |

Each figure is the largest over the tables that the Liberty takes (each entry the largest over the side states), with the largest in any one side state in parentheses where it is higher. The new settings come out low on energy, by up to 0.2 fJ in one side state. Away from the first grid point the input charge differs by up to 1.2% (ilde_ha_1 at the fastest input and heaviest load), which no Liberty entry reads.

## Reference

`make reference` runs every edge of pin B of ilde_fa_1 in every side state over the whole table at tt_025C_1v80 with the reference settings, and writes the runs and their tables into tests/cases/reference/ilde_fa_1_B_tt_025C_1v80. Each table entry is the largest over the side states that make its arc, as the Liberty must hold it. The tables file records the command and the sha256 of build/extracted/ilde_fa_1.spice. The 392 runs take about 8 minutes on one core, so the target is not part of `make` or CI.

tests/test_reference.py holds every delay and transition entry of pin B's tables in lib/ilde__tt_025C_1v80.lib within 1% or 1 ps of the reference, and every energy entry within 3% or 0.5 fJ. When the extracted netlist differs from the recorded one, the test fails and asks for `make reference` to be run again, so every change to ilde_fa_1 carries a fresh reference. Run on the Liberty of this commit, the test finds the transition and energy tables of the side state with the larger delay short of the largest over the states (58 transition and 92 energy entries, 22 and 92 of them by more than 5%, the worst SUM falling on B falling at (6, 3), 0.1296 against 0.2034 ns). Its delays are within 0.11%.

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

`make liberty` runs every folder through the rules that characterise/rules.tcl writes. A folder can also be run by hand, with ROOT the cell's folder at one corner (build/char/CORNER/CELL).

| command | folder written |
|---|---|
| `tclsh characterise/char.tcl search DESCRIPTION NETLIST CORNER PIN ROOT` | ROOT/PIN.search |
| `tclsh characterise/char.tcl sweep DESCRIPTION NETLIST CORNER PIN ROOT` | ROOT/PIN.sweep, from the results in ROOT/PIN.search |
| `tclsh characterise/char.tcl leakage DESCRIPTION NETLIST CORNER ROOT` | ROOT/leakage |

The leakage deck echoes one line for each input state, its number in binary order and the current of the supply source (`leakage 2 -2.27357E-11`). The folder fails when that log has a line that cannot be read, a current that is no number, a state that the inputs cannot make, a state given twice or a state missing. The error names the log and the line.

Each arc is written as a timing group for each sense (positive_unate and negative_unate) without a `when`, as the kit writes its adders. An arc without a `when` must cover every side state that sensitises it, so each of its figures takes, at every grid point, the largest value over the side states swept: the delay of the slowest state, the transition of the state with the slowest edge and the energy of the state that draws the most (liberty::largest_points). These can be three different states at one point. A state is swept when it gives the arc's largest delay, transition or energy at any of the four corner points of the search, where ties go to the state met first (char::sweep_states). The sweep runs each edge and side state once, whichever arcs need it, and leaves out the four corner points, whose search runs are the same decks, so the tables take those entries from the search. Each timing group's comment names the states swept for it, and the internal power of a pin takes the larger of its two senses at every point.

A sweep takes the search's runs at the four corner points, so each swept side state costs 45 runs. Side states of one input edge whose delays, transitions and energies agree within 0.1% at every corner point of the search form a class, which is swept through its member with the largest delays there. The runs of that member then stand for every member, and results.tcl marks them with the state they were run in (`through`). In cmp42_standin the states of X1 and CIN that give the first stage the same inner sum fall into classes of four, whose members agree within 0.008% on delay and 0.08% on transition. No two states of ilde_fa_1 or ilde_ha_1 agree, so each of their classes has one member. The second line of results.tcl counts only the runs that the folder simulated.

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

## Dynamic cells

A dynamic cell is one whose description has a precharge line. Its outputs are low while the precharge pin (CLK) is low, and after CLK rises exactly one output of each rail pair rises. The static runs drive one input with the others held and cannot time such a cell, so a dynamic cell is characterised by runs of its own. Only the clock arcs are built so far (see Not built yet below), and they are not yet written into Liberty.

### Clock arcs

The clock arcs of a cell at one corner are measured in one run folder, build/char/CORNER/CELL/clock, which is one ngspice session with one thread, like the static folders.

| command | folder written |
|---|---|
| `tclsh characterise/char.tcl clock DESCRIPTION NETLIST CORNER ROOT` | ROOT/clock |

A run holds the data rails at one legal vector, in which every pair of the cell's legal line has exactly one rail high, and gives CLK one evaluation and one precharge. CLK is a straight ramp with the grid point's input transition. It starts to rise at 50 ps and starts to fall when the evaluation window has passed, and the precharge window that follows is as long. Each window is the ramp, 1.5 ns and 120 ns a pF of load, as in the static runs, and every output carries the grid point's load. A folder holds one run for each vector at each of the 49 grid points. ilde_dfa_1 has 8 vectors, so its folder holds 392 runs.

Each run measures every output on both edges of CLK. An output whose tree conducts in the vector gives the arc CLK rising to the output rising on the samples up to the start of CLK's fall, and CLK falling to the output falling on the samples after it. Every other output must hold low.

| figure | method |
|---|---|
| delay and transition | as for the static cells, on the samples of the edge's own window; the output must start within 2% of the supply of the rail that its edge leaves and end within 2% of the other, in that window |
| held output | within 10% of the supply of 0 V at every sample of the run, and within 2% at its end (measure::hold_share) |
| internal energy on evaluation | charge from the supply from the start of CLK's rise to the start of its fall, less the supply's static current over that window (the mean of its values at the two ends), times the supply, less C times V squared for each output that rises; shared equally among the outputs that rise |
| internal energy on precharge | charge from the supply from the start of CLK's fall to the end of the run, less its static current, times the supply; shared equally among the outputs that fall |
| clock pin energy | the charge that CLK's source delivers over the evaluation window, and the charge that it takes back over the precharge window, each less its static current and times the supply; each is kept apart and must be positive |

Each figure of each arc at each grid point is the largest over the vectors that make the arc, so the delay, the transition and the energy of one entry can come from three vectors. In ilde_dfa_1 each output evaluates in 4 of the 8 vectors. The clock pin's energy on each edge is the largest over all 8 vectors. The folder fails when a vector has no run or two runs at a grid point (clocked::complete), when a run file is missing, has a field that is no number or lacks an output, when a run ends short of its stop time, when an output that evaluates does not reach its rail within its window, when a held output moves past its bound, and when the clock pin's energy on either edge is not positive.

The folder's results.tcl has one measured run a line, with the run count and time in its second line as in the static folders. tables.tcl has a 7 x 7 table (rows of input transition, columns of load, in s and J) for each figure of each output and edge, the vector that gave each entry (binary code, A the most significant bit), and the clock pin's energy on each edge. The command prints a line such as `time: characterise ilde_dfa_1 clock arcs tt_025C_1v80 392 transients 78 s`, then the four corner entries of every table in ps and fJ.

The clock arcs are off in `make`. `make liberty CLOCK_ARCS=1` writes its rules into build/char/rules-clock.mk with `characterise/rules.tcl -clock 1`, which adds a clock folder for every dynamic cell at every corner, and prints a note for each folder. The Liberty files are the same with and without it.

### Figures of the clock arcs

`make CLOCK_ARCS=1 build/char/tt_025C_1v80/ilde_dfa_1/clock/results.tcl` on commit 944080a, on the netlist that `signoff extract signoff/ilde.toml ilde_dfa_1` writes, took 392 transients in 78 s on one core. The same at ss_100C_1v80, run beside it, took 392 transients in 76 s. Both were run again in the same way on commit 2d2b973 and gave the same tables.tcl byte for byte, in 110 s and 106 s while other sessions shared the machine. The table gives the corner entries of CLK to SUM and to COUT at tt_025C_1v80, at 0.01 ns and 0.5 fF, 0.01 ns and 156.6 fF, 1.5 ns and 0.5 fF, and 1.5 ns and 156.6 fF.

| arc | edge | delay (ps) | transition (ps) | internal energy (fJ) |
|---|---|---|---|---|
| CLK to SUM | rise | 226.4, 1396.7, 355.6, 1547.4 | 53.7, 1581.4, 60.7, 1583.5 | 11.5, 25.5, 12.7, 27.2 |
| CLK to SUM | fall | 250.3, 1104.9, 824.5, 1698.6 | 48.7, 1090.2, 68.1, 1091.0 | 34.2, 36.7, 34.4, 36.6 |
| CLK to COUT | rise | 162.8, 1284.3, 324.2, 1473.9 | 42.0, 1564.7, 56.1, 1565.7 | 10.4, 23.6, 11.6, 25.5 |
| CLK to COUT | fall | 250.7, 1103.4, 841.4, 1704.8 | 47.3, 1089.1, 65.3, 1088.4 | 33.7, 35.9, 33.8, 35.9 |

The clock pin takes 27.8 to 27.9 fJ on every evaluation and gives back 27.3 to 27.5 fJ on every precharge, nearly independent of the grid point. At ss_100C_1v80 the corner delays of CLK rising to SUM are 324.3, 1657.4, 508.0 and 1864.0 ps, and those to COUT 227.9, 1487.4, 453.9 and 1743.0 ps.

The slowest entries come from several vectors. At tt, CLK to SUM rising is slowest in vector 111 at every corner point, while its transition is slowest in 001 or 100 and its energy is largest in 100. Energy of the precharge edge is shared between the two outputs that fall, and in these runs SUM and COUT_N (and SUM_N and COUT) have the same precharge energy tables, because vector 100 (and 011) gives every entry.

The held outputs move more than those of the static cells. The largest excursion is that of SUM_N in vector 001 at the fastest edge and lightest load, 73.6 mV at tt and 96.7 mV at ss, against the bound of 0.18 V. Its cause has not been studied.

At grid point (2, 2) the tables agree with the clocked bench of the report "ilde_dfa_1 after extraction" (commit efda4e6), whose rails rise in precharge and whose vectors run in sequence. CLK to SUM rising is 274.6 ps in the tables against 267.1 ps there, both in vector 111, CLK to COUT rising 207.4 against 198.6 ps, both in 011, CLK falling to SUM falling 294.9 against 295.3 ps, and the clock pin's evaluation energy 27.8 against 26.9 fJ a cycle.

### Not built yet

The following parts of the dynamic characterisation are not built. ilde_dfa_1 has no Liberty group and its Verilog model no specify delays.

| part | state |
|---|---|
| Liberty timing groups of the clock arcs, with the clock pin's energy per evaluation and per precharge in comments | not built; the tables exist in tables.tcl |
| the 18 data arcs (each data rail to each output rail that depends on it) | not built |
| setup of each rail's rise and fall and hold of its fall against CLK rising, hold of its rise against CLK falling, least CLK high and low widths | not built |
| pin capacitance and leakage in every legal state | not built |
| sf_100C_1v80 and the Liberty files of signoff/dynamic.toml | not built; the clock folder runs at any corner that library::corner reads |
| specify delays and $setup, $hold and $width limits of the Verilog model | not built |
| a hand calculation of the clock pin's energy | not made; the bench comparison above is the only second figure |

## Figures

| figure | method |
|---|---|
| delay and transition tables | the runs of the sweep and the search's runs at the corner points, in ns; at each point the largest over the side states swept |
| internal energy | charge from the supply (the one source that feeds VPWR and VPB) from the start of the input edge to the end of the run, less the supply's static current over the same window, taken as the mean of its values at the two ends, times the supply, less C times V squared for each output that rises; shared equally among the outputs that switch, at each point the largest over the side states swept, and the larger of the two senses |
| pin capacitance | charge that the input's source delivers from the start of its edge until the end of the run, when every output has settled within 2% of its rail, less its static current over that window, over the swing (the supply); the run ends the ramp, 1.5 ns and 120 ns a pF of load after the edge starts, so the window is 1.58 ns at the point used, 10 ps and 0.5 fF. Each edge takes the largest over the side states of the search at that point, rise_capacitance and fall_capacitance apart, and capacitance is their mean. The charge includes what the gate takes back through the Miller capacitance as the cell's inner nodes and outputs switch |
| leakage | at the operating point of every input state, the current of the one source that feeds VPWR and VPB together, times the supply; VGND and VNB are on ground, and the currents of the input sources are not counted. Each state is a leakage_power group with its `when`, and cell_leakage_power is the mean over the states. ngspice's gmin of 1e-12 S across each junction is in the figure (see the pull-up study below) |
| max_capacitance | the load at which the slowest transition table reaches 1.5 ns, or the last load |

## Make

`make liberty` runs the folders in parallel. characterise/rules.tcl writes a make rule for every folder into build/char/rules.mk. Dynamic cells get no static rules, because the static characteriser drives one input edge with the others held and cannot time a clocked cell, and their clock arcs have rules only with `CLOCK_ARCS=1` (see Dynamic cells above). They are left out of the Liberty files, and `make liberty` prints a line such as `note: ilde_dfa_1 is dynamic and is left out of characterisation and Liberty` for each. `make verilog` still writes their models, without specify delays. characterise/liberty.tcl gathers a cell's folders into its Liberty group and its specify delays, then joins the groups of each corner into build/lib/. `make update-views` copies build/lib/ into lib/, where the files are committed and compared with the rebuilt ones by signoff.

A cell's area is the SIZE of its macro in build/lef/CELL.lef, the LEF that `make views` has just written, and its Liberty group is written again whenever that file changes. The committed copy in lef/ is not read, because it is older after a layout change until `make update-views` copies the new one.

Every Liberty group names its transient count in a comment, and every cell prints a line such as `time: characterise ilde_fa_1 tt_025C_1v80 1176 transients 83 s`, which .ci/run collects into reports/ci-time.txt. The time is the sum of the cell's folder times.

`make standin` characterises cmp42_standin in characterise/standin/, two extracted ilde_fa_1 joined as in ilde_cmp42_1, at both corners. It is the budget's stand-in for the largest planned cell and is not part of `make`. It runs every folder again and writes its counts and times to reports/standin.txt.

`make reference` writes the reference of pin B of ilde_fa_1 (see Reference above). It is not part of `make` either.

## Cost

The cost was measured on this machine held to two cores, with `taskset -c 0,1 make -j2 liberty` on a copy of the commit whose build/char and build/lib had been removed, so that only the characterisation ran. Other sessions were running at the same time, at times on cores 0 and 1 as well (load averages of 3 to 11 on 8 cores), so the wall time depends on them and the processor time (user and system, of make and everything it started) is the steadier figure. Each count is a cell's transient runs at one corner, as its `time:` line prints it.

| run | ilde_fa_1 tt | ilde_fa_1 ss | ilde_ha_1 tt | ilde_ha_1 ss | transients | wall | processor | processor a run |
|---|---|---|---|---|---|---|---|---|
| before: commit e1f5c69 | 978 | 978 | 424 | 424 | 2,804 | 839 s | 725 s | 0.258 s |
| after: commit 2823895 | 906 | 906 | 392 | 392 | 2,596 | 131 s | 254 s | 0.098 s |
| after, largest-figure rule | 1,176 | 1,176 | 392 | 392 | 3,136 | 136 s | 267 s | 0.085 s |

The first two runs use the committed rule, which sweeps the side state with the larger delay and a second state where another is slower at a corner point. For the third, char::slowest of commit 2823895 was changed in a copy, not committed, to sweep every state that gives the largest delay, transition or energy of an arc at a corner point. That is every one of the 24 input edges and side states of ilde_fa_1 and the 8 of ilde_ha_1, at both corners, as `tclsh characterise/count.tcl` finds on the search runs, so the count is that of the largest-figure rule. The first run was slowed most by the other sessions. Its processor time is 2.9 times that of the second and 2.7 times that of the third, which has 332 more runs, and the cost a run fell from 0.258 to 0.085 processor seconds, 3.0 times.

Each ngspice session spends about 5.2 s loading the kit's models (a deck without a transient, timed on one core). The 24 sessions of the two cells at both corners take 125 s of the third run's 267 s, and each transient of ilde_fa_1 or ilde_ha_1 costs about 0.045 s beyond that. A transient of cmp42_standin costs about 0.17 s (a session of 602 runs of X3 at load 3 at tt). The cell has twice the devices, and a run takes about 250 time points against about 180.

The stand-in was run in the same copy with `taskset -c 0,1 make -j2 standin`. Under the largest-figure rule it took 4,375 transients at tt and 4,420 at ss, in 886 s on two cores (1,652 s of processor time, 0.19 s a transient). Without the classes of side states it would take 5,860 and 5,770 (`tclsh characterise/count.tcl` on its search runs). Of each input's 32 input edges and side states, 21 to 27 give the largest figure somewhere, and the classes bring X1 and CIN down to 8 each. X2, X3 and X4 reach both stages, and no two of their states agree within 3.9%.

With the committed rule, `taskset -c 0,1 make -j2 standin` on commit 777532b took 2,665 transients at tt and 2,530 at ss in 495 s on two cores (reports/standin.txt), against 3,433 and 3,139 in 54 minutes with the deck of commit e603158.

## Projection of the core library

The table projects the characterisation of every cell of the architecture's list, steps 1 to 5, on two cores. The Booth cells of step 6 are later work and are left out. Transient counts are those of the largest-figure rule with the search's corner points reused. For ilde_fa_1, ilde_ha_1 and cmp42_standin they were counted on search runs. For the other static cells every input edge and side state that switches an output is swept, as in ilde_fa_1. Each static cell has two sessions an input and one for leakage at each corner. Processor time is 0.045 s a transient and 5.2 s a session, and that of ilde_cmp42_1 is the stand-in's.

| cell | corners | transients a corner | sessions a corner | processor time |
|---|---|---|---|---|
| ilde_fa_1 | 2 | 1,176 | 7 | 179 s |
| ilde_ha_1 | 2 | 392 | 5 | 87 s |
| ilde_fa_2 | 2 | 1,176 | 7 | 179 s |
| ilde_cmp42_1 | 2 | 4,375 at tt, 4,420 at ss | 11 | 1,652 s, measured on the stand-in |
| ilde_and2_1 | 2 | 196 | 5 | 70 s |
| ilde_inv_2 | 2 | 98 | 3 | 40 s |
| ilde_buf_8 | 2 | 98 | 3 | 40 s |
| ilde_cdly4_1 | 2 | 98 | 3 | 40 s |
| ilde_conb_1 | 2 | none (leakage only) | 1 | 10 s |
| ilde_tap_1, ilde_fill_1, ilde_fill_4 | none | none | none | none, no Liberty |
| static cells | | | | 2,297 s, 19.1 min on two cores, against 18 min |
| ilde_dfa_1 (estimate) | 3 | 3,966 | 20 | 847 s |
| ilde_dfa_2 (estimate) | 3 | 3,966 | 20 | 847 s |
| dynamic cells (estimate) | | | | 1,695 s, 14.1 min on two cores, against 18 min |
| core library | | | | 3,992 s, 33.3 min on two cores, against 36 min for both rows |

The dynamic cells are an estimate until their characterisation lands. A corner of each takes 392 runs for the clock arcs (one precharge and evaluation for each of the 8 input vectors at each of the 49 grid points, measuring all four clock arcs on both edges), 1,176 for the 18 data arcs (each of the 6 rails rising in each of the 4 states of the other two pairs over 49 points, every state swept), and 2,398 for the constraints (218 searches of 11 runs, from the setup bisection of reports/dfa_setup.md: setup of each rail's rise and fall and hold of its fall against CLK rising, hold of its rise against CLK falling, each a 3 x 3 table, and the two least CLK widths). A run is taken to cost what a run of ilde_fa_1 does (at the stand-in's 0.17 s the dynamic cells would take 39 min on two cores), and the sessions to be one for the clock arcs, two for each rail's data arcs, one for each rail's constraint searches driven through a pipe and one for leakage. ilde_cmp42_1 and both dynamic cells exceed the cap of 3,000 transients a cell and corner. The clock arcs of ilde_dfa_1, the one part measured so far, took 78 s of one core for their 392 runs at tt (see Figures of the clock arcs), about 0.19 s a run with the session's start, so the projection's rate of 0.045 s a run does not hold for the dynamic cell. Each run simulates two settling windows on a netlist of 44 devices with its wire capacitance. The projection is left as it was until the data arcs and constraints are measured.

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
