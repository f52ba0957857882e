# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Step times

Both runs were made with `bash .ci/run` on a clean clone of commit a4e0b4a, the first with all 8 cores of this machine and the second with `taskset -c 0,1` on the script, which every process that it starts inherits. The times are whole seconds as `.ci/run` printed them, so a step under a second shows as 0. Both runs ended with `191 passed, 0 failed` and `SIGNOFF OPEN`.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install (nothing was missing) | 0 | 0 |
| build (`make`: netlist and Magic tiling) | 0 | 1 |
| unit tests (190 tests, with 4 ngspice runs and 2 Magic tilings) | 6 | 5 |
| `signoff run` (DRC, LVS, extraction, rebuilt view) | 3 | 3 |
| whole run, by `time` | 9 | 9 |

An install on a machine that does lack packages adds the time of `apt-get`, which was not measured here.

## Budget for later steps

Almost all of the 60 minutes is still free. The later steps of the plan must fit in it on two cores, with their planted faults, so they are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

| later step | budget on 2 cores (min) |
|---|---|
| characterisation tables, or their fixed subset if the full grid is committed | 10 |
| sizing, emitted netlist and benches, layout tiling of the whole block, symbol and LEF | 5 |
| unit tests, with the predictions against ngspice `.op` and `.noise` | 5 |
| `signoff run` on the extracted block: 7 corners, 30 Monte Carlo samples, all benches | 20 |
| the six planted faults, each with its own rebuild inside `signoff run` | 12 |
| Verilog-A model with OpenVAF and the datasheet, after sign-off | 3 |
| margin | 5 |

The plan's own estimate puts the sign-off run at 15 to 25 minutes on 8 cores and two to four times that on two, which exceeds these shares, so the benches must use their short forms in CI and the table grid must be cut to what the sizer reads.
