# ILDE

ILDE is a standard-cell library for the SkyWater SKY130 process on a 15-track row (5.10 um high, 0.46 um sites), made for carry-save and Booth multipliers. It contains static adders, a dual-rail DCVS dynamic full adder whose rows evaluate on clocks delayed by a four-inverter tap, the tap itself, and the support cells that a placed and routed block needs. Every cell is a hand-placed Magic layout with a hand-written CDL schematic.

The row template is described in [docs/template.md](docs/template.md).

## Cells

| cell | function | state |
|---|---|---|
| ilde_ha_1 | SUM = A ^ B, COUT = A & B | drawn, 10 sites |
| ilde_tap_1 | ties VPB to VPWR and VNB to VGND | drawn, 1 site |
| ilde_fill_1, ilde_fill_4 | row fill | drawn, 1 and 4 sites |

signoff/pending lists every cell, check and study that is not finished yet.

## Use

The PDK is read from `$PDK_ROOT` (sky130A). Two commands are used:

| command | does |
|---|---|
| `make` | builds every view: GDS in build/gds/ and LEF in build/lef/ from the Magic layouts |
| `make check` | runs the project's tests (including the template check on every cell), then `signoff run signoff/ilde.toml` whole, then prints signoff/pending; fails when the tests or the sign-off fail |

After a layout change, `make update-views` copies the rebuilt LEF into lef/, where it is committed.

## Tools

The flow needs Magic, Netgen, ngspice, OpenROAD, Yosys, Icarus Verilog, KLayout's Python module and the sign-off command `signoff`. `signoff` judges DRC, LVS, extraction, LEF, abutment, originality, the routed block, the cells' logic and Liberty, and the specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

`.ci/run` is the continuous-integration entry point. It checks and installs the tools, then runs `make` and `make check` with an empty HOME.
