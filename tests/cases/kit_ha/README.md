# Half-adder comparison cases

These files stand in for what benches/kit_ha.tcl reads, so that tests/test_kit_ha.py can check it without a simulator or signoff. Each stored tool output keeps the name under which the bench reads it (run_01.txt, report.json), and the folder above it names the case. ngspice logs are kept as .txt, because *.log is ignored by git. Every waveform is straight between points 10 ps apart, so each delay, charge and energy the tests expect can be worked out by hand.

| folder | contents |
|---|---|
| run | run_01.txt of the bench (A rises with B low) for the three cells |
| garbled, short, moved | the same run with a field that is not a number, without v(kit_cout), and with the new cell's COUT rising where it must hold |
| logs | ngspice logs with the leakage lines of the three cells, one good and the rest damaged |
| results | results.tcl files, two good and the rest damaged |
| netlists | subcircuit lines of the three cells, the kit's with its ports reordered, and small netlists for the pfet lengths |
| records | netlists.tcl as the bench's netlists step writes it, one good and one without the kit |
| signoff | report.json of the lvs run, one good and the rest failed or damaged |
| liberty | small Liberty files with 3 x 3 tables on the first three points of the grid |

## Figures

In run/run_01.txt the input crosses 50% at 100 ps. SUM ramps over 150 to 250 ps (old), 170 to 270 ps (new) and 200 to 260 ps (kit). The supply current is a triangle of 400, 300 and 200 uA peak over the same span, which gives 20, 15 and 6 fC, and the old cell also draws a static 1 nA. The input current is a triangle over 50 to 150 ps of 100, 80 and 60 uA peak, which gives 5, 4 and 3 fC.

In results/last.tcl the SUM delay of run k is the cell's base plus k ps, and in results/first.tcl the base plus 9 - k ps. The bases are 100 ps (old), 120 ps (new) and 150 ps (kit), so the slowest SUM arc is run 8 in one file and run 1 in the other. COUT takes half the base plus k ps in both. Run k holds k, 2k and 3k fJ, with half of it internal. The input capacitance is 5, 4 and 3 fF on A and 6, 5 and 4 fF on B, and the leakage of the four states is 10 to 40 pW (old), 1 to 4 pW (new) and 2 to 8 pW (kit).

In liberty/agree the tt file gives ilde_ha_1 the old layout's area (23.46) with a worst entry of 0.107 ns, and the ss file the new layout's area (14.076) with 0.127 ns. liberty/apart has 0.2 ns at ss, which is 36% from the bench. In liberty/neither the tt file gives an area of neither layout and the ss file holds no ilde_ha_1.
