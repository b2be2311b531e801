# CI times

## 1 Measured times

The steps of `.ci/run` were timed on a clean clone of commit e0eaec3 with an empty HOME, on an 8-core machine with the packages already installed, while a second job (an optimiser run) used about 3 of the cores. The step times are those that `.ci/run` prints, the check times are those of sign-off's report, and the bench times add up the wall time of each bench's runs from the time stamps of their decks and logs. The runs of one check share the cores, so a bench's summed time is close to the core-minutes that it used. The budgets of the plan are in core-minutes for a 2-core machine.

| Step | Budget (core-minutes) | Measured |
|---|---|---|
| install and build, sky130 | 10 | 24 s for the venv, and the netlists and GDS of four cells inside the next line |
| pytest (655 tests, 3 listed misses) | 4 | 131 s wall, at most three ngspice runs at once |
| DRC, LVS and extraction, four cells | 10 | 26 s wall |
| spec benches without the search, sky130 (25 corner runs at five corners, 30 mismatch runs) | 20 | 108 core-minutes |
| refdroop search, five corners | 8 | 26 core-minutes (304 to 324 s a corner) |
| faults, sky130 (three layout faults) | 14 | 12 s wall |
| whole CI | 118 | 22.3 minutes wall (167 s build and tests, 1169 s sign-off) |

The spec benches are over their line, and so is the search. The bench times are listed in the following table.

| Bench | Runs | Summed time (s) | Longest run (s) |
|---|---|---|---|
| edge, extracted clkout | 5 | 447 | 91 |
| didt, extracted slewpad and refpad, with 30 mismatch samples | 35 | 5520 | 174 |
| droop, three decks a corner | 5 | 2031 | 413 |
| dc | 5 | 19 | 5 |
| pdn | 5 | 44 | 10 |

The droop bench's runs split into its three decks as follows: droop.sp (clkout on the clock) took 62 to 73 s a corner, clkdroop.sp (clkout's two settled edges) 22 to 25 s, and refdroop.sp (the search) 304 to 324 s. One search is 12 counts of two single-edge transients of refpad with the bank of 1023 extracted units, about 13 s a transient, and an AC run.

The didt bench takes 65 % of the spec time, because each run simulates both extracted drivers (about 9,200 wiring resistors) on steps of at most 20 ps. The whole sign-off used about 135 core-minutes, with the cores shared, so a 2-core machine is expected to take over an hour: the didt bench and the search are the parts to shorten before the SG13G2 configuration is added.

## 2 Step sizes

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %. The didt bench keeps its 5 ps grid for the derivative but steps at most 20 ps. On the extracted cells at tt (the first didt run of section 1's sizing, 55 ns long) a 5 ps largest step took 438 s of CPU time and gave a ratio of 0.06321 and a vss_ratio of 0.09408, against 131 s, 0.06326 and 0.09482 at 20 ps. The bench now also places its edges 15 ns apart. The droop bench steps at most 100 ps, which read the extracted clkout's droop at tt as 1.929 % against 1.922 % at 20 ps, in 63 s against about 290 s.
