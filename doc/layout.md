# Layout leaves and tiles

The block's layout is tiled from small leaf cells in `cells/`, each drawn in Magic from the kit's layers without the kit's device generator or any kit cell. A leaf holds paint only, on the 0.005 um grid (`magscale 1 2`), and carries its abutment box as the Magic property `FIXED_BBOX`, so that a tile places leaves side by side at the box's pitch. Each leaf has its schematic beside it (`cells/NAME.spice`) and is its own `[[cell]]` in `signoff/bgr_0v6.toml`, so that `signoff run` gives it DRC, LVS with pins and device sizes, and extraction.

## Leaves

| leaf | device | pins (layer) | abutment box (um) | extracts to |
|---|---|---|---|---|
| `giarb_res_seg` | one res_xhigh_po segment | `a`, `b` (metal1) | 1.09 x 15.70 | `sky130_fd_pr__res_xhigh_po_0p69` l = 11.14 |
| `giarb_res_seg_dummy` | the same segment with both ends joined on metal1 | `a` (metal1) | 1.09 x 15.70 | the same resistor, both ends on `a` |
| `giarb_nfet_pair_L1`, `giarb_nfet_pair_L4` | two nfet_01v8_lvt fingers | `d`, `g`, `s`, `b` (metal1) | 5.60 x 5.80, 17.60 x 5.80 | two `sky130_fd_pr__nfet_01v8_lvt` of w = 4 and l = 1 or 4 |
| `giarb_pfet_pair_L8`, `giarb_pfet_pair_L0p5` | two pfet_01v8_lvt fingers in n-well | `d`, `g`, `s`, `b` (metal1) | 33.60 x 5.80, 3.60 x 5.80 | two `sky130_fd_pr__pfet_01v8_lvt` of w = 4 and l = 8 or 0.5 |
| `giarb_nfet_finger_L4` | one nfet_01v8_lvt finger | `d`, `g`, `s`, `b` (metal1) | 13.14 x 5.80 | one `sky130_fd_pr__nfet_01v8_lvt` of w = 4 and l = 4 |
| `giarb_pfet_finger_L8` | one pfet_01v8_lvt finger in n-well | `d`, `g`, `s`, `b` (metal1) | 25.14 x 5.80 | one `sky130_fd_pr__pfet_01v8_lvt` of w = 4 and l = 8 |
| `giarb_mim_unit` | one cap_mim_m3_1 unit | `top` (metal4), `bottom` (metal3) | 10.84 x 10.84 | `sky130_fd_pr__cap_mim_m3_1` w = 10, l = 10 |
| `giarb_ring_ntap_straight` | an n-tap guard-ring segment in its own n-well | `tap` (metal1) | 3.40 x 0.41 | no device |
| `giarb_ring_ntap_corner` | the corner of the same ring | `tap` (metal1) | 0.41 x 0.41 | no device |

The pnp unit and the p-tap ring segments of the pnp array (`giarb_pnp_unit`, `giarb_ring_ptap_straight` and `giarb_ring_ptap_corner`) are described in the README.

### Resistor segment

The body is 0.69 um wide and is drawn 10.98 um long between two poly-resistor contact heads of 2.16 um, because Magic's extraction adds 0.16 um of contact extension to the drawn body. Each head is covered by metal1 with its contacts, and the pins are those two metal1 pads. The box leaves 0.2 um on every side of the poly, so that segments abut at 0.4 um spacing, above the 0.21 um that the precision resistors need between them. The body terminal of the resistor is the substrate, which the array's p-tap ring ties to `vss`.

### Finger pairs and single fingers

The diffusion runs along x with the gates across it, so a gate's L is its x extent and its W (4 um) its y extent. A pair is drawn source, gate, drain, gate, source, so that the drain sits between the gates and the two sources are joined on metal1 below the diffusion. A single finger is source, gate, drain. The gates are joined by a poly bar above the diffusion with its contacts, and the `g` pin is the metal1 strap over that bar. The body tap runs along the bottom of the box (p-tap for nfet, n-tap for pfet) and its metal1 strap spans the whole box, so that abutted leaves share their body. A dummy gate of the same L lies on field at each end, 0.46 um from the nearest gate, which is the spacing between the two gates of a pair, and is tied to the body tap through a poly contact.

The pfet leaves lie in an n-well that fills the whole box, so that abutted pfet leaves merge their wells. In a pair, the `d` pin can only be reached from above (by via1), because the source strap and the gate strap close it in.

### MIM unit

The capacitor is 10 x 10 um, with its bottom plate on metal3 filling the whole box and its top plate on metal4 over an array of capacitor contacts. Units that abut share one bottom plate, which suits the units of one capacitor. The rules keep a MIM capacitor 1.34 um from unrelated metal3, so the tile must space the units of different capacitors by at least that.

### Ring segments

The n-tap segments are the p-tap segments with an n-well drawn 0.215 um beyond the tap on every side, so that a lone segment is legal and abutted segments merge their wells into one. The abutment box is the tap itself, and the segments abut exactly as the p-tap ones do: corners at the grid points and straights between them, across and turned upright.

### Abutment

A scratch run of Magic's full rules on rows of two and three abutted copies of each leaf, side by side and stacked at the abutment box's pitch, and on a pair next to a single finger, found no error. The run is not part of CI, and the KLayout deck has not been run on abutted leaves. The tiles will be signed off whole.

## How Giarb uses the leaves

Giarb reads every leaf that a sizing draws from its `.mag` file. The target names its MIM unit leaf (`set mim_unit giarb_mim_unit`), and Giarb takes the unit's side from the leaf. After sizing, `tclsh giarb/giarb.tcl size TARGET` lists the leaves that the emitted netlist needs and holds each against what it draws:

- a resistor of model `..._0p69` and length l needs `giarb_res_seg` and `giarb_res_seg_dummy` of that width and length;
- a MIM unit needs `giarb_mim_unit` of its w and l;
- a MOS device drawn in fingers of 4 um needs the pair leaf of its type and length, and the single-finger leaf as well where its finger count is odd;
- the start-up's devices (W 0.42 and 1 um) are not drawn from leaves, and the block will draw them.

A sizing that needs a leaf that does not exist stops with the leaf named, for example

```
giarb: sizing failed: the sizing needs leaf cells/giarb_nfet_pair_L0p35.mag (sky130_fd_pr__nfet_01v8_lvt of W 4 um and L 0.35 um), which is not drawn; add it as doc/layout.md says
```

and a leaf whose size differs from the netlist's by more than half a grid step stops the sizing with both sizes. The leaves that match are listed with their sizes at the end of `build/TARGET/report.md`.

## How you add a length

1. Draw the new leaf in Magic, named `giarb_nfet_pair_L0p35` for a pair of nfet fingers of L 0.35 um (a point becomes `p`), or `giarb_pfet_finger_L...` for a single finger. Keep W at 4 um, the gates across a diffusion that runs along x, the body tap along the bottom, a dummy gate at each end and the pins `d`, `g`, `s` and `b` on metal1. The leaves of the table are the pattern to follow.
2. Save it in `cells/` on the 0.005 um grid with its abutment box as `FIXED_BBOX`, and check it with `drc style drc(full)`.
3. Write its schematic beside it (`cells/NAME.spice`) and add a `[[cell]]` entry for it to `signoff/bgr_0v6.toml`.
4. Run `make size`, then `tclsh tests/all.tcl -file leaves.test`, which extracts every needed leaf with Magic and holds it against the netlist, and `signoff run signoff/bgr_0v6.toml --only drc,lvs,pex`.

For a new resistor segment, change the body of both `giarb_res_seg` and `giarb_res_seg_dummy` to the new length less 0.16 um and move the upper contact head and pin with it, then change the `l` of both schematics. A new MIM unit size only needs `giarb_mim_unit` redrawn, because Giarb reads its side from the leaf.

## Sign-off of the leaves

`signoff run` passes DRC (the kit's KLayout deck and Magic's full rules) and extraction for every leaf, and LVS with pins and sizes for every leaf that holds a device. Its LVS refuses a cell whose schematic holds no device, so both ring segments fail LVS and stand in `signoff/pending` as `tool:` rows. In their place, `tests/leaves.test` joins two straight segments into one tap run, joins a corner to a straight turned upright, and finds a gap of one grid step in both orders.

The wiring capacitance of each leaf, from the sign-off step of `.ci/run` on a clean clone of c7e927e:

| leaf | wiring capacitance (fF) |
|---|---|
| `giarb_res_seg` | 1.302 |
| `giarb_res_seg_dummy` | 2.169 |
| `giarb_nfet_pair_L1` | 3.543 |
| `giarb_nfet_pair_L4` | 6.468 |
| `giarb_pfet_pair_L8` | 37.47 |
| `giarb_pfet_pair_L0p5` | 6.514 |
| `giarb_nfet_finger_L4` | 3.006 |
| `giarb_pfet_finger_L8` | 24.51 |
| `giarb_mim_unit` | 14.14 |
| `giarb_ring_ntap_straight` | 0.9525 |
| `giarb_ring_ntap_corner` | 0.2066 |

## Pnp array

`giarb_pnp_array` (its leaves and ports are described in the README) is planned in plain Tcl like the matched tiles. `giarb/pnp_array.tcl` lists its leaves, its route and its port labels, and the Magic script only paints them, so the tests read the route without Magic. The tile uses nothing above metal2, so that the MIM arrays can sit over it on metal3 and metal4.

The eight Q2 emitters are joined by a 0.4 um metal2 loop through the centres of the outer units, which leads out at the top as `e8`. `e1` leaves Q1's emitter pad on metal1, steps left onto a 0.6 um metal1 column 1.32 um left of Q1's centre and runs up beside the pad of the Q2 unit above, under the `e8` loop. It hops to metal2 only where the p-tap ring's metal1 is in the way, once between Q1 and that unit and once at the top edge, with a via1 at each end of a hop. The metal1 of the lead keeps 0.38 um from the ring's upright segments and from the Q2 pad, and ends 0.2 um short of each ring row that it hops.

| port | layer | leaves at the top edge at (um) |
|---|---|---|
| `e1` | metal2 | x 4.60 to 5.20 |
| `e8` | metal2 | x 1.91 to 2.31 |
| `vss` | metal1 | the ring, labelled at x 3.815 to 4.215 |

### Emitter access resistance

`tclsh giarb/giarb.tcl access` extracts the tile with its wiring resistance (`signoff extract` on a configuration that it writes to `build/access/`, with `parasitics = "rc"`) and solves the resistor network of `build/extracted/giarb_pnp_array.spice` by its node equations. It writes `netlist/giarb_pnp_array_access.txt`, which the sizing reads. `make` builds the same file into `build/netlist/` from the tile, and `make update-netlist` copies it over the committed one. An emitter belongs to the port whose name its extracted node carries (Magic names the pieces of net `e8` as `e8__...`), and the command stops when a port has no resistor to its emitters, misses one of them, or reaches the other port's.

| figure | resistance | Ohm |
|---|---|---|
| re1 | from `e1` to Q1's emitter | 163.5 |
| re8 | from `e8` to the eight Q2 emitters held together | 21.3 |
| re2 | of one Q2 unit that gives the same composite (8 x re8) | 170.1 |

The figures are from `tclsh giarb/giarb.tcl access` on the working tree of 365f114 with `e1` on metal1, through signoff 1.6c and Magic 8.3. Nearly all of re1 lies inside the unit, because each Q2 branch of the same extraction holds 160.05 Ohm between the metal2 loop and its emitter. The same extraction of the earlier tile, whose `e1` rose to a metal3 strap through a via2, gave re1 163.9 Ohm. In `tests/pnp_array.test`, an ngspice `.op` of the extracted network with 1 uA into `e1` agrees with re1 within 0.001 Ohm.

## Matched tiles

Giarb tiles the leaves into three matched arrays besides the pnp array. Each tile is planned in plain Tcl from the sized netlist (`giarb/tiles.tcl`, `giarb/res_array.tcl` and `giarb/mos_tiles.tcl`), so the tests read the plan without Magic. The same plan gives the tile's schematic (`netlist/giarb_TILE.spice`, written by `tclsh giarb/giarb.tcl emit TILE`) and its layout (`build/mag/giarb_TILE.mag`, painted by `tclsh giarb/giarb.tcl layout` in Magic batch). The schematic lists every finger, segment and dummy as drawn, with the sized netlist's instance names, so LVS compares sizes and counts. Each tile is its own `[[cell]]` in `signoff/bgr_0v6.toml`, with a `[[rebuilt]]` entry that holds the committed schematic equal to the one that `make` emits.

The wiring inside a tile uses metal1 and metal2 only, joined by via1, so that metal3 and above stay free for the block's routing and the MIM arrays.

### Interleaving

Every tile orders its devices the same way. The places of a grid are taken in reflected pairs, place i of the row-major order with place N-1-i, so that each device's units lie point-symmetric about the grid's centre and its centroid is the centre exactly. The pairs go to the devices in turn, each next when it is furthest behind its share, and among equal devices the one placed last goes first again. Two equal devices therefore give ABBA, and four give ABCDDCBA. A device of odd count has one unit without a mirror. Those units take the places nearest the centre, two devices at a time on mirrored places, and a last one at the centre itself. Where the centre is a place of the grid, the two devices of a mirrored pair are then one step off the centre in opposite senses, so one unit of each trades places across that step and both lie at the centre exactly. Where the centre falls between places, an odd count cannot be centred exactly, and its offset is a fraction of a pitch. A tile checks each centroid against its tolerance and stops with the device and its offset named when the counts cannot meet it.

### Resistor array

`giarb_res_array` holds every segment of R1, R2A, R2B and R3 in one row, with two dummy segments at each end. Each resistor's segments take their places from left to right in the order of its series chain, and each chain's nodes alternate between the channel below the row and the channel above it, so that every net has its pins on one side. A channel runs the nets on metal2 tracks, assigned left edge first, with a metal1 stub from each pin to its track. The resistor body is the substrate, so a closed p-tap ring of `giarb_ring_ptap` segments runs around the row and its channels, and every `vss` pin runs on metal1 straight onto the ring.

The row of the committed sizing, one letter a segment (D dummy, 1 R1, A and a the upper and lower parts of R2A, B and b those of R2B, 3 R3). Each part of a tap string holds whole segments and up to two groups of two to eight segments in parallel, so R2A's upper part has 13 segments and its lower part 40:

```
DDab3baABab3ba3abBA1ba3abba3ABab3baab3baBAab3ba3abAB1ba3abba3BAab3baABab3baAB3abba3ab1BAba3ab3baABab3baab3baBA3abba3ab1ABba3ab3baBAab3baDD
```

R1, R2A, R2B and R3 and the lower parts of R2A and R2B lie at the centre of the row. The plan allows a resistor one pitch (1.09 um). The row holds an even count of places, so its centre falls between two of them, and the upper parts of R2A and R2B (13 segments each, an odd count) cannot be centred exactly: they sit 0.042 um either side of it. Where the row has a centre place, a device with an odd count takes it or sits next to it with its unpaired segment, and one segment of each of two odd devices trades places across one step, which centres both. The taps of R2A and R2B are placed alike: the same count, the same number of segments in each half of the row give or take the unpaired one, and the same mean distance from the centre within a pitch. The plan checks this and stops where it does not hold.

| port | layer | net |
|---|---|---|
| `va` | metal2 | top of R2A |
| `vb` | metal2 | top of R1 and R2B |
| `vb1` | metal2 | lower end of R1, to the emitters of Q2 |
| `ta` | metal2 | tap of R2A |
| `tb` | metal2 | tap of R2B |
| `vref` | metal2 | top of R3 |
| `vss` | metal1 | lower ends of R2A, R2B and R3, the dummies and the ring |

### Input pair

`giarb_pair_abba` holds the amplifier's input pair (`mpa` on `tb`, `mpb` on `ta`) in four rows of `giarb_nfet_pair_L1` leaves, each row ABBA between a dummy leaf at each end, inside a closed p-tap guard ring of `giarb_ring_ptap` segments. Both sides lie at the centre. Each row carries its drain, gate and source nets on metal2 tracks over the leaves, with a via1 on each leaf's drain strip and source strip and a short metal1 jumper down from each gate strap over the poly. The tracks run left to a channel of metal1 spines, one for each net, and each net leaves on metal2 across the top of the ring. The body strips of the rows are bridged to the ring on metal1. The dummies tie their drain, gate and source to the body.

Every row, one letter a leaf of two fingers (D dummy, A `mpa`, B `mpb`):

```
D A B B A A B B A A B B A A B B A D
```

| port | layer | net |
|---|---|---|
| `mir` | metal2 | drains of `mpa` |
| `vg` | metal2 | drains of `mpb` |
| `ta`, `tb` | metal2 | gates of `mpb` and `mpa` |
| `tail` | metal2 | sources |
| `vss` | metal2 | body, dummies and ring |

### Mirror

`giarb_mirror_cc` holds M1 to M4 and the amplifier's loads (`mla`, `mlb`) in sixteen rows of three `giarb_pfet_pair_L8` leaves, with a row of dummy leaves above and below. The six devices are interleaved over the 48 places, so that M1, M2 and M3 share one centroid, the loads share one, and all of them lie at the centre. Each L8 leaf already carries a dummy gate of its own length at both ends, so the rows take no dummy leaf at their ends. The rows are wired as in the input pair. The array sits in one n-well with a closed ring of `giarb_ring_ntap` segments tied to `vdd`, and the sources of the mirror devices are tied to their body in each leaf. The equaliser's series device (`ms`, four `giarb_pfet_pair_L0p5` leaves) is placed below the ring in its own n-well, 1.27 um from the mirror's, with its body tied to its source `d3`.

The rows from the top, one name a leaf of two fingers:

```
mdp mld mld
m3  m2  m1
mlb mla m4
m4  mla mlb
m1  m2  m3      (these four rows four times)
...
mdp mdp mdp
ms  ms  ms  ms  (below the ring)
```

| port | layer | net |
|---|---|---|
| `vdd` | metal2 | sources, body, dummies and ring |
| `vg` | metal2 | gates of M1 to M4, drains of `mlb` |
| `mir` | metal2 | gates of the loads, drains of `mla` |
| `va`, `vb`, `d3`, `nb` | metal2 | drains of M1, M2, M3 and M4 |
| `vref` | metal2 | drain of the series device |
| `sg` | metal2 | gate of the series device |

### Areas and wiring

The figures of a `signoff run --only drc,lvs,pex` of the three tiles and the pnp array as `make` builds them for this sizing, from a scratch configuration that lists them, in which all four pass DRC, LVS and extraction. The pair and the mirror read as in the sign-off step of `.ci/run` on a clean clone of 6c5bcf8. The resistor array grew from 113 to 134 segments (from 133.76 x 27.08 um, 3662 um2 and 312.5 fF at 6c5bcf8) because of the wider parallel groups.

| tile | box (um) | area of the box (um2) | area in sign-off (um2) | wiring capacitance (fF) |
|---|---|---|---|---|
| `giarb_res_array` | 156.62 x 27.08 | 4241 | 4287 | 364.8 |
| `giarb_pair_abba` | 107.09 x 27.08 | 2900 | 2934 | 450.6 |
| `giarb_mirror_cc` | 107.52 x 114.59 | 12321 | 12321 | 2022.5 |

The sign-off area is taken from the GDS and includes the p+ implant that Magic grows about 0.125 um beyond the p-tap rings. Keep that margin when you place a tile next to another. The mirror's box already holds the n-well around its ring.

Magic warns "layer URPM: parent and child disagree on CIF" when it writes the resistor array's GDS. The kit's minimum width of the resistor implant widens a lone leaf's implant beyond what the merged row draws, on a 0.09 um strip beside the first dummy. Both DRC decks pass on the written GDS.

