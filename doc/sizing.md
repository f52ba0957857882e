# Sizing the 0.6 V reference

`bgr_0v6` is a current-mode (Banba) bandgap reference. Three lvt PMOS current sources (M1, M2, M3) share the gate line `vg`. M1 feeds Q1 (one pnp unit) in parallel with R2A, M2 feeds R1 and Q2 (eight units) in parallel with R2B, and M3 feeds R3, which sets VREF. A five-transistor OTA holds the taps of R2A and R2B equal and drives `vg`, with a MIM capacitor from `vg` to `vdd` as the dominant pole. M4, a copy of M1, biases the OTA tail through an NMOS diode, and the tail is repeated so that the OTA runs at twice M4's current. MIM units from `vref` to `vss` add to the load to narrow the noise band. A start-up inverter senses `vref` and pulls `vg` down while `vref` is low.

## Ports

| port | direction | description |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | substrate and pnp collectors |
| `vref` | output | 0.60 V, loaded by 10 pF in the testbenches |

## Running Giarb

`make` runs every step. You can also run them one at a time:

| command | reads | writes |
|---|---|---|
| `python3 giarb/limits_json.py signoff/bgr_0v6.limits.toml build/bgr_0v6/limits.json` | the specification | its JSON copy, which Giarb reads |
| `tclsh giarb/giarb.tcl size bgr_0v6` | the tables, the JSON copy, `targets/bgr_0v6.tcl` | `build/bgr_0v6/sizing.tcl` and `build/bgr_0v6/report.md` |
| `tclsh giarb/giarb.tcl emit bgr_0v6 ?file?` | the sizing | `netlist/bgr_0v6.spice` |
| `tclsh giarb/giarb.tcl benches bgr_0v6 ?folder?` | `giarb/benches/*.sp`, the JSON copy | `benches/op.sp`, `tc.sp`, `line.sp`, `startup.sp` |

The target file holds the design choices of this reference: the PTAT current, the resistor cell and its shortest segment, the mirror, load, pair and tail devices, the tail ratios and the amplifier's share of the noise limit, the share of the supply-current limit that the prediction may use, the headroom margin, the loop crossover, the time constant that bounds the capacitor at `vref`, and the start-up devices. It holds no limit of the specification. After a change of the target or of Giarb, run `make update-netlist` and commit the netlist and benches, because `signoff` compares them with a rebuild.

## What the sizer does

1. It picks the pnp unit by integrated emitter noise (the small 0.68 um unit).
2. It sets R1 from the VBE difference of one unit against eight at the PTAT current, and R2/R1 from the VBE slope along that current over the slope of the VBE difference.
3. It predicts VREF(T) at every corner from the tables, with the mirror ratio I3/I1 that the drain voltages of M1 (VDD - VBE1) and M3 (VDD - VREF) give, once with flat resistors and once with the kit's tc1 and tc2, and moves R2/R1 to the least worst box TC of both.
4. It chooses the mirror width, the pair width and the tap fraction so that every device of the core and the amplifier keeps 4 VT plus the target's margin of drain voltage at every corner, at its supply and at -40 C, its own temperature and 125 C. A negative least margin stops the sizing and names the device.
5. It draws R1, R2A, R2B and R3 from one res_xhigh_po segment, so that the layout can interdigitate them. A value between whole segments takes one or two groups of two to four segments in parallel.
6. It sizes Cc for the target crossover at the typical corner, counting the gate capacitance of M1 to M4 and the loads on `vg`.
7. It builds the noise budget at tt and 27 C and applies the levers in the order below, with the budget after each.
8. It predicts PSRR at 100 Hz at every corner, and the noise and phase margin of two planted faults.
9. It checks the start-up at ss_cold_low and ff_hot_high: the release point must lie above the dead-zone edge of the core and below the `start` row's floor.

The report lists the operating point, every W, L, R and C, both TC predictions, the headroom table, the start-up check, the supply current at 1.32 V both ways, the noise budget with its levers, the PSRR prediction and the predicted faults.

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

## Testbenches

| bench | kind | prints |
|---|---|---|
| `op` | deck | `vref`, `idd_ua` |
| `tc` | deck, 34 temperatures from -40 to 125 C | `tc_ppm` (box method), `vref_min`, `vref_max` |
| `line` | deck, 7 supplies from 1.08 to 1.32 V | `line_mv`, `vref` |
| `startup` | deck, 10 us supply ramp from 0 V, all nodes at 0 V | `settle_us` (to within 1 % for good), `vref_end` |
| `tc_kit`, `op_kit` | command, `tclsh giarb/command_bench.tcl` | as `tc` and `op`, with each kit resistor replaced by a plain resistor of its simulated value that carries the kit's body tc1 and tc2 |
| `stb` | command | `pm_deg`, `fc_hz`, `dc_gain_db`, `dc_phase_deg`, `vref_swing_uv`, `vref`, by Tian's probe at `vg` |
| `noise` | deck, `.noise` at `vref` with the 10 pF load | `vn_uvrms` from 10 Hz to 100 kHz, `vref` |
| `psrr` | deck, `.ac` at 100 Hz from `vdd` to `vref` | `psrr_db`, `vref` |
| `noise_body` | command | as `noise`, with each kit resistor replaced by a plain resistor of its simulated value and no temperature coefficient, so that its body adds thermal noise |

Every bench except `startup` finds its operating point by a 300 us transient from power-on through the start-up (`optran`). Newton, gmin and source stepping can land on a solution at hundreds of volts on a kit resistor node, where the body resistance of res_xhigh_po turns negative, and a `.dc temp` sweep does the same between points. signoff notes that these operating points came from ngspice's transient fallback. The `tc` bench voids its run when VREF falls under the `start` row's floor at any temperature. The `stb` bench fails when the loop's low-frequency phase shows positive feedback, when the loop gain has no crossover, when `vref` is under the `start` row's floor at the point that it linearises, or when `vref` swings by more than 1 mV over the second half of the 100 us run after that point.

## Results on the schematic

These figures are from the `signoff run` inside `.ci/run` on a clean clone of commit d8b92f7, at all seven corners of the specification. The block has no layout yet, so every row stands open for the extracted netlist.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| `vref` | 0.594 to 0.606 V | 0.6002 V | tt |
| `tc` | at most 60 ppm/C | 50.7 ppm/C | ss_cold_low |
| `tc_kit` | at most 60 ppm/C | 75.2 ppm/C, missed | ff_hot_high |
| `idd` | at most 10 uA | 6.64 uA | ff_hot_high, 125 C, 1.32 V |
| `idd_kit` | at most 10 uA | 8.38 uA | ff_hot_high, 125 C, 1.32 V |
| `noise` | at most 150 uV | 101.7 uV | tt |
| `noise_body` | at most 150 uV | 143.6 uV | tt |
| `psrr` | at least 40 dB | 27.5 dB, missed | fs_cold_low |
| `pm` | at least 60 deg | 62.8 deg | ss_cold_high |
| `settle` | at most 50 us | 45.6 us | ss_cold_low, 125 C |
| `start` | at least 0.57 V | 0.596 V | sf_hot_low, 125 C |
| `line` (stretch) | at most 2 mV | 3.21 mV, missed | fs_cold_low |
| `noise_low` (stretch) | at most 60 uV | 143.6 uV, missed | tt |
| `vref_3sigma` (stretch) | 0.588 to 0.612 V | 0.635 V, missed | tt, 30 samples |

### Noise and the levers

The sizing report of the same commit gives the budget after each lever, with the resistor bodies and without them:

| lever | with bodies (uV) | kit netlist (uV) |
|---|---|---|
| as first sized (tail at M4's current, 10 pF at `vref`) | 174.2 | 128.2 |
| 23 MIM units (4.74 pF) at `vref`, R3 C of 10.9 us at the highest R3 | 149.3 | 110.3 |
| input pair area doubled (not applied) | 148.5 | 109.2 |
| tail at twice M4's current, pair of 32 fingers a side | 140.0 | 97.3 |

The budget's totals lie 4.3 % under the `noise` bench (97.3 against 101.7 uV) and 2.5 % under the `noise_body` bench (140.0 against 143.6 uV). Before the levers, a scratch `.noise` run of the first half's netlist gave 132.4 uV on the kit netlist and 179.9 uV with plain resistors, against 128.2 and 174.2 from the budget, and its per-device lines agreed with the budget's within 3 % for every MOS and resistor. The largest sources are M2 through Zb and the resistors above the taps, which reach the pair's input directly. A capacitor bound of 8.9 us gave 36.6 us of settling and 155.9 uV with bodies (scratch `signoff run` of the same design at that bound), so the bound of 11 us trades 9 us of the `settle` row for about 12 uV.

### Supply rejection

PSRR is missed at the two cold, low-supply corners. At 1.08 V and -40 C, M1 and M2 keep about 0.25 V of drain voltage against 0.48 V on M3. The loop holds I1 and I2, so `vg` moves to cancel the change in M1 and M2, and M3 passes on the difference, R3 |gds3 - gds12|. Giarb predicts each corner from the tables:

| corner | predicted (dB) | `psrr` bench (dB) |
|---|---|---|
| tt | 50.2 | 52.2 |
| ss_cold_low | 27.2 | 29.2 |
| ff_hot_high | 69.6 | 62.8 |
| sf_hot_low | 53.8 | 53.2 |
| fs_cold_low | 27.5 | 27.5 |
| ff_hot_low | 52.0 | 52.8 |
| ss_cold_high | 50.4 | 50.6 |

Three levers were tried, and none holds 40 dB:

| attempt | result |
|---|---|
| low-voltage cascodes on M1 to M3 (L 8, biased from a PMOS diode fed by a sink from the amplifier's bias), sized by Giarb with the tail at twice M4's current and a 64-finger pair, run by scratch `signoff sim` | 31.8 dB at fs_cold_low and 38.1 dB at ss_cold_low. M1 and its cascode share about 0.24 V there, and the cascode of M1 sits at the edge of saturation (96 mV against a VDSAT of 87 mV in the design review's run). The phase margin fell to 46.3 deg at ss_cold_high, so the cascodes were not kept. |
| the same cascodes at L 2 | 32.7 dB predicted at fs_cold_low. Not simulated, since the prediction of the L 8 case read 35.6 dB against the bench's 31.8 |
| M1 to M3 at L 16 | the sizer stops, because the pair's output side keeps 0.084 V against the 0.090 V it needs at sf_hot_low, -40 C |

The design review of this change found that 40 dB needs about 60 mV more between VDD and `va` at -40 C than the 0.24 V there, or a loop that makes the drain of M3 follow that of M1 (`doc/design_review.rst`, review of the noise issue's change, row 3). A first run of the cascoded variant read 25.3 dB, but its emitter had drawn every resistor segment 8 um long instead of 11.13 um (row 10 of the same review), so its figures are not used here.

The row stands as `bgr_0v6:spec:psrr/schematic` with its best figure.

### Phase margin and the planted faults

Cc is 136 MIM units (28.0 pF) for a 150 kHz crossover at tt with the pair at twice the first current. The stb bench reads 69.4 deg at tt. Giarb's model, with the pole on `vg` and the mirror's doublet only, gives 84.8 deg and reads high, which stands as `giarb:predict:pm`.

| fault | Giarb's prediction | scratch `signoff sim` of the faulted netlist | row |
|---|---|---|---|
| input pair W and L each divided by the square root of 8 | 101.5 uV (kit netlist) | 105.8 uV at tt | `noise`, at most 150 uV: not revealed |
| Cc cut to a quarter (34 of 136 units) | 78.7 deg at tt | 33.3 deg at fs_cold_low, under 60 at six of the seven corners | `pm`, at least 60 deg: revealed |

The faulted pair is not revealed by the `noise` row, because the amplifier takes about 12 % of the noise limit in power and its flicker noise only part of that. Its fault entry therefore needs the per-source check of the plan, and it stays open as `giarb:build:fault_pair`.

### TC with the kit's coefficient

The `tc_kit` row is not met. With R2/R1 lowered from 9.583 to 9.500 (run by `signoff sim` at tt, ss_cold_low and ff_hot_high in a scratch copy, issue 7), `tc_kit` fell to 64.3 ppm/C at ff_hot_high and `tc` rose to 62.6 ppm/C at ss_cold_low. The TC spreads by 30 to 40 ppm/C over the corners, which the sizer's prediction (pnp, resistors and mirror ratio, without the amplifier) does not reproduce.

The cascoded variant of the PSRR attempts holds M1 to M3 at one drain voltage, so its sizer takes the mirror ratio as one and chose R2/R1 of 9.000. Its `tc_kit` read 33.9 to 47.8 ppm/C over the seven corners (scratch `signoff sim`), every corner met, and its `tc` read 43.1 to 56.0 ppm/C, also met. Cascodes are therefore the lever for `tc_kit`, once the phase margin (46.3 deg with that variant's 64-finger pair) and the headroom at 1.08 V and -40 C allow them.

## Limits of the prediction

The TC prediction leaves out the amplifier's offset and finite gain. The supply-current estimate uses the nominal resistor value at every corner and leaves out the start-up inverter, so it reads 12 to 16 % under the `op` and `op_kit` benches. The PSRR prediction leaves out the amplifier's own supply term. The phase-margin model leaves out the poles at `va`, `vb` and the taps. The MOS tables hold -40, 27 and 125 C only, so the sizer interpolates in between.
