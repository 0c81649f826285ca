# ilde_dfa_1 in the library list

The test block already instantiates ilde_dfa_1 (instance dadd, on the ports CLK, DA to DC_N and DS to DCO_N), and its testbench, STA and carry-chain deck handle it (README, docs/block.md). The cell's layout, cells/ilde_dfa_1/ilde_dfa_1.mag, and its LEF, lef/ilde_dfa_1.lef, come in a separate change. Until they are in the tree, ilde_dfa_1 is not in the cell list and `make` stops at the block's netlist check, because the block names a cell that the list lacks. The changes below go in together with the layout.

## Configuration

ilde_dfa_1 is added to `cells` under `[library]` in signoff/ilde.toml, and its own values follow the `[library]` table.

```toml
[library]
cells = ["ilde_fa_1", "ilde_ha_1", "ilde_dfa_1", "ilde_tap_1", "ilde_fill_1", "ilde_fill_4"]

[[cell]]
name = "ilde_dfa_1"
precharge = "!CLK"
legal = "(A ^ A_N) & (B ^ B_N) & (CIN ^ CIN_N)"
```

`signoff validate signoff/ilde.toml` accepts the file with both changes. Note that validate does not parse the `legal` expression, and it accepts a malformed one.

The Makefile reads the same list, so the change also builds the cell's GDS and LEF, writes its model into build/verilog/ and routes the block with it. The Liberty files stay without the cell, and `make liberty` notes it. `make update-views` then copies verilog/ilde_dfa_1.v and reports/block.md, which are committed in the same change, because the netlist check's tests read the committed models and signoff compares them with the rebuilt ones. Until the cell is characterised, the STA report carries the line `not timed: ilde_dfa_1 (no Liberty yet)`.

## Pending list

Three rows are added to signoff/pending, ahead of `ilde:spec:dfa_*`, and the cell's scope row is narrowed to what is still missing.

```
+ilde:logic:ilde_dfa_1*           ilde_dfa_1 is dynamic and left out of the static characterisation until its own characterisation lands
+ilde:liberty:ilde_dfa_1*         ilde_dfa_1 is dynamic and left out of the static characterisation until its own characterisation lands
+ilde:arcs:ilde_dfa_1*            ilde_dfa_1 is dynamic and left out of the static characterisation until its own characterisation lands
-scope:cell:ilde_dfa_1            not built yet; its Liberty must carry setup and hold of each data rail's fall against CLK's rise and CLK's least high and low widths, and its Verilog must hold state (design review, cases S1, S3, S4)
+scope:cell:ilde_dfa_1            drawn and in the routed block, not characterised yet; its Liberty at tt, ss and sf must carry setup and hold of each data rail's fall against CLK's rise and CLK's least high and low widths (design review, cases S1, S4), and its discharge and keeper benches are not built yet
```

The state-holding model of case S3 is already written by characterise/verilog.tcl, so S3 leaves the scope row. The reason of `dynamic:routed` says that the block does not hold ilde_dfa_1, which is no longer true once the block is routed with it, so that row must then name what keeps the check open. As with every row, one under which nothing fails in the first `signoff run` with the layout is removed.
