# Least-area optimiser against a coarse grid sweep, SKY130

## 1 Comparison

The optimiser of `saaslewpadsizer/optimise/` (one module then) and a coarse grid sweep over the same variables size clkout for the least layout area in one run. Both use the parameterised bench decks of `saaslewpadsizer/paramnet.py`, each row's binding corner, the guard bands of `optimise.BANDS` and the rule of `optimise.shortfall`, and the point that each one returns is judged at every corner of the configuration (tt, ss, ff, fast_hot, slow_cold). A run is one ngspice process, and a candidate evaluation is one sizing simulated at one bench and corner, inside a batch or on its own netlists. The figures of the run are listed in the following table.

| Method | Least area at every corner (µm²) | N | Fingers p/n | Ladders p/n (µm) | Units | Runs | Candidate evaluations | Core-minutes | Wall minutes |
|---|---|---|---|---|---|---|---|---|---|
| Optimiser | 3204.0 | 2 | 26/10 | 3.25/7.15 | 1 | 275 | 2137 | 18.2 | 9.1 |
| Sweep | 3297.6 | 3 | 18/6 | 0.55/6.25 | 1 | 422 | 3907 | 35.8 | 17.6 |
| Sweep over optimiser | 1.029 | | | | | 1.53 | 1.83 | 1.96 | |

The sweep used 1.53 times the runs and 1.83 times the candidate evaluations of the optimiser, and its least area is 2.9 % larger. The optimiser's chosen point, the least peak dI/dt at ff within 2 % of its least area, is N = 2 with 26/10 fingers, ladders of 3.8/8.1 µm and one unit (3222.0 µm², 0.0304 A/ns). The sweep's point has a peak of 0.0387 A/ns at ff.

## 2 Optimiser

The optimiser side calls `optimise.Search.run` as `optimise.size` does, with the configuration's corners, the sizing form of `designs/sky130/sizing.json`, the bound of 400 runs and 3 workers. Its fault predictions and refdroop bank are left out, because they follow the choice of a point and are no part of the search. The run counts include the model screen's runs, the decap unit runs, the DC tables, the finalists and the chosen point's re-run on its plain netlists. The sizing goes to the run folder, never to `designs/`.

## 3 Sweep

The sweep covers the optimiser's five variables at every segment count on the grid of the following table, 108 points a segment count and 756 in all.

| Variable | Grid |
|---|---|
| N | 2 to 8 |
| pfet and nfet fingers of 5 µm per segment | the DC least on a step of 2 and the next count, each side |
| p and n ladder resistor length | 0.55, 6.25 and 12.0 µm, the ends and middle of the optimiser's range |
| decap units | 1, 2 and 4 |

The DC least of each segment count comes from one DC table at ss over the even finger counts up to 600 µm a side, each probe with equal p and n counts, and the least count of each side is taken by the optimiser's own rule (`Search.dc_least`). The grid points take their DC figures from that table. Every point then runs at the binding corner of each row (edge at ss, droop at ff, pdn at slow_cold, didt at fast_hot and tt) in batches of at most 10 candidates of one N, the size of one population of the optimiser, and on the same parameterised clkout of 64 units. The sweep has no model screen. The least-area point that meets every row at its binding corner runs on its plain netlists at every corner (25 runs), as the optimiser's chosen point does, and the next point by area is tried if it misses a row, three at most. The first point met every row.

## 4 Run

Every figure of this report comes from one run of the following command on 3 workers, started at 02:52 UTC on 2026-12-23 by the machine's clock, which took 26.7 minutes of wall time.

```
.venv/bin/python studies/optimiser_vs_sweep/run.py --out /tmp/ovs_run
```

No run failed. One candidate of the optimiser failed inside its batch, and none of the sweep's. The figures are in `figures.json` beside this report, a generated file. The chosen sizings are `/tmp/ovs_run/optimiser/sizing.json` and `/tmp/ovs_run/sweep/sizing.json`, every candidate's figures are in `candidates.json` beside each one, and the run folders are below them. `run.py --summary studies/optimiser_vs_sweep/figures.json` prints the comparison again without running.

## 5 Best of each segment count

The least area that meets every row at its binding corner, for each segment count, is listed in the following table. The sweep's DC least counts are those of its table on the step of 2.

| N | Optimiser fingers p/n | Optimiser ladders p/n (µm) | Optimiser area (µm²) | Sweep DC least p/n | Sweep ladders p/n (µm) | Sweep area (µm²) |
|---|---|---|---|---|---|---|
| 2 | 26/10 | 2.75/6.15 | 3186.0 | 26/10 | none feasible | |
| 3 | 20/8 | 1.9/5.45 | 3366.0 | 18/6 | 0.55/6.25 | 3297.6 |
| 4 | 14/6 | 3.2/6.4 | 3405.6 | 14/6 | 0.55/6.25 | 3402.0 |
| 5 | 12/6 | 1.45/2.35 | 3466.8 | 12/4 | 0.55/6.25 | 3538.8 |
| 6 | 9/4 | 2.2/1.85 | 3542.4 | 10/4 | none feasible | |
| 7 | 8/3 | 1.25/3.1 | 3582.0 | 8/4 | none feasible | |
| 8 | 8/4 | 1.15/3.15 | 3772.8 | 8/4 | none feasible | |

Every best point of either method has one decap unit. Of the sweep's 756 points, 22 met every row at its binding corner (2 at N = 3, 8 at N = 4, 12 at N = 5).

## 6 Notes

The sweep loses at N = 2 because its ladder grid steps over the feasible window. Every point with a 0.55 µm p ladder misses droop_pct at ff and every point with a longer one misses tplh_ns at ss, while the optimiser's feasible points at N = 2 have p ladders of 1.45 to 4.8 µm. At N = 6 to 8 the shortest ladder pair misses droop_pct and every other pair misses an edge or delay row at ss. The sweep's least area therefore sits at N = 3, where its DC table on the step of 2 gives 18/6 fingers against the optimiser's 20/8.

The run ratio depends on the batch size. The sweep's batches hold up to 10 candidates like the optimiser's populations, so the ratio of candidate evaluations (1.83) is the steadier measure of the work. Core-minutes are CPU time of the ngspice processes on a machine shared with other runs, and they move with its load.

The sweep's wall time is set by drawing the areas of its 756 points in the study's own process (17.0 CPU minutes), which runs beside ngspice. Its 35.8 core-minutes alone need about 12 minutes on 3 workers.

The optimiser's least area at the binding corners is 3186.0 µm² (N = 2, 26/10 fingers, ladders 2.75/6.15 µm). That point was not among its finalists, which are taken by peak dI/dt within 2 % of the least area, so it was not run at every corner. Its least area at every corner, 3204.0 µm², is a finalist judged on the batched decks, while the chosen point and the sweep's point were judged on their plain netlists.
