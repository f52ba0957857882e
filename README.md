# Giarb

Giarb (gm/ID-Assisted Reference Builder) sizes a sub-1 V current-mode (Banba) bandgap reference on SKY130 for one chip's own specification, and proves the result on the block that it produces. It is written in Tcl and runs from tclsh, with its layout part in Magic 8.3 in batch. The first target is `bgr_0v6`, a 0.60 V reference for a supply of 1.08 to 1.32 V over -40 to 125 C. Its specification is `signoff/bgr_0v6.limits.toml`.

The block is not complete yet. What exists is the first central tile, the 3x3 pnp array, from its hand-drawn leaf cells through DRC, LVS and extraction, the leaf cells of the other tiles (resistor segment, lvt finger pairs and single fingers, MIM unit and n-tap ring segments, `doc/layout.md`), the three matched tiles that Giarb plans from the sized netlist and tiles from those leaves (the interdigitated resistor array, the ABBA input pair and the common-centroid mirror, each through DRC, LVS and extraction, `doc/layout.md`), Giarb's physical constants with the worked values of the design note, the characterisation tables of the kit's devices that every sizing step reads (`doc/characterisation.md`), the sized schematic of the whole block with its testbenches (`doc/sizing.md`), the check of Giarb's predictions against ngspice (`doc/predictions.md`), and the run of every bench at the crossings of the specification's ranges (`doc/crossings.md`, from `signoff/bgr_0v6_crossings.toml`). The block has no layout yet. Every part that is not built yet, and every row of the specification that is not met yet, stands in `signoff/pending`.

## Getting started

On a machine of the `chip` kind (Debian 13 with the open EDA tools and `$PDK_ROOT/sky130A`), two commands do all the set-up and work:

```
make
make test
```

`make` characterises the kit's devices into `build/tables/`, chooses the pnp unit of `bgr_0v6`, sizes the block into `build/bgr_0v6/`, emits the schematics of the block, the pnp array and the matched tiles into `build/netlist/` and the benches into `build/benches/` and tiles its layout in Magic into `build/mag/` and `build/gds/`. `make test` runs the unit tests, then the prediction check (`make check`), and then `signoff run signoff/bgr_0v6.toml` on what was just built. `.ci/run` does the same on a fresh machine, after installing any Debian package that is missing, and ends with a line of the form `N passed, N failed`.

## Tools

| tool | version here | used for |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off: DRC, LVS, extraction, the specification's rows, rebuilt views |
| Magic | 8.3 | drawing the leaf cells, tiling in batch, the leaf extraction of `tests/leaves.test`, extraction inside `signoff` |
| netgen | 1.5 | LVS inside `signoff` |
| KLayout | 0.30 | the kit's DRC deck inside `signoff` |
| ngspice | 45 | simulation of the kit's models (`libs.tech/combined/sky130.lib.spice`) |
| tclsh and tcllib | 8.6 and 2.0 | Giarb itself and its tcltest unit tests |

`signoff` is installed on the machine and is a tool that the project needs. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of the project until the block is complete. xschem and OpenVAF will be needed for the symbol and the Verilog-A model of later releases. Every tool that the requirements name is installed on the machine, so none has a stand-in.

## Giarb commands

| command | writes |
|---|---|
| `tclsh giarb/giarb.tcl emit pnp_array ?file?` | the schematic of the pnp array, by default over `netlist/giarb_pnp_array.spice` |
| `tclsh giarb/giarb.tcl emit res_array\|pair_abba\|mirror_cc ?file?` | the schematic of a matched tile, planned from `build/netlist/bgr_0v6.spice`, by default over `netlist/giarb_TILE.spice` |
| `tclsh giarb/giarb.tcl layout ?tile ...?` | `build/mag/giarb_TILE.mag` and `build/gds/giarb_TILE.gds` of the pnp array and the three matched tiles (or of the tiles named), tiled in Magic from `cells/` |
| `tclsh giarb/giarb.tcl tables ?-jobs N?` | the gm/ID, noise, VBE, R(T) and mismatch tables in `build/tables/sky130A/`, from ngspice runs in `build/tables/runs/` |
| `tclsh giarb/giarb.tcl pnp bgr_0v6` | `build/bgr_0v6/pnp_unit.md`, the pnp unit chosen for the target's noise budget |
| `tclsh giarb/giarb.tcl size bgr_0v6` | `build/bgr_0v6/sizing.tcl` and the sizing report `build/bgr_0v6/report.md`, after holding the leaves in `cells/` against the sized netlist |
| `tclsh giarb/giarb.tcl emit bgr_0v6 ?file?` | the schematic of the block, by default over `netlist/bgr_0v6.spice` |
| `tclsh giarb/giarb.tcl benches bgr_0v6 ?folder?` | the benches `op`, `tc`, `line`, `startup`, `psrr` and `noise`, filled from the limits, by default over `benches/` |
| `tclsh giarb/giarb.tcl access ?file?` | the emitter access resistance of Q1 and of each Q2 unit, extracted with resistance from `build/mag/giarb_pnp_array.mag` by `signoff extract`, by default over `netlist/giarb_pnp_array_access.txt` |
| `tclsh giarb/giarb.tcl check bgr_0v6` | `build/bgr_0v6/predictions.md`, Giarb's predictions against ngspice `.op`, `.noise` and the loop probes, from runs in `build/bgr_0v6/check/`; it fails when the report differs from `doc/predictions.md` or a miss is not on the open list |
| `tclsh giarb/command_bench.tcl tc_kit\|op_kit\|noise_body\|stb\|stb_aux` | run by `signoff` as command benches, from the netlist that it hands over |

The committed schematics in `netlist/` and the generated benches in `benches/` must equal the ones that `make` emits, which `signoff` checks. After you change the tiling, the target or the sizer, run `make update-netlist` and commit the result. `benches/stb.sp` and `benches/stb_aux.sp` are written by hand. After a change of the sizing, run `make update-predictions` and commit `doc/predictions.md`.

## The pnp array

`giarb_pnp_array` holds nine units of `sky130_fd_pr__pnp_05v5_W0p68L0p68` in a 3x3 grid. Q1 is the centre unit and Q2 is the eight units around it, so the emitter ratio is 8. Each unit sits in its own square of p-tap, and the outer squares form a closed ring around all nine. Collectors (the substrate) and bases are tied to `vss`. The array is 11.84 um square.

| port | layer | description |
|---|---|---|
| `e1` | metal2 | emitter of Q1 |
| `e8` | metal2 | emitters of the eight units of Q2, joined |
| `vss` | metal1 | bases, collectors and the p-tap ring |

The leaf cells in `cells/` were written by hand as Magic `.mag` files from the kit's layers, without the kit's device generator, which would load the kit's own cell.

| leaf | contents |
|---|---|
| `giarb_pnp_unit` | a 0.68 x 0.68 um emitter in its n-well base (Magic's `nbase`), a closed n-tap base ring with local-interconnect leads to the cell's four sides, and the emitter contact stacked up to metal2 |
| `giarb_ring_ptap_straight` | a 3.40 x 0.41 um p-tap segment with contacts, local interconnect and metal1, used across and, turned by 90 degrees, upright |
| `giarb_ring_ptap_corner` | a 0.41 um square of the same tap, used at every corner and crossing of the grid |

The leaves of the other tiles (the resistor segment and its dummy, the lvt finger pairs and single fingers, the MIM unit and the n-tap ring segments) were drawn in Magic from the kit's layers, also without the kit's device generator. `doc/layout.md` gives their sizes, pins and extracted devices, and how you add a length.

## Tests

`make unit` runs only the unit tests (`tclsh tests/all.tcl`). Each test file runs in its own tclsh and prints its progress. A skipped test, a file that stops with an error and a file that runs no test all count as failures.

| file | what it tests |
|---|---|
| `tests/physics.test` | the constants and the worked values of the design note (Low-noise bandgap reference design, sections 1.1, 4.1 and 5.2) at 300 K, and the refusal of a missing, garbled or out-of-range argument |
| `tests/pnp_array.test` | the tiling plan and the emitted schematic of the pnp array, the route of `e1` on metal1 with nothing above metal2, a planted short to `vss` and to `e8`, the nodal solve of the access resistance against a hand calculation and against ngspice on the extracted tile, and its refusals of a missing port, emitter or resistor line |
| `tests/layout.test` | the Magic tiling of the pnp array in a copy of the tool, and its stop at a missing leaf |
| `tests/tiles.test` | the interleaving of the matched tiles (ABBA in both orders, the snake of four devices, odd counts next to the centre and their trade that centres three odd devices exactly, uneven counts), centroids against hand figures with an offset just past the tolerance in both orders, the ring's size and segments, the netlist reader with a garbled line and a missing group, and the leaf reader's stop at a missing leaf |
| `tests/res_array.test` | the resistor array's plan: every segment drawn once, the nets on one side of the row, each resistor centred within a pitch for the committed sizing and made-up ones in `tests/cases/tiles/`, the taps of R2A and R2B alike with four cases that are not, every net joined and apart from the others over the plan's own metal with a via taken away and a strap added, and the stops at a missing leaf, a garbled netlist, a branched chain and dummies that do not split |
| `tests/mos_tiles.test` | the input pair's and the mirror's plans: ABBA rows and the mirror's snake for the committed sizing and made-up ones, every device centred within a grid step, every finger listed as drawn, every net joined over the plan's own metal, and the stops at sides of 30 and 34 fingers, odd counts in a grid without a centre, an odd finger count, a dummy count that does not match, a missing leaf and a garbled netlist |
| `tests/tile_nets.tcl` | not a test file: the wiring check that `tests/res_array.test` and `tests/mos_tiles.test` share, which joins a plan's metal1, metal2 and via1 with the leaves' metal and pins and lists each net in more than one piece and each piece that holds two nets |
| `tests/leaves.test` | the leaf reader on every leaf and on garbled, cut-short and nested `.mag` files in `tests/cases/leaves/`, the sizes that Giarb reads from the paint, the leaves that the block's netlist needs and the stop at a missing leaf or length, Magic's extraction of every needed leaf against the netlist with a segment one grid step too long, and ring segments that abut into one tap run with a gap of one grid step found in both orders |
| `tests/kit_resistor.test` | what ngspice does with res_xhigh_po: a flat R(T) and no thermal noise from the body, so that a change of the kit or the simulator is noticed |
| `tests/characterisation.test` | the ngspice runner's refusals, the kit's sections and model cards, one point of each kind of table figure against a second simulation or a hand value, on the tables that `make` built, and the mismatch samples: a draw for each instance, repeated by a fixed seed and gone with the switch off, and each kind of sigma against the kit's matching constant |
| `tests/tables.test` | the table reader on small tables in `tests/cases/tables/`, whose round values give every expected answer in closed form, with its edges and its refusals |
| `tests/core.test` | the core solver against a hand calculation of R1, R2/R1 and R3/R1 at tt and 27 C, the box TC, the segment strings, and the headroom margins with a case just past the margin and a missing table |
| `tests/tc_budget.test` | the pnp's VBE at the three passive corners against ngspice, the PTAT current at the low, nominal and high passives and with the emitter access resistance against hand calculations, R2/R1 chosen between two corners in both orders and moved by a steeper one, a crossing that joins the choice just under the limit and leaves it to the specification's corners just over it, the tap strings split together, and the TC budget: its parts summed forward and backward, its refusals of a missing or garbled table and a wrong order, and its box at tt against the `tc` bench |
| `tests/vgs_search.test` | the VGS search against a plain bisection at every corner, its floor and ceiling, its refusals, and a table in `tests/cases/vgs_search/` whose sweeps have grids of their own |
| `tests/benches.test` | the `op`, `tc`, `line`, `startup`, `noise` and `psrr` benches on stand-in cells in `tests/cases/benches/` with known answers, the rails just inside and just outside on each side, a point found again in finer steps, a block that has not started and one that runs at the wrong VREF, the block with the pnp tile's emitter resistors and with R2 20 % high, and the template filling |
| `tests/command_bench.test` | the kit-resistor replacement against the kit device's own `.op`, the body noise of `noise_body` against 4kTR through one pole, the refusals, the probe insertion, the phase margin of known two-pole loops in `tests/cases/command_bench/` at `vg` and at `sg` (the equaliser's loop, just under and just over 60 deg, reversed, and without `sg`), and the refusal of a loop point under the `start` row's floor or still swinging |
| `tests/noise.test` | the noise integration against the closed form of a white floor with a 1/f corner through one pole, the sum in power in both orders, the budget's R3 line against 2kT/(pi C), and a missing table or a transfer that cannot be formed |
| `tests/equaliser.test` | the drain equaliser: its fingers from the target's shares and the refusal of a leg over half a branch, the mirror ratio of the TC prediction in both orders of VBE1 against VREF, the series device's drain voltage at tt, -40 C and 1.2 V by hand, the headroom rows with a margin just past the least one and a missing table, the PSRR terms against hand figures, the device biases with the output at the pull-up's current and their refusal above the hand-over, and the series gate, the offset, the DC gain and the crossover against ngspice runs of the emitted netlist |
| `tests/pairs.test` | the input pair candidates at 1.08 V: the points at the lowest supply, each pair type of both amplifiers with a margin just past its least one, the drain voltages against the nodes that set them, the PMOS pair's tap, the least-margin pick in both orders, the report's sentence from made-up figures, and the refusal of the made-up kit `nokit` |
| `tests/mismatch.test` | the mismatch budget: the sum in power in both orders, resistor strings by hand, every gain against a numerical solve of the core's equations, the refusal of a device, length or unit with no mismatch entry and of a missing or garbled table, the input pair's line against a hand Pelgrom figure from the sampled constant, the lever options, the cheapest path dropping a lever that leaves the tables and stopping at any other error, and the conversion of a small committed case in `tests/cases/mismatch/` |
| `tests/levers.test` | the capacitor at `vref` just under its settling bound, the supply-current share of the tail ratios, the PSRR prediction, and the segment length of the emitted resistors |
| `tests/check.test` | the prediction check: pairs just inside and just outside 15 % in both orders, the worst pick in both orders, a prediction that is not a number, the open list's rows, the noise and operating-point readers on files in `tests/cases/check/` with a device missing, a garbled line and an unfinished log, an operating point that did not converge in ngspice, the groups of the emitted netlist against the sizing, and a bench script run with its own environment |
| `tests/loop.test` | the phase margin of a three-pole loop and of zeros on either side against hand figures, the refusal of a pole at or below zero, a garbled or missing figure and a loop with no crossover, both loop models at tt and at the cold corners (their poles by node, the tail's share of the mirror's zero, a quarter of Cc), the auxiliary loop's refusal above the hand-over, and the MIM unit at the passive corners |

## Files

| folder | contents |
|---|---|
| `giarb/` | the tool, with `giarb/layout/` for the Magic scripts |
| `cells/` | hand-drawn leaf cells |
| `netlist/` | emitted schematics, committed with their generator |
| `targets/` | one target file for each reference (`bgr_0v6.tcl`) |
| `benches/` | ngspice benches, generated from `giarb/benches/` except `stb.sp` and `stb_aux.sp` |
| `signoff/` | the sign-off configuration, the copied specification and the open list |
| `tests/` | tcltest unit tests, with `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere and `tests/faults/` for planted faults |
| `doc/` | the design review table, the guide to the layout leaves, the CI timings and the short benches, the guide to the characterisation tables, the sizing guide with the mismatch budget, the generated report of the prediction check and the crossing study |
