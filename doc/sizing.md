# Sizing the 0.6 V reference

`bgr_0v6` is a current-mode (Banba) bandgap reference. Three lvt PMOS current sources (M1, M2, M3) share the gate line `vg`. M1 feeds Q1 (one pnp unit) in parallel with R2A, M2 feeds R1 and Q2 (eight units) in parallel with R2B, and M3 feeds R3, which sets VREF. A five-transistor OTA holds the taps of R2A and R2B equal and drives `vg`, with a MIM capacitor from `vg` to `vdd` as the dominant pole. M4, a copy of M1, biases the OTA tail through an NMOS diode. A start-up inverter senses `vref` and pulls `vg` down while `vref` is low.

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

The target file holds the design choices of this reference: the PTAT current, the resistor cell and its shortest segment, the mirror, load, pair and tail devices, the headroom margin, the loop crossover and the start-up devices. It holds no limit of the specification. After a change of the target or of Giarb, run `make update-netlist` and commit the netlist and benches, because `signoff` compares them with a rebuild.

## What the sizer does

1. It picks the pnp unit by integrated emitter noise (the small 0.68 um unit).
2. It sets R1 from the VBE difference of one unit against eight at the PTAT current, and R2/R1 from the VBE slope along that current over the slope of the VBE difference.
3. It predicts VREF(T) at every corner from the tables, with the mirror ratio I3/I1 that the drain voltages of M1 (VDD - VBE1) and M3 (VDD - VREF) give, once with flat resistors and once with the kit's tc1 and tc2, and moves R2/R1 to the least worst box TC of both.
4. It chooses the mirror width, the pair width and the tap fraction so that every device of the core and the amplifier keeps 4 VT plus the target's margin of drain voltage at every corner, at its supply and at -40 C, its own temperature and 125 C. A negative least margin stops the sizing and names the device.
5. It draws R1, R2A, R2B and R3 from one res_xhigh_po segment, so that the layout can interdigitate them. A value between whole segments takes one or two groups of two to four segments in parallel.
6. It sizes Cc for the target crossover at the typical corner, counting the gate capacitance of M1 to M4 and the loads on `vg`.
7. It checks the start-up at ss_cold_low and ff_hot_high: the release point must lie above the dead-zone edge of the core and below the `start` row's floor.

The report lists the operating point, every W, L, R and C, both TC predictions, the headroom table, the start-up check and the supply current at 1.32 V both ways.

## Testbenches

| bench | kind | prints |
|---|---|---|
| `op` | deck | `vref`, `idd_ua` |
| `tc` | deck, 34 temperatures from -40 to 125 C | `tc_ppm` (box method), `vref_min`, `vref_max` |
| `line` | deck, 7 supplies from 1.08 to 1.32 V | `line_mv`, `vref` |
| `startup` | deck, 10 us supply ramp from 0 V, all nodes at 0 V | `settle_us` (to within 1 % for good), `vref_end` |
| `tc_kit`, `op_kit` | command, `tclsh giarb/command_bench.tcl` | as `tc` and `op`, with each kit resistor replaced by a plain resistor of its simulated value that carries the kit's body tc1 and tc2 |
| `stb` | command | `pm_deg`, `fc_hz`, `dc_gain_db`, `dc_phase_deg`, `vref`, by Tian's probe at `vg` |

Every bench except `startup` finds its operating point by a 300 us transient from power-on through the start-up (`optran`). Newton, gmin and source stepping can land on a solution at hundreds of volts on a kit resistor node, where the body resistance of res_xhigh_po turns negative, and a `.dc temp` sweep does the same between points. signoff notes that these operating points came from ngspice's transient fallback. The `tc` bench voids its run when VREF falls under the `start` row's floor at any temperature. The `stb` bench fails when the loop's low-frequency phase shows positive feedback or when the loop gain has no crossover.

## Results on the schematic

These figures are from `signoff run -v signoff/bgr_0v6.toml` on commit daff4da, at all seven corners of the specification. The block has no layout yet, so every row stands open for the extracted netlist.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| `vref` | 0.594 to 0.606 V | 0.6002 V | tt |
| `tc` | at most 60 ppm/C | 50.8 ppm/C | ss_cold_low |
| `tc_kit` | at most 60 ppm/C | 76.0 ppm/C, missed | ff_hot_high |
| `idd` | at most 10 uA | 5.57 uA | ff_hot_high, 125 C, 1.32 V |
| `idd_kit` | at most 10 uA | 7.03 uA | ff_hot_high, 125 C, 1.32 V |
| `pm` | at least 60 deg | 69.3 deg | ss_cold_high |
| `settle` | at most 50 us | 30.7 us | sf_hot_low, -40 C |
| `start` | at least 0.57 V | 0.596 V | sf_hot_low, 125 C |
| `line` (stretch) | at most 2 mV | 3.21 mV, missed | fs_cold_low |
| `vref_3sigma` (stretch) | 0.588 to 0.612 V | 0.638 V, missed | tt, 30 samples |

The `tc_kit` row is not met. With R2/R1 lowered from 9.583 to 9.500 (one group of three segments fewer in R2A and R2B, run by `signoff sim` at tt, ss_cold_low and ff_hot_high in a scratch copy), `tc_kit` fell to 64.3 ppm/C at ff_hot_high and `tc` rose to 62.6 ppm/C at ss_cold_low. The ratio alone cannot hold both rows, because the TC spreads by about 40 ppm/C over the corners, which the sizer's prediction (pnp, resistors and mirror ratio, without the amplifier) does not reproduce. The noise, PSRR and noise-body rows have no bench yet.

## Limits of the prediction

The TC prediction leaves out the amplifier's offset and finite gain. The supply-current estimate uses the nominal resistor value at every corner, so it misses the 15 % of the low-resistance corners. The MOS tables hold -40, 27 and 125 C only, so the sizer interpolates in between.
