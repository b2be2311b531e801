# Benches at the crossings of the specified ranges

## 1 Crossings

The locked corners of `signoff/clkout_sky130.limits.toml` pair slow transistors with low VDD, high temperature and high passives, and fast transistors with the opposite. The ranges of the specification (VDD 3.0 to 3.6 V, -40 to 125 °C, every process and passive corner) also allow the four crossings of the following table. Each is a `saaslewpadsizer.spec.Corner` with the `[corner.params]` of the locked corners, which are equal in the three of them, and with res and cap both low or both high, as the sky130 header swaps both files at once.

| Crossing | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| slow_cold | ss | 3.0 | -40 | high |
| fast_hot | ff | 3.0 | 125 | low |
| ss_low | ss | 3.0 | 125 | low |
| ff_high | ff | 3.6 | -40 | high |

`crossing` in `run.py` builds each one and refuses a crossing outside the ranges of the locked corners, an unknown process or passive corner, a name that is not a word or is the name of a locked corner, and locked corners whose parameters differ.

## 2 Runs

Every figure of sections 3 and 4 comes from one command, which made 35 runs (five benches at the four crossings and at tt, ss and ff, 3 workers, one ngspice thread a run, no failed run) in 10 s:

```
.venv/bin/python studies/crossings/run.py --out /tmp/crossings_study
```

Each deck is the bench of `benches/` behind `ngspice.header` and `ngspice.parameters` of its corner, with its `.include package.spice` line pointed at `benches/package.spice` and the committed schematic netlists of `designs/sky130/` included. The benches and their cells are listed in the following table.

| Bench | Cells | Figures |
|---|---|---|
| edge.sp | slewpad, decapunit, clkout | rise_ns, fall_ns, tplh_ns, tphl_ns |
| didt.sp | slewpad, refpad | ratio, vss_ratio |
| dc.sp | slewpad, decapunit, clkout | voh_drop_v, vol_v |
| droop.sp | slewpad, decapunit, clkout | droop_pct |
| pdn.sp | slewpad, decapunit, clkout | resonance_mhz |

The figures are read with `ngspice.parse`, so a run with an error line or a missing figure is counted as failed and the command ends with status 1. It also ends with status 1 when a crossing misses a row on the schematic. The run folders are `/tmp/crossings_study/runs/run_0001` to `run_0035` (five a corner, in the order tt, ss, ff, slow_cold, fast_hot, ss_low, ff_high) and the figures are in `/tmp/crossings_study/results.json`. The extracted figures of section 4 are read from sign-off's `build/signoff/clkout_sky130/spec/values.csv`.

## 3 Schematic figures

The schematic figures at every corner are listed in the following table, with the crossing nearest each limit and its margin as a share of the limit.

| Row | Limit | tt | ss | ff | slow_cold | fast_hot | ss_low | ff_high | Binding crossing | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| didt_ratio | ≤ 0.5 | 0.06746 | 0.06782 | 0.0663 | 0.05452 | 0.07337 | 0.07316 | 0.06684 | fast_hot | 85 % |
| didt_vss_ratio | ≤ 0.5 | 0.1166 | 0.1036 | 0.1061 | 0.1009 | 0.1078 | 0.1081 | 0.1065 | ss_low | 78 % |
| rise_ns | ≤ 5 | 2.576 | 3.248 | 2.092 | 2.862 | 2.692 | 2.832 | 2.403 | slow_cold | 43 % |
| fall_ns | ≤ 5 | 2.380 | 3.144 | 1.953 | 2.502 | 2.648 | 2.747 | 2.246 | ss_low | 45 % |
| tplh_ns | ≤ 6 | 3.272 | 4.173 | 2.601 | 3.711 | 3.470 | 3.784 | 2.899 | ss_low | 37 % |
| tphl_ns | ≤ 6 | 3.241 | 4.180 | 2.655 | 3.450 | 3.575 | 3.805 | 2.918 | ss_low | 37 % |
| droop_pct | ≤ 10 | 3.478 | 1.793 | 5.277 | 3.662 | 2.269 | 2.009 | 5.026 | ff_high | 50 % |
| voh_drop_v (V) | ≤ 0.4 | 0.2001 | 0.2937 | 0.1438 | 0.1920 | 0.2572 | 0.2937 | 0.1438 | ss_low | 27 % |
| vol_v (V) | ≤ 0.4 | 0.1888 | 0.3016 | 0.1366 | 0.1683 | 0.2678 | 0.3016 | 0.1366 | ss_low | 25 % |
| resonance_mhz | ≥ 100 | 243.5 | 240.7 | 246.3 | 237.9 | 249.2 | 249.2 | 237.9 | slow_cold, ff_high | 138 % |

No crossing misses a row on the schematic. Two rows are set by a crossing rather than by a locked corner. didt_ratio is largest at fast_hot (0.0734 against 0.0678 at ss), because hot ff transistors at 3.0 V lower refpad's VDD dI/dt to 31 % of its ff figure and slewpad's only to 34 %. resonance_mhz is least at slow_cold and ff_high (237.9 MHz against 240.7 MHz at ss), the two crossings with high passives at -40 °C. Every other row stays set by a locked corner (ss for the edges, delays and DC levels, tt for didt_vss_ratio, ff for droop).

The DC figures at ss_low equal those at ss, and those at ff_high equal ff, because the gate ladders carry no current at DC and the passive corner cannot move VOH or VOL. refpad's dI/dt at ss_low also equals its figure at ss (0.1128 A/ns), since refpad holds no resistor of the kit. Low passives raise slewpad's VDD dI/dt at ss from 7.65 to 8.25 mA/ns, which moves the ratio from 0.0678 to 0.0732 (8 %).

## 4 Estimate after extraction

Sign-off has no extracted run at the crossings. Each crossing's extracted figure is therefore estimated by scaling its schematic figure with the growth from schematic to extracted seen at the locked corners. The growth at ss and the growth least in the row's favour over tt, ss and ff are listed in the following table, with the extracted figures of sign-off and the estimate at the binding crossing.

| Row | Extracted tt | Extracted ss | Extracted ff | Growth at ss | Worst growth | Binding crossing | Estimate, ss growth | Estimate, worst growth |
|---|---|---|---|---|---|---|---|---|
| didt_ratio | 0.06301 | 0.06785 | 0.07053 | 1.000 | 1.064 (ff) | fast_hot | 0.0734 | 0.0781 |
| didt_vss_ratio | 0.09499 | 0.09499 | 0.1041 | 0.917 | 0.981 (ff) | ss_low | 0.0990 | 0.1060 |
| rise_ns | 3.104 | 3.844 | 2.499 | 1.184 | 1.205 (tt) | slow_cold | 3.389 | 3.450 |
| fall_ns | 2.888 | 3.758 | 2.334 | 1.195 | 1.213 (tt) | ss_low | 3.283 | 3.333 |
| tplh_ns | 4.203 | 5.367 | 3.347 | 1.286 | 1.287 (ff) | ss_low | 4.867 | 4.870 |
| tphl_ns | 4.156 | 5.407 | 3.364 | 1.294 | 1.294 (ss) | ss_low | 4.922 | 4.922 |
| droop_pct | 1.922 | 0.9436 | 2.960 | 0.526 | 0.561 (ff) | ff_high | 2.645 | 2.819 |
| voh_drop_v (V) | 0.2324 | 0.3274 | 0.1753 | 1.115 | 1.219 (ff) | ss_low | 0.3274 | 0.3581 |
| vol_v (V) | 0.2298 | 0.3450 | 0.1766 | 1.144 | 1.293 (ff) | ss_low | 0.3450 | 0.3899 |
| resonance_mhz | 237.9 | 235.2 | 243.5 | 0.977 | 0.977 (ss) | slow_cold | 232.5 | 232.5 |

At ss the extracted edges are 18 to 20 % slower than the schematic and the delays 29 % slower. The same growth leaves every crossing inside every row, and so does the worst growth of the three locked corners. The estimate nearest a limit is vol_v at ss_low with the ff growth (0.390 V). ss_low is the DC condition of ss itself, however, so its extracted VOL is sign-off's 0.345 V at ss and the estimate with the ff growth overstates it. The extracted edges and delays stay set by ss (tplh 5.37 ns and tphl 5.41 ns against an estimate of at most 4.92 ns at ss_low). didt_ratio after extraction is estimated at 0.073 to 0.078 at fast_hot, above the 0.0705 of sign-off's worst locked corner and far from 0.5. resonance_mhz is estimated at 232.5 MHz at slow_cold and ff_high, below sign-off's 235.2 MHz at ss and far above 100 MHz.

These estimates assume that the wiring of the layout scales each figure by the same factor at a crossing as at a locked corner. They are not extracted runs.
