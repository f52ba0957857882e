# Layout leaves

The block's layout is tiled from small leaf cells in `cells/`, each drawn in Magic from the kit's layers without the kit's device generator or any kit cell. A leaf holds paint only, on the 0.005 um grid (`magscale 1 2`), and carries its abutment box as the Magic property `FIXED_BBOX`, so that a tile places leaves side by side at the box's pitch. Each leaf has its schematic beside it (`cells/NAME.spice`) and is its own `[[cell]]` in `signoff/bgr_0v6.toml`, so that `signoff run` gives it DRC, LVS with pins and device sizes, and extraction.

## Leaves

| leaf | device | pins (layer) | abutment box (um) | extracts to |
|---|---|---|---|---|
| `giarb_res_seg` | one res_xhigh_po segment | `a`, `b` (metal1) | 1.09 x 15.69 | `sky130_fd_pr__res_xhigh_po_0p69` l = 11.13 |
| `giarb_res_seg_dummy` | the same segment with both ends joined on metal1 | `a` (metal1) | 1.09 x 15.69 | the same resistor, both ends on `a` |
| `giarb_nfet_pair_L1`, `giarb_nfet_pair_L4` | two nfet_01v8_lvt fingers | `d`, `g`, `s`, `b` (metal1) | 5.60 x 5.80, 17.60 x 5.80 | two `sky130_fd_pr__nfet_01v8_lvt` of w = 4 and l = 1 or 4 |
| `giarb_pfet_pair_L8`, `giarb_pfet_pair_L0p5` | two pfet_01v8_lvt fingers in n-well | `d`, `g`, `s`, `b` (metal1) | 33.60 x 5.80, 3.60 x 5.80 | two `sky130_fd_pr__pfet_01v8_lvt` of w = 4 and l = 8 or 0.5 |
| `giarb_nfet_finger_L4` | one nfet_01v8_lvt finger | `d`, `g`, `s`, `b` (metal1) | 13.14 x 5.80 | one `sky130_fd_pr__nfet_01v8_lvt` of w = 4 and l = 4 |
| `giarb_pfet_finger_L8` | one pfet_01v8_lvt finger in n-well | `d`, `g`, `s`, `b` (metal1) | 25.14 x 5.80 | one `sky130_fd_pr__pfet_01v8_lvt` of w = 4 and l = 8 |
| `giarb_mim_unit` | one cap_mim_m3_1 unit | `top` (metal4), `bottom` (metal3) | 10.84 x 10.84 | `sky130_fd_pr__cap_mim_m3_1` w = 10, l = 10 |
| `giarb_ring_ntap_straight` | an n-tap guard-ring segment in its own n-well | `tap` (metal1) | 3.40 x 0.41 | no device |
| `giarb_ring_ntap_corner` | the corner of the same ring | `tap` (metal1) | 0.41 x 0.41 | no device |

The pnp unit and the p-tap ring segments of the pnp array (`giarb_pnp_unit`, `giarb_ring_ptap_straight` and `giarb_ring_ptap_corner`) are described in the README.

### Resistor segment

The body is 0.69 um wide and is drawn 10.97 um long between two poly-resistor contact heads of 2.16 um, because Magic's extraction adds 0.16 um of contact extension to the drawn body. Each head is covered by metal1 with its contacts, and the pins are those two metal1 pads. The box leaves 0.2 um on every side of the poly, so that segments abut at 0.4 um spacing, above the 0.21 um that the precision resistors need between them. The body terminal of the resistor is the substrate, which the array's p-tap ring ties to `vss`.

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
