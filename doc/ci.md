# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make tables`, `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Short benches

The sign-off runs every bench at each of the seven corners, most of them at two or three temperatures, and `op` once more for each of the 30 mismatch samples. Each run finds the block's working point by a transient from power-on, so the length of that transient sets most of the time. The benches were shortened as below, and no check was dropped.

| bench | form at 82114b2 | form now |
|---|---|---|
| `op` | optran in 0.1 us steps to 300 us, then a 100 us run | optran in 0.2 us steps to 50 us, then a 10 us run; voids a VREF under a tenth of the `start` floor |
| `tc`, `tc_kit` | 34 temperatures 5 C apart, each by optran in 0.2 us steps to 200 us | 12 temperatures 15 C apart, each found as `op` finds its point |
| `line` | 7 supplies, each by optran to 300 us and a 100 us run | 5 supplies 0.06 V apart, each found as `op` finds its point; voids a VREF under the `start` floor |
| `stb` | optran to 300 us, then a 100 us run for the settle check | optran in 0.1 us steps to 50 us, then a 40 us run |
| `stb_aux` | as `stb` | optran in 0.1 us steps to 100 us, then a 40 us run |
| `psrr`, `noise`, `noise_body` | optran to 300 us, then a 100 us run | optran in 0.1 us steps to 100 us, then a 10 us run |
| `startup` | unchanged | unchanged |

Since 14b9326 every bench but `startup` also ramps its supply in 1 us while it finds its working point, holds `vref`, `va`, `vb`, `vg` and both taps to the rails, and tries a point outside them once more in half the step with a 0.5 us ramp (doc/sizing.md, section Testbenches). `line` and `tc` void a run by the block's supply current and taps instead of the `start` floor. A run whose first point holds costs the same as before. On the sign-off of the schematic every point held at the first try.

Every ngspice deck of the sign-off now runs on one thread (`set num_threads=1` in the `[spice]` table of `signoff/bgr_0v6.toml`). Before, each run took two threads and gained no time from the second.

Scratch runs set these lengths. They were run on this machine outside CI, and their decks and logs are not kept.

- The working point of `op` was compared with the old form at every corner, at -40, 27 and 125 C and at 1.08 and 1.32 V (42 points, without a load on `vref`). Optran in 0.1 us steps to 50 us and a 10 us run read VREF within 0.7 uV and the supply current within 7e-6 of the old form at every point. With 0.2 us steps the whole sign-off below reads within the tolerances of the table, the 30 mismatch samples included.
- Coarser optran steps were tried and rejected. With 1 us steps the block stayed at its zero-current state at ss_cold_low, 1.08 V and 60 C. With 0.5 us steps two of the 30 mismatch samples of `op` landed at VREF of about -50 kV, and the phase margin at ss_cold_high moved by 0.73 deg.
- With 10 pF on `vref`, VREF at ff_hot_low and 125 C still sat 1.6 mV low after 50 us of optran and 19 uV low after 100 us, which moved `psrr` there by 0.66 dB and 0.008 dB. `psrr`, `noise` and `stb_aux` therefore linearise after 100 us. The auxiliary loop's margin moved by up to 0.12 deg at 27 C with 50 us, and the main loop's by under 0.003 deg, so `stb` keeps 50 us.

## Effect on the figures

The table compares each row's figures at every point where the sign-off reads them, before the shortening (the `signoff run` inside `.ci/run` on a clean clone of 82114b2) and after it (the same on a clean clone of 8538f16). The tolerance is the largest change that this project accepts from the shortening, and every row is within it.

| row | points | worst before | worst after | largest change | where | tolerance |
|---|---|---|---|---|---|---|
| `vref` | 1 | 0.601143 | 0.601143 | -4.4e-10 V | tt | 1 uV |
| `tc` | 7 | 59.0632 | 59.0077 | -0.143 ppm/C | tt | 0.5 ppm/C |
| `idd` | 21 | 7.27528 | 7.27506 | +0.000225 uA | fs_cold_low temp=125 vdd=1.32 | 1 nA |
| `noise` | 1 | 97.8812 | 97.8002 | -0.0809 uV | tt cload=1e-11 | 0.2 uV |
| `psrr` | 7 | 52.0957 | 52.0956 | +0.00767 dB | ff_hot_low cload=1e-11 | 0.05 dB |
| `pm` | 7 | 64.6882 | 64.6965 | +0.0083 deg | ss_cold_high cload=1e-11 | 0.05 deg |
| `settle` | 14 | 46.1973 | 46.1973 | +0 us | every point | 0.01 us |
| `start` | 14 | 0.594823 | 0.594823 | +0 V | every point | 1 uV |
| `tc_kit` | 7 | 58.5681 | 58.363 | -0.31 ppm/C | ff_hot_low | 0.5 ppm/C |
| `idd_kit` | 21 | 9.18666 | 9.18645 | +0.000221 uA | fs_cold_low temp=125 vdd=1.32 | 1 nA |
| `noise_body` | 1 | 144.067 | 144.022 | -0.0447 uV | tt cload=1e-11 | 0.2 uV |
| `vref_3sigma` | 1 | 0.646895 | 0.646895 | +7.52e-10 V | tt, 3sigma of 30 samples | 1 uV |
| `noise_low` | 1 | 144.067 | 144.022 | -0.0447 uV | tt cload=1e-11 | 0.2 uV |
| `line` | 7 | 0.315847 | 0.315848 | +0.000297 mV | ss_cold_low | 0.005 mV |
| `pm_aux` | 14 | 72.0389 | 72.0392 | -0.0016 deg | ss_cold_low cload=1e-11 temp=27 | 0.05 deg |

The coarser grid of `tc` and `tc_kit` can only read low, because its 12 temperatures are among the 34 of the old grid. At ss_cold_low, where `tc` comes closest to its limit, it reads 59.01 ppm/C against 59.06 before. The largest change of `tc_kit` is at ff_hot_low. A 10 C grid read within 0.05 ppm/C of the 34-point sweep of `tc` and a 20 C grid within 0.44 ppm/C, in a scratch run of the `tc` bench at all seven corners (`signoff sim signoff/bgr_0v6.toml tc --schematic` with the 34-point bench, whose working point then came from optran in 0.5 us steps).

## Step times

The last timed run was `bash .ci/run` on a clean clone of commit 8538f16, pinned to two of this machine's cores with `taskset -c 0,1` while other work ran on the remaining six. It ended with `749 passed, 0 failed` and `SIGNOFF OPEN`. The times are whole seconds as `.ci/run` printed them, beside those of the last run before the short benches (82114b2 on eight cores, with nothing else running).

| step | 82114b2, 8 cores (s) | 8538f16, 2 cores (s) |
|---|---|---|
| install (nothing was missing) | 0 | 0 |
| tables (`make tables`: 30 ngspice runs, now with three mismatch runs, then the conversion into tables) | 38 | 139 |
| build (`make`: pnp choice, sizing with its two start-up runs, the input-pair table and the mismatch budget, netlist, benches and Magic tiling) | 160 | 182 |
| unit tests | 392 | 404 |
| prediction check (`make check`) | 145 | 100 |
| `signoff run` (DRC, LVS, extraction, rebuilt views, and the benches at 7 corners on the schematic with 30 Monte Carlo samples of `op`) | 1510 | 821 |
| whole run | about 2245 | 1646 |

The sign-off step takes 13.7 of the 20 minutes that the budget below gives it on two cores. The run wall times of its benches, summed from the run folders, come to 1622 core-seconds: `stb_aux` 404, `tc` 299, `op` with its samples 224, `startup` 164, `line` 137, `stb` 124, `psrr` 112, `tc_kit` 91, `op_kit` 45 and the noise benches 22.

The leaf cells of the other tiles (c7e927e) added `tests/leaves.test`, which extracts 13 leaves with Magic and took 4 s on eight cores and 5.6 s on one, and eleven cells to the sign-off's DRC, LVS and extraction, which `signoff run signoff/bgr_0v6.toml --only drc,lvs,pex` ran in 4.7 s on eight cores together with the pnp array. The CI run of c7e927e on eight cores took 177 s for the unit tests, 33 s for the check and 109 s for sign-off.

The matched tiles (6c5bcf8) added three cells to the sign-off's DRC, LVS and extraction and three test files. The CI run of 6c5bcf8 on a clean clone, on eight cores, ended with `868 passed, 0 failed` and `SIGNOFF OPEN`, and its steps took:

| step | c581f3e, 8 cores (s) | 6c5bcf8, 8 cores (s) |
|---|---|---|
| tables | 45 | 49 |
| build, with the tiles' schematics and Magic tiling | 75 | 96 |
| unit tests | 194 | 225 |
| prediction check | 36 | 37 |
| `signoff run` | 121 | 146 |

Inside that sign-off, DRC took 16 s, LVS 19 s and extraction 19 s for the 15 cells, against 9, 3 and 3 s for the 12 cells before, while the benches ran beside them. Alone on this machine, `tclsh giarb/giarb.tcl layout` tiles all four arrays in Magic in 0.9 s, and `tests/tiles.test`, `tests/res_array.test` and `tests/mos_tiles.test` take 0.1, 0.5 and 3.7 s. The tiles have not been timed on two cores.

The sizing at every passive corner, the benches' rails and the finer resistor groups (14b9326) were run by `.ci/run` on a clean clone, on eight cores, which ended with `1002 passed, 0 failed` and `SIGNOFF OPEN`. The build step fell from 96 to 18 s with the faster sizing, and the tables rose by the ten pnp runs.

| step | 6c5bcf8, 8 cores (s) | 14b9326, 8 cores (s) |
|---|---|---|
| tables | 49 | 54 |
| build | 96 | 18 |
| unit tests | 225 | 175 |
| prediction check | 37 | 30 |
| `signoff run` | 146 | 159 |

This run was not repeated on two cores.

## Sizing time

The sizing was timed on one core of this machine with `/usr/bin/time -v taskset -c 2 tclsh giarb/giarb.tcl size bgr_0v6`, with nothing else running, on the tables that `make tables` built. Before, every VGS was found by a 24-step bisection that read the table afresh at each step, some 21,000 times a sizing. The table reader now solves for VGS on the blend that `mos` uses (`giarb::tables::vgs_for`) and reads each table once. On the sizing of 365f114 the report stayed the same apart from the order of two rows whose margins tie.

| sizing | code | wall time (s) | user time (s) | peak resident memory (MB) |
|---|---|---|---|---|
| 365f114 | as committed | 84.2 and 89.4 | 83.5 and 88.7 | 698 |
| 365f114 | with the VGS search | 8.5 to 8.6 | 8.0 to 8.1 | 707 |
| 14b9326 | the core at every passive corner, the offset-aware choice of R2/R1 and the TC budget | 14.3 | 13.6 | 786 |

The sizing is not held under 15 s on every core. With the code of fd8de8f, on this machine with nothing else running, it took 14.3 and 14.9 s pinned to core 4, but 16.3 to 20.7 s in five runs pinned to cores 2, 5 and 6, and the code of 14b9326 took 19.1 s on core 5 in the same hour, while the code of 365f114 with the VGS search took 8.1 s on core 4 (`giarb:miss:sizing_time`).

The sizing of 14b9326 sweeps 30 transistor and passive corners instead of seven, in the `tc` bench's 15 C steps instead of 5 C, and works out the TC budget at each. About 3.5 s of its time is the first reading of the ten MOS tables, which also hold most of the memory.

The characterisation now runs the pnp units at every passive corner, so `make tables` runs 43 ngspice runs instead of 33. The ten added runs take about 2 s each on one core.

No crossing was mended, so the sign-off still runs the seven corners of the specification and no corner was added.

## Budget for later steps

The later steps of the plan must fit in the 60 minutes on two cores, with their planted faults. The later steps are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

| later step | budget on 2 cores (min) |
|---|---|
| characterisation tables (measured above) | 10 |
| sizing, emitted netlist and benches, layout tiling of the whole block, symbol and LEF | 5 |
| unit tests, with the prediction check against ngspice `.op`, `.noise` and the loop probes (measured above) | 5 |
| `signoff run` on the extracted block: 7 corners, 30 Monte Carlo samples, all benches | 20 |
| the six planted faults, each with its own rebuild inside `signoff run` | 12 |
| Verilog-A model with OpenVAF and the datasheet, after sign-off | 3 |
| margin | 5 |

The whole run took 27 minutes on two cores, which leaves 33 of the 60 for the layout, the extraction and the planted faults. The unit tests and the prediction check took 8.4 minutes together, over the 5 minutes given to them above, and the tables and build took 5.4 minutes, under the 15 given to them.
