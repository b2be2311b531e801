# CI times

## 1 Measured times

The steps of `.ci/run` were timed on clean clones with an empty HOME, on an 8-core machine with the system packages already installed and no other job running. The step times are those that `.ci/run` prints. The bench times are those of `python -m saaslewpadsizer.runtimes build/signoff/clkout_sky130`, which adds up the wall time of each bench's runs from the time stamps of their decks and logs. Sign-off runs at most one run a core, so a bench's summed time is close to the core-minutes that it used. The machine is a shared virtual one, and the same deck run alone took from 36 to 48 s on different occasions, so a summed figure is good to about 15 %.

The runs compared below are the following.

| Run | Commit | What it holds |
|---|---|---|
| before | eb2c4a7 | `make setup`, `make all` and `signoff run signoff/clkout_sky130.toml` in a clone. The droop command runs the full equal-droop search at every corner, and the didt edges are 15 ns apart from 5 ns on a 20 ps largest step. |
| first | 21a5f2b | `.ci/run`. The refdroop bench decides each corner on its recorded pair, the didt edges are 12 ns apart from 2 ns, and the single-edge transients end 30 ns after their edge. |
| after | 37b3b4e | `.ci/run` on the re-sized block (one 10 µm decap tile). The didt bench steps at most 25 ps and its edges are 10 ns apart. |
| widths | 21bfa00 | `.ci/run` after the least widths, the predriver taper and the sizing check. The block and its benches are those of the run after, and the suite adds the tests of the widths, the ranges and the wide_driver study. |
| two kits | d1d17a4 | `.ci/run` with both configurations. The SKY130 block and its benches are those of the widths run, and SG13G2 is judged on its schematic (section 3). It ran on another day's machine, on which one extracted SKY130 didt deck took 59 s alone. |

The budgets are those of the plan for a 2-core machine, in wall minutes for the serial steps and in core-minutes for the parallel ones. The measured figures are listed in the following table.

| Step | Budget | Before (eb2c4a7) | First (21a5f2b) | After (37b3b4e) | Widths (21bfa00) | Two kits (d1d17a4), SKY130 |
|---|---|---|---|---|---|---|
| set-up (serial) | 4 min wall with the build | not timed | 32 s | 21 s | 18 s | 29 s |
| build and pytest on every core (serial) | 4 min wall | 140 s wall at 4d76a74, at most three ngspice runs at once | 66 s, 865 passed and 3 listed misses | 59 s, 955 passed and 4 listed misses | 80 s, 1262 passed and 5 listed misses | 146 s, 1483 passed and 5 listed misses |
| DRC, LVS and extraction | 3 core-min | 14 s wall, four cells | 16 s wall | 10 s wall, five cells | 12 s wall | 19 s wall |
| spec benches with the equal-droop search | 38 core-min | 59.7 core-min (583 s wall) | 43.4 core-min (364 s wall) | 36.2 core-min (310 s wall) | 35.9 core-min (304 s wall) | 65.8 core-min (543 s wall) |
| faults (three layout faults) | 9 core-min | 11 s wall | 14 s wall | 10 s wall | 11 s wall | 24 s wall |
| sign-off | 50 core-min | about 61 core-min | about 45 core-min (379 s wall) | about 37 core-min (321 s wall) | about 37 core-min (316 s wall) | about 67 core-min (569 s wall) |

Every line is within its budget in the run after and in the widths run. In the two-kit run the SKY130 spec benches took 65.8 core-minutes against the 38 of the budget, with the same decks and netlists as the widths run: the didt bench summed 2761 s, refdroop 504 s, edge 333 s and droop 289 s, each about 1.7 to 1.9 times its widths figure. One extracted didt deck at tt, run alone on that machine after the CI run, took 59 s against 36 to 48 s on the earlier machines. The decks and netlists are unchanged, so the growth is taken to be the machine's, partly from eight runs sharing it at once. The whole run took 774 s of wall time on 8 cores, and `signoff run signoff/clkout_sg13g2.toml` 30 s of it (3.5 core-minutes of benches). In the widths run the didt bench summed 1473 s, refdroop 300 s, edge 185 s and droop 169 s, and other jobs of the same session shared the machine during it. pytest used 4.8 CPU-minutes on 8 workers with each test file on one worker (`-n auto --dist loadfile`, in a run of the suite of commit 24060d4), so 2 cores are expected to need about 2.5 minutes for it. The bench times are listed in the following table.

| Bench | Runs | Before, summed (s) | Before, longest (s) | First, summed (s) | After, summed (s) | After, longest (s) |
|---|---|---|---|---|---|---|
| edge, extracted clkout | 5 | 155 | 31 | 167 | 193 | 40 |
| didt, extracted slewpad and refpad, with 30 mismatch samples | 35 | 1690 | 56 | 1916 | 1436 | 44 |
| droop (before: droop.sp, clkdroop.sp and the search) | 5 | 1707 | 352 | 155 | 191 | 40 |
| refdroop, clkdroop.sp and refdroop.sp | 5 | in droop | in droop | 340 | 321 | 66 |
| dc | 5 | 7 | 1 | 8 | 6 | 1 |
| pdn | 5 | 20 | 4 | 21 | 24 | 5 |

Before, the droop command's runs split into droop.sp at 30 to 33 s a corner, clkdroop.sp at 15 to 17 s and the search at 286 to 304 s (11 counts of two single-edge transients of refpad with the bank of 511 extracted units, about 13 s a transient, and an AC run). In the run after, clkdroop.sp takes 15 to 17 s and refdroop.sp 45 to 50 s a corner, for the recorded pair (two counts, four transients) and the AC run. Every corner gave `refdroop_recorded = 1` and `refdroop_runs = 2`. The full search of `make refpair` that wrote the record of commit f8eb4e1, on the re-sized block, took about 5 minutes on 5 cores (11 counts a corner).

The didt bench is still the largest part. Each run simulates both extracted drivers, about 9,200 wire resistors together in the sizing of the first run, at 2.65 Newton iterations a time point and 9.5 ms an iteration at tt on steps that the largest step sets. The KLU solver did not find the operating point of that netlist.

## 2 Step sizes and windows

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %. The droop bench steps at most 100 ps, which read the extracted clkout's droop at tt as 1.929 % against 1.922 % at 20 ps, in 63 s against about 290 s.

The didt bench reads its currents on a 5 ps grid. On the extracted cells at tt (the first didt run of the hand sizing, 55 ns long) a 5 ps largest step took 438 s of CPU time and gave a ratio of 0.06321 and a vss_ratio of 0.09408, against 131 s, 0.06326 and 0.09482 at 20 ps. On the deck of the first run, copied from its tt and ss folders and run again with other largest steps, the figures were as listed in the following table.

| Largest step | tt ratio | tt vss_ratio | ss ratio | ss vss_ratio |
|---|---|---|---|---|
| 20 ps (first run) | 0.07461 | 0.11806 | 0.09113 | 0.12572 |
| 25 ps | 0.07450 | 0.11824 | 0.09139 | 0.12548 |
| 30 ps | 0.07253 | 0.11820 | 0.09147 | 0.12550 |
| 50 ps (deck of eb2c4a7) | 0.07116 | 0.11822 | not run | not run |

At 25 ps no ratio moved by more than 0.3 %, while 30 ps moved the tt ratio by 2.8 %, so the bench steps at most 25 ps.

Moving the edges from 5 ns and 15 ns apart to 2 ns and 12 ns apart moved the extracted ratios of the run before by at most 1.3 % over the five corners (0.07535 to 0.07461 at tt, 0.06957 to 0.07045 at slow_cold). The latest peak of any didt run of the re-sized block is 7.2 ns after its input edge (slewpad's VDD current at ss, in the `.ci/run` of commit f8eb4e1), so edges 10 ns apart still leave 2.3 ns of window after it. On that run's decks, 10 ns apart moved the ratios by at most 2.0 % (0.07202 to 0.07061 at tt) and the vss_ratios by at most 1.3 %, which is the spread that the time points' placement alone gives.

## 3 SG13G2 schematic run time

The SG13G2 block has no layout yet, so its sign-off runs every bench on the schematic netlists of `designs/sg13g2/`. `signoff run signoff/clkout_sg13g2.toml` on commit e46368d took 33 s of wall time and 2.5 core-minutes on 8 cores, with the equal-droop search run in full at every corner because no pair is recorded before the extracted cells exist.

One schematic didt run at tt of each kit was timed on the decks that `signoff sim signoff/clkout_KIT.toml didt --corner tt --schematic --samples 0` wrote on commit e46368d. Each deck was run five times with `ngspice -b run.sp` in its own folder and with sign-off's `.spiceinit` of its kit, while a size run on 3 workers and two study runs shared the 8 cores. The times are listed in the following table.

| Kit | Models | Wall time a run (s) | CPU time a run (s) |
|---|---|---|---|
| sky130 | BSIM4, built in | 0.74 to 0.76 | 0.71 to 0.73 |
| sg13g2 | PSP 103.6 through OSDI | 1.41 to 1.45 | 1.38 to 1.43 |

An SG13G2 didt run takes 1.9 times as long as SKY130's on the schematic. Applied to the extracted SKY130 didt figures of section 1 (1436 s for 35 runs), the SG13G2 didt runs alone would take about 45 core-minutes once extracted, and the spec benches about 69 core-minutes against the 38 of the budget. That projection assumes an extracted SG13G2 cell of the same size and wire count as SKY130's. It is checked with one timed extracted didt run once the SG13G2 layouts land, before the SG13G2 budget line is set.
