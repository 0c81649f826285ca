# Kit comparison cases

These files stand in for what benches/kit_fa.tcl reads, so that tests/test_kit_fa.py can check its arithmetic without a simulator. The waveforms are straight between their points, so every delay, charge and energy the tests expect can be worked out by hand.

| folder | contents |
|---|---|
| run | run_01.txt of the bench (A rises with B and CIN low) for both cells |
| garbled, short | the same run with a field that is not a number, and without v(kit_cout) |
| logs | ngspice logs with the leakage lines of both cells, one good and the rest damaged |
| results | results.tcl files, one good and the rest damaged |
| liberty | small Liberty files with 3 x 3 tables on the first three points of the grid |
| netlists, netlists_no_vpb | subcircuit lines of both cells, the kit's with its ports reordered or without VPB |

In results/good.tcl, run k holds k fJ (ilde) and 2k fJ (kit), and the slowest arcs are run 10 for ilde_fa_1 (400 ps) and run 7 for the kit (350 ps). The agree folder holds Liberty files whose worst entry is 0.404 ns, within 1% of that run, and the apart folder has 0.5 ns at ss.
