# Reference cases

ilde_fa_1_B_tt_025C_1v80 holds the reference that `make reference` writes: every edge of pin B of ilde_fa_1 in every side state, over the whole table at tt_025C_1v80, run at a fifth of the step of the deck of commit e1f5c69 with the full settling window. runs/results.tcl has the measured runs in the form of char::write_results, and tables.tcl the tables that the Liberty must hold, each entry the largest over the side states, with the command that made them and the sha256 of the extracted netlist they were run on.

tests/test_reference.py holds lib/ilde__tt_025C_1v80.lib to tables.tcl, and fails with a request to run `make reference` when build/extracted/ilde_fa_1.spice differs from the recorded netlist. Its other cases write made-up Liberty and reference files into a temporary folder.
