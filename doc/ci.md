# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make tables`, `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Step times

Both runs were made with `bash .ci/run` on a clean clone of commit 5a74966, the first with all 8 cores of this machine and the second with `taskset -c 0,1` on the script, which every process that it starts inherits (`nproc` then reports 2, so the table step runs two ngspice runs at a time). The times are whole seconds as `.ci/run` printed them. Both runs ended with `435 passed, 0 failed` and `SIGNOFF OPEN`.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install (nothing was missing) | 1 | 1 |
| tables (`make tables`: 30 ngspice runs, then the conversion into tables) | 38 | 44 |
| of which the ngspice runs | 15 | 20 |
| build (`make`: pnp choice, netlist and Magic tiling) | 1 | 1 |
| unit tests (434 tests, with 14 ngspice runs and 2 Magic tilings) | 25 | 21 |
| `signoff run` (DRC, LVS, extraction, rebuilt view) | 6 | 6 |
| whole run, by `time` | 71 | 73 |

The table step is mostly the conversion of the raw vectors into tables, which runs in one tclsh and takes about 23 s on either machine. The full grid takes well under its share of 10 minutes on two cores, so CI rebuilds every table from the kit on each landing and no table is committed. An install on a machine that does lack packages adds the time of `apt-get`, which was not measured here.

## Budget for later steps

Almost all of the 60 minutes is still free. The later steps of the plan must fit in it on two cores, with their planted faults, so they are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

| later step | budget on 2 cores (min) |
|---|---|
| characterisation tables (measured above at under 1 minute) | 10 |
| sizing, emitted netlist and benches, layout tiling of the whole block, symbol and LEF | 5 |
| unit tests, with the predictions against ngspice `.op` and `.noise` | 5 |
| `signoff run` on the extracted block: 7 corners, 30 Monte Carlo samples, all benches | 20 |
| the six planted faults, each with its own rebuild inside `signoff run` | 12 |
| Verilog-A model with OpenVAF and the datasheet, after sign-off | 3 |
| margin | 5 |

The plan's own estimate puts the sign-off run at 15 to 25 minutes on 8 cores and two to four times that on two, which exceeds these shares, so the benches must use their short forms in CI. The table grid needs no cut, and about 9 of its 10 minutes can go to the other steps.
