# Characterisation tables

Every sizing decision of Giarb reads measured device data, never a textbook formula. The data comes from ngspice 45 on the kit's `libs.tech/combined/sky130.lib.spice`, one run for each device kind and corner, and lands as plain text tables in `build/tables/sky130A/`. You build them with

```
tclsh giarb/giarb.tcl tables
```

which prints each finished run as `tables: 12 of 30 runs done`. `make` does the same when the tables are older than their generator. The options are `-jobs N` (default: the cores that `nproc` reports), `-kit` (only `sky130A`) and `-out FOLDER` (default `build/tables`).

The figures in this guide were read from the tables that `.ci/run` built on a clean clone of commit 5a74966 with two cores, and each names the run that made it. The figures of the checks at the end are the lines that `tests/characterisation.test` printed in the same CI run.

## Runs

Each run has its own folder in `build/tables/runs/` with its deck (`deck.sp`), a `.spiceinit` that sets `ngbehavior=hsa`, one thread and seed 1, the ngspice log and the raw vectors that the deck wrote. The deck loads one section of the kit's library written out with whole paths. For a low or high passive corner the section's nominal resistor and capacitor files are swapped for the low or high ones, because the kit pairs its passive corners with typical transistors only. Every analysis has a fixed number of points, so a run is bounded by its count of points and ngspice's iteration counts, not by a time limit.

| run | corners | what it measures |
|---|---|---|
| `mos_nfet_01v8_lvt_C`, `mos_pfet_01v8_lvt_C` | tt, ss, ff, sf, fs | the gm/ID sweep and the `.noise` points of one device kind |
| `pnp_C`, `pnp_C_P` | tt, ss, ff, sf, fs, each with nom, low and high passives | VBE and beta of both pnp units over temperature, and their emitter noise at the nominal passives |
| `res_C_P` | tt, ss, ff, sf, fs, each with nom, low and high passives | R(T) of both res_xhigh_po widths |
| `mismatch_mos_tt`, `mismatch_pnp_tt`, `mismatch_res_tt` | tt, with the kit's mismatch switched on | 200 draws of one lvt finger, one pnp unit or one resistor segment at each point |

A run fails the step, and the step names it, when ngspice exits with an error status, prints a line with an error, a failure or a missing vector, stops before its last line, or leaves an output missing or with the wrong number of rows. Runs go in parallel, as many at a time as the machine has cores.

## What the tables hold

Every table starts with a line that names its generator, then `# key value` lines (kit, device, corner and the fixed conditions) and a `# columns` line. One row follows for each point.

| table | grid | columns |
|---|---|---|
| `mos_DEVICE_C.tbl` | T of -40, 27 and 125 C; L of 0.35, 0.5, 1, 2, 4, 8 and 16 um; VSB of 0, 0.2 and 0.4 V; VDS from 0.1 to 0.9 V in 0.1 V steps; VGS from 0 to 1.2 V in 10 mV steps | ID/W (A/um), gm/ID (1/V), gm/gds, Cgg/W (F/um) |
| `flicker_DEVICE_C.tbl` | T and L as above; VGS from 0.2 to 1.0 V in 50 mV steps at VDS of 0.3 V and no body bias | ID/W, gm/ID, input-referred flicker density at 10 Hz and 1 kHz times W L (V² um²/Hz), and the channel noise factor gamma |
| `vbe_UNIT_C.tbl`, `vbe_UNIT_C_P.tbl` | T from -40 to 125 C in 1 C steps; IE from 10 nA to 10 uA, 10 points a decade; the nominal passives, and the low and high ones | VBE (V), beta (IC/IB) |
| `pnpnoise_UNIT_C.tbl` | T of -40, 27 and 125 C; IE as above | emitter noise current (A/rtHz) at 10 Hz, 100 Hz, 1 kHz, 10 kHz and 100 kHz |
| `res_DEVICE_C_P.tbl` | T from -40 to 125 C in 1 C steps; L of 10, 20, 50, 100 and 200 um | R as ngspice simulates it, and R with the kit's stated coefficients (Ohm) |
| `mismatch_DEVICE_tt.tbl` (lvt MOS) | 27 C; L of 1 and 4 um (nfet), 0.5 and 8 um (pfet); ID/W of 0.1, 1, 10 and 100 nA/um | mean VGS and the sigma of VGS of one 4 um finger (V) |
| `mismatch_UNIT_tt.tbl` (pnp) | 27 C; IE of 10 nA, 100 nA and 1 uA | mean VBE and the sigma of VBE of one unit (V) |
| `mismatch_DEVICE_tt.tbl` (res_xhigh_po) | 27 C; L of 10 and 20 um | mean R (Ohm) and the relative sigma of one segment |

For PMOS devices the voltages are given as VSG, VSD and VBS, so that every column is positive. Each MOS point is one finger 4 um wide, with source and bulk tied unless VSB is set. The models are binned by width, and a narrower or wider finger would fall into another bin, so the sizer must draw every lvt device from fingers of this width. Cgg is the total gate capacitance with drain, source and bulk held, the model's intrinsic `cgg` plus both overlaps. The flicker density is the drain current's flicker noise divided by gm, squared and multiplied by the gate area, so you divide it by W L to get a device's own density. Gamma is the channel thermal noise current density over 4kT gm, as the model gives it.

The emitter noise of a pnp is its short-circuit noise current with base and collector at ground, measured through a 1 F capacitor to a sensing source so that the unit stays biased by its own current. The pnp grid reaches down to 10 nA so that each unit of the eight-unit device, which carries an eighth of the branch current, stays inside the table.

`build/tables/sky130A/runs.txt` lists the runs with their times and is written last, so its presence marks a complete set.

## Reading the tables

Giarb reads the tables through `giarb::tables` (`giarb/tables.tcl`). You choose the kit first, then ask for a point.

```
package require giarb::tables
giarb::tables::use sky130A
giarb::tables::mos sky130_fd_pr__nfet_01v8_lvt tt -temp 27 -l 4 -vds 0.3 -gmid 20
giarb::tables::vbe_slope sky130_fd_pr__pnp_05v5_W0p68L0p68 tt -temp 27 \
    -current {apply {temp {expr {0.5e-6 * ($temp + 273.15) / 300.15}}}}
```

| call | returns |
|---|---|
| `mos DEVICE C -temp T -l L -vds V ?-vsb V? -gmid G` (or `-vgs V`) | a dict of vgs, id_w, gm_id, gm_gds and cgg_w |
| `flicker DEVICE C -temp T -l L -gmid G` (or `-vgs V`) | vgs, vds, gm_id, svf_10hz, svf_1khz and gamma |
| `vbe UNIT C -temp T -ie I ?-passive P?`, `beta UNIT C -temp T -ie I ?-passive P?` | VBE in V, beta, at the nominal passives unless P (low or high) is given |
| `vgs_for DEVICE C D -temp T -l L -vds V ?-vsb V?` | the VGS in V at which ID/W is D, on the blend that `mos` uses, between 0.05 and 1.15 V |
| `vbe_slope UNIT C -temp T -current COMMAND` | dVBE/dT in V/K along a current that COMMAND returns for each temperature |
| `emitter_noise UNIT C -temp T -ie I -freq F` | A/rtHz |
| `emitter_noise_rms UNIT C -temp T -ie I -band {F1 F2}` | A rms over the band |
| `resistance DEVICE C P -temp T -l L ?-model sim or kit?` | Ohm |
| `kit_coefficients DEVICE C P` | the kit's tc1, tc2 and tnom of body and heads, and the head resistance |
| `integrate FREQS POWERS F1 F2` | the integral of a density given at points, as a power law between them |
| `vgs_sigma DEVICE C -temp T -l L -id_w D` | the sigma of VGS of one finger, at a sampled length and temperature |
| `vbe_sigma UNIT C -temp T -ie I` | the sigma of VBE of one unit |
| `resistor_sigma DEVICE C -temp T -l L` | the relative sigma of one segment |

The reader interpolates linearly in temperature, VSB and VDS, and in ln L between the tabulated lengths. For a gm/ID it walks each sweep down from strong inversion and takes the first crossing, so a gm/ID that the device meets twice (deep in weak inversion, where leakage bends the curve) gives the point at the top of weak inversion. ID/W and the noise densities are interpolated on a log scale. VBE uses four-point Lagrange interpolation in temperature and in ln I, which keeps its slope smooth for `vbe_slope`. That slope is a central difference over 1 C, one-sided at the ends of the table.

The mismatch readers interpolate in ln ID/W and ln IE, and the variance of a segment in 1/L, which holds the area law of the resistor body exactly. They take no other length or temperature than those sampled: a device, length, temperature or corner without samples has no mismatch entry and is refused, and so is a sigma at or below zero. A point outside a table is refused, never extrapolated. So are a missing table, a garbled line (with file and line number), a table of another kit, a grid with a hole, an unknown device, corner or kit, an unknown option and an option that is not a plain decimal number.

## Corners by behaviour

The corners keep the kit's section names. In these models sf has fast NMOS and slow PMOS devices, although the library's header says the opposite, and fs has slow NMOS and fast PMOS. You can see it in the gate voltage that each corner needs for the same gm/ID of 15 per volt, at L = 1 um and VDS = 0.3 V (runs `mos_nfet_01v8_lvt_C` and `mos_pfet_01v8_lvt_C`).

| corner | nfet VGS at 27 C (V) | pfet VSG at 27 C (V) | nfet VGS at -40 C (V) | pfet VSG at -40 C (V) |
|---|---|---|---|---|
| tt | 0.575 | 0.478 | 0.639 | 0.653 |
| ss | 0.597 | 0.571 | 0.661 | 0.746 |
| ff | 0.554 | 0.384 | 0.618 | 0.559 |
| sf | 0.544 | 0.633 | 0.608 | 0.807 |
| fs | 0.607 | 0.316 | 0.670 | 0.491 |

The pfet at sf and -40 C needs 0.81 V for a gm/ID of 15, which is the headroom case of the mirrors.

## MOS figures at tt and 27 C

At a gm/ID of 20 per volt and VDS of 0.3 V (runs `mos_*_tt` and the flicker points of the same runs):

| device | L (um) | VGS (V) | ID/W (A/um) | gm/gds | Cgg/W (F/um) | flicker at 10 Hz (V² um²/Hz) | gamma |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 0.507 | 4.73e-7 | 66.6 | 5.17e-15 | 1.26e-11 | 1.51 |
| nfet_01v8_lvt | 4 | 0.469 | 1.18e-7 | 133 | 1.95e-14 | 1.66e-11 | 1.52 |
| nfet_01v8_lvt | 16 | 0.460 | 2.92e-8 | 138 | 7.62e-14 | 1.76e-11 | 1.51 |
| pfet_01v8_lvt | 1 | 0.310 | 7.39e-9 | 32.5 | 2.14e-15 | 7.38e-12 | 0.46 |
| pfet_01v8_lvt | 4 | 0.323 | 1.83e-9 | 133 | 8.31e-15 | 7.69e-12 | 0.45 |
| pfet_01v8_lvt | 16 | 0.337 | 4.74e-10 | 219 | 3.29e-14 | 7.82e-12 | 0.45 |

Note that gm/gds hardly grows beyond L = 8 um, and that the nfet's channel noise at this gm/ID is about 1.6 times the shot noise 2qI that a textbook gives, because the model's thermal noise (tnoimod = 1) says so. Giarb's budget takes the model's figure. The flicker density falls with frequency as about f^-1.2 for both devices.

## The flat R(T)

The body of res_xhigh_po is a behavioural source in the kit's model, so ngspice drops its temperature coefficient and only the two heads move. The R(T) tables carry both the simulated value and the value with the kit's own tc1, tc2 and tnom applied to body and heads. Giarb reads the coefficients from the kit's model cards (`resbody` and `reshead` in the subcircuit `sky130_fd_pr__res_xhigh_po`) and lets ngspice evaluate them at each corner, so a change of the kit shows in the tables. The segment is measured with 50 mV across it. For 0.69 x 100 um (runs `res_tt_nom`, `res_tt_low` and `res_tt_high`):

| passive corner | R at 27 C (kOhm) | simulated R(125)/R(27) | kit R(125)/R(27) | kit R(-40)/R(27) | kit body tc1 (1/K) |
|---|---|---|---|---|---|
| nom | 315.45 | 0.9999 | 0.784 | 1.178 | -2.47e-3 |
| low | 268.14 | 0.9999 | 0.799 | 1.168 | -2.32e-3 |
| high | 362.77 | 0.9999 | 0.769 | 1.188 | -2.62e-3 |

The transistor corner does not move these figures at all, so the five process corners give the same table for each passive corner. The specification's `tc_kit` and `idd_kit` rows exist because silicon follows the kit's column and sign-off simulates the flat one.

## The pnp units

Both fixed pnp devices are characterised, `sky130_fd_pr__pnp_05v5_W0p68L0p68` (small) and `sky130_fd_pr__pnp_05v5_W3p40L3p40` (large). At 0.5 uA (runs `pnp_C`):

| unit | corner | VBE at 27 C (V) | VBE at -40 C (V) | VBE at 125 C (V) | beta at 27 C | noise at 10 Hz (pA/rtHz) | noise at 1 kHz (pA/rtHz) |
|---|---|---|---|---|---|---|---|
| small | tt | 0.7234 | 0.8388 | 0.5414 | 13.95 | 2.20 | 0.457 |
| small | sf | 0.7219 | 0.8369 | 0.5403 | 7.47 | 3.44 | 0.528 |
| small | fs | 0.7241 | 0.8397 | 0.5418 | 21.87 | 1.59 | 0.431 |
| large | tt | 0.6614 | 0.7900 | 0.4605 | 13.97 | 30.2 | 3.05 |
| large | sf | 0.6595 | 0.7878 | 0.4589 | 6.50 | 47.4 | 4.75 |
| large | fs | 0.6622 | 0.7909 | 0.4611 | 23.69 | 21.8 | 2.22 |

The corners move VBE by 2 mV at most but beta by a factor of three, which moves the base-current flicker noise with it. The large unit's model puts strong flicker noise on its base current, so it is about 14 times noisier at 10 Hz. At 27 C and tt the slope of the small unit's VBE is -1.79 mV/K at a constant 0.5 uA and -1.70 mV/K along a PTAT current through 0.5 uA, the difference being (k/q) ln of the current ratio per kelvin.

`tclsh giarb/giarb.tcl pnp bgr_0v6` chooses the unit for a target. It integrates the emitter noise current over the target's noise band (10 Hz to 100 kHz for `bgr_0v6`) for Q1, one unit at the PTAT current, and for Q2, eight units each at an eighth of it, and sums the two in power. It writes `build/bgr_0v6/pnp_unit.md`. At the target's starting point of 0.5 uA, tt and 27 C:

| unit | Q1 (pA rms) | Q2 (pA rms) | both (pA rms) | VBE at -40 C and 0.5 uA (V) |
|---|---|---|---|---|
| small | 129.4 | 127.4 | 181.6 | 0.8388 |
| large | 322.9 | 265.9 | 418.3 | 0.7900 |

Giarb chooses the small unit, whose noise over the band is 2.30 times (7.2 dB) lower. Shot noise, which does not depend on the unit, fills most of the band, so the factor is far smaller than the 14 at 10 Hz. The price is 49 mV more VBE at -40 C, which the headroom report must carry.

## Mismatch samples

The kit draws a device's mismatch in its own subcircuit: a threshold shift of the lvt devices (`delvto`), a relative change of the resistor body and heads, and changes of IS and BF of the pnp units, each an `AGAUSS` draw scaled by a matching constant over the root of the device's area and switched by `MC_MM_SWITCH`. The three `mismatch_*_tt` runs load the tt section with `MC_MM_SWITCH=1`, set `.option seed=1` beside the `rndseed=1` of `.spiceinit`, and place 200 instances at each point: each MOS finger diode-connected on its own current, each pnp unit on its own emitter current with base and collector at ground, and each segment with 50 mV across it. One `.op` then gives every draw, so a run is bounded by its count of instances. The conversion checks that the kit really draws for each instance: it refuses a point where a draw repeats or where neighbouring instances correlate by more than 0.3, and `tests/characterisation.test` shows that the draws all repeat with the switch off, that the same seed repeats them and that another seed moves them.

The figures below are from `make tables` at commit a35f329 on three cores. The MOS run took 30 s and the other two about 1 s each. With 200 draws each sigma carries a standard error of about 5 %.

| device | L (um) | 0.1 nA/um (mV) | 1 nA/um (mV) | 10 nA/um (mV) | 100 nA/um (mV) | kit constant over the root of W L (mV) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 2.775 | 2.768 | 2.690 | 2.652 | 2.728 |
| nfet_01v8_lvt | 4 | 1.249 | 1.305 | 1.222 | 1.309 | 1.364 |
| pfet_01v8_lvt | 0.5 | 5.345 | 6.679 | 6.806 | 6.730 | 7.701 |
| pfet_01v8_lvt | 8 | 1.795 | 1.703 | 1.720 | 1.632 | 1.925 |

The sigma of VGS is the one that sets a current error, so Giarb tabulates it rather than the kit's threshold constant. The nfet's gate follows its threshold draw one for one (slope 0.98 at L 1 and 0.99 at L 4). The pfet's gate moves by less: a scratch copy of the `mismatch_mos_tt` deck that also wrote each instance's `delvto` gave slopes of 0.93 to 0.84 at L 8, falling as the density rises from 0.1 to 100 nA/um, and 0.84 to 0.86 at L 0.5 from 1 to 100 nA/um, with 0.71 at 0.1 nA/um. The pfet's figures therefore lie 7 to 15 % under the kit's constant of 10.89 mV um, and 31 % under it at L 0.5 and 0.1 nA/um. The nfet at L 4 lies 7 % under its constant because these draws of `delvto` came out low (1.24 to 1.32 mV against 1.36 mV in the same scratch run), within the sampling error of 800 draws at about 2.5 standard errors.

| unit | 10 nA (mV) | 100 nA (mV) | 1 uA (mV) |
|---|---|---|---|
| pnp_05v5_W0p68L0p68 | 0.481 | 0.456 | 0.428 |
| pnp_05v5_W3p40L3p40 | 0.072 | 0.072 | 0.072 |

The small unit's sigma is VT times the kit's IS constant of 1.66 % (0.430 mV) at 1 uA, and rises at low current, where the BF draw moves the base current. The large unit's model scales both constants down (0.13 on IS), so it matches about six times better.

| segment | L 10 um | L 20 um | kit body constant over the root of W L at 20 um |
|---|---|---|---|
| res_xhigh_po_0p69 | 1.855 % | 1.235 % | 1.249 % |
| res_xhigh_po_0p35 | 2.430 % | 1.775 % | 1.754 % |

The body's constant is 4.64 % um. The heads draw too, but they hold under 1 % of a segment's resistance, so they add little.

## Checks

`tests/characterisation.test` holds one point of each kind of figure against a second source, and `tests/tables.test` holds the reader to tables written for the test, whose round values give every expected answer in closed form.

| figure | second source | agreement in the run that made the tables above |
|---|---|---|
| gm/ID in weak inversion (L = 1 um, VGS 0.15 to 0.2 V) | 1/(n VT) with n from the table's own ID/W slope | nfet 29.87 against 29.89 per volt (n = 1.29), pfet 23.73 against 23.76 (n = 1.63) |
| gm/gds, gm/ID and ID/W (L = 1 um, VGS = 0.5 V) | a separate `.op` of one device | equal to the four digits printed (nfet gm/gds 66.22, pfet 31.51) |
| Cgg/W (the same point) | the gate admittance of a separate `.ac` at 1 MHz | nfet 20.5 against 20.5 fF, pfet 12.2 against 12.1 fF |
| flicker per unit area (L = 4 um, VGS = 0.45 V) | `.noise` on two fingers in parallel | 1.454e-11 against 1.460e-11 V² um²/Hz |
| VBE(0.8 uA) - VBE(0.1 uA) at 27 C | nf VT ln 8 with each model's nf | small 56.52 against 55.29 mV, large 54.43 against 53.83 mV |
| VBE and beta at 0.5 uA | a separate `.op` of one unit | 0.72342 against 0.72343 V, beta 13.953 against 13.953 |
| small unit's noise at 100 kHz | the shot noise sqrt(2qI) | 0.403 against 0.401 pA/rtHz at 0.5 uA |
| R of 0.69 x 100 um at 27 C | 2000 Ohm/sq times (L - 0.0592)/(W - 0.056) plus two heads | 315454.6 against 315454.8 Ohm |
| kit R(125)/R(27) and R(-40)/R(27) | the hand formula with tc1 = -2.47e-3 and tc2 = 2.7e-6 per K about 25 C | 0.7839 and 1.1776 against 0.7839 and 1.1778 |
| nfet finger's sigma of VGS, mean of the four densities | the kit's constant over the root of W L | L 1: 2.721 against 2.728 mV, L 4: 1.271 against 1.364 mV |
| pfet finger's sigma of VGS at L 8 and 10 nA/um | the kit's constant over the root of W L, times the slope of VGS on `delvto` from a second run of 100 fingers | 1.720 against 1.738 mV, slope 0.903 |
| relative sigma of a 0.69 x 20 um segment | 4.64 % um over the root of W L | 1.235 against 1.249 % |
| small unit's sigma of VBE at 1 uA | VT times the kit's IS constant of 1.662 % | 0.428 against 0.430 mV |

The VBE difference of the small unit lies 2.2 % above nf VT ln 8, because the base current's recombination term and the series resistances add to it. The test allows 3 %, which still catches a factor of 2 or a swapped sign.

The mismatch rows of the checks come from the `tests/characterisation.test` run on the tables of commit a35f329, and the other rows from the CI run named above. The tests allow 12 % on the MOS figures and 10 % on the others, which holds a sampling error of 5 % and still catches a factor of the root of 2.

The tables do not hold mismatch away from tt and 27 C, finger widths other than 4 um, VDS below 0.1 V, or temperatures between -40, 27 and 125 C for the MOS devices, where the reader interpolates linearly. The sizer must stay on the grid or accept that interpolation.

## The pnp at the passive corners

The kit divides the saturation current of its pnp units by the sheet factor of the p+ diffusion, which the resistor corner sets, so VBE at a fixed current follows the passive corner. At ss, 27 C and 0.4 uA the small unit reads 0.713066, 0.717640 and 0.721544 V at the low, nominal and high passives (runs `pnp_ss_low`, `pnp_ss` and `pnp_ss_high`), and a separate ngspice `.op` of the kit agrees within 0.3 mV (`pnp-1.1` in `tests/tc_budget.test`). The core takes VBE at each corner's own passives, because the PTAT current moves with the resistors and the two effects nearly cancel in VA.

