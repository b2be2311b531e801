# CI times

## 1 Measured times

The steps of `.ci/run` were timed on a clean clone of commit 4d76a74 (the optimiser's sizing, N = 2 with one decap unit) with an empty HOME, on an 8-core machine with the packages already installed, while a study run used up to 3 of the cores. The step times are those that `.ci/run` prints, the check times are those of sign-off's report, and the bench times add up the wall time of each bench's runs from the time stamps of their decks and logs. The runs of one check share the cores, so a bench's summed time is close to the core-minutes that it used. The budgets of the plan are in core-minutes for a 2-core machine.

| Step | Budget (core-minutes) | Measured |
|---|---|---|
| install and build, sky130 | 10 | 20 s for the venv, and the netlists, decks and GDS of four cells inside the next line |
| pytest (692 tests, 3 listed misses) | 4 | 140 s wall, at most three ngspice runs at once |
| DRC, LVS and extraction, four cells | 10 | 14 s wall |
| spec benches without the search, sky130 (25 corner runs at five corners, 30 mismatch runs) | 20 | 63 core-minutes |
| refdroop search, five corners | 8 | 24 core-minutes (277 to 292 s a corner) |
| faults, sky130 (three layout faults) | 14 | 12 s wall |
| whole CI | 118 | 16.1 minutes wall (172 s set-up, build and tests, 793 s sign-off) |

The spec benches are over their line, and so is the search. The bench times are listed in the following table.

| Bench | Runs | Summed time (s) | Longest run (s) |
|---|---|---|---|
| edge, extracted clkout | 5 | 168 | 34 |
| didt, extracted slewpad and refpad, with 30 mismatch samples | 35 | 3388 | 118 |
| droop, three decks a corner | 5 | 1629 | 333 |
| dc | 5 | 7 | 2 |
| pdn | 5 | 19 | 4 |

The droop bench's runs split into its three decks as follows: droop.sp (clkout on the clock) took 26 to 28 s a corner, clkdroop.sp (clkout's two settled edges) 14 to 15 s, and refdroop.sp (the search) 277 to 292 s. One search is 11 counts of two single-edge transients of refpad with the bank of 511 extracted units, about 13 s a transient, and an AC run.

The didt bench takes 65 % of the spec time, because each run simulates both extracted drivers on steps of at most 20 ps. The whole sign-off used about 87 core-minutes, so a 2-core machine is expected to take about 50 minutes for the SKY130 configuration alone: the didt bench and the search are the parts to shorten before the SG13G2 configuration is added.

The hand sizing (N = 5, eight units) took 1169 s of sign-off on commit e0eaec3 under a heavier shared load, with 108 core-minutes of spec benches and 26 of search, because its clkout held eight units and its bank 1023.

## 2 Step sizes

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %. The didt bench keeps its 5 ps grid for the derivative but steps at most 20 ps. On the extracted cells at tt (the first didt run of section 1's sizing, 55 ns long) a 5 ps largest step took 438 s of CPU time and gave a ratio of 0.06321 and a vss_ratio of 0.09408, against 131 s, 0.06326 and 0.09482 at 20 ps. The bench now also places its edges 15 ns apart. The droop bench steps at most 100 ps, which read the extracted clkout's droop at tt as 1.929 % against 1.922 % at 20 ps, in 63 s against about 290 s.
