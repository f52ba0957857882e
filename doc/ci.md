# CI

CI runs `.ci/run` on every landing. It installs any Debian package that a fresh machine lacks (make, tcl and tcllib), checks that the tools outside Debian are on the path (tclsh, Magic, netgen, ngspice, KLayout, `signoff`) and that `$PDK_ROOT/sky130A` exists, and then runs `make tables`, `make` and `make test`. It sets HOME to an empty folder of its own. It prints the open rows of `signoff/pending`, the time of each step, the sign-off verdict, and a last line `N passed, N failed` that counts every unit test and the verdict (`SIGNOFF PASS` or `SIGNOFF OPEN` counts as one pass). It exits non-zero if anything failed. The whole run must end within 60 minutes on a machine of two cores.

## Step times

The last timed run was `bash .ci/run` on a clean clone of commit bf09a30 (the prediction check, the loop model and the input-pair table) on 8 cores, with nothing else running. It ended with `694 passed, 0 failed` and `SIGNOFF OPEN`. The times are whole seconds as `.ci/run` printed them.

| step | 8 cores (s) |
|---|---|
| install (nothing was missing) | 1 |
| tables (`make tables`: 30 ngspice runs, then the conversion into tables) | 43 |
| build (`make`: pnp choice, sizing with its two start-up runs and the input-pair table, netlist, benches and Magic tiling) | 168 |
| unit tests (693 tests, with two ngspice runs of the emitted netlist in `tests/equaliser.test`) | 334 |
| prediction check (`make check`: one operating point, two noise runs and four loop probes, seven at a time) | 172 |
| `signoff run` (DRC, LVS, extraction, rebuilt views, and the benches at 7 corners on the schematic with 30 Monte Carlo samples of `op`) | 1646 |
| whole run | about 2364 |

The prediction check took 8 min 49 s of processor time for 2 min 19 s of wall time in a run alone on this machine, most of it in the four loop probes. From that sum it would take about five minutes on two cores, but no two-core run was made.

The run takes about 39 of the 60 minutes on 8 cores, which leaves about 21. The figures below on the sign-off step come from the run of commit 9c78b33, which took 1696 s for it. The sign-off step took about three times as long as the 535 s measured at commit d93e48c in an earlier session. Only part of that is the design: the `tc` bench at tt, run alone through `signoff sim` on this machine, took 315 s with the netlist of d93e48c and 360 s with that of 9c78b33, because the block has about 150 more instances (the equaliser, the 64-finger pair, the capacitors above the taps). The rest came from eight runs sharing the machine, which made each `tc` corner take 480 to 550 s, and from a machine slower than the earlier one. Each run's wall time, summed from the run folders, gives about 13,000 core-seconds for the sign-off step: `tc` 3,400, `op` with its samples 2,400, `line` 2,300, `stb_aux` 1,700, `tc_kit` about 1,100 and the rest under 1,000 each.

No two-core run of 9c78b33 or bf09a30 was made. From those sums the sign-off step alone would take well over an hour on two cores, so the benches must get shorter (fewer temperatures in `tc` and `tc_kit`, fewer supplies in `line`, a shorter transient to the working point) before CI can run on a machine of two cores.

## Budget for later steps

The sign-off of the schematic alone now takes about 28 minutes on 8 cores, which already exceeds the 20 minutes given below (for two cores) to the sign-off of the extracted block. The later steps of the plan must fit in the 60 minutes on two cores, with their planted faults, so the benches must get shorter before the layout and the faults come in, for example fewer temperatures in `tc` and `tc_kit` or a shorter transient to the working point. The later steps are given these shares. The figures are budgets to design to, not measurements. Each issue that adds a step times it on two cores and updates the table.

| later step | budget on 2 cores (min) |
|---|---|
| characterisation tables (measured above at under 1 minute) | 10 |
| sizing (about 40 s here), emitted netlist and benches, layout tiling of the whole block, symbol and LEF | 5 |
| unit tests, with the prediction check against ngspice `.op`, `.noise` and the loop probes (measured above at about 8.5 minutes on 8 cores together) | 5 |
| `signoff run` on the extracted block: 7 corners, 30 Monte Carlo samples, all benches | 20 |
| the six planted faults, each with its own rebuild inside `signoff run` | 12 |
| Verilog-A model with OpenVAF and the datasheet, after sign-off | 3 |
| margin | 5 |

The plan's own estimate puts the sign-off run at 15 to 25 minutes on 8 cores and two to four times that on two, which exceeds these shares, so the benches must use their short forms in CI. The table grid needs no cut, and about 9 of its 10 minutes can go to the other steps.
