# CI times

## 1 Measured times

The steps of `.ci/run` were timed on a clean clone of commit 3bba9f6 with an empty HOME, on an 8-core machine, with the packages already installed. The step times are those that `.ci/run` prints, and the check times inside sign-off are those of its report. Each figure is wall time in minutes. The budgets of the plan are in core-minutes for a 2-core machine, so a wall time on 8 cores is at most a quarter of the core-minutes it used.

| Step | Budget (core-minutes) | Measured, 8 cores (minutes) |
|---|---|---|
| install and build, sky130 | 10 | 0.4 for the venv, under 0.1 for netlists and the GDS |
| pytest (124 tests) | 4 | 0.6 |
| DRC, LVS and extraction, sky130 | 10 | 0.15 |
| spec benches, sky130 (edge at 3 corners, extracted) | 20 | 0.9 |
| refdroop search | 8 | not built yet |
| faults, sky130 (three layout faults) | 14 | 0.17 |
| whole CI | 118 | 2.2 |

## 2 Edge bench step

The edge bench limits its largest time step to 20 ps. With its 5 ps print step as the only step, one run on the extracted first sizing at ss took 246 s of CPU time, and with the 20 ps limit it took 64 s, while no figure moved by more than 0.03 %.
