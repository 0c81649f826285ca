# Row template

Every ILDE cell is drawn on one row template, so that any two cells abut in any flip and the router finds every pin. The row is 5.10 um high and holds 15 horizontal tracks of 0.34 um. Rows alternate in orientation and share their rails, as in the kit's own libraries. The project's template check (`template/check.py`) holds every cell to the numbers on this page, because signoff does not judge the template.

```
 y (um)
 5.43  ┌──────────────────────────────────────────┐  VPWR rail, met1 0.66 wide
 5.29  │  n-well and p+ implant reach 0.19 past   │
 5.10  ├─ ─ ─ ─ ─ ─ cell top edge ─ ─ ─ ─ ─ ─ ─ ─┤  li1 strip 5.015 to 5.185
 4.77  └──────────────────────────────────────────┘
 4.25  ·  ·  ·  ·  top pin access row  ·  ·  ·  ·
       │              p devices                   │
 2.38  ├══════════ n-well edge, p+ / n+ implant ═══┤
       │              n devices                   │
 0.85  ·  ·  ·  ·  bottom pin access row  ·  ·  ·  ·
 0.33  ┌──────────────────────────────────────────┐
 0.00  ├─ ─ ─ ─ ─ ─ cell bottom edge ─ ─ ─ ─ ─ ─ ─┤  li1 strip -0.085 to 0.085
-0.19  │  n+ implant reaches 0.19 past             │
-0.33  └──────────────────────────────────────────┘  VGND rail, met1 0.66 wide
       x = 0                                 x = W (whole sites of 0.46)
```

## Site

| item | value |
|---|---|
| site | `ilde_15t` in lef/ilde_15t.lef, CLASS CORE, SYMMETRY Y |
| site size | 0.46 x 5.10 um |
| cell height | 5.10 um |
| cell width | a whole number of sites |
| origin | lower-left corner of the cell, on the VGND rail's centre line |

## Rails

Both rails are met1, 0.66 um wide, centred on the cell's edges and drawn over the cell's whole width. VGND is centred on y = 0 and VPWR on y = 5.10. Under each rail a li1 strip 0.17 um high runs over the whole width and is joined to the rail by mcons, so li1 contacts reach the supply without met1. Rail mcons are 0.17 um square on the rail's centre line and are placed only at x = 0.145 + 0.46 i, so the rail mcons of two abutting cells stay 0.29 um apart. Two abutting cells therefore form continuous rails, and rows that share a rail overlap it exactly.

## Pins

Signal pins are drawn on li1. Each pin must cover an access point, which is a point of the pin grid

x = 0.23 + 0.46 i, y = 0.17 + 0.34 j

where the router can land an mcon with its met1 pad. The pad is the kit's L1M1_PR via (met1 0.29 x 0.23 um) or its rotation L1M1_PR_R, both read from the technology LEF. Centred on the point, the pad must stay 0.14 um (m1.2) from every met1 other than the pin's own LEF port, and the rails count as other met1. A point counts when either orientation fits, and a point on the edge of a pin shape counts as covered.

The router sees the pin's LEF port and not the layout, so the access point must also lie on the li1 of the port, and a point on the edge of a port rectangle counts. A port that has moved off its access column (for example after a hand edit of the LEF, or a LEF written from an older layout) therefore fails the pin although the pin shape in the GDS still covers the point.

The rule leaves the rows from y = 0.85 to 4.25 as the pin access rows. On the rows at y = 0.51 and 4.59 the pad lies 0.065 um from the rail, and the rows at 0.17 and 4.93 lie under the rails. Met1 drawn inside a cell must keep the same clearance from the access points that its pins rely on. Where a pin's li1 pieces are joined by met1 inside the cell, Magic writes that met1 into the LEF port as well, and the router may use it.

A free pad is not always enough for the router. OpenROAD's detailed router also needs room to leave the pad on met1, and it stopped with "No access point for dadd/A_N" on the first ilde_dfa_1 layout although the pin passed the check above: the pad fitted at (3.45, 3.57), but COUT_N's met1 lay 0.03 um below the way out to the west, and sc1's mcon pad 0.145 um east of the pad closed the way east. The template check still does not model that exit, so a pin can pass it and still have no way off its pad on met1. Where internal met1 closes both ways, the pin carries a met1 landing pad of its own in its LEF port, which the router reaches from met2, as A_N of ilde_dfa_1 does. Magic moves a li1 label that lies on an mcon onto the mcon's layer, and so out of 67/16, so the pad's mcon sits beside the access point on a li1 tongue and the label covers the access point on bare li1. The routed block is the test that a pin can be reached.

Pin names follow the kit (A, B, CIN, SUM, COUT, X, Y, CLK, HI, LO), and a complement rail carries the suffix _N. The supply pins are known by name.

| pin | USE | port | cells |
|---|---|---|---|
| VPWR | POWER | top rail | every cell |
| VGND | GROUND | bottom rail | every cell |
| VPB | POWER | n-well alone | row cells |
| VNB | GROUND | p-well alone | row cells |

The tap cell (CLASS CORE WELLTAP) has exactly the pins VPWR and VGND, because its wells are joined to the rails and extraction refuses ports that are shorted to each other. Every other pin is a signal pin whatever its USE, and its USE must be SIGNAL or CLOCK.

## Wells and implants

The n-well starts at y = 2.38 um and runs to y = 5.29 um, 0.19 um past the top edge, and 0.19 um past both side edges. N+ implant (NSDM) covers y = -0.19 to 2.38 and p+ implant (PSDM) covers y = 2.38 to 5.29, each over the cell's whole width. The implants of two rows that share a rail therefore overlap in the same type, and the n-well and implant edge at y = 2.38 runs straight through every cell.

The tap cell is the exception. Its p+ tap lies under an island of PSDM from y = 0.19 to 0.87, and its n+ tap under an island of NSDM from y = 4.23 to 4.91, each held 0.19 um inside the cell's edge. Two taps that face each other across a shared rail are then exactly 0.38 um apart, which is the implant spacing rule, and a tap that meets another cell's implant only touches it.

## Side edges

All cells share one side-edge profile, so every pair of cells abuts cleanly in every flip and the junctions that signoff samples stand for all others. Apart from the rails, their li1 strips and the rail mcons, each drawn layer stays back from each side edge by at least half of its spacing rule. The rules are those of the kit's KLayout DRC deck, and the layers are read from the GDS that Magic writes.

| layer | GDS layer | spacing rule | setback (um) |
|---|---|---|---|
| diffusion, tap | 65/20, 65/44 | difftap.3, 0.27 | 0.135 |
| poly | 66/20 | poly.2, 0.21 | 0.105 |
| licon | 66/44 | licon.2, 0.17 | 0.085 |
| li1 | 67/20 | li.3, 0.17 | 0.085 |
| mcon | 67/44 | ct.2, 0.19 | 0.095 |
| met1 | 68/20 | m1.2, 0.14 | 0.07 |
| NPC | 95/20 | npc.2, 0.27 | 0.135 |
| HVTP | 78/44 | hvtp.2, 0.38 | 0.19 |

The top and bottom edges follow the same rule against the mirrored row across the shared rail. Poly, for example, stays 0.105 um below y = 5.10. The n-well, NSDM and PSDM run through the side edges.

Magic generates NPC 0.10 um around the licon of every poly contact, so that licon stays at least 0.235 um from each edge. HVTP, which Magic grows 0.18 um around the gate of a pfet_01v8_hvt keeper, is held back from the edges rather than run through the cell like the wells, because a band across the cell would also cover the pfet_01v8 precharge and pull-up devices. A keeper's gate therefore stays 0.37 um from each edge.

Cells contain no via and nothing above met1, because met2 and above belong to the router.

## Devices

Logic uses nfet_01v8 at L = 0.15 um and pfet_01v8 at L = 0.18 um, drawn in Magic as `scnfet` and `scpfet`. These types put areaid.standardc over the cell, which lets an nfet_01v8 be 0.36 um wide and lets a diffusion licon come within 0.05 um of a gate (licon.11a in the KLayout deck, and the same in Magic's rules for scnfet and scpfet). Contacted gates therefore stand at least 0.42 um apart in an n row and 0.45 um apart in a p row. Keepers of dynamic nodes use pfet_01v8_hvt (`scpfethvt`). Cells are tapless and rely on `ilde_tap_1`, which OpenROAD's tapcell places every 14 um to keep every device within the kit's 15 um latch-up distance.

### Pull-up length

Every pull-up of a static cell is 0.18 um long. A 1 um pfet_01v8 at tt and 25 C leaks 280 pA at L = 0.15 um and 3.1 pA at 0.18 um, against 1.5 pA for the kit's pfet_01v8_hvt at 0.15 um, and its on-current falls from 183 to 146 uA. On the schematic of ilde_ha_1 at tt the longer pull-ups cut the mean leakage from 1315 to 15 pW for 20% more worst delay (139 to 168 ps) and 5% more energy per input change. At 0.17 um the cell still leaks 58 pW, and 0.18 um is the shortest length studied at which a pull-up leaks less than three times the hvt device. The figures are from reports/pullup_length.md, where ngspice's gmin is set to 1e-15 S so that it does not hide the devices' own leakage.

### Precharge and keepers

The precharge devices of ilde_dfa_1 are pfet_01v8 at 0.42/0.18 um. Against 0.15 um they cut the cell's leakage with CLK high by 24% at tt and 58% at fs, and with 0.15 um devices a carry node without its keeper holds above its switching point at sf and 125 C, so the keeper fault could not be seen through it. Each keeper is a pfet_01v8_hvt switch of 0.42/0.15 um on the node, gated by the node's output, under a pfet_01v8_hvt of 0.42/0.75 um whose gate is on VGND. The long device is the shortest studied length at which the weakest tree sinks three times the keeper's current at the output inverter's switching point at tt, ss and fs. The figures are in docs/ilde_dfa_1.md.

### Static cells

The static cells place two device rows in each well. Every gate column runs unbroken through the rows it drives. A gate column is 0.15 um wide below the n-well edge and 0.18 um wide where it forms a p gate. Its poly contact lies in a lane between rows, because a poly contact needs 0.19 um to n diffusion and 0.235 um to p diffusion and fits in no gap narrower than 0.595 um.

ilde_ha_1 is 6 sites wide. Its four gate columns carry A, B, n1 (the nand2 output) and xn (the oai21 output) at x = 0.485, 0.965, 1.445 and 2.06 um. The inner rows hold the nand2 and the COUT inverter, and the outer rows the oai21 and the SUM inverter, so every row is one unbroken diffusion. The inner rows end after COUT, and the xn column passes beside them. All four poly contacts share the lane between the inner rows. Their 0.27 um poly pads need 0.21 um between them, which sets the column pitch of 0.48 um.

| row or lane | y (um) | holds |
|---|---|---|
| n row, outer | 0.235 to 0.885 | x2, NOA, xn, NOB, x2, NO, VGND, NS, SUM |
| li1 lane | 0.255 to 0.425 | x2, joining its two contacts under the row |
| li1 lane | 1.015 to 1.185 | VGND of the inner n row |
| n row, inner | 1.315 to 1.965 | n1, NA, x1, NB, VGND, NC, COUT |
| li1 lane | 2.155 to 2.325 | poly contacts, A and B pins |
| p row, inner | 2.56 to 3.56 | VPWR, PA, n1, PB, VPWR, PC, COUT |
| li1 lanes | 3.12 to 3.29, 3.46 to 3.63 | VPWR of the inner p row, xn |
| p row, outer | 3.865 to 4.865 | VPWR, POA, x3, POB, xn, PO, VPWR, PS, SUM |

n1 and xn each cross a row on met1. n1 joins the inner n row's left contact, the inner p row's n1 contact and the n1 poly contact. xn runs over the outer n row from its contact there to the li1 stripe beside the inner rows. The layout is written by cells/ilde_ha_1/draw_ha_1.tcl, which Magic runs from the project root.

ilde_fa_1 is 9 sites wide, all its devices 0.42 um wide, with the carry stage and its inverter in the outer rows and the sum stage and its inverter in the inner rows. The inner rows hold eight gates and the outer rows six, so the two end columns pass beside the outer rows.

| row or lane | y (um) | holds |
|---|---|---|
| n row, outer | 0.39 to 0.81 | carry pull-down and the COUT inverter |
| li1 lanes | 0.92 to 1.09, 1.26 to 1.43 | routing; poly contacts on the upper lane |
| n row, inner | 1.62 to 2.04 | sum pull-down and the SUM inverter |
| li1 lane | 2.23 to 2.40 | poly contacts and routing |
| p row, inner | 2.635 to 3.055 | sum pull-up and the SUM inverter |
| li1 lanes | 3.29 to 3.46, 3.63 to 3.80, 3.97 to 4.14 | poly contacts and routing |
| p row, outer | 4.375 to 4.795 | carry pull-up and the COUT inverter |

The p rows sit further from the lanes beside them than the n rows do, because of the larger clearance of a poly contact to p diffusion. The lanes do not fall on the pin grid's rows, so each input pin reaches its access point through a vertical li1 piece between two lanes. Its gate columns stand 0.45 um apart. The layout is written by `python3 cells/ilde_fa_1/draw_fa_1.py` from cells/ilde_fa_1/ilde_fa_1_l015.mag, the earlier layout with all gates at 0.15 um, by moving each gate and contact column to its new place and widening the gates in the n-well. Both scripts stop without saving when Magic finds a DRC error, and tests/test_draw.py checks that each gives the committed layout.

The 0.15 um layout was first written by scripts that were never committed, and they are not in the project's history. It was committed as ilde_fa_1.mag in 26f85b2 and kept unchanged as ilde_fa_1_l015.mag in 5669ae2, so that Magic file is now the source of ilde_fa_1. A change to the cell is made in ilde_fa_1_l015.mag, in Magic, and ilde_fa_1.mag is then written again by draw_fa_1.py. ilde_fa_1.mag is not edited by hand, because tests/test_draw.py would then fail. A later script that writes a layout is committed beside its cell, as draw_fa_1.py, draw_ha_1.tcl and draw_dfa_1.tcl are.
