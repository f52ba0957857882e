# Sizing the 0.6 V reference

`bgr_0v6` is a current-mode (Banba) bandgap reference. Three lvt PMOS current sources (M1, M2, M3) share the gate line `vg`. M1 feeds Q1 (one pnp unit) in parallel with R2A, M2 feeds R1 and Q2 (eight units) in parallel with R2B, and M3 feeds R3, which sets VREF. A five-transistor OTA holds the taps of R2A and R2B equal and drives `vg`, with a MIM capacitor from `vg` to `vdd` as the dominant pole. M4, a copy of M1, biases the OTA tail through an NMOS diode, and the tail is repeated so that the OTA runs at twice M4's current. MIM units from `vref` to `vss` add to the load to narrow the noise band. A drain equaliser holds M3 at the drain voltage of M1 (below). A start-up inverter senses `vref` and pulls `vg` and the series gate down while `vref` is low.

## Drain equaliser

M1 and M2 sit at VDD - VBE1, about 0.25 V at 1.08 V and -40 C, where the output conductance of a weak-inversion device still falls steeply with its drain voltage. M3 without help sits at VDD - VREF. The loop holds I1, so M3 passed the difference of the two conductances to `vref`, and PSRR was 27.5 dB at fs_cold_low. The equaliser removes that difference. A PMOS series device sits between the drain of M3 (`d3`) and `vref`, in its own n-well tied to `d3`, and an auxiliary amplifier drives its gate (`sg`) so that `d3` follows `va`. M3 then sees exactly the drain voltage of M1 at any supply, and I3/I1 is one.

| device | nodes | role |
|---|---|---|
| series device (`xms`) | `d3`, `sg`, `vref`, body `d3` | cascode of M3, held by the amplifier |
| reference (`xmer`) and its diode (`xmen`) | `vg` to `en` | a copy of M1 that biases the tail |
| tail (`xmet`) | `et` | twice the reference |
| pair, `d3` side (`xmea`) | gate `d3`, drain `vdd` | no fold, so its side costs no current |
| pair, `va` side (`xmeb`) | gate `va`, drain `ef` | folds into the cascode |
| fold source (`xmef`) | `vg` to `ef` | a copy of M1 near VDD, so the pair keeps its drain voltage at -40 C |
| cascode (`xmec`) | gate `vg`, `ef` to `ek` | separates the fold node from the diode |
| diode (`xmek`) and output (`xmeo`) | `ek`, output on `sg` | the common-source NMOS output, which pulls `sg` to about 0.04 V |
| pull-up (`xmeu`) | `vg` to `sg` | a copy of M1 |
| MIM units (`xce`) | `sg` to `vss` | the dominant pole of the auxiliary loop |
| start-up pull-down (`xs4`) | `sg`, gate `su` | keeps the series device on while `vref` is low |

The reference, fold source and pull-up are copies of M1 on `vg`, so every current of the amplifier follows the branch and the amplifier needs no bias of its own. The target gives each as a share of a branch (a sixteenth for the reference, an eighth for the tail, the fold source and the pull-up), and Giarb refuses a leg of more than half a branch and a fold source that does not exceed half the tail. The amplifier draws about 0.55 uA at 125 C and 1.32 V with the kit's coefficient.

The series device's gate follows `d3`, so it carries little charge of its own, and the MIM units on `sg` set the crossover of the auxiliary loop. Its gate does swing during start-up at 125 C, from about 0.45 V down to ground, and its capacitance to `vref` then takes charge from the output. Giarb therefore takes the smallest series device of the target's list (8, 16 or 32 fingers of L 0.5 um) that leaves the output device its headroom at every point below the hand-over.

Above about 93 C, where VBE1 of the small pnp unit falls below VREF, `d3` cannot reach `va`. The amplifier then holds `sg` at ground, the series device is fully on, and M3 sits at VDD - VREF while M1 sits at VDD - VBE1. The mirror ratio falls about 0.2 % below one at 125 C there. Giarb's TC prediction carries the ratio in two pieces (one below the hand-over, the ratio of the table's currents above it) at both ends of the supply range, and chooses R2/R1 with it.

The amplifier's systematic offset (`d3` against `va`, 2.6 mV at ss_cold_low in simulation) matters more than its gain. At the cold corners the conductance of M1 and M3 falls steeply with the drain voltage, so a few millivolts between their drains leave a mirror term in PSRR. Giarb predicts the offset from the balance of the output stage and carries it into the PSRR prediction.

## Ports

| port | direction | description |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | substrate and pnp collectors |
| `vref` | output | 0.60 V at the top of R3 (622 kOhm in the sizing report of 5eb4423), loaded by 10 pF in the testbenches. It takes no DC load: a current drawn from it moves VREF by that current times R3, so a load that draws current needs a buffer |

## Running Giarb

`make` runs every step. You can also run them one at a time:

| command | reads | writes |
|---|---|---|
| `python3 giarb/limits_json.py signoff/bgr_0v6.limits.toml build/bgr_0v6/limits.json` | the specification | its JSON copy, which Giarb reads |
| `tclsh giarb/giarb.tcl size bgr_0v6` | the tables, the JSON copy, `targets/bgr_0v6.tcl` | `build/bgr_0v6/sizing.tcl` and `build/bgr_0v6/report.md` |
| `tclsh giarb/giarb.tcl emit bgr_0v6 ?file?` | the sizing | `netlist/bgr_0v6.spice` |
| `tclsh giarb/giarb.tcl benches bgr_0v6 ?folder?` | `giarb/benches/*.sp`, the JSON copy | `benches/op.sp`, `tc.sp`, `line.sp`, `startup.sp`, `psrr.sp`, `noise.sp` |
| `tclsh giarb/giarb.tcl access ?file?` | `build/mag/giarb_pnp_array.mag` | `netlist/giarb_pnp_array_access.txt`, the emitter access resistance of the extracted pnp tile |
| `tclsh giarb/giarb.tcl check bgr_0v6` | the sizing, the emitted netlist, `signoff/pending` | `build/bgr_0v6/predictions.md`, which must equal `doc/predictions.md` |

The target file holds the design choices of this reference: the PTAT current, the file of the pnp tile's emitter access resistance, the resistor cell, its shortest segment and its largest parallel group, the mirror, load, pair and tail devices, the tail ratios and the amplifier's share of the noise limit, the share of the supply-current limit that the prediction may use, the headroom margin, the loop crossover, the time constant that bounds the capacitor at `vref`, and the start-up devices. It holds no limit of the specification. After a change of the target or of Giarb, run `make update-netlist` and commit the netlist and benches, because `signoff` compares them with a rebuild.

## What the sizer does

1. It picks the pnp unit by integrated emitter noise (the small 0.68 um unit).
2. It sets R1 from the VBE difference of one unit against eight at the PTAT current, less the emitter access resistance of the extracted pnp tile, and a first R2/R1 from the VBE slope along that current over the slope of the VBE difference.
3. It predicts VREF(T) at every transistor corner with every passive corner and at both ends of the supply range from the tables, with each corner's own resistors and pnp, and with the mirror ratio I3/I1 (one below the hand-over, and above it the ratio that the drain voltages of M1, VDD - VBE1, and M3, VDD - VREF, give), once with flat resistors and once with the kit's tc1 and tc2, and moves R2/R1 to the least worst box TC of both (section Temperature coefficient).
4. It chooses the mirror width, the pair width and the tap fraction so that every device of the core and the amplifier keeps 4 VT plus the target's margin of drain voltage at every corner, at its supply and at -40 C, 27 C, its own temperature and 125 C. A negative least margin stops the sizing and names the device.
5. It sizes the drain equaliser: the fingers from the target's shares of a branch, the smallest series device that keeps the output device's headroom, the fewest pair fingers that reach the target's gm/ID, and the MIM units on `sg` for the target's crossover of the auxiliary loop. Every device of the equaliser joins the headroom table.
6. It chooses R2/R1 again with the main amplifier's systematic offset in place, and draws R1, R2A, R2B and R3 from one res_xhigh_po segment, so that the layout can interdigitate them. A value between whole segments takes one or two groups of two to eight segments in parallel, and the two parts of each tap string are chosen together.
7. It sizes Cc for the target crossover at the typical corner, counting the gate capacitance of M1 to M4 and the loads on `vg`.
8. It builds the noise budget at tt and 27 C and applies the levers in the order below, with the budget after each.
9. It predicts both loops at the typical corner with the loop model below, PSRR at 100 Hz at every corner, and the noise and phase margin of two planted faults.
10. It works out every candidate input pair of both amplifiers at each corner with the supply at 1.08 V, at -40, 27 and 125 C. The main amplifier's candidates are NMOS and PMOS pairs on `va` and `vb` and on the taps, and the auxiliary amplifier's are the built folded amplifier, a five-transistor NMOS OTA and a PMOS pair with an NMOS mirror. Each takes the built pair's current and geometry, in the other polarity where its pair is PMOS.
11. It checks the start-up at ss_cold_low and ff_hot_high: the release point must lie above the dead-zone edge of the core and below the `start` row's floor, and the pull-downs on `vg` and on the series gate must conduct with `vref` at 0 V.
12. It budgets the spread of VREF from mismatch at tt and 27 C, line by line from the mismatch samples in the tables, and works out what each lever of the plan would bring (below). It applies none of them.

The report lists the operating point, every W, L, R and C, the poles, zeros and phase margin of both loops, the equaliser's gain and crossover, the hand-over temperature of each corner, the TC budget by cause at every transistor and passive corner at both supplies beside the least mirror ratio, the headroom table, the least margin of every input pair candidate at 1.08 V with the sentence that the figures support, the start-up check, the supply current at 1.32 V both ways with the equaliser's share, the noise budget with its levers, the PSRR prediction term by term, the mismatch budget with its levers and the predicted faults.

## Noise budget

The budget follows the low-noise bandgap note (Low-noise bandgap reference design, sections 2.2 and 4.1). Each source has its own transfer to `vref`, each is integrated from 10 Hz to 100 kHz, and the results are summed in power. With Za and Zb the impedances at `va` and `vb`, and k the tap fraction, the low-frequency gains to `vref` are:

| source | gain to `vref` |
|---|---|
| current into `va` (M1, Q1) | R3 Za / (Zb - Za) |
| current into `vb` (M2, and Q2 and R1 through their divider) | R3 Zb / (Zb - Za) |
| voltage at the pair's input (pair and loads, through the pair's gm) | R3 / (k (Zb - Za)) |
| R2A or R2B above the tap | R3 (1 - Z / R2) / (Zb - Za) |
| R2A or R2B below the tap | R3 ((1 - k) / k + Z / R2) / (Zb - Za) |
| current into `vref` (M3, R3) | R3 |

Z is Za on the R2A side and Zb on the R2B side. A segment of the tap string reaches the pair's input directly, as well as through its current, so the segments above the taps are among the largest sources. Every source inside the loop then passes through the closed-loop response, a pole at the crossover, and every source through the pole of R3 with the capacitance at `vref`. The MOS densities are 4kT gamma gm plus the table's flicker density over the gate area, the pnp densities are the table's emitter noise, and the resistor densities are 4kTR. The report gives two totals: with the resistor bodies, which the `noise_body` bench should read, and without them, which the `noise` bench reads on the kit netlist.

The levers are applied in this order:

1. MIM units at `vref`, while R3 times all the capacitance there stays under the target's bound (11 us) at the highest R3 of any corner and temperature. The bound trades noise against the `settle` row.
2. The input pair's area, which buys only its flicker noise. The report shows what a doubled area would buy, and it is not applied.
3. The amplifier's current, in whole tails of M4's current, with the pair and loads widened by the same factor so that their VGS and the headroom stay where the tap was chosen. Giarb adds tails while the amplifier takes more than its share of the noise limit (12 % in power), and stops at the headroom or at the target's share of the supply-current limit.

Giarb does not raise the core current, because the weak-inversion sources of the core integrate to about q VREF / (2 C) whatever the current. It does not degenerate M1 to M3, because M1 and M2 keep only about 0.25 V of drain voltage at 1.08 V and -40 C.

## Mismatch budget

The `vref_3sigma` row samples 30 draws of the kit's mismatch at tt, 27 C and 1.2 V. Giarb predicts that spread line by line. Every device and every resistor string draws its own mismatch, so each is a line of its own, and the lines are summed in power. A line's sigma is its device's own sigma from the mismatch samples in the tables (`doc/characterisation.md`), scaled to its fingers, units or segments, times its DC gain to `vref`:

| line | what the mismatch moves | its sigma | gain to `vref` |
|---|---|---|---|
| M1, M2, M3 | the drain current | gm times one finger's sigma of VGS over the root of the fingers | R3 Za / (Zb - Za), R3 Zb / (Zb - Za) and R3 |
| pair, each side | the gate voltage | one finger's sigma of VGS over the root of the fingers | R3 / (k (Zb - Za)) |
| load, each side | the drain current | as for M1, referred to the pair's input through the pair's gm | R3 / (k (Zb - Za)) |
| Q1 | VBE | the unit's sigma at the PTAT current | R3 Za / ((Zb - Za) re1) |
| Q2 | VBE | the unit's sigma at an eighth of the current, over the root of 8 | R3 Zb / ((Zb - Za) (R1 + re2)) |
| R1 | the PTAT current times R1, about 56 mV | the string's relative sigma | R3 Zb / ((Zb - Za) (R1 + re2)) |
| R2A or R2B above the tap | (1 - k) VBE1 | the string's relative sigma | R3 (1 - Z / R2) / (Zb - Za) |
| R2A or R2B below the tap | k VBE1 | the string's relative sigma | R3 ((1 - k) / k + Z / R2) / (Zb - Za) |
| R3 | VREF | the string's relative sigma | 1 |
| equaliser devices | the drain current | as for M1 | the noise budget's gains through R3 gds3 |

The gains come from the core's own equations, linearised at the operating point: VREF = R3 I3, I1 = IQ1 + VA / R2A and I2 = IR1 + VB / R2B, VA = VBE1 and R1 IR1 = VB - VBE2, the pair holding the taps equal less its offset, and M2 and M3 copying I1. They are the noise budget's gains at low frequency. `tests/mismatch.test` holds each of them to 0.5 % of a numerical solve of the same equations with one source moved. A part of R2A or R2B moves both its string's current and its tap, and its gain holds both. A string's relative sigma is the segment's sigma times the root of the sum of 1/k³ over the sum of 1/k, where a group of k segments in parallel counts 1/k. The segment's sigma is interpolated between the sampled lengths of 10 and 20 um, because the sizer chooses the segment length after the tables are built.

M1, M2 and M3 are lines of their own. M2 against M1 and M3 against M1 would share M1's draw, and lines that share a draw cannot be summed in power. M4, the amplifier's tail and its bias diode move both sides of the amplifier alike, the equaliser's cascode passes its current whatever its threshold, and the start-up devices are off, so none of them has a line. A device with no mismatch entry in the tables (another device, length, corner or temperature) stops the sizing with a message that names it.

`giarb::mismatch::budget sizing target limits` returns the budget. The options `-mirror_area`, `-pair_area`, `-load_area` and `-resistor_area` take an area factor and `-unit` another pnp unit, each to ask what a lever of the plan would bring at the sized operating point: more fingers at the same length and current (the density falls, so gm/ID rises a little), resistor segments of more area at the same resistance, or another unit at the same currents. The sizing report lists the budget, each lever at four times its area, and two greedy paths to the row, one with the sized pnp unit and one that may take the target's other unit.

## Loop model

Giarb predicts both loops from its tables at any corner and temperature, broken where the benches break them. `giarb::amp::loop_at sizing target corner temp cload` breaks the core's loop at `vg`, as `stb` does, and `giarb::equaliser::loop_at sizing target corner temp` breaks the equaliser's loop at `sg`, as `stb_aux` does. The corner is a dict from `giarb::limits::corner`. Each returns `pm_deg`, `crossover_hz`, `gain_bandwidth_hz`, `dc_gain` and its `poles` and `zeros` as pairs of node name and frequency in Hz. `giarb::physics::phase_margin gain_bandwidth poles zeros ?dc_gain?` turns those into the margin and the crossover. A zero at a negative frequency lies in the right half-plane. The resistors are taken at the corner's own sheet resistance and the MIM units at its capacitor corner, so the core's currents follow the passive corner too. `vref` lies outside the core's loop, so `cload` is only checked.

In the core's loop, `vg` moves the currents of M1 and M2, which develop voltages on Za and Zb, and the pair compares the two taps. Each tap string is a two-node network: the capacitor above the tap across the upper part of R2A or R2B, and the pair's gate capacitance under the tap. Each side therefore has two real poles, the faster at `va` or `vb`, where the capacitor above the tap in series with the pair's gates loads the node with about k Cgg.

| pole or zero | what sets it | tt, 27 C |
|---|---|---|
| dominant pole, `vg` | Cc, the gates of M1 to M4 and the equaliser's copies on `vg`, against the output conductance of the pair and the loads | 1.94 kHz |
| pole, `va` | Za and the taps' capacitance through the capacitor above the tap | 3.58 MHz |
| pole, `vb` | Zb and the same capacitance | 1.30 MHz |
| poles, `ta` and `tb` | the tap node with the capacitor above it and the pair's gates | 179 kHz |
| zero, `lead` | the capacitor above the tap with the resistance above it, common to both sides | 178 kHz |
| zero, `taps` | the difference of the two sides, at the tap node's own time constant | 179 kHz |
| pole, `mir` | the loads' gm against their gate capacitance | 831 kHz |
| zero, `mir` | the mirror's zero, moved by the tail | 10.5 MHz |

The tap poles and zeros cancel while the capacitor above the tap matches the pair's gates, as it does at tt. At the low capacitor corner the units are 13 % smaller, the `lead` zero moves above the tap poles, and the taps cost a few degrees.

The tail follows `vg`, because M4 is a copy of M1 and the tail carries twice M4's current. That current splits evenly between the two sides of the pair and cancels at `vg` at low frequency, but its half on the mirror side reaches `vg` only through the mirror. Its share of the loop's signal is twice gm of M4 over the loop's transconductance, 0.84 at tt. The mirror's zero, at twice its pole for the pair's signal alone, moves to twice the pole over one less the share. The share passes one above about 95 C, and the zero then lies in the right half-plane. Without the tail's share the model gives 4.4 deg more at tt and 4.3 deg more at ss_cold_high, -40 C.

In the equaliser's loop, the MIM units on `sg` set the dominant pole. The series device's gate capacitance goes to `d3` through its source and its body, so only the part that `d3` does not follow loads `sg`.

| pole or zero | what sets it | tt, 27 C |
|---|---|---|
| dominant pole, `sg` | the MIM units on `sg` and the part of the series gate that `d3` does not follow, against the output and pull-up conductance | 5.59 kHz |
| pole, `ek` | the diode's gm against its own and the output device's gates | 1.21 MHz |
| pole, `ef` | the cascode's gm against its gate capacitance, which stands for the fold node's because the tables hold no source capacitance | 24.9 MHz |
| pole, `d3` | the series device's gm with its own and M3's conductance, against its gate and the pair's gate on `d3` | 51.4 MHz |
| zero, `d3` | the series gate's capacitance, which feeds `sg` forward to `d3` | 76.4 MHz |

`giarb::equaliser::loop_at` fails above the hand-over, where the amplifier holds `sg` at ground and its loop is open.

## Temperature coefficient

VREF is R3 times the branch current, VA / R2 + I, where I is the PTAT current that the VBE difference of Q1 against the eight Q2 units drives through R1. Giarb predicts VREF(T) at every transistor corner with every passive corner, at 1.08 and 1.32 V, once with flat resistors (as ngspice simulates the kit's res_xhigh_po) and once with the kit's body tc1 and tc2 on plain resistors, and takes the box over the `tc` bench's 12 temperatures. These 30 conditions hold the specification's seven corners and every crossing of `signoff/bgr_0v6_crossings.toml`, because the two TC rows sweep temperature themselves.

### The core at every passive corner

Each corner takes its own sheet resistance. The kit also divides the pnp's saturation current by the p+ diffusion's sheet factor of the same resistor corner, so at a fixed current VBE moves with the passive corner, by -4.6 mV at the low passives and +3.9 mV at the high ones (ss, 27 C, 0.4 uA). The characterisation therefore runs the pnp units at every passive corner, and `giarb::tables::vbe` takes `-passive`. The two effects nearly cancel in VA: ngspice reads VA within 0.2 mV at the three passive corners while the supply current moves by 17 %. A model with the resistor corner and without the pnp's own corner put ±13 ppm/C of spread between the passive corners, against the ±4 ppm/C that the `tc` bench reads.

### Emitter access resistance

The extracted pnp tile puts `re1` in series with Q1 and `re2` with each Q2 unit. `tclsh giarb/giarb.tcl access` extracts the tile with resistance and writes them to `netlist/giarb_pnp_array_access.txt` (163.5 and 170.1 Ohm), which the target names. The loop holds VA equal to VB, so I (R1 + re2 / 8 - re1) is the VBE difference, and Giarb sets R1 that much larger (142 Ohm, one segment length step of 0.01 um). VA carries I re1 as well. The schematic has no access resistors, so on the schematic the PTAT current runs 0.1 % low until the block is extracted.

### R2/R1

The core's solve chooses R2/R1 for the least worst box of both ways over the 30 conditions without the amplifier. Once the amplifier's pair, tap and tail are chosen, Giarb chooses again with the amplifier's systematic offset in place (below), by golden section on 1/(R2/R1). The specification's corners bind, and until the block is extracted Giarb holds them both with the access resistance and without it, because the schematic that CI signs off now has none. The crossings join the choice only while the worst box of all stays 3 ppm/C under the limit (`tc_margin` in the target). They cannot at present (61.9 ppm/C predicted), so the specification's corners alone set R2/R1 at 9.03900 (59.5 ppm/C predicted). With the crossings in the choice, R2/R1 was 9.02393, and the schematic read 60.41 ppm/C of `tc` at ss_cold_low in the `signoff run` inside `.ci/run` on a clean clone of 1016a78, over its limit.

The parts of R2A and R2B below and above the tap are then built together: each part takes whole segments and up to two groups of two to eight segments in parallel (`largest_group` in the target), and the pair of parts whose sum comes nearest R2 is kept, the nearer tap breaking a tie. With groups of up to four, and the parts built one at a time, one step of R2/R1 was 0.23 %. Now the built R2/R1 lies within 0.01 % of the chosen one (9.03958 against 9.03900).

### Budget by cause

The report splits the box at each of the 30 conditions into causes, added in turn. Each line is the rise of the box when its cause is added, so the lines sum to the predicted box in any order (`budget-1.1` in `tests/tc_budget.test` adds them forward and backward).

| cause | what it holds |
|---|---|
| curvature | the box of VA / R2 + I with neither the pnp's alpha, the mirror error nor the offset, at the best R2/R1 for the condition |
| alpha | the pnp's VT ln(beta / (beta + 1)) in VA and in the VBE difference |
| R2/R1 | the built R2/R1 against the best one for this condition's resistors, flat or with the kit's coefficient |
| mirror | I3/I1 below the hand-over, which the equaliser holds at one |
| hand-over | I3/I1 above about 93 C, where VBE1 is under VREF and M3 sits at VDD - VREF while M1 sits at VDD - VBE1 |
| offset | the main amplifier's systematic offset: the drains of its input devices differ by vg less the mirror node, the taps settle apart by that difference times the output conductance over the pair's gm, and the taps' difference reaches `vref` through R3 / (k (Zb - Za)) |

The conditions that bind, from the sizing report of 14b9326, with the access resistance (ppm/C):

| condition | resistors | curvature | alpha | R2/R1 | mirror | hand-over | offset | box |
|---|---|---|---|---|---|---|---|---|
| ss, high passives, 1.08 V | flat | 31.9 | -0.5 | 16.3 | 0.0 | 12.1 | -1.3 | 58.5 |
| sf, nominal passives, 1.08 V | kit | 18.6 | 0.7 | 37.1 | 0.0 | -0.7 | 3.2 | 58.9 |
| sf, low passives, 1.08 V | kit | 18.6 | 2.1 | 39.9 | 0.0 | -1.9 | 3.3 | 62.0 |
| tt, nominal passives, 1.08 V | flat | 31.1 | -0.1 | 12.2 | 0.0 | 11.5 | -1.5 | 53.1 |
| tt, nominal passives, 1.08 V | kit | 18.5 | -0.2 | 35.5 | 0.0 | -0.7 | 2.0 | 55.1 |

The curvature is 31 ppm/C with flat resistors and 18 ppm/C with the kit's coefficient, whose PTAT current rises faster with temperature and straightens VA. The two ways want R2/R1 about 4 % apart, and one R2/R1 serves both, so each row pays for the distance to its own optimum (the R2/R1 line), 6.3 to 16.9 ppm/C flat and 32.0 to 39.9 ppm/C with the kit's coefficient. The hand-over adds 8.1 to 12.5 ppm/C to the flat rows and nothing to the kit rows, whose curve peaks near the hand-over. The pnp's alpha moves the box by up to 2.1 ppm/C, and the offset by 1 to 5 ppm/C except at fs (below).

At tt, 1.2 V and with flat resistors, the budget's box lies within 2 ppm/C of the `tc` bench on the emitted netlist (`budget-2.1`: 52.49 against 53.09 ppm/C, without the access resistance, as the schematic has none). Over the 22 corners and crossings below it lies within 3.2 ppm/C of the benches at every corner but the two at fs, where its offset line reads -9.3 to -14.8 ppm/C flat and the benches show no such term (`giarb:miss:tc_budget_fs`).

### Corners and crossings

These figures are from `signoff sim` of `tc`, `tc_kit` and `psrr` at the seven corners of the specification and the 15 crossings, on the emitted netlist of 14b9326 with the access resistors of the extracted pnp tile added (163.5 Ohm to Q1 and 170.1 Ohm to each Q2 unit), without mismatch samples, run in `build/scratch/study`. The predicted columns are the budget's boxes from the sizing report (at tt, the worse of 1.08 and 1.32 V).
| corner | transistors, passives, VDD | `tc` (ppm/C) | predicted | `tc_kit` (ppm/C) | predicted | `psrr` (dB) |
|---|---|---|---|---|---|---|
| `tt` | tt, nom, 1.2 V | 52.03 | 53.1 | 53.59 | 55.1 | 71.63 |
| `ss_cold_low` | ss, high, 1.08 V | 58.03 | 58.5 | 52.45 | 52.4 | 52.13 |
| `ff_hot_high` | ff, low, 1.32 V | 45.23 | 43.6 | 57.24 | 59.1 | 63.08 |
| `sf_hot_low` | sf, nom, 1.08 V | 51.46 | 52.7 | 60.56 | 58.9 | 53.17 |
| `fs_cold_low` | fs, nom, 1.08 V | 54.61 | 42.7 | 49.57 | 56.5 | 54.61 |
| `ff_hot_low` | ff, high, 1.08 V | 56.67 | 55.3 | 51.82 | 54.7 | 53.17 |
| `ss_cold_high` | ss, low, 1.32 V | 47.27 | 46.3 | 55.68 | 57.0 | 66.66 |
| `ss_cold_low_nom` | ss, nom, 1.08 V | 54.06 | 54.0 | 54.07 | 54.4 | 51.61 |
| `ss_cold_high_nom` | ss, nom, 1.32 V | 52.12 | 51.9 | 52.95 | 53.7 | 67.00 |
| `ss_cold_low_rlow` | ss, low, 1.08 V | 49.51 | 48.4 | 56.76 | 57.8 | 50.92 |
| `ss_cold_high_rhigh` | ss, high, 1.32 V | 56.21 | 56.5 | 51.32 | 51.7 | 67.30 |
| `ff_hot_low_nom` | ff, nom, 1.08 V | 52.72 | 51.1 | 53.55 | 56.5 | 52.73 |
| `ff_hot_low_rlow` | ff, low, 1.08 V | 48.06 | 46.0 | 56.48 | 59.6 | 52.13 |
| `sf_hot_low_rhigh` | sf, high, 1.08 V | 55.08 | 56.8 | 58.68 | 57.1 | 53.66 |
| `sf_hot_low_rlow` | sf, low, 1.08 V | 46.76 | 47.5 | 63.54 | 62.0 | 52.54 |
| `ff_cold_low_rhigh` | ff, high, 1.08 V | 56.67 | 55.3 | 51.75 | 54.7 | 64.59 |
| `ff_cold_high_rhigh` | ff, high, 1.32 V | 54.02 | 53.0 | 52.89 | 54.3 | 74.04 |
| `ff_hot_high_rhigh` | ff, high, 1.32 V | 54.02 | 53.0 | 52.96 | 54.3 | 63.49 |
| `ss_hot_low_rlow` | ss, low, 1.08 V | 49.51 | 48.4 | 56.84 | 57.8 | 51.96 |
| `ss_hot_high_rlow` | ss, low, 1.32 V | 47.27 | 46.3 | 55.76 | 57.0 | 62.41 |
| `sf_cold_low` | sf, nom, 1.08 V | 51.46 | 52.7 | 60.49 | 58.9 | 39.97 |
| `fs_hot_low` | fs, nom, 1.08 V | 54.61 | 42.7 | 49.63 | 56.5 | 51.03 |

On the schematic without the access resistors, as CI signs it off, `tc` reads 58.94 ppm/C at ss_cold_low and `tc_kit` 58.15 ppm/C at sf_hot_low (`signoff sim` of `tc` and `tc_kit` with `signoff/bgr_0v6.toml` at 14b9326), so both rows hold at the seven corners. With the access resistors, `tc_kit` at sf_hot_low reads 60.56 ppm/C, over its limit, because the budget reads that row 1.7 ppm/C under the bench. A scan of R2/R1 over the simulated curves of both netlists at the seven corners finds 59.67 ppm/C at best, so the specification's corners can hold on both, with little room, and Giarb's model does not yet place R2/R1 there (`giarb:miss:tc_room_extraction`). The budget holds I3/I1 at one below the hand-over. Giarb's own prediction of the equaliser's systematic offset (3.4 mV at sf, -40 C, 1.08 V, from `giarb::equaliser::voltages`) puts I3/I1 at 0.9996 there, and a trial of the budget that held it added 2.4 ppm/C to the sf rows with the kit's coefficient, about the 1.7 ppm/C that the budget misses. The trial was not kept, because working out the offset in every curve took the sizing to 24.6 s. Two crossings miss their limit (`tc_kit` at sf_hot_low_rlow, 63.54 ppm/C, and `psrr` at sf_cold_low, 39.97 dB) and stay in `signoff/pending`. No crossing was mended, so `signoff/bgr_0v6.toml` gains no corner. Before this sizing, the same benches read 60.96 ppm/C and 39.88 dB there on the emitted netlist without the access resistors (doc/crossings.md).

### Attempts at the margins

The target's own margins are both TC rows at most 57 ppm/C and PSRR at least 43 dB at every corner and crossing. Neither is reached. Each attempt below was run as above, on its own emitted netlist with the access resistors.

| attempt | what changed | worst `tc` (ppm/C) | worst `tc_kit` (ppm/C) | best R2/R1 (ppm/C) | worst `psrr` (dB) | kept |
|---|---|---|---|---|---|---|
| 1 | the core at every passive corner with the access resistance, the finer grid, and R2/R1 chosen over the 30 conditions with the offset, crossings included (1016a78, R2/R1 9.02321) | 59.50, ss_cold_low | 61.63, sf_hot_low_rlow | 60.45 | 39.69, sf_cold_low | no |
| 2 | as 1 with a headroom margin of 20 mV, which doubles the input pair to 128 fingers a side | 58.95, ss_cold_low | 61.38, sf_hot_low_rlow | 60.03 | 42.69, sf_cold_low | no |
| 3 | as 2 with 105 kOhm (three segments) from the drains of M1 and M2 to `va` and `vb`, and the equaliser's input on the drain of M1, so that M3 never hands over | 48.53, ss_cold_high_rhigh | 69.56, sf_hot_low_rlow | 57.09 | 31.04, fs_cold_low | no |
| kept | as 1 with the specification's corners first, held with and without the access resistance (14b9326, R2/R1 9.03958) | 58.03, ss_cold_low | 63.54, sf_hot_low_rlow | 60.44 | 39.97, sf_cold_low | yes |

The best R2/R1 column tilts each simulated curve as a change of R2/R1 would and takes the least worst box of both rows over the 22 corners and crossings, from a scan outside the project. No R2/R1 holds `tc_kit` at sf_hot_low_rlow under 60 ppm/C without taking `tc` at ss_cold_low over it. Attempt 1 put ss_cold_low over its limit on the schematic (60.41 ppm/C without the access resistors), which the kept choice mends.

Attempt 2 gave the pair's output-side device 107 mV at sf, -40 C, 1.08 V against 99 mV, but the doubled gate capacitance on the taps took the core loop's phase margin at ss_cold_high, -40 C to 56.2 deg in the prediction check, under the `pm` row's 60 deg. Attempt 3 removed the hand-over line, but M1 and M2 lost about 100 mV of drain voltage at -40 C, where their output conductance rises steeply, and PSRR fell to 31 dB at the cold corners. Neither was kept.

What stops the margins is the distance between the optima of the two ways, which the kit's body coefficient of -2470 ppm/K sets through R1's PTAT current, and the hand-over in the flat rows. The levers left are a curvature term or an R1 whose temperature coefficient partly cancels the kit's, both changes of the circuit that need their own design review.

## Testbenches

| bench | kind | prints |
|---|---|---|
| `op` | deck | `vref`, `idd_ua` |
| `tc` | deck, 12 temperatures 15 C apart from -40 to 125 C | `tc_ppm` (box method), `vref_min`, `vref_max` |
| `line` | deck, 5 supplies from 1.08 to 1.32 V | `line_mv`, `vref` |
| `startup` | deck, 10 us supply ramp from 0 V, all nodes at 0 V | `settle_us` (to within 1 % for good), `vref_end` |
| `tc_kit`, `op_kit` | command, `tclsh giarb/command_bench.tcl` | as `tc` and `op`, with each kit resistor replaced by a plain resistor of its simulated value that carries the kit's body tc1 and tc2 |
| `stb` | command | `pm_deg`, `fc_hz`, `dc_gain_db`, `dc_phase_deg`, `vref_swing_uv`, `vref`, by Tian's probe at `vg` |
| `stb_aux` | command | the same figures for the equaliser's loop, by Tian's probe at `sg` |
| `noise` | deck, `.noise` at `vref` with the 10 pF load | `vn_uvrms` from 10 Hz to 100 kHz, `vref` |
| `psrr` | deck, `.ac` at 100 Hz from `vdd` to `vref` | `psrr_db`, `vref` |
| `noise_body` | command | as `noise`, with each kit resistor replaced by a plain resistor of its simulated value and no temperature coefficient, so that its body adds thermal noise |

Every bench except `startup` finds its operating point by a transient from power-on through the start-up (`optran`). Newton, gmin and source stepping can land on a solution at hundreds of volts on a kit resistor node, where the body resistance of res_xhigh_po turns negative, and a `.dc temp` sweep drifts by tenths of a millivolt between points even with reltol at 1e-7. The `op`, `tc` and `line` benches run optran for 50 us in 0.2 us steps and read their figures at the end of a 10 us transient from that point, because the op that optran leaves still carries the capacitor currents of its last step. The loaded benches linearise at the last step of optran in 0.1 us steps, which runs for 100 us in `stb_aux`, `noise` and `psrr` and for 50 us in `stb`, because with 10 pF on `vref` the block settles more slowly. doc/ci.md gives the evidence for both lengths. signoff notes that these operating points came from ngspice's transient fallback.

While optran runs, the supply of every such bench rises through 10 mOhm into 100 uF, a ramp of 1 us. The ramp is part of the deck, because ngspice 45 leaves voltage sources at full value under optran's own ramp argument. A working point is accepted only when `vref`, `va`, `vb`, `vg`, `ta` and `tb` lie between -0.1 V and the run's supply plus 0.1 V, over the whole 10 us run in `op`, `tc` and `line` and at the point that `psrr`, `noise`, `stb` and `stb_aux` linearise. A point outside these rails is found once more with half the optran step and a ramp of 0.5 us. If it is still outside, the bench voids the run with an `Error:` line that names the node, its voltage and the supply. With only the nine emitter resistors of the extracted pnp tile added to the netlist, optran without a ramp left VREF at 2.54 V at tt, 1.2 V and -40 C, and `tc` printed 15,491 ppm/C. With the ramp the same netlist reads 0.5992 V there and 52.0 ppm/C (`tests/cases/benches/bgr_0v6_emitter_r.spice`).

`tc`, `line`, `psrr` and `noise` void their run only when the block has not started, which they judge by its supply current and its taps.

| test | voids the run when | because |
|---|---|---|
| supply current | under a tenth of the `idd` row's max (1 uA) | a block that has not started draws leakage (0.2 uA at ff, 125 C and 1.32 V), and a running one 5.3 uA at ss_cold_low |
| taps | more than 50 mV apart | a pair in regulation holds its taps within its offset of about a millivolt |

VREF plays no part in these tests, so a block that starts but runs at the wrong VREF still gives its figure and fails its row. With R2A and R2B 20 % high, VREF runs from 0.531 to 0.552 V over temperature at tt and `tc` reads 234 ppm/C. The `op` bench voids its run when VREF falls under a tenth of the `start` row's floor, where the block sits at its zero-current state and the supply current would pass its row. The bound is lower than the floor because a mismatch sample may lie under the floor itself. The `stb` bench fails when the loop's low-frequency phase shows positive feedback, when the loop gain has no crossover, when `vref` is under the `start` row's floor at the point that it linearises, or when `vref` swings by more than 1 mV over the second half of the 40 us run after that point.

## Results on the schematic

These figures are from the `signoff run` inside `.ci/run` on a clean clone of commit 14b9326, at all seven corners of the specification. The block has no layout yet, so every row stands open for the extracted netlist.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| `vref` | 0.594 to 0.606 V | 0.5995 V | tt |
| `tc` | at most 60 ppm/C | 58.9 ppm/C | ss_cold_low |
| `tc_kit` | at most 60 ppm/C | 58.1 ppm/C | sf_hot_low |
| `idd` | at most 10 uA | 7.27 uA | ff_hot_high, 125 C, 1.32 V |
| `idd_kit` | at most 10 uA | 9.18 uA | ff_hot_high, 125 C, 1.32 V |
| `noise` | at most 150 uV | 97.8 uV | tt |
| `noise_body` | at most 150 uV | 143.5 uV | tt |
| `psrr` | at least 40 dB | 52.1 dB | ss_cold_low |
| `pm` | at least 60 deg | 64.0 deg | ss_cold_high |
| `settle` | at most 50 us | 46.8 us | ss_cold_low, 125 C |
| `start` | at least 0.57 V | 0.593 V | sf_hot_low, 125 C |
| `pm_aux` (the project's own) | at least 60 deg | 72.0 deg | ff_hot_high, -40 C |
| `line` (stretch) | at most 2 mV | 0.31 mV | ff_hot_high |
| `noise_low` (stretch) | at most 60 uV | 143.5 uV, missed | tt |
| `vref_3sigma` (stretch) | 0.588 to 0.612 V | 0.567 to 0.639 V, missed | tt, 30 samples |

Every binding row is met on the schematic at the specification's corners. `tc` and `tc_kit` hold with 1.1 and 1.9 ppm/C to spare, and with the pnp tile's access resistors `tc_kit` at sf_hot_low reads 60.56 ppm/C (section Temperature coefficient). The equaliser brought `line` from 3.21 mV to 0.31 mV. The `stb` and `startup` benches run on the schematic top, which holds none of the tiles; with the extracted resistor array, input pair and mirror tiles in place of their schematic devices, the core loop's phase margin already falls under the `pm` row at ss_cold_high, and settling misses the `settle` row at ss_cold_low, -40 C once the kit's resistor temperature coefficient, which ngspice drops, is restored as well. The `tc`, `tc_kit` and `psrr` rows are corner figures without mismatch, as the specification sets them, and are met at its corners; under the kit's mismatch the block, which is not trimmed, takes some dies over the TC limit at tt and under 40 dB of PSRR at fs_cold_low.

### Noise and the levers

The sizing report of 14b9326 gives the budget after each lever, with the resistor bodies and without them:

| lever | with bodies (uV) | kit netlist (uV) |
|---|---|---|
| as first sized (tail at M4's current, 10 pF at `vref`) | 178.0 | 127.3 |
| 26 MIM units (5.36 pF) at `vref`, R3 C of 11.0 us at the highest R3 | 149.8 | 107.5 |
| input pair area doubled (not applied) | 149.2 | 106.7 |
| tail at twice M4's current, pair of 64 fingers a side | 141.2 | 95.2 |

The budget's totals lie 2.7 % under the `noise` bench (95.2 against 97.8 uV) and 1.6 % under the `noise_body` bench (141.2 against 143.5 uV) of the same commit. The supply-current share of the target is now 95 %, because the prediction takes each corner's own resistors and reads 9.21 uA at ff_hot_high and 125 C with the kit's coefficient against the 9.18 uA of `op_kit`, and the tail at twice M4's current fits under it. The equaliser's lines sum to about 1.5 uV in power, which moves the total by under 0.1 uV, because its input error reaches `vref` only through R3 times the output conductance of M3. The largest sources are M2 through Zb and the resistors above the taps, which reach the pair's input directly. A capacitor bound of 8.9 us gave 36.6 us of settling and 155.9 uV with bodies (scratch `signoff run` of the design before the equaliser), so the bound of 11 us trades about 9 us of the `settle` row for about 12 uV.

### Attempts on the way

The equaliser took these attempts, each run in a scratch folder outside the project (ngspice on a copy of the emitted netlist) unless the row says otherwise.

| attempt | figure | outcome |
|---|---|---|
| the amplifier without MIM units on `sg` (series device of 32 fingers of L 1) | auxiliary loop at -19 deg at ss_cold_low, `d3` swinging from 0.72 to 0.95 V | the gate of the series device follows `d3`, so it adds no capacitance of its own; MIM units on `sg` set the dominant pole |
| 4 MIM units on `sg`, series device of 32 fingers of L 1 | auxiliary loop 71 to 78 deg, PSRR 51 dB or more, but `settle` 50.0 us at ff_hot_low, 125 C | the gate swings from about 0.45 V to ground after the start-up releases at 125 C, and the device's capacitance to `vref` takes charge from the output |
| series device of 16 fingers of L 0.5 um or 8 fingers of L 1 um | `settle` 44.2 and 43.2 us at ff_hot_low, 125 C, 46.8 and 46.3 us at ss_cold_low, 125 C | a quarter of the gate area; Giarb now takes the smallest device of its list that keeps the output's headroom (8 fingers of L 0.5 um) |
| the core solved again, with the pair at 64 fingers a side (`signoff run` before the commit) | `pm` 51.2 deg at ss_cold_high | the lower R2/R1 raised the branch current, the 32-finger pair missed its headroom by 1.3 mV at fs_cold_low, 125 C, and the wider pair put a pole on the taps |
| Cc raised from 142 to 200 MIM units | `pm` 59.5 deg at ss_cold_high | not enough, and the tt crossover falls to 107 kHz |
| 10 MIM units above each tap | `pm` 63.0 deg at ss_cold_high | the divider made flat in frequency; Giarb sizes the capacitor to the pair's gate capacitance (14 units) |
| Giarb's capacitors above the taps (CI run of 9c78b33) | `pm` 64.7 deg at ss_cold_high | kept |

### Supply rejection

The equaliser holds M3 at the drain voltage of M1 while VBE1 is above VREF, so the difference of their output conductances no longer reaches `vref`. What is left at the cold corners is the equaliser's systematic offset: `d3` sits 2.6 mV above `va` at ss_cold_low, and the conductance of M1 and M3 falls steeply with the drain voltage there. Giarb predicts each corner from the tables with the three terms of the report (mirror, equaliser, main amplifier):

| corner | predicted (dB) | `psrr` bench (dB) |
|---|---|---|
| tt | 67.2 | 71.6 |
| ss_cold_low | 49.8 | 52.1 |
| ff_hot_high | 64.0 | 62.9 |
| sf_hot_low | 52.5 | 52.9 |
| fs_cold_low | 51.6 | 54.6 |
| ff_hot_low | 50.8 | 52.9 |
| ss_cold_high | 64.9 | 66.5 |

At the three hot corners the equaliser has handed over, and the figure is the mirror term of M3 at VDD - VREF against M1 at VDD - VBE1, as before. The design review found 40.0 dB at sf, -40 C, 1.08 V, a point that is not one of the specification's corners, where the main amplifier's output-side input device is short of room. It stands as `giarb:miss:psrr_sf_cold` (section Temperature coefficient, attempts at the margins).

### Phase margins and the planted faults

Cc is 142 MIM units (29.3 pF) for a 150 kHz crossover at tt with the pair at twice the first current. The capacitors above the taps (14 units a side) cancel the pole of the pair's gate capacitance on the taps. The stb bench reads 71.1 deg at tt and 64.7 deg at ss_cold_high. The loop model gives these within 2 %. The table comes from runs of `stb` and `stb_aux` through `giarb/command_bench.tcl` on the committed netlist with 10 pF at `vref`, four of which the prediction check repeats:

| loop | point | margin, model (deg) | margin, bench (deg) | ratio | crossover, model | crossover, bench | ratio |
|---|---|---|---|---|---|---|---|
| core, `vg` | tt, 27 C, 1.2 V | 72.0 | 71.1 | 1.013 | 154.3 kHz | 143.1 kHz | 1.08 |
| core, `vg` | ss_cold_high, -40 C, 1.32 V | 64.2 | 64.7 | 0.992 | 287.0 kHz | 260.2 kHz | 1.10 |
| core, `vg` | ss_cold_low, -40 C, 1.08 V | 69.3 | 69.7 | 0.994 | 187.0 kHz | 170.2 kHz | 1.10 |
| core, `vg` | ff_hot_high run at -40 C, 1.32 V | 64.4 | 63.8 | 1.009 | 269.7 kHz | 251.2 kHz | 1.07 |
| core, `vg` | tt, 125 C, 1.2 V | 76.2 | 75.0 | 1.016 | 99.3 kHz | 91.9 kHz | 1.08 |
| equaliser, `sg` | tt, 27 C, 1.2 V | 78.4 | 77.8 | 1.007 | 261.1 kHz | 258.3 kHz | 1.01 |
| equaliser, `sg` | ff_hot_high run at -40 C, 1.32 V | 72.9 | 72.0 | 1.012 | 463.6 kHz | 461.6 kHz | 1.00 |
| equaliser, `sg` | ss_cold_high, -40 C, 1.32 V | 75.0 | 74.1 | 1.013 | 435.5 kHz | 430.1 kHz | 1.01 |

The core's crossover reads 7 to 10 % high. Giarb takes the tail at twice the branch, while the tail device's lower drain voltage gives it about 3 % less, so the pair's gm reads 3 to 5 % high. The rest comes from the pair's gate capacitance, which the model puts to ground while most of it goes to the tail node, and from Za and Zb, which read about 2 % high.

The equaliser's loop is probed at `sg` by `stb_aux` at every corner at -40 and 27 C, because above the hand-over the amplifier holds `sg` at ground and its loop is open by design. Its worst margin is 72.0 deg (ff_hot_high, -40 C), and the model finds its least margin at the same point. The row is the project's own in `signoff/bgr_0v6.toml`. It is measured as a stretch row and held to 60 deg by a goal on its worst figure on the schematic, because the open list may not name a row of the project's own while the block has no layout. The design review found the same margin with 20 pF at `vref` as with 10 pF, on the netlist with five MIM units on `sg` (75.5 deg).

| fault | Giarb's prediction | row |
|---|---|---|
| input pair W and L each divided by the square root of 8 | 98.6 uV (kit netlist), against 95.9 uV as sized | `noise`, at most 150 uV: not revealed |
| Cc cut to a quarter | 47.6 deg at tt | `pm`, at least 60 deg: revealed |

The faulted pair is not revealed by the `noise` row, because the amplifier takes a small share of the noise limit. Its fault entry needs the per-source check of the plan, and it stays open as `giarb:build:fault_pair`. The faulted Cc was not simulated again with this design.

### Mismatch against the samples

The budget below is from the sizing report of `make all` at commit a327c5c. The sample figures are the standard deviation of the 30 `vref` values of the `op` bench (29 degrees of freedom), and sign-off's `vref_3sigma` figure is their mean plus 3 sigma.

| figure | sigma (mV) | 3 sigma (mV) | `vref_3sigma` figure (V) | run |
|---|---|---|---|---|
| Giarb's budget | 13.25 | 39.8 | 0.6411 (VREF predicted plus 3 sigma) | `make all` at a327c5c |
| 30 samples | 14.81 | 44.4 | 0.64690 | the `signoff run` inside `.ci/run` on a clean clone of 82114b2 |

The budget lies 11 % under the samples. Thirty samples fix a sigma only to within -17 % and +28 % at 90 % confidence, so the two agree. The shortened `op` bench reads the same 30 samples to within 3 nV (doc/ci.md).

Scratch runs outside the project then took the split apart. Each ran the `op` deck of the `signoff sim` run with seeds 1 to 30, one thread a run and three at a time, with the draws of all other devices removed: the kit divides each draw by the root of the instance parameter `mult` and uses `mult` nowhere else in these cells, so `mult=1e12` on an instance keeps its value and removes its draw. With every device so quieted, VREF read 0.601143 V at two seeds, as at tt without mismatch.

| devices that draw | budget (mV) | samples (mV) |
|---|---|---|
| resistors | 9.69 | 10.43 (30 samples) |
| every MOS device | 8.71 | 7.04 (90 samples, seeds 1 to 90) |
| M1, M2 and M3 | 7.63 | 6.04 (30 samples) |
| the pair and the loads | 4.19 | 3.77 (30 samples) |
| the pnp units | 2.41 | 2.51 (30 samples) |

The three group runs of seeds 1 to 30 add up to the full samples to within 0.19 mV in every sample, so the mismatch acts linearly. The MOS lines read high against their samples, and a further check shows why. Current sources of 1 % of the branch into `va`, `vb` and `d3`, and 1 mV in series with one side of the pair, moved VREF by 3.34, 9.51, 6.01 and 7.28 mV in ngspice, against 3.41, 9.43, 6.01 and 7.24 mV from the budget's gains. Two hundred groups of 16 fingers of M1's size at M1's bias gave a current sigma of 0.70 %, against the budget's 0.65 %. Each mirror sample's own `delvto` draws, put through the budget's gains, predict its VREF with a correlation of 1.000 and a slope of 0.90, which is the pfet gate's slope on its threshold draw. The mirror's samples read low because these 30 draws of the kit are small: the mean `delvto` of M2's 16 fingers spreads by 0.397 mV over them, against the 0.481 mV of the kit's constant. The same draws sit in the full samples, where the resistor and MOS parts also happen to correlate by 0.41, which lifts the full samples above the budget.

### What sets the spread

The resistors take 53 % of the power and the mirrors 33 %. The parts of R2A and R2B above the taps carry the largest resistor lines (5.1 and 4.7 mV): each string has only 10 groups of 0.69 x 11.13 um segments, whose body sigma is 1.75 % each, and each part reaches the pair's input directly as well as through its current, with a gain of about 5 on its 175 mV. Of the mirrors, M2 is the largest line in the budget (6.2 mV). Its current error goes into `vb`, which reaches `vref` with R3 Zb / (Zb - Za), 1.6 times VREF for each unit of relative error. The 0.65 % of current error comes from the lvt pfet, whose matching constant is twice the lvt nfet's, at gm/ID 15.3. The amplifier's offset (4.2 mV) passes through the gain of 7.2 from the taps. The pnp units add 2.4 mV, and the equaliser 0.14 mV, because its error reaches `vref` only through R3 gds3 (0.024). The amplifier and the mirrors together give 8.7 mV, not the 3.5 mV of the hand estimate.

### Mismatch levers

The row allows 12 mV of 3 sigma around 0.600 V, 4 mV of sigma. VREF itself sits 1.3 mV high in the budget and 2.5 mV high in the mean of the samples, which takes a little more of the window. The report's levers, each at four times its area, come from the same `make all`:

| lever | sigma (mV) | 3 sigma (mV) | device area added (um²) |
|---|---|---|---|
| as sized | 13.25 | 39.8 | 0 |
| M1 to M4 at 4 times the area | 11.75 | 35.2 | 6144 |
| input pair at 4 times the area | 12.89 | 38.7 | 1536 |
| loads at 4 times the area | 13.12 | 39.4 | 3072 |
| resistor segments at 4 times the area | 10.25 | 30.8 | 2603 |
| pnp unit W3p40L3p40 | 13.04 | 39.1 | 100 |
| all of the above | 7.02 | 21.1 | 13455 |

No lever of the plan brings the 3 sigma under 12 mV by itself. Without any mismatch of the resistors the total would still be 9.04 mV, and without the mirrors' 10.83 mV. The report's greedy path, which doubles at each step the area that buys the most variance for the area it adds, reaches 3.74 mV with the mirrors at 32 times, the pair and the resistors at 16 and 32 times and the loads at 8 times their area, for about 105,000 um² of added device area. With the large pnp unit it reaches 3.95 mV at about 50,500 um² (mirrors 16, pair 8, loads 4, resistors 16). The area row allows 30,000 um² for the whole block, so the 3-sigma row is out of reach of the plan's levers. Reaching it would take a trim of VREF, which the plan does not hold.

Area is not the only cost, and the budget sees none of the others:

| lever | what else it costs |
|---|---|
| mirrors | M1 to M4 put 5.7 pF of gate on `vg` today. At 16 times the area they put about 91 pF there, more than twice the 37.9 pF that sets the 150 kHz crossover, so Cc goes and the loop must be sized again. |
| pair | its gates on each tap grow from 0.91 pF with the area, and the capacitor above each tap, matched to them, with it: at 8 times, about 109 MIM units a side instead of 14, some 19,000 um² of MIM more. |
| loads | the mirror pole (831 kHz) falls to about a quarter at 4 times the area, near the 154 kHz crossover. Holding it needs the amplifier's current to grow with the loads, and four times the tail (1.9 uA at tt) does not fit under the 10 uA supply row, which reads 7.28 uA at ff_hot_high today. |
| resistors | 16 times the body area is about 13,000 um² more, and 16 times the body's capacitance to the substrate, which costs 0.4 deg of phase margin today. |
| large pnp unit | its base current carries strong flicker noise. With its emitter noise at the same currents, the noise budget reads 173.0 uV with the resistor bodies (the `noise_body` row allows 150) and 137.4 uV on the kit netlist (the `noise` row allows 150, 95.9 today), from `giarb::noise::budget` with the large unit's emitter noise in a scratch session. Its VBE is also 62 mV lower, so the core would be solved again. |

None of the levers draws supply current by itself. More core current does not help either: at a fixed resistor cell the strings get shorter as the current rises, so their relative error grows as its root, and the mirrors gain only once they leave weak inversion. If you want to narrow the spread within the plan, the cheapest step is the resistor segments at four times the area: 2,600 um² for 39.8 to 30.8 mV of 3 sigma. Resistors and mirrors at four times and the pair at twice (9,300 um²) give 7.84 mV, 23.5 mV of 3 sigma.

## Predictions against ngspice

`make check` runs `tclsh giarb/giarb.tcl check bgr_0v6`, which holds Giarb's predictions against ngspice on the emitted netlist. It runs one operating point and two `.noise` runs at tt, 27 C and 1.2 V with 10 pF on `vref`, the point of the noise budget, each in its own folder under `build/bgr_0v6/check/` with one thread. The operating point is settled as the loaded benches settle theirs, by a 100 us transient from power-on and a 10 us run from it. The transistor and pnp noise comes from the kit netlist. The resistor noise comes from the netlist with each kit resistor as a plain resistor of its own value, as the `noise_body` bench builds it, because the kit's resistor body has no noise in ngspice. The check also runs `stb` and `stb_aux` at tt and at the point where the loop model gives the least margin, which is ss_cold_high at -40 C for the core's loop and ff_hot_high at -40 C for the equaliser's, the same points where the benches of the sign-off run read their least margins.

The check compares, group by group and summed over each group's fingers, the gm of every transistor group, the branch currents, both tails and the supply current, eight node voltages, every line of the noise budget and its two totals, and the phase margin and crossover of both loops. A figure passes within 15 % of the simulation. The check writes its report to `build/bgr_0v6/predictions.md` and fails when the report differs from the committed `doc/predictions.md`, when a miss has no `giarb:predict:KEY` row in `signoff/pending`, or when a listed prediction is met. After a change of the sizing, run `make update-predictions` and commit the report with the open list. A miss itself does not fail the check.

The committed report comes from the check of the netlist with MD5 23733a081ad3c3dbfda910567ac4ea3c, the netlist of 14b9326. Of its 69 figures, 68 lie within 15 %:

| figures | count | largest deviation |
|---|---|---|
| gm of each transistor group | 21 | the pair, 3.5 % high |
| currents | 6 | the amplifier tail, 3.3 % high |
| node voltages | 8 | `d3` and the series gate, 0.1 % low |
| noise lines and totals | 26 | the series device, 59 % low (the one miss), then the equaliser's tail, 10.7 % high |
| phase margins | 4 | the core's loop at tt, 1.3 % high |
| crossovers | 4 | the core's loop at ss_cold_high, -40 C, 8.6 % high |

The series device's noise is 0.011 uV predicted against 0.028 uV simulated, under 0.01 % of the output noise in power, and stands as `giarb:predict:noise_series`. The budget divides it by one plus the auxiliary loop's gain through one pole. Without that division it read 6.8 times the simulation, so the loop's shape near its pole is what the model misses. The tail current and the pair's gm read about 3 % high because Giarb takes the tail at twice the branch, while the tail device's lower drain voltage gives it less.

## Limits of the prediction

The TC prediction holds the main amplifier's systematic offset to first order and leaves out its finite gain, the equaliser's offset and the series device's own drain voltage above the hand-over. It lies within 3.2 ppm/C of the benches except at fs. The supply-current estimate takes each corner's own resistors and leaves out the start-up inverter. The PSRR prediction sums its three terms in magnitude and reads 2 to 4 dB low at the cold corners. The loop model leaves out the transit delay of the long mirror and load devices, whose drain charge puts a right-half-plane zero near gm over Cdg (about 9 MHz at tt), because the tables hold no Cdg. It also leaves out the capacitance of the resistor bodies to the substrate (about 0.9 fF a segment), the pair's gate capacitance to the tail node, and the drain and pnp capacitance on `va` and `vb`. The netlist gives the drains no area, so ngspice puts no junction there, and Q1's diffusion and junction capacitance (about 10 fF) is under 2 % of what the taps put on `va`. A small-signal check built from the operating point that ngspice prints for each device found the transit delay worth 1.4 deg at tt and 1.7 deg at ss_cold_high, -40 C, and the resistor bodies 0.4 deg, against the 0.9 and -0.5 deg by which the model differs from `stb`. In the equaliser's loop the model leaves out the cascode's body effect and the pole of the pair's tail node, which its own zero nearly cancels. Cc is sized with the loads' gates counted on `vg`, while they sit on the mirror node, so the sizing counts about 2.4 pF too much there. The loop model counts them on the mirror node. The equaliser's DC loop gain and crossover carry the gain from `sg` to `d3` (0.84 at tt) and lie within 5 % of a probe run at tt (47.8 against 47.3, and 269 against 258 kHz, `tests/equaliser.test`). The MOS tables hold -40, 27 and 125 C only, so the sizer interpolates in between. The mismatch budget holds tt, 27 C and 1.2 V only, with gains linearised at the operating point, and each sampled sigma carries about 5 % of sampling error from its 200 draws. Its levers keep the sized operating point and see only the device area.
