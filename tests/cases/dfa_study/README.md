# ilde_dfa_1 study cases

These files stand in for what benches/dfa_sizing.tcl, benches/dfa_keeper_study.tcl and benches/dfa_setup.tcl read, so that tests/test_dfa_study.py can check their parsing and arithmetic without a simulator. Waveforms of clocked cycles, holds and setup steps are written by the tests themselves, with straight segments between points so that every figure can be worked out by hand.

| folder | contents |
|---|---|
| schematics | small CDL files that the schematic reader must refuse |
| probe/tt | the eight sweeps of the probe deck on cells/ilde_dfa_1/ilde_dfa_1.cdl of commit 5b84d62 at tt_025C_1v80, with the probe swept in steps of 0.05 V instead of the bench's 0.005 V to keep them small |
| logs | cycle.txt, what ngspice printed for the cycle deck of the committed schematic at tt_025C_1v80 (`tclsh benches/dfa_sizing.tcl run tt_025C_1v80 schematic` on commit 8690dbd) |

The tests damage copies of these files in a temporary folder (a sweep missing, a field that is not a number, a current of the wrong sign, a leakage line missing, cut short, given twice or followed by an ngspice error) and expect each to fail.
