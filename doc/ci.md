# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make tables`, `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Step times

The last timed run was `bash .ci/run` on a clean clone of commit 2dc5e7c (the sized schematic with its benches) with all 8 cores of this machine. It ended with `515 passed, 0 failed` and `SIGNOFF OPEN`. The times are whole seconds as `.ci/run` printed them. Scratch `signoff sim` runs of this session shared the machine during its first minutes.

| step | 8 cores (s) |
|---|---|
| install (nothing was missing) | 0 |
| tables (`make tables`: 30 ngspice runs, then the conversion into tables) | 29 |
| build (`make`: pnp choice, sizing with its two start-up runs, netlist, benches and Magic tiling) | 41 |
| unit tests (514 tests) | 63 |
| `signoff run` (DRC, LVS, extraction, rebuilt views, and the benches at 7 corners on the schematic with 30 Monte Carlo samples of `op`) | 324 |
| whole run | about 460 |

The sign-off step is now most of the run. The `tc` and `tc_kit` benches take about 2 minutes of one core for each corner, because every one of their 34 temperatures finds its point by a 200 us transient, and `signoff` runs the 7 corners of a bench side by side.

The two-core run was not repeated for this change, so there is no measured two-core figure for it. An estimate from the bench times seen here (about 2 minutes of one core for each corner of `tc` and of `tc_kit`, about 1 minute for each corner of `line`, and seconds for the rest, some 35 minutes of one core in all) puts the sign-off step at about 18 minutes on two cores, which leaves about 40 minutes of the 60 for the later steps. The earlier two-core run on commit 5a74966 took 73 s for a tree without the sized block.

## Budget for later steps

Almost all of the 60 minutes is still free. The later steps of the plan must fit in it on two cores, with their planted faults, so they are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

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
