# Row template check

Every cell of the library is drawn on the 15-track ilde_15t row. `check.py` reads the GDS written by Magic and the cell's LEF, and compares both with the template below. Coordinates are in um with the origin at the lower-left corner of the cell, and all comparisons are made in integer database units of 0.001 um.

The check runs in OpenROAD's Python, which provides both odb and klayout.db:

```
openroad -no_splash -no_init -exit -python template/check.py [--gds DIR] [--lef DIR] [--site FILE] CELL...
```

The GDS is read from `build/gds/CELL.gds`, the LEF from `build/lef/CELL.lef` and the site from `lef/ilde_15t.lef` unless another folder or file is given. Both views are the ones `make views` has just written, and the committed copy in lef/ is compared with them by signoff's rebuilt check. The LEF is read with odb after the kit's technology LEF, which is taken from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, and after the site LEF. One line is printed for each fault, naming the cell, the rule and the place, followed by `CELL: pass` or `CELL: N faults`. The exit status is non-zero when any cell fails or any input cannot be read. When PDK_ROOT is not set, or the technology or site LEF cannot be read cleanly, one line starting with `template:` is printed and no cell is judged.

Each LEF is read by odb in a child process whose output goes to a log, because odb writes its messages to stdout and stops the process on a parser error. Every warning or error that odb reports for the cell's LEF is an input fault, except the note that NOWIREEXTENSIONATPIN is obsolete, which Magic always writes. odb accepts a file without END LIBRARY, so the check also requires the file to end with it.

## Rules

| rule | requirement |
|---|---|
| boundary, origin | a single rectangle on 235/4 with its lower-left corner at (0, 0) |
| height | the height of the SITE named in the LEF (5.10) |
| width | a whole number of site widths (0.46) |
| lef | LEF SIZE equal to the boundary, ORIGIN 0 0 |
| site | the LEF SITE is defined in the site LEF |
| VGND rail, VPWR rail | met1 from x = 0 to W, 0.66 wide and centred on y = 0 and y = 5.10, with li1 from y -0.085 to 0.085 and 5.015 to 5.185 across the same width, and no met1 or li1 beyond them outside the cell. An mcon touching a rail is a 0.17 square centred on the rail at x = 0.145 + 0.46 i |
| n-well | nwell exactly covering x -0.19 to W + 0.19, y 2.38 to 5.29 |
| implant | NSDM and PSDM never overlap and together cover exactly x = 0 to W, y = -0.19 to 5.29, so they run 0.19 past each rail into the mirrored row |
| implant edge | NSDM below and PSDM above meet at y = 2.38 across the whole width |
| side edge, row edge | every layer of the setback table below stays back by its setback from each side edge and from the top and bottom edges, apart from the rails, their li1 strips and the rail mcons |
| routing | no via, met2 or any layer above them in the cell |
| supply | VPWR, VGND, VPB and VNB as described below |
| pin | every signal pin is USE SIGNAL or CLOCK, has li1 pin shapes (67/16 with a 67/5 label) in the GDS, LEF ports on li1 (and on met1 where met1 joins its li1 pieces), and covers an access point (below) |
| input | the GDS and LEF exist, parse completely and hold the cell, odb reports no warning or error for the LEF, and the LEF ends with END LIBRARY |

The setbacks are half of each layer's spacing rule in the kit's KLayout DRC deck.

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

The supply pins are known by name. VPWR must be USE POWER and VGND USE GROUND. Every cell that is not CLASS CORE WELLTAP also needs VPB, USE POWER with its ports on nwell alone, and VNB, USE GROUND with its ports on pwell alone. A CORE WELLTAP cell has exactly the pins VPWR and VGND. Every other pin is a signal pin whatever its USE.

A cell of LEF CLASS CORE WELLTAP may also carry a PSDM island below y = 2.38 and an NSDM island above it, around its substrate and well taps. Each island must stay 0.19 inside the cell's top or bottom edge, so that two taps facing each other across a shared rail are 0.38 apart.

A grid point x = 0.23 + 0.46 i, y = 0.17 + 0.34 j is an access point of a pin when one of the pin's li1 pin shapes covers it, inside or on its boundary, and the met1 pad of L1M1_PR or of L1M1_PR_R, read from the technology LEF and centred on the point, stays 0.14 (m1.2) from all met1 in the GDS and from the rails, apart from the pin's own met1 LEF port. The distance is measured as the DRC rule measures it, so corners count diagonally. On the 5.10 row only the rows from y = 0.85 to 4.25 remain, because the pad on the rows at 0.51 and 4.59 lies 0.065 from a rail.

## Tests

The tests run under pytest from the project root (`python -m pytest`, with `-k PATTERN` for a subset). The template cases in `tests/cases/template/` are Magic layouts, each differing from `base.mag` in one feature, and are built into `build/tests/template/` by a single Magic session, whose exit status and log are checked before any case is judged. Each limit has a case at the limit, which must pass, and one a grid step (0.005 um) past it, which must fail. The base case itself lies at the limits of the rails, the n-well and the implants, and the poly and diffusion limits at the left and right edges. Every cell in `cells/` is built there too, and its GDS is checked against the LEF written in the same Magic session. Magic draws licon only inside poly, diffusion or tap, which have larger setbacks, so the licon setback is tested on copies of the base GDS with a licon added.

A test is named MODULE.TEST in `signoff/pending`, after its file and function without the `test_` prefix, for example `template.case[pin_row_051]`. A failing test listed as `miss:test:NAME` is an expected failure and does not fail the run. A listed test that passes fails the run until its row is removed, and so does a listed name that matches no test when its module, or the whole suite, is run.
