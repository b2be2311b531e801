# CI times

## 1 Measured times

The steps of `.ci/run` were timed on a clean clone of commit 257f8db with an empty HOME, on an 8-core machine with the packages already installed. The step times are those that `.ci/run` prints, the check times are those of sign-off's report, and the bench times add up the wall time of each bench's runs from the time stamps of their decks and logs. The runs of one check share the cores, so a bench's summed time is close to the core-minutes that it used. The budgets of the plan are in core-minutes for a 2-core machine.

| Step | Budget (core-minutes) | Measured |
|---|---|---|
| install and build, sky130 | 10 | 25 s for the venv, and the netlists and GDS of four cells inside the next line |
| pytest (583 tests, 3 listed misses) | 4 | 100 s wall, at most three ngspice runs at once |
| DRC, LVS and extraction, four cells | 10 | 37 s wall |
| spec benches, sky130 (25 corner runs at five corners, 30 mismatch runs) | 20 | 76 core-minutes, 606 s wall |
| refdroop search | 8 | not run by sign-off (PF-1 of `doc/design_review.rst`) |
| faults, sky130 (three layout faults) | 14 | 24 s wall |
| whole CI | 118 | 13 minutes wall (115 s build and tests, 631 s sign-off) |

The spec benches are over their line. The bench times are listed in the following table.

| Bench | Runs | Summed time (s) | Longest run (s) |
|---|---|---|---|
| edge, extracted clkout | 5 | 487 | 98 |
| didt, extracted slewpad and refpad, with 30 mismatch samples | 35 | 3595 | 117 |
| droop, extracted clkout | 5 | 420 | 92 |
| dc | 5 | 23 | 5 |
| pdn | 5 | 64 | 13 |

The didt bench takes 79 % of the spec time, because each run simulates both extracted drivers (about 9,200 wiring resistors) on steps of at most 20 ps. The whole CI used about 85 core-minutes, so a 2-core machine is expected to take about 45 minutes, inside the 60-minute limit but with little room for the SG13G2 configuration. One equal-droop search on the schematic cells took 125 to 137 s of CPU time a corner (11 transients and one AC run), measured by runs of `benches/refdroop.sp` through the project's runner (`saaslewpadsizer.ngspice.run`) with the tt, ss and ff headers, on a machine loaded to about 9.5 of its 8 cores.

## 2 Step sizes

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %. The didt bench keeps its 5 ps grid for the derivative but steps at most 20 ps. On the extracted cells at tt (the first didt run of section 1's sizing, 55 ns long) a 5 ps largest step took 438 s of CPU time and gave a ratio of 0.06321 and a vss_ratio of 0.09408, against 131 s, 0.06326 and 0.09482 at 20 ps. The bench now also places its edges 15 ns apart. The droop bench steps at most 100 ps, which read the extracted clkout's droop at tt as 1.929 % against 1.922 % at 20 ps, in 63 s against about 290 s.
