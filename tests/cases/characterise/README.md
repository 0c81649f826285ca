# Characteriser cases

These files stand in for what ngspice writes in a run folder, so that tests/test_characterise.py can exercise the measurements of characterise/ without a simulator. Every waveform is in the wrdata form of the characteriser's decks (wr_singlescale and wr_vecnames): a header of vector names starting with time, then one row of numbers for each time point. The waveforms are straight between their points, and every crossing time, integral and energy that the tests expect can be worked out by hand from two neighbouring rows.

| folder | contents |
|---|---|
| waves | edges, glitches, rail levels and supply currents at 1.8 V |
| wrdata | one good file and one file for each way that read_wrdata must refuse |
| runs | run folders of ilde_ha_1 (pin A rising with B low, slew 0, load 2) holding run_0001.txt: the stored run ha_a_rise and variants of it |
| results | folders holding a results.tcl in the form that char::write_results writes |
| logs | ngspice logs, one clean and the rest of failed runs, and the leakage log of ilde_ha_1 at tt_025C_1v80 (leakage_clean.txt) with variants of it |

In current.txt, i(v_early) is the one current whose first segment slopes. In repeated.txt, v(step) has two samples at 20 ps, 0 V and then 1.8 V, and measure::at must give the earlier one there.

In waves, a vector named past or short ends its last row just past or just short of the threshold in its name (20%, 50% or 80% of the supply). In settled.txt, a vector named in ends within 2% of its rail and one named out ends just outside. In started.txt, a vector named in starts within 2% of the rail that its edge starts from (0.0359 V or 1.7641 V) and one named out just outside (0.0361 V or 1.7639 V). In held.txt, a vector that must hold at 0 V or 1.8 V bumps at 70 ps to just inside (in) or just past (out) 10% of the supply from its rail, 0.1799 V against 0.1801 V.

The variants of ha_a_rise in runs change one vector of the stored run: ha_a_rise_cout_moves has COUT follow SUM to 1.8 V; ha_a_rise_cout_pulse has COUT at 1.2 V from 100 to 120 ps and back at 0 V by the end; ha_a_rise_cout_inside and ha_a_rise_cout_past bump COUT at 110 ps to 0.1799 V and 0.1801 V, either side of the held bound of 0.18 V; ha_a_rise_sum_starts_high has SUM at 1.8 V, its final rail, at 0 and 50 ps, before its edge. The stored run's own COUT moves to 40 mV at 80 ps, inside the bound.

The leakage variants change one `leakage` line of leakage_clean.txt: a current with a letter in it (garbled), nan, a line cut after its state (truncated), state 2 given twice (repeated), a state 4 that two inputs cannot make (unknown_state), and state 3 left out (short).
