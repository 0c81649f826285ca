# Characteriser cases

These files stand in for what ngspice writes in a run folder, so that tests/test_characterise.py can exercise the measurements of characterise/ without a simulator. Every waveform is in the wrdata form of the characteriser's decks (wr_singlescale and wr_vecnames): a header of vector names starting with time, then one row of numbers for each time point. The waveforms are straight between their points, and every crossing time, integral and energy that the tests expect can be worked out by hand from two neighbouring rows.

| folder | contents |
|---|---|
| waves | edges, glitches, rail levels and supply currents at 1.8 V |
| wrdata | one good file and one file for each way that read_wrdata must refuse |
| runs | run folders of ilde_ha_1 (pin A rising with B low, slew 0, load 2) holding run_0001.txt |
| results | folders holding a results.tcl in the form that char::write_results writes |
| logs | ngspice logs, one clean and the rest of failed runs |

In waves, a vector named past or short ends its last row just past or just short of the threshold in its name (20%, 50% or 80% of the supply). In settled.txt, a vector named in ends within 2% of its rail and one named out ends just outside.
