# CI times

## 1 Measured times

The steps of `.ci/run` were timed on clean clones with an empty HOME, on an 8-core machine with the system packages already installed and no other job running. The step times are those that `.ci/run` prints. The bench times are those of `python -m saaslewpadsizer.runtimes build/signoff/clkout_sky130`, which adds up the wall time of each bench's runs from the time stamps of their decks and logs. Sign-off runs at most one run a core, so a bench's summed time is close to the core-minutes that it used. The machine is a shared virtual one, and the same deck run alone took from 36 to 48 s on different occasions, so a summed figure is good to about 15 %.

Two runs are compared below. The run before is commit eb2c4a7 (`make setup`, `make all` and `signoff run signoff/clkout_sky130.toml` in a clone), in which the droop command ran the full equal-droop search at every corner. The run after is `.ci/run` on commit 21a5f2b, in which the refdroop bench decides each corner on its recorded pair, the didt edges are 12 ns apart from 2 ns and the single-edge transients end 30 ns after their edge. The budgets are those of the plan for a 2-core machine, in wall minutes for the serial steps and in core-minutes for the parallel ones.

| Step | Budget | Before (eb2c4a7) | After (21a5f2b) |
|---|---|---|---|
| set-up and build, sky130 (serial) | 4 min wall | not timed | 32 s set-up, then the build inside the next line |
| pytest (serial, on every core) | 4 min wall | 140 s wall at 4d76a74, at most three ngspice runs at once | 66 s wall for build and tests, 865 passed and 3 listed misses |
| DRC, LVS and extraction, four cells | 3 core-min | 14 s wall | 16 s wall |
| spec benches with the equal-droop search, sky130 | 38 core-min | 59.7 core-min (583 s wall) | 43.4 core-min (364 s wall) |
| faults, sky130 (three layout faults) | 9 core-min | 11 s wall | 14 s wall |
| sign-off, sky130 | 50 core-min | about 61 core-min | about 45 core-min (379 s wall) |

The spec benches are still over their line after this change, by 5.4 core-minutes. The bench times are listed in the following table.

| Bench | Runs | Before, summed (s) | Before, longest (s) | After, summed (s) | After, longest (s) |
|---|---|---|---|---|---|
| edge, extracted clkout | 5 | 155 | 31 | 167 | 37 |
| didt, extracted slewpad and refpad, with 30 mismatch samples | 35 | 1690 | 56 | 1916 | 77 |
| droop (before: droop.sp, clkdroop.sp and the search) | 5 | 1707 | 352 | 155 | 34 |
| refdroop, clkdroop.sp and refdroop.sp | 5 | in droop | in droop | 340 | 78 |
| dc | 5 | 7 | 1 | 8 | 2 |
| pdn | 5 | 20 | 4 | 21 | 5 |

Before, the droop command's runs split into droop.sp at 30 to 33 s a corner, clkdroop.sp at 15 to 17 s and the search at 286 to 304 s (11 counts of two single-edge transients of refpad with the bank of 511 extracted units, about 13 s a transient, and an AC run). After, clkdroop.sp takes 12 to 16 s and refdroop.sp 49 to 64 s a corner, for the recorded pair (two counts, four transients) and the AC run. Every corner gave `refdroop_recorded = 1` and `refdroop_runs = 2`. The full search of `make refpair` took 1573 s summed over the five corners (286 to 330 s each, 11 counts a corner) before the transients were shortened.

The didt bench is the rest of the overrun. Its summed time grew although each run is shorter, and the same tt deck took 38.6 s in one run alone and 48.2 s in another, so the difference is within the machine's spread. Each didt run simulates both extracted drivers, 9,200 wire resistors together, at 2.65 Newton iterations a time point and 9.5 ms an iteration at tt, on steps that the 20 ps largest step sets (1,322 time points over 26 ns). The KLU solver did not find the operating point of that netlist. The largest step is now 25 ps, which is measured in section 2.

## 2 Step sizes

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %. The droop bench steps at most 100 ps, which read the extracted clkout's droop at tt as 1.929 % against 1.922 % at 20 ps, in 63 s against about 290 s.

The didt bench reads its currents on a 5 ps grid. On the extracted cells at tt (the first didt run of the hand sizing, 55 ns long) a 5 ps largest step took 438 s of CPU time and gave a ratio of 0.06321 and a vss_ratio of 0.09408, against 131 s, 0.06326 and 0.09482 at 20 ps. On the deck of the run after (section 1), copied from its tt and ss folders and run again with other largest steps, the figures were as listed in the following table.

| Largest step | tt ratio | tt vss_ratio | ss ratio | ss vss_ratio |
|---|---|---|---|---|
| 20 ps (CI run) | 0.07461 | 0.11806 | 0.09113 | 0.12572 |
| 25 ps | 0.07450 | 0.11824 | 0.09139 | 0.12548 |
| 30 ps | 0.07253 | 0.11820 | 0.09147 | 0.12550 |
| 50 ps (deck of eb2c4a7) | 0.07116 | 0.11822 | not run | not run |

At 25 ps no ratio moved by more than 0.3 %, while 30 ps moved the tt ratio by 2.8 %, so the bench steps at most 25 ps. Moving the edges from 5 ns and 15 ns apart to 2 ns and 12 ns apart moved the extracted ratios of the run before by at most 1.3 % over the five corners (0.07535 to 0.07461 at tt, 0.06957 to 0.07045 at slow_cold), which is the spread that the time points' placement alone gives.
