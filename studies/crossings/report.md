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

## 5 SG13G2

### 5.1 Crossings

The locked corners of `signoff/clkout_sg13g2.limits.toml` (kit `ihp-sg13g2`) are tt with typical passives, ss at 3.0 V and 125 °C with wcs passives, and ff at 3.6 V and -40 °C with bcs passives. With `--kit sg13g2` the study builds the four crossings of the following table, each with the `[corner.params]` of the locked corners.

| Crossing | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| slow_cold | ss | 3.0 | -40 | wcs |
| fast_hot | ff | 3.0 | 125 | bcs |
| ss_bcs | ss | 3.0 | 125 | bcs |
| ff_wcs | ff | 3.6 | -40 | wcs |

With `--grid` the study runs instead every ss and ff corner at the ends of the VDD and temperature ranges with both passive corners, 14 crossings besides the locked ss and ff. The four crossings above keep their names in the grid, and the others are named by process, supply, temperature and passives (`ss_highv_cold_bcs` is ss at 3.6 V and -40 °C with bcs passives). tt, sf and fs, 3.3 V and temperatures inside the range are not part of the grid.

The SG13G2 header loads cornerRES and cornerCAP apart, but res and cap are kept equal as on SKY130. The kit's resistors (rppd) sit only in slewpad's gate ladders and its capacitors (cap_cmim) only in the single 10 µm decaptile, and `studies/crossings/split.py` (section 5.5) shows that the cap corner moves no figure but droop_pct, and that one by at most 1 %. The resistor corner is covered by the grid. `crossing` refuses sky130's passive names on this kit, and the slow_cold and fast_hot it builds are equal to the `[[corner]]` tables of `signoff/clkout_sg13g2.toml` (`tests/test_crossings.py`).

### 5.2 Runs

The runs of this section are listed in the following table. Each used 3 workers and one ngspice thread a run, and none failed.

| Command | Runs | Wall time | Figures |
|---|---|---|---|
| `.venv/bin/python studies/crossings/run.py --kit sg13g2 --out /tmp/crossings_sg13g2_study` | 35 | 14 s | section 5.3 |
| `.venv/bin/python studies/crossings/run.py --kit sg13g2 --grid --out /tmp/crossings_sg13g2_grid` | 85 | 30 s | section 5.4 |
| `.venv/bin/python studies/crossings/split.py /tmp/crossings_sg13g2_split` | 40 | 14 s | section 5.5 |

The netlists are those of `designs/sg13g2/` at commit e46368d, the first optimiser sizing of SG13G2 (2 segments, fingers 25/8, ladders 5.65/18.6 µm, one decaptile), which was sized with fast_hot and slow_cold as its only crossings. The same netlists copied to a scratch folder and given with `--designs` produced the same table as the first command. Every run's `.spiceinit` loads the four OSDI models of the kit (`ngspice.init("sg13g2")`, through the kit given to `ngspice.Batch`). Three runs of the first command (dc at slow_cold and ff_wcs, pdn at fast_hot) print OSDI warnings that a node of an rppd instance in slewpad's ladder is above the model's vmax. `ngspice.parse` does not count these warnings as errors, and they were not looked into further. There are no layouts of this kit yet, so no extracted figure is read and the estimate of section 4 is not made.

### 5.3 Schematic figures

The schematic figures at every corner are listed in the following table. It gives the locked corner nearest each limit, the crossings nearer the limit than every locked corner (the crossings that bind the row), and the crossing nearest the limit with its margin as a share of the limit.

| Row | Limit | tt | ss | ff | slow_cold | fast_hot | ss_bcs | ff_wcs | Worst locked | Binds | Nearest crossing | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| didt_ratio | ≤ 0.5 | 0.08927 | 0.1015 | 0.07753 | 0.07946 | 0.1076 | 0.1160 | 0.08029 | ss | fast_hot, ss_bcs | ss_bcs | 77 % |
| didt_vss_ratio | ≤ 0.5 | 0.1412 | 0.1472 | 0.1379 | 0.1458 | 0.1275 | 0.1572 | 0.1325 | ss | ss_bcs | ss_bcs | 69 % |
| rise_ns | ≤ 5 | 1.971 | 2.632 | 1.583 | 2.150 | 2.135 | 2.441 | 1.719 | ss | none | ss_bcs | 51 % |
| fall_ns | ≤ 5 | 1.913 | 2.630 | 1.491 | 2.032 | 2.170 | 2.442 | 1.634 | ss | none | ss_bcs | 51 % |
| tplh_ns | ≤ 6 | 3.083 | 4.087 | 2.435 | 3.379 | 3.399 | 3.844 | 2.625 | ss | none | ss_bcs | 36 % |
| tphl_ns | ≤ 6 | 3.173 | 4.243 | 2.533 | 3.407 | 3.528 | 3.974 | 2.715 | ss | none | ss_bcs | 34 % |
| droop_pct | ≤ 10 | 3.409 | 2.048 | 6.123 | 3.887 | 2.606 | 2.238 | 5.530 | ff | none | ff_wcs | 45 % |
| voh_drop_v (V) | ≤ 0.4 | 0.1979 | 0.3231 | 0.1339 | 0.2346 | 0.2227 | 0.3231 | 0.1339 | ss | none | ss_bcs | 19 % |
| vol_v (V) | ≤ 0.4 | 0.1664 | 0.2707 | 0.1166 | 0.1454 | 0.2307 | 0.2707 | 0.1166 | ss | none | ss_bcs | 32 % |
| resonance_mhz | ≥ 100 | 433.1 | 469.5 | 408.9 | 448.4 | 443.2 | 469.5 | 408.9 | ff | none | ff_wcs | 309 % |

No crossing misses a row on the schematic. Two rows are bound by crossings, both far inside their limit. didt_ratio is largest at ss_bcs (0.1160) and then at fast_hot (0.1076), against 0.1015 at ss. didt_vss_ratio is largest at ss_bcs (0.1572 against 0.1472 at ss). At ss_bcs the bcs ladders raise slewpad's VDD dI/dt from 9.15 to 10.46 mA/ns and its VSS dI/dt from 9.39 to 10.02 mA/ns, while refpad, which holds no resistor of the kit, stays at its ss figures (90.1 and 63.8 mA/ns). At fast_hot refpad falls to 28 % of its ff VDD dI/dt (131.1 against 464.2 mA/ns) and slewpad only to 39 % (14.11 against 35.99 mA/ns).

slow_cold and ff_wcs bind no row. droop_pct at ff_wcs (5.53 %) stays below ff (6.12 %). resonance_mhz at ff_wcs equals ff and at ss_bcs equals ss, because the passive corner moves the resonance by less than the 1.2 % step of the pdn sweep. As on SKY130, the DC figures at ss_bcs equal those at ss and at ff_wcs those at ff.

### 5.4 Every corner at the range ends

The grid binds the same two rows as section 5.3 and no other, but with more corners. These are listed in the following table with each binding corner's figure. Every other row is set by a locked corner, and no corner of the grid misses a row.

| Row | Limit | Worst locked | Binding corners of the grid |
|---|---|---|---|
| didt_ratio | ≤ 0.5 | ss 0.1015 | ss_bcs 0.1160, ss_highv_hot_bcs 0.1115, fast_hot 0.1076 |
| didt_vss_ratio | ≤ 0.5 | ss 0.1472 | ss_highv_cold_bcs 0.1692, ss_lowv_cold_bcs 0.1681, ss_bcs 0.1572, ss_highv_cold_wcs 0.1496, ff_lowv_cold_bcs 0.1484 |

didt_ratio is largest at ss_bcs over the whole grid. didt_vss_ratio is largest at ss_highv_cold_bcs (ss, 3.6 V, -40 °C, bcs), 15 % above ss and 8 % above ss_bcs, where slewpad's VSS dI/dt is 30.4 mA/ns against refpad's 179.5 mA/ns.

### 5.5 res and cap apart

`split.py` runs each crossing of section 5.1 twice more, once with the other res corner and once with the other cap corner. A changed cap corner leaves every figure of section 5.3 as it was at four significant digits except droop_pct, which moves from 5.530 to 5.585 % at ff_wcs with bcs capacitors and by at most 0.003 points at the other three crossings. A changed res corner gives the figures of the grid or locked corner with that resistor corner on both, within 0.01 % for every row but droop_pct, which differs by at most 0.005 points. Two split corners come out beyond every locked corner and the whole grid, each by a trace. ss at 3.0 V and 125 °C with wcs resistors and bcs capacitors has a rise of 2.63186 ns and a tphl of 4.24306 ns, against 2.631814 and 4.243055 ns at ss. ff at 3.6 V and -40 °C with bcs resistors and wcs capacitors has a droop of 6.128 %, against 6.123 % at ff.

### 5.6 Corners for sign-off

By the rule of section 3, a crossing that binds a row must be a `[[corner]]` of `signoff/clkout_sg13g2.toml`. It held fast_hot and slow_cold when these runs were made, and ss_bcs and ss_highv_cold_bcs were added after them. The following table lists what the runs of this section ask of it.

| Corner | Process | VDD (V) | Temperature (°C) | Passives | Binds | In the configuration |
|---|---|---|---|---|---|---|
| ss_bcs | ss | 3.0 | 125 | bcs | didt_ratio (largest of the grid), didt_vss_ratio | added |
| ss_highv_cold_bcs | ss | 3.6 | -40 | bcs | didt_vss_ratio (largest of the grid) | added |
| fast_hot | ff | 3.0 | 125 | bcs | didt_ratio | yes |
| slow_cold | ss | 3.0 | -40 | wcs | none | yes |
| ff_wcs | ff | 3.6 | -40 | wcs | none | no |

ss_bcs and ss_highv_cold_bcs together hold the largest figure of every row that the grid binds. The other binding corners of section 5.4 (ss_highv_hot_bcs, ss_lowv_cold_bcs, ss_highv_cold_wcs and ff_lowv_cold_bcs) lie between these and the locked corners on these netlists.

### 5.7 The re-sized block

With ss_bcs and ss_highv_cold_bcs added, the block was sized again (N = 2, fingers 26/8, ladders 5.3/20.8 µm, one 10 µm tile, the netlists of commit 5ec0026). Both commands of section 5.2 were run again on those netlists, with 35 and 85 runs and none failed:

```
.venv/bin/python studies/crossings/run.py --kit sg13g2 --out /tmp/xs2
.venv/bin/python studies/crossings/run.py --kit sg13g2 --grid --out /tmp/xs2grid
```

No crossing misses a row, and again only the two dI/dt rows are bound by crossings. The largest figures are listed in the following table.

| Row | Worst locked | Largest of the four crossings | Largest of the grid |
|---|---|---|---|
| didt_ratio | ss 0.1048 | ss_bcs 0.1201 | ss_bcs 0.1201 |
| didt_vss_ratio | ss 0.1461 | ss_bcs 0.1484 | ss_lowv_cold_bcs 0.1579 (ss_highv_cold_bcs 0.1552) |

On this block the largest didt_vss_ratio of the grid moved from ss_highv_cold_bcs to ss_lowv_cold_bcs (ss, 3.0 V, -40 °C, bcs), which held 0.1681 against 0.1692 on the first block. Both are therefore corners of `signoff/clkout_sg13g2.toml`, and the block was sized once more with all eight corners, which chose the same point.

## 6 SKY130 netlists after the decaptile change

The figures of sections 2 to 4 predate the change of clkout's decap to decaptile cells (commit 19da43d) and are no longer those of `designs/sky130/`. The study was run again on the committed SKY130 netlists, unchanged by the `--kit` option (the 35 decks and `.spiceinit` files were compared byte for byte before and after it was added). Sign-off's `build/signoff/clkout_sky130/spec/values.csv` does not exist on this machine, so `--extracted` was given a placeholder file holding a single made-up line, and only the schematic figures of that run are reported. The command was:

```
.venv/bin/python studies/crossings/run.py --out /tmp/xs_work/sky130_after --extracted /tmp/xs_work/stub_values.csv
```

Its schematic figures are listed in the following table, in the form of section 5.3.

| Row | Limit | tt | ss | ff | slow_cold | fast_hot | ss_low | ff_high | Worst locked | Binds |
|---|---|---|---|---|---|---|---|---|---|---|
| didt_ratio | ≤ 0.5 | 0.07002 | 0.07029 | 0.06681 | 0.07389 | 0.07783 | 0.08326 | 0.06533 | ss | slow_cold, fast_hot, ss_low |
| didt_vss_ratio | ≤ 0.5 | 0.1452 | 0.1300 | 0.1549 | 0.1482 | 0.1486 | 0.1598 | 0.1325 | ff | ss_low |
| rise_ns | ≤ 5 | 2.364 | 3.041 | 1.871 | 2.567 | 2.539 | 2.695 | 2.161 | ss | none |
| fall_ns | ≤ 5 | 1.714 | 2.336 | 1.376 | 1.756 | 2.006 | 2.134 | 1.540 | ss | none |
| tplh_ns | ≤ 6 | 3.367 | 4.258 | 2.698 | 3.796 | 3.537 | 3.816 | 3.066 | ss | none |
| tphl_ns | ≤ 6 | 2.713 | 3.494 | 2.233 | 2.857 | 3.018 | 3.215 | 2.445 | ss | none |
| droop_pct | ≤ 10 | 3.266 | 2.320 | 5.781 | 3.526 | 2.979 | 2.829 | 5.161 | ff | none |
| voh_drop_v (V) | ≤ 0.4 | 0.2235 | 0.3296 | 0.1600 | 0.2148 | 0.2879 | 0.3296 | 0.1600 | ss | none |
| vol_v (V) | ≤ 0.4 | 0.1888 | 0.3015 | 0.1366 | 0.1683 | 0.2678 | 0.3015 | 0.1366 | ss | none |
| resonance_mhz | ≥ 100 | 443.2 | 469.5 | 418.4 | 438.1 | 464.1 | 469.5 | 413.6 | ff | ff_high |

No crossing misses a row. On these netlists ss_low binds didt_ratio and didt_vss_ratio, and ff_high binds resonance_mhz, while neither is a corner of `signoff/clkout_sky130.toml`. The estimate after extraction of section 4 was not redone, because it needs sign-off's extracted figures.

The grid of section 5.1 was run on the same netlists with the same placeholder (`--grid --out /tmp/xs_work/sky130_grid`, 85 runs, 17 s, none failed). It binds the same three rows and no other, and no corner of it misses a row. The largest figure of each is listed in the following table.

| Row | Worst locked | Worst of the grid | Grid corners that bind |
|---|---|---|---|
| didt_ratio | ss 0.07029 | ff_highv_hot_high 0.09459 | 11 of the 14 |
| didt_vss_ratio | ff 0.1549 | ff_lowv_cold_low 0.1748 | ff_lowv_cold_low, ss_lowv_cold_low, ss_highv_cold_low, ss_highv_hot_low, ss_low |
| resonance_mhz | ff 418.4 | ff_high 413.6 | ff_high |
