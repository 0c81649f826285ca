# Design review

The plan was read twice for faults before the library was drawn. The first reading (findings R1 to R11) looked across the whole plan for failures in ordinary operation, at limits and against the budgets. The second (cases S1 to S4) looked at the plan and the specification for timing hazards of the dynamic strip. Neither simulated anything. A third reading (findings R20 to R28) followed a second simulation of the landed Liberty. This table names, for each finding, the test or run that covers it now, or the part of the library that will build that cover. A part named as not built yet has a row in signoff/pending.

## First round

| id | finding | covered by |
|---|---|---|
| R1 | Operands of rows 2 and 3 could change while those rows evaluate, leaving SUM and SUM_N both high | Not built yet. The strip bench and its spec row strip_rails come with the routed strip (scope:block:strip3, ilde:spec:strip_rails), and the hold of each data rail's rise to CLK's falling edge comes with the characterisation of ilde_dfa_1 (scope:cell:ilde_dfa_1). |
| R2 | Pins on the grid rows next to the rails cannot be reached | The template check, which counts a grid point only where the kit's via pad clears the rails and other met1 by 0.14 um, so the rows at 0.51 and 4.59 um follow from the rule. Its tests `template.case[pin_row_051]`, `template.case[pin_row_459]` and `template.case[access_rail_0135]` must fail, `template.case[pin_row_085]` and `template.case[access_rail_0140]` must pass, and every cell in cells/ is checked by a test of its own name (for example `template.cell[ilde_ha_1]`). |
| R3 | The compressor fault cannot fail the multiplier's products | Not built yet. The fault cmp42_cin_x4_swap, which must fail logic only, comes with ilde_cmp42_1 (scope:fault:cmp42_cin_x4_swap). |
| R4 | Faults and cells would land before the checks they need | Followed in the order of work. The functional Verilog is written from each cell's description by characterise/verilog.tcl (tests/test_verilog.py), before any characterisation, and signoff's logic check passes on it for ilde_ha_1 and ilde_fa_1. Every row cell drawn so far (ilde_fa_1, ilde_ha_1, ilde_tap_1, ilde_fill_1, ilde_fill_4) is placed in the routed block, which signoff's routed check finds as now drawn (block/ilde_block.v, `make block`, tests/test_block.py). No fault entry exists yet. |
| R5 | Cells with no logic had no stated bench | signoff lvs matches ilde_tap_1 with VPWR and VGND as its only ports, and signoff logic reports the tap and fills as having no output to simulate (run of `make check`). The tap's ties are judged by signoff routed, which is open until the first block is routed (ilde:routed). |
| R6 | The keeper fault is invisible at the specified corner | The schematic of ilde_dfa_1 without keepers, held with CLK high for 100 us at sf_125C_1v80, has every dynamic node fall below its switching point, and none at ss_125C_1v80 (benches/dfa_keeper_study.tcl, reports/dfa_keeper_study.md, run on commit f6e68fd). The bench dfa_keeper for the row keeper_hold (benches/dfa_keeper.sp) holds CLK high for 100 us on each vector of the extracted netlist and gives 0.854 V at ss and 0.988 V at sf, both at 125 C, with keepers. On the schematic without keepers it gives -0.694 V at sf and 0.861 V at ss (`python3 benches/dfa_benches.py plain keeper`, commit 33c4300). signoff/dynamic.toml runs the bench on the extracted netlist (`signoff run signoff/dynamic.toml`, commit f848129): keeper_hold is 0.854 V at ss and 0.988 V at sf, and the fault dfa_no_keeper fails it at sf with -0.692 V, while ss without keepers still holds at 0.313 V. |
| R7 | Characterisation would take about six times its budget | characterise/char.tcl searches each pin's side states at the four corner points and sweeps only the slowest, plus any state that is slowest at another corner point. ilde_fa_1 takes 978 transients a corner and ilde_ha_1 424. The cmp42 stand-in takes 3,433 at tt and 3,139 at ss, which misses the limit of 3,000 (miss:budget:characterisation). tests/test_characterise.py tests the choice in both orders. |
| R8 | Each ngspice start costs about 7 s of model loading | Each run folder of the characteriser is one ngspice session that steps with alter, and tests/test_characterise.py and tests/test_liberty.py read stored ngspice output. Loading the models takes about 9 s here. |
| R9 | CI had no headroom | reports/ci-time.txt records the time of each CI part for the last run, and `.ci/run` prints them on every run. |
| R10 | Issues were sized past three hours, and the budget was measured too early | The characteriser was timed on the two-adder stand-in (`make standin`, reports/standin.txt): 54 min on two cores for both corners, against 15 min for the whole library. One setup bisection on the schematic of ilde_dfa_1 took 11 transient runs at 0.20 s each at tt, which puts the whole set of its constraints at 2,398 runs a corner and 7,194 at three corners (benches/dfa_setup.tcl, reports/dfa_setup.md). |
| R11 | Abutment pairs exceed what signoff samples | Every cell keeps the common side-edge profile, held by the template check for diffusion, tap, poly, licon, li1, mcon, met1, NPC and HVTP (for example `template.case[poly_0100]`, `template.case[npc_0130]`, `template.case[hvtp_0185]` and the per-cell tests), and signoff abutment passes on the sampled junctions. |

## Second round

Each case below held for the plan as read. Each is recorded here as a rule for the part that will carry it, and in the reason of that part's row in signoff/pending. The Verilog model of S3 and the discharge bench of S2 are built so far.

| id | case | rule for the part | status |
|---|---|---|---|
| S1 | An operand of row 1 that rises just before row 1's clock meets its rise setup, but its complement comes through ilde_inv_2 and falls one inverter delay after the foot turns on. Both rails are then high during evaluation, both sum nodes discharge, and no check sees it, because only rising data is constrained and the strip bench moves operands only at the start of the window. | ilde_dfa_1's Liberty gets a setup of each data rail's fall to CLK's rise. The strip's operand window ends earlier by that setup plus the inverter delay, and the strip bench also moves operands at the latest instant of the window. | not built yet (ilde_dfa_1, ilde_inv_2, strip) |
| S2 | A bench that holds the 8 vectors as steady rails through precharge charges the internal nodes of the trees before each evaluation. In rows 2 and 3 those nodes can be left at 0 V by the previous evaluation, so the held node shares its charge with them, and the bench reports more hold margin than the strip has. | The dfa_discharge bench runs all 64 ordered pairs of vectors with every data rail low during precharge and rising just after CLK rises, and reports the lowest held node over all of them. | The bench dfa_discharge (benches/dfa_discharge.sp, written by benches/dfa_benches.py) runs 65 evaluations that hold every ordered pair once, with the rails low in precharge and rising as CLK reaches the supply, and gives the spec rows dfa_discharge_sum, _sum_n, _cout, _cout_n and dfa_hold_margin of signoff/ilde.toml. On the extracted netlist every rail discharges on exactly 4 vectors and the hold margin is 0.473 V at tt and 0.444 V at ss, set by sum_node on 000 after 101 (`signoff run signoff/ilde.toml --only spec`, commit 6d1219c). tests/test_dfa_benches.py checks the counting, the margin and the error on a pair that is neither a discharge nor a hold on stored runs. |
| S3 | A combinational Verilog model of ilde_dfa_1 recovers when an input is changed wrongly during evaluation, where the cell latches both outputs high until precharge. It also drops its outputs when the row before precharges, where the cell holds them. Gate-level simulation would then pass a block that breaks the rule of one rise per evaluation. | The Verilog model of ilde_dfa_1 holds state. Each output rail is set while CLK is high and its pull-down tree conducts, and is cleared only while CLK is low. | The model written from cells/ilde_dfa_1/ilde_dfa_1.tcl holds state, and tests/test_dynamic.py checks the case, the held outputs when every rail falls and all 8 vectors in Icarus Verilog. The planted fault tests/faults/dfa_combinational_model.patch makes the writer combinational and must fail the case. The cell is not drawn yet. |
| S4 | Nothing bounds CLK's high time. A row whose inputs fall one precharge delay after the row before precharges may lose them before its node has discharged, and both of its output rails then stay low. | ilde_dfa_1's Liberty gets a hold of each data rail's fall after CLK's rise and CLK's least high and low widths. STA checks them, and the block's CLK high time is set from them. | not built yet (ilde_dfa_1 characterisation, strip constraints) |

## Repairs after the first landing

A reading of the landed project, with probe layouts built by its own scripts, found the faults below. Each is now a test that fails on the code before the repair, shown by running the new test against that code.

| repair | fault | covered by |
|---|---|---|
| lock | the locked limits changed (keeper configuration of kind cells, 64-pair discharge rows) | `signoff lock` passes, and signoff/pending carries dynamic:routed, dynamic:logic, dynamic:liberty and dynamic:arcs |
| one cell list | the Makefile, signoff/ilde.toml and cells/ listed cells apart, so a cell could skip DRC | the Makefile reads signoff/ilde.toml through magic/cells.py, `make check` compares it with cells/ and lef/, tests `build.cell_missing_from_a_list_fails` and `build.check_fails_on_a_cell_left_out_of_the_config` |
| every configuration | `make check` ran signoff/ilde.toml by name | target check-signoff runs every signoff/*.toml but the limits files, tests `build.every_configuration_runs`, `build.failed_configuration_does_not_stop_the_others`, `build.no_configuration_fails` |
| safe view builds | a layout Magic could not read gave an empty GDS, and old views survived a failed run | magic/views.tcl deletes old views, loads under catch and exits 1, the Makefile and the template build fail on Magic's error lines, tests `build.unreadable_layout_fails`, `build.make_views_fails_on_a_truncated_layout` |
| edge layers | licon, mcon, NPC and HVTP had no setback, and via and met2 were allowed | template cases `mcon_0090`, `rail_mcon_0030`, `npc_0130`, `npc_polycont_0105`, `hvtp_0185`, `hvtp_keeper`, `via_in_cell`, `met2_in_cell` and test `template.licon_0080` fail, their partners at the limit pass |
| pin access | a grid point under or beside the cell's own met1 still counted | template cases `access_met1_over`, `access_met1_0135`, `access_rail_0135` fail, `access_met1_0140` and `pin_met1_strap` pass |
| smaller points | limit cases two steps past their limit, no outer-reach cases, a signal pin with USE POWER skipped the pin rules, supply pins were not checked | partner cases one step past (for example `rail_065`, `well_2385`), reach cases (`well_top_0195`, `implant_top_0195`), supply cases (`pin_use_power`, `supply_without_vpb`, `tap_with_vpb`) |
| LEF reader | the template check carried its own LEF reader | odb reads the kit's technology LEF, the site and the cell, tests `template.lef_truncated`, `template.lef_edit[garbled_line]`, `template.lef_edit[off_grid_0.9205]`, `template.tech_lef_missing` |
| CI time | the recorded times came from 8 cores | .ci/run names the core count it saw, reports/ci-time.txt is recorded from a clean clone under `taskset -c 0,1` |
| test runner | a home-made runner | pytest with tests/conftest.py, where a `miss:test:NAME` row is a strict expected failure and a row naming no test fails the session, tests `runner.listed_pass_fails_the_run`, `runner.full_run_counts_and_stale_rows` |

## Third round: characterisation and the block flow

A second simulation of the landed Liberty, with decks written apart from characterise/, a reading of the characteriser, a study of its step control and two held-out blocks taken through the flow gave findings R20 to R28 (Design review of the architecture, Third round). The repair of the characteriser covers the findings below, except R23, which the repair of the block flow covers. R27 was settled in the text of the dynamic characterisation issue.

| id | finding | covered by |
|---|---|---|
| R20 | Transition and energy tables came from the delay-slowest state | Each figure at each grid point is the largest over the swept states, and a state is swept when it gives the largest delay, transition or energy at any corner point. Tests `liberty.merge_takes_each_figure_from_its_own_largest_state` (slower state first and second), `liberty.crossing_states_give_the_largest_delay_and_transition_of_each_point`, `liberty.crossing_states_give_the_largest_energy_of_each_point`, `characterise.sweep_states_take_a_state_that_has_only_the_slowest_edge` and `characterise.sweep_states_take_a_state_that_only_draws_the_most` |
| R21 | A held output was checked only at its last sample | Every sample of a held output must lie within 10% of the supply of its rail, and a switching output must start within 2% of its opposite rail. Tests `characterise.run_whose_held_output_pulses_fails` (the stored COUT pulse of ilde_ha_1), `characterise.run_whose_held_output_bumps_just_inside_the_bound_passes`, `characterise.run_whose_held_output_bumps_just_past_the_bound_fails` and `characterise.run_whose_switching_output_starts_at_its_final_rail_fails` |
| R22 | Liberty area and the routed block read the committed LEF | The Liberty area, the block flow and the template check read build/lef/, and a changed layout writes the Liberty group again and routes the block again. Tests `built_lef.rules_name_the_built_lef`, `built_lef.rules_name_no_committed_lef`, `built_lef.changed_layout_rewrites_the_liberty_area`, `built_lef.changed_layout_reroutes_the_block`, `built_lef.block_flow_reads_the_cells_from_build_lef` and `built_lef.block_flow_without_a_built_lef_fails`. In a scratch clone of commit a970fa4 with ilde_ha_1 widened by one site (2.76 to 3.22 um), one `make update-views` wrote its area as 16.422 um2 (from 14.076) in both Liberty files, and reports/block.md gave rows of 30 sites (from 29) and a core of 281.5 um2 (from 272.1). |
| R23 | The flow served one block | Each block has a design file in block/ (block/ilde_block.mk, block/csa_add3.mk), and `make block DESIGN=NAME` runs every step on it, the test block staying the default in build/block/. Tests `block.no_block_script_names_the_test_block`, `block.every_design_file_names_its_files_and_top`, `block.default_design_builds_into_build_block`, `block.second_design_builds_into_its_own_folder`, `block.design_without_a_file_fails`, `block.design_file_without_a_setting_fails` and `block.chain_of_a_design_without_one_fails`. STA of a block without a chain gives its worst path and passes (`sta.sta_without_a_chain_reports_the_worst_path_and_passes`, `sta.sta_with_one_end_of_the_chain_fails`). The second design, csa_add3, is routed, simulated against its model and timed by `make check` (target check-designs), and its routed netlist is simulated again by `block.routed_second_design_passes_its_testbench`. A constant is refused with the net's name while ilde_conb_1 is missing (`block.constant_without_a_tie_cell_fails[constant_output]`, `[constant_input]`, `[constant_wire]`) and tied by it once listed (`block.constants_are_tied_once_the_tie_cell_is_listed`), while a constant x is still refused (`block.constant_x_fails_with_the_tie_cell`). |
| R24 | The run counts assumed for the budget do not hold under the largest-figure rule | characterise/count.tcl replays the rule on search runs (tests `run_cost.states_largest_at_some_point_are_swept[binary]`, `[reversed]`, `run_cost.state_largest_in_one_figure_at_one_point_is_swept[transition]`, `[energy]` and `run_cost.pin_count_through_classes`). On the search runs of the cost measurement it sweeps all 24 input edges and side states of ilde_fa_1 and all 8 of ilde_ha_1 at both corners (1,176 and 392 runs a corner), and 22 to 27 of 32 for each input of cmp42_standin (5,860 runs at tt and 5,770 at ss, 4,375 and 4,420 through classes). A state that is swept is swept over the whole table, never near one corner only. |
| R25 | The settling window cannot be saved | Every run keeps the ramp, 1.5 ns and 120 ns a pF (test `run_cost.library_runs_keep_the_window_with_a_100_ps_step`), and the saving comes from chgtol, trtol and the largest step. The study of the characterisation page, on every input of ilde_fa_1 and ilde_ha_1 at both corners, finds every energy entry within 0.47% and 0.08 fJ of the reference (0.20 fJ in one side state). |
| R26 | The budget rows could not hold | The cost a run fell from 0.258 to 0.085 processor seconds, 3.0 times, within the accuracy bar, and ilde_fa_1 with ilde_ha_1 at both corners take 136 s on two cores under the largest-figure rule. The projection of the core library is kept on the characterisation page. What is still over is in the row miss:budget:characterisation of signoff/pending. |
| R28 | A committed reference would break on the next redraw | `make reference` writes tests/cases/reference/ilde_fa_1_B_tt_025C_1v80 with the sha256 of the extracted netlist. Test `reference.liberty_holds_the_reference` holds the Liberty to it and asks for `make reference` when the netlist differs (`reference.netlist_other_than_the_reference_s_asks_for_a_new_one`); the bounds, garbled references and Liberty files have cases of their own in tests/test_reference.py. |
