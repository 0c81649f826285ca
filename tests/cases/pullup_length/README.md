# Pull-up length cases

These files stand in for what benches/pullup_length.tcl reads, so that tests/test_pullup_length.py can check its parsing and arithmetic without a simulator. The results files of the report tests are written by the tests themselves.

| folder | contents |
|---|---|
| logs | ngspice logs of the device deck and of ilde_ha_1 at L = 0.18 um (tt_025C_1v80), one good of each and the rest damaged |
| schematics | small CDL files for setting the pull-up length and reading instances |
| runs/good | run_0001.txt and run_0002.txt of the cell deck (A rises with B low and with B high) |
| runs/garbled | run_0001.txt with a field that is not a number |

The two good logs are what ngspice printed for the bench's device deck and for its cell deck at tt_025C_1v80 and L = 0.18 um. Each damaged log differs from its good one in exactly one line, which its name describes: a line missing, cut short, holding nan, given twice, with a current of the wrong sign or followed by an ngspice error.

The waveforms in runs are straight between their points, so the delays, transitions and energies that the tests expect can be worked out by hand from neighbouring rows. In run_0001.txt A crosses half supply at 100 ps and SUM rises from 150 to 200 ps, while the supply draws a triangle of 200 uA peak over 100 ps above 1 nA. In run_0002.txt SUM falls from 120 to 160 ps and COUT rises from 150 to 250 ps, with a triangle of 300 uA over 200 ps above 2 nA.
