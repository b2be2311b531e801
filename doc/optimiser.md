# Least-area optimiser

## 1 Method

`saaslewpadsizer size` sizes clkout for the least layout area, taken as `layout.area_um2` of clkout (slewpad and its decap tiles as the generator places them, drawn without GDS). It reads the locked limits file and the `[[corner]]` tables of the project's configuration, runs one bounded scipy search for each segment count on parameterised netlists, and writes `sizing.json` with the five netlists beside it. The last predriver stages and the pull devices follow the output widths by the taper of section 1.7. Every other key of the sizing form (`designs/<kit>/sizing.json`: the input stages and gates of the predriver, ladder width, decapunit) is carried over unchanged. decapunit stays the 34 µm MIM square in which refdroop counts the reference's need, and clkout's own decap is an array of `decaptile`, a MIM square of one of the sides 10, 14, 20, 26 and 34 µm. The segments are equal, so the search has no grading parameter. The variables are listed in the following table.

| Variable | Range | Step |
|---|---|---|
| N | 2 to 8 | one search each |
| pfet and nfet fingers of 5 µm per segment | least of section 1.6 to the room above it, at most the widest that the sizing check accepts, each side | 1 |
| p and n ladder resistor length | 0.55 µm to the model's longest passing length (at most 12 µm) | 0.05 µm |
| decap tiles of the 34 µm side | 1 to the resonance bound of `model.decap_ceiling` (64 at most) | 1 to 8, then 10, 12, 16, 20, 24, 32, 40, 48, 64 |
| p and n ladder Cf, only where section 1.4 lets it in | 0 and the kit's drawn MIM values (34.4, 75.6, 132.8, 248.6 and 521.6 fF on SKY130) | one drawn value |

The finger width stays clear of 3.0 to 3.3 µm, where the kit's pfet model draws up to 1.9 times the current per µm. A candidate's area during the search is that of clkout with its capacitance as an array of the smallest tile side that holds it in at most 64 tiles (12 tiles of 10 µm for one 34 µm tile), because the 34 µm tile is taller than slewpad and would hide a Cf row that costs area once the small tile is chosen. Among the candidates within 2 % of the least area, those without Cf come first, and then the one with the least peak slewpad dI/dt at ff (the larger of its VDD and VSS figures of the didt bench) is chosen.

### 1.1 Ladder length and target stagger

The search keeps the two ladder resistor lengths as its variables, and each length sets its ladder's Rg·Cf and so its target stagger. Rg is the resistance of a 0.35 µm wide sky130_fd_pr__res_high_po_0p35 of that length, from one ngspice run over the whole length grid. With a zero Cf the node capacitance is the segment's own gate capacitance, the device run's gate charge per µm times the segment width, and a nonzero Cf adds its nominal value. The target stagger of a side is `model.ladder_delay(N, Rg, C) - model.ladder_delay(1, Rg, C)`, the fitted ladder delay of eq. 4 in the form and coefficient that `studies/ladder_delay/fit.json` names (at present the Elmore form, k·Rg·C·N(N+1)/2 to the last gate). The stagger of both sides at ss is written as `stagger_ns_ss` for the chosen point and for the best candidate of each N.

### 1.2 Steps

Each N is searched in the following steps.

1. The finger counts start from the model's on-resistance at ss (eq. 2 and 3, with rvdd or rvss and rsig in series and the DC band of section 4). One dc batch at ss holds up to 15 finger pairs around that start. VOH depends on the pfets alone and VOL on the nfets alone, so the batch gives a DC table of both sides, and the DC least on each side is the count from which every larger count meets its row. A least count at the edge of the table moves the window for another batch, at most three a segment count.
2. The least fingers of each side are the larger of the DC least and the edge least of section 1.6, and the search's room lies above them. One more dc batch fills the DC table over the room where it lacks counts.
3. The model screen of section 1.3 is bisected at the least fingers for the longest ladder of each side that passes the edge rows. These lengths are the upper ends of the ladder variables.
4. `scipy.optimize.differential_evolution` searches the five variables, and a Cf index for each ladder that section 1.4 lets in, with `integrality` on all of them, `vectorized=True`, `updating="deferred"`, `popsize=2` (10 members for five variables), `maxiter=4`, `seed` 1000 + N, Latin hypercube start and no polish. Where a Cf variable would take a segment count past its share of the stated bound of section 5, maxiter is lowered (3 for six variables, 2 for seven). The first member is the least fingers, the model's longest ladders and the unit step nearest the charge rule's count (115 pF, 44 units, capped at the resonance bound). Each population is screened by the model, and the candidates that pass run as one batch for each bench at its binding corner (section 3). The DC figures come from the DC table.
5. The least-area point found is run again as one batch a bench with six longer ladder pairs, up to the model's longest, and with up to six smaller unit counts. Where it has a Cf, each of these points is also run without it, in the same batch, since the twins share its netlist shape.

A candidate that meets every row at its binding corner has the objective area × (1 + 0.01 × r), where r is the larger of its ratio and vss_ratio at fast_hot, so that equal areas part by dI/dt while no area step of more than 1 % is undone. Any other candidate has 10⁶ µm² × (1 + its summed shortfall), which is finite. After every N the steps are these:

6. Each N's candidates within 2 % of its own least area (at most eight, by dI/dt at fast_hot) run as one didt batch at ff, and the one with the least peak is that N's best.
7. The candidates within 2 % of the least area overall, by peak dI/dt at ff and then the rest by area, run at every corner of section 3 as finalists, in groups of up to three of one N (one batch a bench and corner, 19 runs for the first group). The finalists are judged at every corner.
8. The tile side of section 1.5 is chosen, and the chosen point with its tile is run again at every corner on its plain netlists (`netlist.cell_lines`, one deck a bench and corner, 25 runs, as sign-off's schematic runs) and must meet every row with its band.
9. `saaslewpadsizer/faultpredict.py` gives the DR-8 fault predictions at every corner, written under `faults`.
10. `saaslewpadsizer/refbank.py` sizes the equal-droop bank of the chosen point by the charge rule (three runs a corner on the schematic cells), written under `refdroop_bank`, from which `benches/make_refdroop.py` writes the search's decks.

This shape departs from a plain differential evolution in three places. The DC rows do not depend on the ladders or the unit count, so one DC table a segment count stands in for a dc run in every generation. The area does not change with ladder lengths below about 8 µm, so a population of ten rarely lands on the ties that the dI/dt rule compares, and step 5 adds them at the cost of one generation. The unit steps grow about 25 % apart above 8 units, so that a population of ten samples small counts, which the droop row usually allows.

### 1.4 Ladder Cf

A ladder's Cf is a square cap_mim_m3_1 from each of its gate nodes to the segments' source rail (VDD for the p ladder, VSS for the n ladder), and the netlister and the layout generator draw it wherever it is nonzero. A value that is not one of the kit's drawn values is refused. Cf enters a segment count's search only for a ladder whose longest drawn resistor (12 µm) still passes the model screen at the DC fingers, because only then can Rg alone not reach the longest stagger that the edge rows allow. It enters as one more integral variable, an index of the drawn values with zero first, and no polish step runs. Otherwise it stays zero, and the reason, with the stagger that the longest resistor gives against the stagger that the edge rows allow, is written as `cf_reason` in each ladder of the sizing.

### 1.5 Tile side

The search steps through tiles of the 34 µm side, the densest. For the chosen point, each side is tried with one tile and with the count that gives the chosen point's capacitance, where a tile's capacitance is the 34 µm tile's, measured at every corner, scaled by its MIM area with the kit's edge growth. slewpad's port currents are captured at every corner (one run a corner), and the droop estimate of `saaslewpadsizer/droop.py` runs every side and count of a corner in one batched deck (one run a corner). The least count of a side whose estimate meets the droop row with its band at every corner, and whose model resonance stays in the band, is then run once on the droop bench at ff. The side of least clkout area whose ff run holds the row is chosen, and the chosen point is re-run with it at every corner (step 8). Where no side holds, the 34 µm tile and the search's count stay.

### 1.3 Model screen

The screen is `model.predict` at ss without a run a candidate. The device runs are made once at 100 µm of pfet and nfet and scaled to each candidate's width by eq. 2 (every figure of the device run scaled within 0.6 % from 20 to 300 µm at ss), the ladder resistances come from the one run over the length grid, and the unit-inverter chain run is shared. The screen therefore costs four runs for the whole search, and a test holds it within 1 % of `model.predict` on exact runs. A candidate is dropped when an edge figure times its band exceeds the limit by more than 15 % (the model's worst edge error in `studies/prediction_check` is 9 %), or when the LC resonance of lvdd + lvss with cdie and its units, divided by the band, falls 15 % below fband. A model call that gives no figure drops nothing, and the candidate is simulated.

### 1.6 Least widths

Either the DC rows or the edge rows can set the widths. The DC least of each side comes from the DC table of step 1. The edge least comes from the model's edge integration at ss with the shortest ladders (0.55 µm): from the DC least up, the count grows by about a tenth until the model's rise_ns and tplh_ns (fall_ns and tphl_ns for the nfets) meet their rows with the 1.30 band and no screen margin, and is then bisected back to the least count that meets them. A plain bisection up to the widest driver would not do, because on a wide driver at the shortest ladder the ladder's RC takes over and the model's delay grows again with width (tplh_ns at ss with a 30 pF load, N = 2 and 30 nfet fingers: 4.35 ns at 45 pfet fingers, 4.60 ns at 80 and 5.38 ns at 160, from the run of `studies/wide_driver/report.md`). The other side is held at its DC least meanwhile.

The model's least is then run once on the edge bench at ss with the shortest ladders. Where that run misses a side's rows, the model is scaled by the run's figure over its own for each of that side's rows, the side's least is found again on the scaled model from one finger more, and that count is run. A segment count spends at most two such runs (`EDGE_RUNS`). Where a run misses at the widest driver that the sizing check accepts, or both runs miss, the segment count is dropped with every tried count and its figures. Where the DC rows set a side's least, the edges have slack for longer ladders at that width, and the search's room above it is two fingers. Where the edge rows set it, every step of stagger costs width, and the room is the larger of two fingers and a quarter of the least. The room ends at the widest driver that the sizing check of `saaslewpadsizer/kits.py` accepts, the same figure in both places (160 fingers a segment and 2400 µm a side on SKY130).

Only the edge, delay and DC rows improve with width. Where no candidate meets the rows, the error names each of these rows that no simulated candidate met at its binding corner, with the best figure over every simulated candidate (the DE members, the DC tables and the edge runs), and each dropped segment count says what was tried.

### 1.7 Predriver taper

pen and yb drive the last stages pdrv and ndrv and the pull devices, and pdrv and ndrv drive the p and n ladders. These four stages and the pull devices follow the output widths by the rule in the following table, each at least its width in the form, which is the hand sizing's (`doc/sizing-sky130-hand.json`). A stage keeps the form's p to n ratio, its widths are rounded to 0.01 µm, and no device grows past the 200 µm that the sizing check accepts for a stage. The input stages and the break-before-make gates are not scaled.

| Device | Gate width at least | Basis |
|---|---|---|
| pdrv, ndrv (p + n) | Wp or Wn over 9 | the form's pdrv, 30 µm on the committed Wp of 270 µm |
| pen, yb (p + n) | (last stage + N pull devices) over 4 | refpad's stage ratio |
| pull-up, pull-down | one segment's pfet or nfet width over 68 | the form's pull-up, 2 µm on the committed 135 µm segment |

The committed SKY130 block sits at every floor, so its predriver is the form's. The widths vary from candidate to candidate, so they are parameters of the batched netlists (section 2).

### 1.8 Modules

The optimiser is the package `saaslewpadsizer/optimise/`, one module a step, as listed in the following table.

| Module | Step |
|---|---|
| settings.py | search space, evolution settings, corners, penalties and the run reserve |
| rows.py | rows, guard bands, binding corners and the shortfall of a figure |
| bound.py | the stated run bound of section 5 |
| taper.py | the predriver taper of section 1.7 |
| candidate.py | a candidate, its sizing and the least-area choice among candidates |
| screen.py | the model screen of section 1.3 |
| tools.py | every ngspice run through one counted runner, and the area |
| widths.py | the DC table and the least widths of section 1.6 |
| cf.py | the ladder Cf decision of section 1.4 |
| search.py | the scipy search of each N and its sweep |
| finalists.py | each N's ties at ff and the finalist groups |
| tile.py | the tile side of section 1.5 |
| entry.py | `size`, which runs the search and writes the sizing |

## 2 Parameterised netlists and batches

One deck holds the corner's header (`ngspice.header` and `ngspice.parameters`, as sign-off builds them), the first candidate's `.param` values, the cells with their sizes as parameters, the bench body and one `.control` block. For each candidate the block echoes a mark, sets every parameter with `alterparam`, runs `reset`, runs the bench's own control lines, and destroys its plots, so a failed analysis leaves no figure behind for the next one. The models are therefore loaded once a run, and a run is one ngspice process with one thread in its own folder (`build/size_*/runs/run_NNNN`). The parameters are listed in the following table.

| Parameter | Carries |
|---|---|
| opt_pfingers, opt_nfingers | m of every pfet and nfet segment (kit devices) |
| opt_pladder, opt_nladder | l of every p and n ladder resistor |
| opt_units | decap tiles joined in clkout |
| opt_penp_w, opt_pdrvn_w and the like, opt_pullup_w, opt_pulldown_w | w of the tapered predriver stages and of the pull devices |
| opt_ref_pm, opt_ref_nm | m of refpad's output devices |
| opt_ref_pchainKp_w and the like | w of each device of refpad's tapered chains |

The optimiser's clkout holds as many repeated decaptile instances as the resonance bound allows (64), and tile i is joined to VDD through a resistor of `(opt_units >= i) ? 1m : 1T`. No own subcircuit takes m=. refpad's chain count follows Wp and Wn, so candidates whose netlists differ in anything but the parameters run in separate batches.

ngspice writes its messages and its figures to one stream, so each message lands between the marks of its candidate. A candidate whose section holds an error line, misses a figure or prints one that is not finite fails alone and is counted. An error before the first mark, a missing mark or end mark, or a non-zero exit fails every candidate of the batch. In the run of section 7, the first candidate of one droop batch at ff stopped on "Timestep too small" at 105 ns while its measure still printed droop_pct = 5.52 from the partial transient, and it was counted as failed. The same point also stops on its plain netlist.

A test compares a batch of two candidates with single runs of the same points (dc and pdn at tt, equal within 10⁻⁶), and a second test compares the committed sizing on the optimiser's batches with `signoff sim signoff/clkout_sky130.toml BENCH --schematic --corner C --out DIR` at all five corners (every row within 0.5 %).

## 3 Corners

The corners are tt, ss and ff of `signoff/clkout_sky130.limits.toml` and the crossings fast_hot (ff, 3.0 V, 125 °C, low passives) and slow_cold (ss, 3.0 V, -40 °C, high passives) of the `[[corner]]` tables of `signoff/clkout_sky130.toml`. Each candidate runs first at the corner that binds each row in `studies/crossings`, which is listed in the following table.

| Row | Bench | Binding corner |
|---|---|---|
| rise_ns, fall_ns, tplh_ns, tphl_ns | edge | ss |
| voh_drop_v, vol_v | dc | ss |
| droop_pct | droop | ff |
| resonance_mhz | pdn | slow_cold |
| didt_ratio | didt | fast_hot |
| didt_vss_ratio | didt | tt |

The mismatch rows and ref_decap_units stay with sign-off.

## 4 Guard band

Every row is judged on the schematic with a parasitic guard band, which multiplies the figure against a maximum and divides it against a minimum. The bands and their basis (the CI sign-off run of the hand sizing, extracted against schematic) are listed in the following table.

| Rows | Band | Basis |
|---|---|---|
| rise_ns, fall_ns, tplh_ns, tphl_ns | 1.30 | extracted edges and delays about 1.30 times slower |
| voh_drop_v, vol_v | 1.15 | 0.327 V against 0.294 V (1.11) and 0.345 V against 0.302 V (1.14) at ss |
| resonance_mhz | 1.03 | 235 MHz against 240.7 MHz at ss (1.024) |
| droop_pct | 1.10 | no growth known, the extracted droop was 0.53 to 0.56 of the schematic's |
| didt_ratio, didt_vss_ratio | 1.10 | no growth known beyond 1.064 (didt_ratio at ff) |

The earlier optimiser point had voh_drop_v = 0.376 V at ss on its schematic, which the DC band takes to 0.432 V and fails.

## 5 Runs and failures

The search is bounded by a count of ngspice runs, 400 by default and at most. Every run counts, the small model runs and the fault predictions' runs included. The stated bound of a segment count is (maxiter + 1) × popsize × the number of variables, 50 for the five variables, plus three runs for its least widths (the two edge runs of section 1.6 and the dc batch over the room), and with one finalist group's 25 corner runs the seven counts state 396 runs, within the kit's 400. A bound past 400 is refused before any run, and the bound of the run is written as `run_bound`. Before each segment count, the runs left after the reserve (two groups of 25 for the finalists and the re-run, seven dI/dt runs at ff, 40 for the fault predictions, 20 for the tile side, three a corner for the equal-droop bank) are shared among the segment counts still to search. The reserve held three groups of 25 before the edge least was added. With three, the 30 pF case's N = 2 search stopped at its share before its sweep, while the 10 pF runs of section 7 used one finalist group. A search that would pass its share stops with its candidates kept, and a run bound that leaves fewer than 20 runs for the search is refused at once. A search in which no candidate meets the rows, or whose chosen point fails its re-run, ends with an error and writes no file.

Each batch prints a progress line that names its bench, corner, N, candidates and run, for example `edge at ss, N 3: 10 candidates, run 43 of 400`.

## 6 Output

The written file adds a `search` record, whose fields are listed in the following table.

| Field | Contents |
|---|---|
| runs, search_runs, fault_runs, bank_runs, max_runs | ngspice runs in all, before the fault predictions, for them, for the equal-droop bank, and the bound |
| core_minutes, sizer_cpu_minutes, wall_minutes | CPU time of the ngspice processes, of the sizer itself, and wall time |
| failed_runs, failed_candidates | runs with no figure for any candidate, candidates with an error or a missing figure |
| candidates, simulated, screened_out, infeasible | candidates seen, simulated, dropped by the model, missing a row |
| guard_band, guard_band_basis, screen_margin | the bands of section 4 and the screen's margin |
| binding_corners, corners | each row's binding corner, every corner judged |
| decap | the 34 µm tile's capacitance, resonance bound and charge rule in pF and in tiles |
| decap_tile | every side and count estimated at every corner, each side's ff droop run and area, and the chosen side with its reason |
| run_bound | the stated bound of each segment count, its maxiter and variables, the finalists' runs and the total |
| figures | every bench figure of the re-run at every corner |
| best_of_each_n | each N's best candidate with its area, peak dI/dt at ff and stagger at ss |
| widths | each N's DC least, model edge least, edge runs with their figures, least, room top and widest accepted fingers |
| room, predriver_taper | the room rule of section 1.6 and the taper of section 1.7 |
| stopped, runs_folder | searches cut by the run bound, and the folder of every run |

## 7 SKY130 result

The figures of this section come from one run of the following command on 2 workers, on commit f5c0e98 in a clone of the repository, while two other size runs shared the machine. It took 11.3 minutes of wall time and wrote the committed `designs/sky130/sizing.json`. Its five netlists, its bank record and its fault predictions are those of the run on commit 622f805 that sized the block before the least widths of section 1.6, so the signed-off block and its recorded equal-droop pairs are unchanged. At every N the DC rows set the widths, and each edge run at the DC least held its rows (at N = 2, 26/9 fingers gave rise_ns 1.96 and tplh_ns 2.88 at ss with the shortest ladders).

```
.venv/bin/python -m saaslewpadsizer size signoff/clkout_sky130.limits.toml --out designs/sky130/sizing.json --workers 2
```

It used 345 of the 400 runs (290 for the search and the tile side, 40 for the fault predictions, 15 for the equal-droop bank of `saaslewpadsizer/refbank.py`) and 16.2 core-minutes of ngspice. It saw 406 candidates and simulated 343 of them. 229 were infeasible, the 63 that the model screen dropped among them, and no run or candidate failed. The 34 µm tile measured at most 2.62 pF (ss), which allows 64 tiles below the 243 pF resonance bound, and the charge rule gives 115 pF (44 tiles) as the starting value.

The p ladder's Cf stays zero at every N. At N = 2, for example, Rg of 5.85 µm already reaches the longest stagger that the edge rows allow at ss (2.35 ns), and the longest drawn 12 µm gives 4.49 ns, 1.9 times that. The n ladder's Cf entered the searches of N = 2 and N = 3, because its longest drawn resistor still passes the model screen at the DC fingers (12 µm gives 1.89 ns of stagger at ss at N = 2, and the fall edge allows more). The stated bound of those two counts is therefore 51 runs each, at six variables and maxiter 3 with the three runs of the least widths, and the whole stated bound 392 runs. No candidate with a Cf won: the chosen point has no Cf on either ladder, and its twin with a 34.4 fF n Cf was 19 % larger once drawn with the 10 µm tile. In an earlier run of the same command, before the sweep tried every point without its Cf and before area ties preferred no Cf, the search chose that twin at 2249 µm².

The best candidate of each N is listed in the following table, with the search's area (section 1).

| N | Fingers p/n | Ladders p/n (µm) | Cf p/n (fF) | Stagger p/n at ss (ns) | Search area (µm²) | Peak dI/dt at ff (A/ns) |
|---|---|---|---|---|---|---|
| 2 | 27/10 | 4.1/4.85 | 0/0 | 1.81/0.94 | 3581 | 0.0409 |
| 3 | 19/8 | 2.45/2.85 | 0/0 | 2.14/1.22 | 3680 | 0.0476 |
| 4 | 14/6 | 3.4/7.1 | 0/0 | 3.64/3.51 | 3877 | 0.0279 |
| 5 | 12/6 | 2.2/4.7 | 0/0 | 3.50/3.83 | 3971 | 0.0324 |
| 6 | 9/4 | 2.2/1.85 | 0/0 | 3.76/1.80 | 3974 | 0.0426 |
| 7 | 8/4 | 1.55/3.8 | 0/0 | 3.57/4.14 | 4054 | 0.0285 |
| 8 | 9/4 | 1.25/2.85 | 0/0 | 4.57/4.29 | 4409 | 0.0307 |

The chosen point is the best of N = 2, with one tile, and its tile sides gave the figures in the following table. Each side's least count was one tile. The estimate column is the largest estimated droop over the five corners, and the ff run is the droop bench on the schematic at ff.

| Side (µm) | clkout area (µm²) | ff droop run (%) | Largest estimate (%) |
|---|---|---|---|
| 10 | 1869 | 5.78 | 5.88 |
| 14 | 1983 | 5.80 | 5.85 |
| 20 | 2154 | 5.85 | 5.85 |
| 26 | 2325 | 5.95 | 6.38 |
| 34 | 3222 | 6.15 | 6.18 |

Every side holds the droop row, so the 10 µm side of least area was chosen. One tile is 0.21 pF at tt, against 2.33 pF for the 34 µm tile, and the droop grows by no more than 0.4 points of the 10 % limit, because slewpad's 1 ns current ramp is slow against the die resonance and the package carries most of its charge. The chosen point is compared with the hand sizing and the previous optimiser point in the following table.

| Quantity | Hand sizing | Previous optimiser point | Optimiser |
|---|---|---|---|
| N | 5 | 2 | 2 |
| pfet, nfet fingers of 5 µm per segment | 12, 4 | 26, 10 | 27, 10 |
| Wp, Wn (µm) | 300, 100 | 260, 100 | 270, 100 |
| p, n ladder resistor (µm) | 2, 5 | 3.8, 8.1 | 4.1, 4.85 |
| ladder Cf | none | none | none |
| decap | 8 units of 34 µm | 1 unit of 34 µm | 1 tile of 10 µm |
| clkout area (µm²) | 12586 | 3222 | 1869 |

The re-run of the chosen point on its plain netlists gave the schematic figures in the following table. The didt figures differ from those of the run on 622f805 in the third digit, because the didt deck was changed after it (commit 37b3b4e). With the bands of section 4, the nearest row is voh_drop_v at ss (0.330 V, 0.379 V banded).

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns | voh_drop_v | vol_v | droop_pct | resonance_mhz | ratio | vss_ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.36 | 1.71 | 3.37 | 2.71 | 0.223 | 0.189 | 3.27 | 443 | 0.070 | 0.145 |
| ss | 3.04 | 2.34 | 4.26 | 3.49 | 0.330 | 0.302 | 2.32 | 469 | 0.070 | 0.130 |
| ff | 1.87 | 1.38 | 2.70 | 2.23 | 0.160 | 0.137 | 5.78 | 418 | 0.067 | 0.155 |
| fast_hot | 2.54 | 2.01 | 3.54 | 3.02 | 0.288 | 0.268 | 2.98 | 464 | 0.078 | 0.149 |
| slow_cold | 2.57 | 1.76 | 3.80 | 2.86 | 0.215 | 0.168 | 3.53 | 438 | 0.074 | 0.148 |

The fault predictions of `faultpredict.py` for this point are in its `faults` record, and all three of them (Xrp1 bypassed, Xmp1 at half width, Xdecap1 removed) are predicted misses there.

## 8 Heavy loads

The cases of `tests/cases/heavy_load/` are the SKY130 limits file and configuration with cload at 30 pF and at 60 pF at every corner and crossing, and nothing else changed. Each was sized once, outside CI, on commit f5c0e98 in a clone of the repository, on 2 workers, with the following command (shown for 30 pF).

```
.venv/bin/python -m saaslewpadsizer size tests/cases/heavy_load/clkout_sky130_cload30p.limits.toml --config tests/cases/heavy_load/clkout_sky130_cload30p.toml --out build/r30/sizing.json --workers 2
```

### 8.1 30 pF

The edge rows set both sides' widths at N = 2, 3 and 4. At N = 2 the DC least is 26/9 fingers, the model's edge least 29/11, and its edge run at ss missed rise_ns (4.01 ns, 5.2 ns banded), so the least was found again on the model scaled to that run, and 31/12 fingers held (rise_ns 3.83 ns, fall_ns 3.58 ns). The room reached 39/15 fingers. At N = 5 to 8 the model met the edge rows at no accepted width, and the run at its count of least excess missed tplh_ns or rise_ns with the band (at N = 5, 19/5 fingers gave tplh_ns 4.70 ns and rise_ns 3.87 ns), so those counts were dropped. The run used 236 of the 400 runs (181 for the search and the tile side, 40 for the fault predictions, 15 for the bank), 7.8 core-minutes and 6.7 minutes of wall time. It saw 170 candidates and simulated 168. The best candidate of each N is listed in the following table.

| N | Fingers p/n | Ladders p/n (µm) | Cf p/n (fF) | Stagger p/n at ss (ns) | Search area (µm²) | Peak dI/dt at ff (A/ns) |
|---|---|---|---|---|---|---|
| 2 | 36/14 | 1.2/2.35 | 0/0 | 1.02/0.74 | 3746 | 0.0439 |
| 3 | 28/10 | 0.9/2.55 | 0/0 | 1.71/1.41 | 3969 | 0.0366 |
| 4 | 22/7 | 0.55/1.5 | 0/0 | 1.95/1.24 | 4063 | 0.0392 |

The sizing it wrote is committed as `tests/cases/heavy_load/cload30p_sizing.json`. The chosen point is N = 2 with 36/14 fingers (Wp 360 µm, Wn 140 µm), ladders of 1.2 and 2.35 µm without Cf, and one 10 µm tile, 2034 µm² of clkout. Its taper gives pdrv 26.67/13.33 µm, pull-ups of 2.65 µm and pull-downs of 1.03 µm, while pen, yb and ndrv stay at the form. Both ladders' Cf stayed out of the search, because Rg of 1.9 µm (p) and 4.85 µm (n) already reaches the longest stagger that the edge rows allow at ss.

The sizing was then built in a clone of commit f5c0e98 with this sizing in place of the committed one (`make all`, which also writes the equal-droop decks from its own bank of 512 units), its netlists and GDS copied to `build/cases/cload30p/`, and run through sign-off with the case's configuration:

```
signoff sim tests/cases/heavy_load/clkout_sky130_cload30p.toml edge didt droop refdroop dc pdn --schematic -j 3 --out build/case30_sim
signoff run tests/cases/heavy_load/clkout_sky130_cload30p.toml --only drc,lvs -j 3
```

Every row held on the schematic at every corner, with the figures in the following table. Under 30 mismatch samples at tt, didt_ratio lay between 0.051 and 0.078 and didt_vss_ratio between 0.117 and 0.130. The recorded equal-droop pair is the 10 pF block's, so refdroop ran its full search at every corner (12 to 13 runs a corner).

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns | voh_drop_v | vol_v | droop_pct | resonance_mhz | didt_ratio | didt_vss_ratio | ref_decap_units |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.90 | 2.64 | 3.52 | 3.31 | 0.166 | 0.133 | 6.18 | 539 | 0.055 | 0.122 | 69 |
| ss | 3.84 | 3.57 | 4.48 | 4.28 | 0.242 | 0.208 | 4.03 | 515 | 0.104 | 0.153 | 87 |
| ff | 2.24 | 2.12 | 2.84 | 2.74 | 0.120 | 0.097 | 8.51 | 552 | 0.041 | 0.120 | 60 |
| fast_hot | 3.24 | 3.13 | 3.78 | 3.72 | 0.212 | 0.186 | 5.20 | 527 | 0.135 | 0.161 | 87 |
| slow_cold | 3.09 | 2.65 | 3.87 | 3.45 | 0.159 | 0.118 | 6.13 | 539 | 0.026 | 0.109 | 60 |

drc and lvs passed on all five cells (slewpad 32 devices, refpad 34, clkout 33), and the run ended SIGNOFF PARTIAL, because extraction, the extracted rows, the goals and the faults were not run for the case. slewpad measures 1595 µm², refpad 1527 µm² and clkout 2034 µm². The nearest row with its band is tplh_ns at ss, 4.48 ns against 4.62 ns.

### 8.2 60 pF

The same command on the 60 pF case ended after 21 runs with status 1 and the following error, shortened here to its first segment counts.

```
saaslewpadsizer: no candidate meets the rows at their binding corners: no accepted width meets rise_ns 3.973 at ss (at most 5 with the band 1.3); tplh_ns 5.159 at ss (at most 6 with the band 1.3), each the best over every simulated candidate; N 2: the model meets the edge rows at ss at no accepted width, and the run at its least excess misses, tried 81/23 fingers: rise_ns 3.97, tplh_ns 5.16, fall_ns 3.86, tphl_ns 4.58, N 3: ... tried 53/22 fingers: rise_ns 4.42, tplh_ns 5.56, ...
```

This is a listed miss of the case (PF-6 of `doc/design_review.rst`). With the shortest drawn ladder resistor, 0.55 µm of res_high_po_0p35, the gate RC of a segment grows with its width, so tplh_ns falls with width only up to a point and then grows again. On the model at ss and N = 2, tplh_ns is 6.00 ns at 30 fingers, 5.56 ns at 60 and 6.44 ns at 160 (with 30 nfet fingers, the run of `studies/wide_driver/report.md`), while the row allows 4.62 ns before the band. A lower-resistance ladder would be needed. The model test `tests/test_widths.py::test_model_meets_the_edge_rows_at_60_pf` keeps the case as a strict expected failure.

## 9 SG13G2

### 9.1 Kit forms

The SG13G2 search runs the same steps as on SKY130, on the kit entry of `saaslewpadsizer/kits.py` and the card forms of `saaslewpadsizer/netlist.py`, which are listed in the following table.

| Part | Card | Range |
|---|---|---|
| transistors | `sg13_hv_nmos` and `sg13_hv_pmos`, `w=` the total width, `ng=` its fingers, `m=1` | L 0.45 to 10 µm, fingers 0.30 to 10 µm (the valid range of `sg13g2_moshv_parm.lib`) |
| one-finger devices (predriver, pulls, refpad's chains) | ng = ⌈W / 10 µm⌉ | 0.30 to 200 µm |
| ladder resistor | `rppd w=0.5u l=L b=B m=1`, bent every 20 µm of body, with l the length of one leg | 0.5 to 120 µm of body, w 0.5 µm only |
| Cf, decaptile and decapunit | `cap_cmim w=S l=S m=1` | Cf squares of 4 to 16 µm, tiles of 10 to 72 µm, decapunit 72 µm (7.8 pF at tt, under the kit's 8 pF) |

The optimiser's batched decks write each bent resistor as one straight body of the same length (`b=0`), which the kit's model gives the same resistance and capacitance, so one netlist text holds every ladder length. The batch and the plain netlists agree within 10⁻⁶ (`tests/test_sg13g2.py::test_batch_equals_plain_runs`).

### 9.2 Area before the layouts

No SG13G2 cell is drawn yet, so `layout.area_um2` takes an SG13G2 cell's area from `saaslewpadsizer/layout/footprint.py`. It evaluates the kit's SG13_dev PCell of every card of the cell's netlist in KLayout and adds up the footprints, so the figure is a lower estimate. A transistor counts as the box around its PCell and a closed tap ring of 0.44 µm Activ. For nmosHV the ring is spaced from the device's Activ by 0.28 µm across the fingers and by 0.50 µm past the gate ends (pSD.d and pSD.j1), with ThickGateOx 0.27 µm beyond it. For pmosHV the spacings are 0.21 µm and 0.43 µm (Act.b and pSD.d1), with NWell 0.62 µm beyond it. An rppd box is grown by 0.155 µm on each side (half of EXTB.b), and a cmim box, whose Metal5 plate reaches 0.6 µm past the MIM, by 0.30 µm (half of Mn.f) for a plate wider than 10 µm and by 0.12 µm (half of Mn.e) otherwise. Gate contacts, wiring and packing are not counted, and clkout is slewpad plus its decaptile footprints. The nmosHV of w = 50 µm, L = 0.5 µm and ng = 10, for example, has a KLayout box of 9.64 µm × 6.04 µm around 9.1 µm × 5.0 µm of Activ, and with its ring it takes 11.08 µm × 7.42 µm (82.2 µm²). A PCell that draws a device other than its card (the kit's PCells widen a finger under 0.30 µm without a word) fails the estimate.

### 9.3 Corners and guard band

The corners are tt, ss and ff of `signoff/clkout_sg13g2.limits.toml` and the five crossings of `signoff/clkout_sg13g2.toml`: fast_hot and slow_cold as on SKY130, and ss_bcs, ss_highv_cold_bcs and ss_lowv_cold_bcs, which the crossings study found to set didt_ratio and didt_vss_ratio (`studies/crossings/report.md`, section 5). dI/dt candidates run first at ss_bcs (didt_ratio) and ss_lowv_cold_bcs (didt_vss_ratio). With eight corners the finalists take 40 runs, so each segment count's search runs three generations instead of four (`optimise.bound.generations`). The guard bands are those of section 4. Their basis is SKY130's extracted to schematic ratios, because no SG13G2 cell is extracted yet, and the sizing's `guard_band_basis` says so.

### 9.4 Result

The figures of this section come from one run of `make size KIT=sg13g2` on commit 5ec0026 in a clone of the repository, on the 3 workers of its default, while the machine was otherwise idle but for short test runs. It took 31.7 minutes of wall time and wrote the committed `designs/sg13g2/sizing.json`. The command that it runs is the following.

```
.venv/bin/python -m saaslewpadsizer size signoff/clkout_sg13g2.limits.toml --out designs/sg13g2/sizing.json
```

It used 392 of the 400 runs (304 for the search and the tile side, 64 for the fault predictions, 24 for the equal-droop bank) and 59.3 core-minutes of ngspice. It saw 332 candidates and simulated 324 of them. 195 were infeasible, the 8 that the model screen dropped among them, and no run or candidate failed. The stated bound is 341 runs (seven segment counts of 43 runs at three generations, and 40 finalist runs). The 72 µm search tile measured at most 8.57 pF (ss), which allows 28 tiles below the 243 pF resonance bound, and the charge rule gives 115 pF (14 tiles) as the starting value. The same block came out of the run on commit fd1280d with seven corners (without ss_lowv_cold_bcs), and the first run, on a copy of the tree of commit 16fcd06 with 4 workers and with tt, ss, ff, fast_hot and slow_cold alone, chose 25/8 fingers and ladders of 5.65/18.6 µm at 1359 µm² (committed in e46368d, the sizing of the prediction check and of the first crossings run).

At every N the DC rows set the widths. At N = 2 the DC least is 24/7 fingers, the model's edge least is no more, and the edge run at 24/7 gave rise_ns 1.66 and tplh_ns 2.68 at ss with the shortest ladders. Neither ladder needs a Cf: at N = 2 the p ladder reaches the longest stagger that the edge rows allow at ss (2.07 ns) at 8.9 µm of rppd, and 120 µm gives 27.3 ns. The rppd of about 260 Ω/sq gives the ladders less resistance for their length than SKY130's res_high_po_0p35, and the longest drawn 120 µm still passes the stagger at every N. The best candidate of each N is listed in the following table, with the search's area, which holds the 72 µm search tile.

| N | Fingers p/n | Ladders p/n (µm) | Cf p/n (fF) | Stagger p/n at ss (ns) | Search area (µm²) | Peak dI/dt at ff (A/ns) |
|---|---|---|---|---|---|---|
| 2 | 26/8 | 5.3/20.8 | 0/0 | 1.36/1.67 | 8469 | 0.0375 |
| 3 | 17/6 | 3.75/9.45 | 0/0 | 1.60/1.44 | 14533 (two tiles) | 0.0503 |
| 4 | 14/4 | 5.5/8.2 | 0/0 | 3.41/1.51 | 8641 | 0.0480 |
| 5 | 11/4 | 4.65/9.8 | 0/0 | 3.55/2.79 | 8753 | 0.0394 |
| 6 | 8/5 | 4.05/8.5 | 0/0 | 3.23/4.33 | 8861 | 0.0374 |
| 7 | 9/4 | 3.1/8.55 | 0/0 | 3.82/4.71 | 9027 | 0.0449 |
| 8 | 7/2 | 2.5/4.3 | 0/0 | 3.16/1.57 | 8931 | 0.0445 |


The chosen point is the best of N = 2, with one tile. Its tile sides gave the figures in the following table. Each side's least count was one tile, and every side holds the droop row, so the 10 µm side of least area was chosen.

| Side (µm) | clkout area (µm²) | ff droop run (%) |
|---|---|---|
| 10 | 1368 | 6.05 |
| 14 | 1478 | 6.11 |
| 20 | 1704 | 6.21 |
| 28 | 2117 | 6.45 |
| 40 | 2976 | 6.86 |

The chosen point is compared with the SKY130 block of section 7 in the following table. The SG13G2 areas are footprint sums (section 9.2), the SKY130 ones are drawn.

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| N | 2 | 2 |
| pfet, nfet fingers of 5 µm per segment | 27, 10 | 26, 8 |
| Wp, Wn (µm) | 270, 100 | 260, 80 |
| p, n ladder resistor (µm) | 4.1, 4.85 of res_high_po_0p35 | 5.3, 20.8 of rppd, 0.5 µm wide, not bent |
| ladder Cf | none | none |
| decap | 1 tile of 10 µm | 1 tile of 10 µm |
| clkout area (µm²) | 1869 | 1368 |

`signoff run signoff/clkout_sg13g2.toml` on these netlists (those of commit 5ec0026, which this sizing leaves unchanged), in a copy of the tree, judged every row on the schematic and gave the figures of each corner in the following table in 30 s of wall time. With the bands of section 4 the nearest row is tphl_ns at ss (4.41 ns, 5.73 ns banded against 6 ns), and then voh_drop_v at ss and ss_bcs (0.310 V, 0.356 V banded). Under mismatch (30 samples at tt) didt_ratio is at most 0.095 and didt_vss_ratio at most 0.133.

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns | voh_drop_v | vol_v | droop_pct | resonance_mhz | didt_ratio | didt_vss_ratio | ref_decap_units |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.91 | 2.01 | 3.03 | 3.30 | 0.190 | 0.166 | 3.28 | 428 | 0.091 | 0.130 | 21 |
| ss | 2.55 | 2.75 | 4.01 | 4.41 | 0.310 | 0.271 | 2.09 | 464 | 0.105 | 0.146 | 28 |
| ff | 1.54 | 1.57 | 2.39 | 2.63 | 0.129 | 0.117 | 6.05 | 404 | 0.074 | 0.130 | 14 |
| fast_hot | 2.07 | 2.27 | 3.34 | 3.66 | 0.214 | 0.231 | 2.67 | 438 | 0.111 | 0.118 | 29 |
| slow_cold | 2.08 | 2.14 | 3.31 | 3.55 | 0.225 | 0.145 | 3.71 | 443 | 0.081 | 0.134 | 16 |
| ss_bcs | 2.36 | 2.55 | 3.78 | 4.12 | 0.310 | 0.271 | 2.29 | 469 | 0.120 | 0.148 | 31 |
| ss_highv_cold_bcs | 1.74 | 1.77 | 2.71 | 2.98 | 0.207 | 0.135 | 4.97 | 438 | 0.083 | 0.155 | 15 |
| ss_lowv_cold_bcs | 1.92 | 1.96 | 3.09 | 3.30 | 0.225 | 0.145 | 4.00 | 443 | 0.090 | 0.158 | 18 |

The fault predictions of `faultpredict.py` for this point are in its `faults` record. All three (Xrp1 bypassed, didt_ratio 0.467; Xmp1 at half width, rise_ns 2.98 and voh_drop_v 0.397 V at ss; the decap tile removed, droop_pct 5.93 % at ff) are predicted misses, and each stands in `signoff/pending`.
