# Clock arc cases

These files stand in for the run files of a clock folder of ilde_dfa_1, so that tests/test_clocked.py can exercise characterise/clocked.tcl without a simulator. They are written by hand in the wrdata form of the characteriser's decks (a header of vector names, then one row a time point), and every waveform is straight between its points, so each figure that the tests expect can be worked out from two neighbouring rows. Every run is at grid point (0, 0), 0.5 fF on each output, with CLK rising from 50 to 60 ps and falling from 400 to 410 ps, and ends at 800 ps.

| folder | file | vector | contents |
|---|---|---|---|
| crossing | run_0001.txt | 001 | SUM rises from 130 to 170 ps and falls from 460 to 480 ps; COUT_N rises from 100 to 150 ps and falls from 430 to 450 ps; SUM_N bumps to 50 mV at 150 ps; VPWR gives 5 fC in evaluation and 6 fC in precharge; CLK takes 0.1 fC on its rise and gives back 0.15 fC on its fall |
| crossing | run_0007.txt | 111 | SUM rises from 100 to 180 ps and falls from 430 to 490 ps; COUT rises from 100 to 140 ps and falls from 430 to 450 ps; VPWR gives 10 fC and 3 fC; CLK takes 0.15 fC and gives back 0.1 fC |
| missing | run_0001.txt | 001 | the run of crossing without v(cout_n) |
| garbled | run_0001.txt | 001 | the run of crossing with SUM at 150 ps written 1.8o |
| no_evaluation | run_0001.txt | 001 | the run of crossing with SUM low throughout |
| pin_takes | run_0001.txt | 001 | the run of crossing with CLK taking 5e-21 C on its rise (a 1 nA peak) |
| pin_gives | run_0001.txt | 001 | the run of crossing with CLK giving back 5e-21 C on its rise |

In crossing, vector 001 has the larger delay of SUM on both edges and the larger energy on the fall, and vector 111 the larger transition on both edges and the larger energy on the rise. Each vector's VPWR and CLK currents are triangles, so the static current at the ends of each window is zero.
