# Liberty cases

tests/test_liberty.py runs characterise/liberty.tcl on two made-up cells, so that the gathering of run folders into a cell group, the library header and the specify delays can be checked without ngspice.

| file | contents |
|---|---|
| case_inv/case_inv.tcl | an inverter, one input A and output Y |
| case_xor3/case_xor3.tcl | a 3-input XOR, whose every arc is non-unate |
| cells.lef | MACRO and SIZE of both cells (5.52 by 5.10 and 1.38 by 5.10) |

The run folders (PIN.search, PIN.sweep and leakage) are written by the test into a temporary folder for each case. Every results file starts with a line naming tests/test_liberty.py and follows the form of char::write_results, including the line with the count of transient runs and their time that char::read_time reads.

The figures are chosen so that each one in the Liberty can be worked out by hand. A sweep delay is a base delay of the arc's sense and output edge, plus 10 ps for each transition index and 1 ps for each load index, plus 5 ps for pin B and 10 ps for pin C. In the search of case_xor3, the side state whose last other input is high is 20 ps slower, so it is the one swept. No output transition reaches 1.5 ns, and the charge of the input source is largest at a point other than the first, which the pin capacitance must not use.
