# Liberty cases

tests/test_liberty.py runs characterise/liberty.tcl on two made-up cells, so that the gathering of run folders into a cell group, the library header and the specify delays can be checked without ngspice.

| file | contents |
|---|---|
| case_inv/case_inv.tcl | an inverter, one input A and output Y |
| case_xor3/case_xor3.tcl | a 3-input XOR, whose every arc is non-unate |
| cells.lef | MACRO and SIZE of both cells (5.52 by 5.10 and 1.38 by 5.10) |

The run folders (PIN.search, PIN.sweep and leakage) are written by the test into a temporary folder for each case. Every results file starts with a line naming tests/test_liberty.py and follows the form of char::write_results, including the line with the count of transient runs and their time that char::read_time reads.

As char.tcl writes them, the search holds every edge and side state at the four corner points of the table, and the sweep holds the states swept at the other 45 points, so each table takes its corner entries from the search. The figures are chosen so that each one in the Liberty can be worked out by hand. A delay is a base delay of the arc's sense and output edge, plus 10 ps for each transition index and 1 ps for each load index, plus 5 ps for pin B and 10 ps for pin C. In case_xor3, the side state whose last other input is high is 20 ps slower, 3 ps slower on its edge and draws a quarter more at every point, so it is the only state swept. The crossing case of case_xor3 instead gives the two states of each sense crossing figures: the state with the larger delay at a point has the smaller transition and draws less there, and each state wins some figure at a corner point, so both are swept and each figure of the tables is the larger of the two at every point. No output transition reaches 1.5 ns, and the charge of the input source is largest at a point other than the first, which the pin capacitance must not use.
