# Least-area optimiser, SKY130

## 1 Method

`saaslewpadsizer size` sizes clkout for the least layout area (`layout.area_um2` of clkout, that is slewpad plus K decap units, drawn without GDS). The variables are the segment count N (2 to 8), the pfet and nfet fingers per segment at a fixed finger width of 5 µm (clear of 3.0 to 3.3 µm, where the kit's pfet model gives up to 1.9 times the current per µm), the two ladder resistor lengths (0.55 to 12 µm on a 0.05 µm grid) and the unit count K (1 up to the resonance bound of `model.decap_ceiling`, at most 64). Among candidates within 2 % of the least area, the one with the least peak slewpad dI/dt at ff (the larger of its VDD and VSS figures of the didt bench) is chosen.

The integer space is small and each step is monotonic, so the search is a bounded enumeration over N rather than a scipy search. A differential evolution per N would spend its runs on ladder lengths that a bisection settles in eight model calls. For each N the steps are as follows:

1. The finger counts start from the model's on-resistance at ss (eq. 2 and 3 with the pin resistances in series) and are stepped one finger at a time on the dc bench at ss until the least count that meets voh_drop_v and vol_v is found on each side.
2. Both ladders are bisected at once on `model.predict` at ss for the longest resistors that meet the edge rows with the guard band. The edge bench then runs at ss. A miss scales that side's limits by the predicted over simulated figure and the bisection runs again, at most twice.
3. K is first tried at one unit on the droop bench at ff. A miss brackets K with the charge rule's starting value and then the resonance bound, and bisects.
4. Every bench runs at its binding corner. The candidates that meet every row are shortlisted by area, and the finalists run at tt, ss and ff.
5. The chosen point is run again at every corner, in fresh folders, and must meet every row before `sizing.json` is written.

The binding corners are listed in the following table.

| Bench | Rows | Corner |
|---|---|---|
| edge | rise_ns, fall_ns, tplh_ns, tphl_ns | ss |
| dc | voh_drop_v, vol_v | ss |
| pdn | resonance_mhz | ss |
| droop | droop_pct | ff |
| didt | didt_ratio, didt_vss_ratio | ff |

Every bench is the deck of `benches/` behind `ngspice.header` and `ngspice.parameters` of the corner, on the schematic netlists of `netlist.cell_lines`. The mismatch rows and ref_decap_units stay with sign-off.

## 2 Guard band and failed runs

The extracted edges and delays of the hand sizing are about 30 % slower than its schematic (doc/sizing-sky130.md, section 3), so every edge and delay figure is multiplied by 1.30 before it is compared with its limit. Every other row is judged at its limit on the schematic.

A run with an ngspice error, a failed measure, a missing figure or a value that is not finite is infeasible. Its shortfall is a finite penalty of 10 limits, never a NaN, and the run is counted. The search is bounded by a count of ngspice runs (400 by default and at most), which includes the small model runs. Fifteen runs are held back for the final re-run. A search that reaches the bound, or in which no candidate meets the rows, ends with an error and writes no file.

## 3 Output

The written file keeps every key of the hand sizing and adds a `search` record, whose fields are listed in the following table.

| Field | Contents |
|---|---|
| runs, max_runs | ngspice runs used and the bound |
| core_minutes | CPU time of the ngspice processes |
| failed_runs, model_failures, infeasible | failed runs, model calls without an edge, points that missed a row |
| guard_band | 1.30 on edges and delays, 1.0 elsewhere |
| decap | unit capacitance, resonance bound, charge-rule starting value in pF and in units |
| figures | every bench figure of the re-run at tt, ss and ff |
| best_of_each_n | each N's candidate with its area and peak dI/dt at ff |

## 4 SKY130 result

The figures of this section come from one run of the following command, which took 51 s of wall time with 3 workers.

```
.venv/bin/python -m saaslewpadsizer size signoff/clkout_sky130.limits.toml --out /tmp/sized/sizing.json
```

It used 162 of the 400 runs (53 model runs, 109 bench runs) and 1.12 core-minutes. No run failed, and 14 points missed a row. The decap unit measured 3.82 pF, which allows 63 units below the 243 pF resonance bound. The charge rule gives 115 pF (31 units) as the starting value, and one unit already holds the droop row at ff.

The chosen point is compared with the hand sizing in the following table.

| Quantity | Hand sizing | Optimiser |
|---|---|---|
| N | 5 | 3 |
| pfet, nfet fingers of 5 µm per segment | 12, 4 | 16, 6 |
| Wp, Wn (µm) | 300, 100 | 240, 90 |
| p, n ladder resistor (µm) | 2, 5 | 3.4, 8.65 |
| decap units | 8 | 1 |
| clkout area (µm²) | 10964 | 2884 |

N = 2 had the least area (2848 µm²), and N = 3 lies within 2 % of it with a lower peak dI/dt at ff, so it was chosen. The best candidate of each N is listed in the following table. Each met every row at its binding corner.

| N | Fingers p/n | Ladders p/n (µm) | Area (µm²) | Peak dI/dt at ff (A/ns) |
|---|---|---|---|---|
| 2 | 23/8 | 4.25/10.75 | 2848 | 0.0306 |
| 3 | 16/6 | 3.4/8.65 | 2884 | 0.0303 |
| 4 | 12/4 | 2.8/7.4 | 2932 | 0.0308 |
| 5 | 10/4 | 2.3/6.2 | 3010 | 0.0294 |
| 6 | 8/3 | 1.95/5.4 | 3042 | 0.0392 |
| 7 | 7/3 | 1.65/4.75 | 3204 | 0.0408 |
| 8 | 6/2 | 1.4/4.15 | 3162 | 0.0314 |

The re-run of the chosen point gave the schematic figures in the following table.

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns | voh_drop_v | vol_v | droop_pct | resonance_mhz | ratio | vss_ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.53 | 2.47 | 3.35 | 3.41 | 0.253 | 0.211 | 1.95 | 395 | 0.085 | 0.129 |
| ss | 3.25 | 3.27 | 4.26 | 4.40 | 0.376 | 0.341 | 1.36 | 404 | 0.084 | 0.117 |
| ff | 2.00 | 2.00 | 2.67 | 2.78 | 0.181 | 0.152 | 3.84 | 382 | 0.084 | 0.120 |

The DC rows carry no band, and voh_drop_v at ss sits 6 % under its limit, so the extracted layout's rail resistance may take it over. With one unit, the decap_removed fault is expected not to fail droop_pct.
