# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make tables`, `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Step times

The last timed runs were two runs of `bash .ci/run` on clean clones of commit d8b92f7 (the noise budget, the amplifier at twice M4's current, the capacitor at `vref`, and the `noise`, `psrr` and `noise_body` benches), started side by side: one pinned to six cores with `taskset -c 2-7`, the other to two cores with `taskset -c 0,1`. Both ended with `561 passed, 0 failed` and `SIGNOFF OPEN`. A design-review helper ran two ngspice processes on any core during both runs, so the figures are slightly high. The times are whole seconds as `.ci/run` printed them.

| step | 6 cores (s) | 2 cores (s) |
|---|---|---|
| install (nothing was missing) | 0 | 0 |
| tables (`make tables`: 30 ngspice runs, then the conversion into tables) | 34 | 41 |
| build (`make`: pnp choice, sizing with its two start-up runs, netlist, benches and Magic tiling) | 55 | 45 |
| unit tests (560 tests) | 98 | 85 |
| `signoff run` (DRC, LVS, extraction, rebuilt views, and the benches at 7 corners on the schematic with 30 Monte Carlo samples of `op`) | 998 | 2206 |
| whole run | about 1190 | about 2380 |

The two-core run takes about 40 of the 60 minutes. The sign-off step is almost all of it. Its benches took about twice as long as at commit dc42492 (452 s on six cores, 1186 s on two), because the block has about 150 more instances (the wider pair and loads, and the MIM units of Cc and of the capacitor at `vref`) and every operating point comes from a transient. The `tc` bench takes about 4.5 minutes of one core for each corner, because every one of its 34 temperatures finds its point by a 200 us transient, and the `line` bench and the 52 runs of `op` about 2.5 and 3.5 minutes for each corner.

## Budget for later steps

The sign-off of the schematic alone now takes about 37 minutes on two cores, which already exceeds the 20 minutes given below to the sign-off of the extracted block. The later steps of the plan must fit in the 60 minutes on two cores, with their planted faults, so the benches must get shorter before the layout and the faults come in, for example fewer temperatures in `tc` and `tc_kit` or a shorter transient to the working point. The later steps are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

| later step | budget on 2 cores (min) |
|---|---|
| characterisation tables (measured above at under 1 minute) | 10 |
| sizing (about 40 s here), emitted netlist and benches, layout tiling of the whole block, symbol and LEF | 5 |
| unit tests, with the predictions against ngspice `.op` and `.noise` | 5 |
| `signoff run` on the extracted block: 7 corners, 30 Monte Carlo samples, all benches | 20 |
| the six planted faults, each with its own rebuild inside `signoff run` | 12 |
| Verilog-A model with OpenVAF and the datasheet, after sign-off | 3 |
| margin | 5 |

The plan's own estimate puts the sign-off run at 15 to 25 minutes on 8 cores and two to four times that on two, which exceeds these shares, so the benches must use their short forms in CI. The table grid needs no cut, and about 9 of its 10 minutes can go to the other steps.
