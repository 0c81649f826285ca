# Design review

The plan was read twice for faults before the library was drawn. The first reading (findings R1 to R11) looked across the whole plan for failures in ordinary operation, at limits and against the budgets. The second (cases S1 to S4) looked at the plan and the specification for timing hazards of the dynamic strip. Neither simulated anything. This table names, for each finding, the test or run that covers it now, or the part of the library that will build that cover. A part named as not built yet has a row in signoff/pending.

## First round

| id | finding | covered by |
|---|---|---|
| R1 | Operands of rows 2 and 3 could change while those rows evaluate, leaving SUM and SUM_N both high | Not built yet. The strip bench and its spec row strip_rails come with the routed strip (scope:block:strip3, ilde:spec:strip_rails), and the hold of each data rail's rise to CLK's falling edge comes with the characterisation of ilde_dfa_1 (scope:cell:ilde_dfa_1). |
| R2 | Pins on the grid rows next to the rails cannot be reached | The template check. Its tests `template.pin_row_051` and `template.pin_row_459` must fail and `template.pin_row_085` must pass, and every cell in cells/ is checked by a test of its own name (for example `template.ilde_ha_1`). |
| R3 | The compressor fault cannot fail the multiplier's products | Not built yet. The fault cmp42_cin_x4_swap, which must fail logic only, comes with ilde_cmp42_1 (scope:fault:cmp42_cin_x4_swap). |
| R4 | Faults and cells would land before the checks they need | Followed in the order of work. The tap and fills landed with the first adder and no fault entry exists yet. The functional Verilog and the first routed block come with ilde_fa_1 (ilde:logic, ilde:routed). |
| R5 | Cells with no logic had no stated bench | signoff lvs matches ilde_tap_1 with VPWR and VGND as its only ports, and signoff logic reports the tap and fills as having no output to simulate (run of `make check`). The tap's ties are judged by signoff routed, which is open until the first block is routed (ilde:routed). |
| R6 | The keeper fault is invisible at the specified corner | Not built yet. signoff/dynamic.toml with keeper_hold at ss and sf, the schematic simulation without keepers at sf, and the fault dfa_no_keeper come with ilde_dfa_1 (dynamic:spec:keeper_hold, scope:fault:dfa_no_keeper). |
| R7 | Characterisation would take about six times its budget | Not built yet. The corner-point search for the slowest side state and the count limit of 3,000 transients come with the characteriser (ilde:liberty, ilde:arcs). |
| R8 | Each ngspice start costs about 7 s of model loading | Not built yet. One ngspice session per run folder, stepping with alter, comes with the characteriser. |
| R9 | CI had no headroom | reports/ci-time.txt records the time of each CI part for the last run, and `.ci/run` prints them on every run. |
| R10 | Issues were sized past three hours, and the budget was measured too early | Not built yet. The characteriser is timed on a two-adder stand-in and a dfa setup sweep when it is written. |
| R11 | Abutment pairs exceed what signoff samples | Every cell keeps the common side-edge profile, held by the template check (`template.poly_0100`, `template.diff_0130` and the per-cell tests), and signoff abutment passes on the sampled junctions. |

## Second round

Each case below held for the plan as read. None of the parts involved is built yet, so each case is recorded here as a rule for the part that will carry it, and in the reason of that part's row in signoff/pending.

| id | case | rule for the part | status |
|---|---|---|---|
| S1 | An operand of row 1 that rises just before row 1's clock meets its rise setup, but its complement comes through ilde_inv_2 and falls one inverter delay after the foot turns on. Both rails are then high during evaluation, both sum nodes discharge, and no check sees it, because only rising data is constrained and the strip bench moves operands only at the start of the window. | ilde_dfa_1's Liberty gets a setup of each data rail's fall to CLK's rise. The strip's operand window ends earlier by that setup plus the inverter delay, and the strip bench also moves operands at the latest instant of the window. | not built yet (ilde_dfa_1, ilde_inv_2, strip) |
| S2 | A bench that holds the 8 vectors as steady rails through precharge charges the internal nodes of the trees before each evaluation. In rows 2 and 3 those nodes can be left at 0 V by the previous evaluation, so the held node shares its charge with them, and the bench reports more hold margin than the strip has. | The dfa_discharge bench runs all 64 ordered pairs of vectors with every data rail low during precharge and rising just after CLK rises, and reports the lowest held node over all of them. | not built yet (dfa_discharge bench) |
| S3 | A combinational Verilog model of ilde_dfa_1 recovers when an input is changed wrongly during evaluation, where the cell latches both outputs high until precharge. It also drops its outputs when the row before precharges, where the cell holds them. Gate-level simulation would then pass a block that breaks the rule of one rise per evaluation. | The Verilog model of ilde_dfa_1 holds state. Each output rail is set while CLK is high and its pull-down tree conducts, and is cleared only while CLK is low. | not built yet (ilde_dfa_1 Verilog) |
| S4 | Nothing bounds CLK's high time. A row whose inputs fall one precharge delay after the row before precharges may lose them before its node has discharged, and both of its output rails then stay low. | ilde_dfa_1's Liberty gets a hold of each data rail's fall after CLK's rise and CLK's least high and low widths. STA checks them, and the block's CLK high time is set from them. | not built yet (ilde_dfa_1 characterisation, strip constraints) |
