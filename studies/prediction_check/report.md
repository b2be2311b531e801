# Equation model against ngspice

## 1 Figures of the model

`model.predict` gives, for a slewpad sizing at one corner, the edge figures at the board node (tplh_ns, tphl_ns, rise_ns, fall_ns) and the peak |dI/dt| at the VDD and VSS ports of slewpad and of its refpad over one rising and one falling edge, in mA/ns, as the didt bench takes them (0 V probes at the ports, no decap). Their quotients are the specification's ratio and vss_ratio. Every figure rests on four small ngspice runs a corner (the output devices, a chain of unit inverters, the two ladder resistors), cached by deck.

### 1.1 Edges

The pad edge is integrated in time on the circuit of the edge bench. It holds both gate ladders with their N segments, the last predriver stage (pdrv, ndrv) and the pull devices of each ladder, and the package network of the specification with cload at the board node (rvdd, lvdd, rvss, lvss, cpkg, cdie with rdie, csig, lsig with rsig). The p ladder's last stage and pull-ups follow pen, the n ladder's follow yb. Each input is a ramp across vdd that crosses vdd/2 at its predriver delay (the linear stage model of the unit-inverter chain) and lasts vdd·C/I, where C is the load of the stage that drives it and I the saturated current of that stage's pulling device. The segments that turn off late therefore carry a crowbar current into the edge, and the ladder driver's own resistance sits in front of the first Rg.

A device's current per µm comes from the model's run of the whole output device. The transfer table (VDS = vdd) gives the saturated current at each gate voltage. At full gate drive the output curve is (1 + λ·VDS)·tanh(VDS/knee), fitted through the run's currents at VDS = 0.1 V (from Rp), vdd/2 and vdd. At lower gate drive the knee scales with the square root of the saturated current, as in the square law. Each gate node holds the segment's gate capacitance, whose Miller charge the device run counts twice, and Cf, all to its own rail. Rg comes from the resistor run.

The integration uses backward Euler on a fixed 20 ps step, with Newton rounds at each step and halving of any step where Newton does not settle, for at most 2000 steps (40 ns). On five sizings, among them the hand sizing and the n ladder 0.5 µm variant, a 5 ps step moves the figures by less than 1 %. rise_ns and fall_ns are the times between the first crossings of 10 % and 90 % of vdd at the board node, and tplh_ns and tphl_ns run from the input edge to the first crossing of 50 %, as in the bench. An edge that does not finish within the steps is an error, never a figure. One call of `predict` on cached runs typically takes 0.1 to 0.5 s. The fitted ladder delay of eq. 4 is still reported as stagger_p_ns and stagger_n_ns, and no edge figure uses it.

### 1.2 Supply dI/dt

The dI/dt figures are listed in the following table.

| Figure | Taken as |
|---|---|
| vdd_didt_ma_per_ns | largest of turnoff_rise, turnoff_fall and segment_p |
| vss_didt_ma_per_ns | largest of turnoff_rise, turnoff_fall and segment_n |
| turnoff_rise_didt_ma_per_ns | yb rises and turns ndrv's nfet on, at both ports |
| turnoff_fall_didt_ma_per_ns | pen falls and turns pdrv's pfet on, at both ports |
| segment_p_didt_ma_per_ns, segment_n_didt_ma_per_ns | turn-on of the first segment, at its own rail |
| ref_vdd_didt_ma_per_ns, ref_vss_didt_ma_per_ns | turn-on of refpad's pfet (nfet) |
| ratio, vss_ratio | slewpad's figure over refpad's, at VDD and at VSS |

Every term has one form. A device whose gate node is moved by a current I into a capacitance C draws a current that rises at gm·I/C while it stays in saturation. Each term is taken where the node crosses vdd/2. gm is the central difference of the transfer table, I is the driving device's current at full gate drive with vdd/2 across it, and C is the gate capacitance with its Miller charge, as in the edge figures.

Each input edge first turns the opposite output off. The node that drives the last predriver stage and the pull devices switches, and the device that turns on in that stage conducts from VDD to VSS while the other is still on, so this term appears at both ports. The pull devices' own current is mostly the output gates' charge, which returns through the output devices' sources, and is left out.

The first segment's gate sees the predriver through Rg and, behind it, a ladder still at the rail through the next Rg. Its overdrive therefore heads for vdd/2 with a time constant of Rg·C/2 (vdd with Rg·C when N = 1), and its current rises at gm(V)·(vdd/2 - V)/(Rg·C/2), which is largest a little above threshold. The later segments start while their gates are already moving and add less. refpad's output gates are pulled by the last stage of each chain into the gate capacitance of Wp (Wn) and of the feedback inverter.

The dI/dt model leaves out the sag of the die rails through the package, which lowers refpad's turn-on slope under its edge of 21 to 50 mA (peak port current over the corners), and the fall of the output current where the pad reaches the rail.

## 2 Runs

Every figure of this report is of the hand sizing in `doc/sizing-sky130-hand.json`, which was the committed sizing when the figures were made, with clkout's decap unit of that time (a MOS device under a 30 µm MIM capacitor, not the file's 34 µm MIM-only unit). The figures of sections 3 to 6 come from one command, which then made 24 bench runs (3 workers, one ngspice thread a run), 16 small model runs and 3 sign-off runs in 43 s to 46 s, depending on the load of the machine:

```
.venv/bin/python studies/prediction_check/run.py --out /tmp/prediction_check2
```

The study now reads its base sizing from `doc/sizing-sky130-hand.json` and adds three edge runs of the committed design's own netlists (`designs/sky130`), so the same command makes 27 bench runs. Sign-off runs those netlists too, so the comparison of section 5 is like for like. The bench runs are in `/tmp/prediction_check2/bench`, the model runs in `/tmp/prediction_check2/model` (device, chain and resistor decks of each corner, and the resistors of the four ladder variants) and the sign-off runs in `/tmp/pc_tt`, `/tmp/pc_ss` and `/tmp/pc_ff`. The same command writes `prediction_check.png` beside this report and `results.json` in the run folder. It ends with status 1 while any judged figure lies outside the bound of section 3 or any runner figure lies more than 0.5 % from sign-off's.

The edge deck is `benches/edge.sp` behind `ngspice.header` and `ngspice.parameters` of each corner of `signoff/clkout_sky130.limits.toml`. The bench now instantiates clkout, so the study reads the cell from the bench's xdut line and passes the netlister's slewpad, decapunit and clkout of the base sizing. The dI/dt deck is `didt_deck` of `studies/segment_saturation/run.py` (the package network, 0 V probes at VDD and VSS, no decap, a largest step of 5 ps) on slewpad alone. Its currents are measured by `measure` of the same study on a 5 ps step inside the windows 4.5 to 29.5 ns and 29.5 to 54.5 ns, which end before the last time point at 55 ns.

Besides the base sizing at tt, ss and ff, six variants at tt cover the spread that the optimiser screens. Each keeps the total widths of 300 µm (pfet) and 100 µm (nfet). The ladder variants also make the fall and the VSS figure (or the rise and the VDD figure) differ from their counterparts, which the base sizing keeps nearly equal. The segment-count variants keep their fingers clear of 3.01 to 3.3 µm (section 7). refpad depends on the total widths alone, so its tt runs serve every variant. The variants are listed in the following table.

| Variant | Change from the base sizing |
|---|---|
| n ladder 0.5 um | n ladder resistor 0.5 µm (5 µm) |
| n ladder 15 um | n ladder resistor 15 µm (5 µm) |
| p ladder 1 um | p ladder resistor 1 µm (2 µm) |
| p ladder 5 um | p ladder resistor 5 µm (2 µm) |
| N = 3 | 3 segments of 20 × 5 µm pfet and 4 × 8.33 µm nfet |
| N = 8 | 8 segments of 15 × 2.5 µm pfet and 5 × 2.5 µm nfet |

The bench runs are listed in the following table.

| Run | Deck | Corner |
|---|---|---|
| run_0001, run_0004, run_0007 | edge, clkout | tt, ss, ff |
| run_0002, run_0005, run_0008 | dI/dt, slewpad | tt, ss, ff |
| run_0003, run_0006, run_0009 | dI/dt, refpad | tt, ss, ff |
| run_0010, run_0011 | dI/dt on a largest step of 1 ps, slewpad and refpad | tt |
| run_0012 | dI/dt on a largest step of 1 ps with gear integration, slewpad | tt |
| run_0013 to run_0024 | edge and dI/dt of each variant, in the order of the variant table | tt |
| run_0025 to run_0027 | edge, clkout of `designs/sky130` | tt, ss, ff |

## 3 Model against ngspice

A figure is judged within bound when the model lies within 35 % of ngspice. Rise, fall, tplh, tphl, the VDD and VSS figures and both ratios are judged. refpad's own figures are shown but not judged, because the model leaves out the rail sag that sets them (section 1.2). Beside each error, the study prints for every case the error that the prediction would have if doubled (x2) or halved (x1/2), and the error of its counterpart's prediction in its place (rise and fall, tplh and tphl, VDD and VSS, ratio and vss_ratio). A verdict names each of these that would still lie within the bound. The figures of the base sizing at tt are listed in the following table.

| Figure | Model | ngspice | Error % | x2 % | x1/2 % | Swapped % | Verdict |
|---|---|---|---|---|---|---|---|
| rise_ns | 2.61 | 2.58 | +2 | +103 | -49 | -8 | within, not caught: swapped |
| fall_ns | 2.38 | 2.38 | +0 | +100 | -50 | +10 | within, not caught: swapped |
| tplh_ns | 3.52 | 3.27 | +8 | +115 | -46 | +1 | within, not caught: swapped |
| tphl_ns | 3.30 | 3.24 | +2 | +104 | -49 | +9 | within, not caught: swapped |
| vdd_didt | 19.33 | 16.14 | +20 | +140 | -40 | +20 | within, not caught: swapped |
| vss_didt | 19.33 | 18.40 | +5 | +110 | -47 | +5 | within, not caught: swapped |
| ratio | 0.0614 | 0.0678 | -9 | +81 | -55 | +77 | within |
| vss_ratio | 0.1197 | 0.1150 | +4 | +108 | -48 | -47 | within |
| ref_vdd_didt | 315 | 238 | +32 | +165 | -34 | -32 | shown, not caught: halved swapped |
| ref_vss_didt | 161 | 160 | +1 | +102 | -50 | +97 | shown |

The edge figures of every case are listed in the following table.

| Case | rise_ns, model / ngspice (error %) | fall_ns, model / ngspice (error %) | tplh_ns, model / ngspice (error %) | tphl_ns, model / ngspice (error %) |
|---|---|---|---|---|
| tt | 2.61 / 2.58 (+2) | 2.38 / 2.38 (+0) | 3.52 / 3.27 (+8) | 3.30 / 3.24 (+2) |
| ss | 3.26 / 3.25 (+0) | 3.10 / 3.14 (-1) | 4.48 / 4.17 (+7) | 4.32 / 4.18 (+3) |
| ff | 2.11 / 2.09 (+1) | 1.94 / 1.95 (-1) | 2.81 / 2.60 (+8) | 2.65 / 2.66 (+0) |
| n ladder 0.5 um | 2.61 / 2.58 (+1) | 1.40 / 1.42 (-2) | 3.52 / 3.27 (+8) | 2.18 / 2.17 (+0) |
| n ladder 15 um | 2.61 / 2.58 (+2) | 3.89 / 4.09 (-5) | 3.52 / 3.27 (+8) | 4.82 / 4.76 (+1) |
| p ladder 1 um | 2.12 / 2.11 (+1) | 2.38 / 2.37 (+1) | 3.03 / 2.82 (+7) | 3.30 / 3.26 (+1) |
| p ladder 5 um | 3.76 / 3.77 (+0) | 2.38 / 2.38 (+0) | 4.62 / 4.30 (+7) | 3.30 / 3.23 (+2) |
| N = 3 | 2.08 / 2.11 (-1) | 1.96 / 1.98 (-1) | 3.19 / 2.93 (+9) | 2.97 / 2.91 (+2) |
| N = 8 | 3.21 / 3.25 (-1) | 2.91 / 2.99 (-3) | 3.88 / 3.67 (+6) | 3.69 / 3.67 (+1) |

The dI/dt figures and ratios of every case are listed in the following table.

| Case | vdd_didt, model / ngspice (error %) | vss_didt, model / ngspice (error %) | ratio, model / ngspice (error %) | vss_ratio, model / ngspice (error %) |
|---|---|---|---|---|
| tt | 19.33 / 16.14 (+20) | 19.33 / 18.40 (+5) | 0.0614 / 0.0678 (-9) | 0.1197 / 0.1150 (+4) |
| ss | 9.51 / 7.68 (+24) | 9.51 / 8.81 (+8) | 0.0615 / 0.0676 (-9) | 0.1162 / 0.1098 (+6) |
| ff | 34.36 / 29.66 (+16) | 34.36 / 33.35 (+3) | 0.0614 / 0.0682 (-10) | 0.1299 / 0.1220 (+6) |
| n ladder 0.5 um | 19.33 / 20.56 (-6) | 41.05 / 31.59 (+30) | 0.0614 / 0.0864 (-29) | 0.2543 / 0.1974 (+29) |
| n ladder 15 um | 19.33 / 16.14 (+20) | 19.33 / 18.66 (+4) | 0.0614 / 0.0678 (-9) | 0.1197 / 0.1166 (+3) |
| p ladder 1 um | 19.33 / 15.84 (+22) | 19.33 / 18.39 (+5) | 0.0614 / 0.0666 (-8) | 0.1197 / 0.1150 (+4) |
| p ladder 5 um | 19.33 / 17.67 (+9) | 19.33 / 18.40 (+5) | 0.0614 / 0.0742 (-17) | 0.1197 / 0.1150 (+4) |
| N = 3 | 20.91 / 17.00 (+23) | 20.91 / 18.82 (+11) | 0.0664 / 0.0714 (-7) | 0.1296 / 0.1176 (+10) |
| N = 8 | 17.35 / 15.87 (+9) | 17.35 / 19.83 (-13) | 0.0551 / 0.0667 (-17) | 0.1075 / 0.1240 (-13) |

The worst error of each group over the nine cases is listed in the following table.

| Group | Worst error % | Case | Figure |
|---|---|---|---|
| delay | +9 | N = 3 | tplh_ns |
| edge | -5 | n ladder 15 um | fall_ns |
| dI/dt | +30 | n ladder 0.5 um | vss_didt |

Every judged figure of every case lies within 35 %, so the command ends with status 0. The edges lie within 5 % and the delays within 9 %, where tplh reads 6 % to 9 % high in every case (section 7). A doubled or halved prediction lies outside the bound for every judged figure of every case. Where two counterparts differ in ngspice by less than the bound, no bound could catch their swap. The swap of rise and fall is caught at both n ladder variants and at the p ladder 5 µm variant, the swap of VDD and VSS at the n ladder 0.5 µm variant, and the swap of the ratios in every case.

The edge figures changed with this version. The closed form before it (the stagger of the fitted ladder and the output RC of all segments, in quadrature) missed the fall of the n ladder 0.5 µm variant by 41 % in this study's previous run (0.81 ns against 1.38 ns), because the ladder driver's resistance and the package's signal pin weigh more on a fast edge. The integration now gives 1.40 ns against 1.42 ns. The dI/dt figures are the same form as before. Their largest error is the VSS figure of the n ladder 0.5 µm variant (+30 %), of which section 4 gives the parts.

![model error of each judged figure](prediction_check.png)

## 4 Sources of the port peaks

The dI/dt runs also record the current of the output devices alone (inside the cell, as in segment_saturation) and the rest of the cell, the port current less the output devices'. The port peaks, these parts and the model's terms are listed in the following table, in mA/ns with the time after the input edge in ns. The output devices' figure is taken over their turn-on, within 2.5 ns of the edge that turns them on.

| Case | Port | Run | Port peak | Rest of the cell | Output turn-on | Model turn-off, rise | Model turn-off, fall | Model first segment |
|---|---|---|---|---|---|---|---|---|
| tt | VDD | run_0002 | 16.14 (fall +0.84) | 25.60 (fall +0.85) | 9.98 (rise +1.08) | 16.99 | 19.33 | 6.98 |
| tt | VSS | run_0002 | 18.40 (rise +0.79) | 27.40 (rise +0.80) | 13.00 (fall +1.23) | 16.99 | 19.33 | 10.10 |
| ss | VDD | run_0005 | 7.68 (fall +1.00) | 11.76 (fall +1.01) | 5.46 (rise +1.56) | 8.59 | 9.51 | 4.16 |
| ss | VSS | run_0005 | 8.81 (rise +0.98) | 12.99 (rise +0.98) | 6.39 (fall +1.54) | 8.59 | 9.51 | 5.00 |
| ff | VDD | run_0008 | 29.66 (fall +0.74) | 47.36 (fall +0.75) | 17.02 (rise +0.90) | 27.87 | 34.36 | 12.60 |
| ff | VSS | run_0008 | 33.35 (rise +0.68) | 49.44 (rise +0.68) | 23.60 (fall +1.04) | 27.87 | 34.36 | 18.95 |
| n ladder 0.5 um | VDD | run_0014 | 20.56 (fall +1.23) | 25.60 (fall +0.85) | 9.88 (rise +1.07) | 16.99 | 19.33 | 6.98 |
| n ladder 0.5 um | VSS | run_0014 | 31.59 (fall +3.40) | 28.93 (rise +0.82) | 28.63 (fall +1.49) | 16.99 | 19.33 | 41.05 |
| n ladder 15 um | VDD | run_0016 | 16.14 (fall +0.84) | 25.60 (fall +0.85) | 9.99 (rise +1.08) | 16.99 | 19.33 | 6.98 |
| n ladder 15 um | VSS | run_0016 | 18.66 (rise +0.79) | 27.16 (rise +0.80) | 5.49 (fall +1.40) | 16.99 | 19.33 | 3.77 |
| p ladder 1 um | VDD | run_0018 | 15.84 (fall +0.84) | 25.95 (fall +0.85) | 12.48 (rise +1.20) | 16.99 | 19.33 | 10.52 |
| p ladder 1 um | VSS | run_0018 | 18.39 (rise +0.79) | 27.41 (rise +0.80) | 12.97 (fall +1.23) | 16.99 | 19.33 | 10.10 |
| p ladder 5 um | VDD | run_0020 | 17.67 (rise +1.10) | 25.07 (fall +0.85) | 6.74 (rise +1.07) | 16.99 | 19.33 | 3.47 |
| p ladder 5 um | VSS | run_0020 | 18.40 (rise +0.79) | 27.40 (rise +0.80) | 13.02 (fall +1.23) | 16.99 | 19.33 | 10.10 |
| N = 3 | VDD | run_0022 | 17.00 (rise +0.79) | 23.54 (fall +0.84) | 11.17 (rise +1.06) | 18.29 | 20.91 | 6.98 |
| N = 3 | VSS | run_0022 | 18.82 (rise +0.79) | 25.06 (rise +0.79) | 13.50 (fall +1.28) | 18.29 | 20.91 | 10.10 |
| N = 8 | VDD | run_0024 | 15.87 (rise +0.80) | 27.97 (fall +0.86) | 10.14 (rise +1.19) | 15.35 | 17.35 | 6.98 |
| N = 8 | VSS | run_0024 | 19.83 (rise +0.80) | 32.19 (rise +0.80) | 12.12 (fall +1.22) | 15.35 | 17.35 | 10.10 |

At the base sizing every port peak lies 0.7 to 1.0 ns after an input edge, at the same moment as the peak of the rest of the cell, and before the output devices turn on. The VDD peak follows the falling input, where the model's turn-off term lies 16 % to 24 % above it. The VSS peak follows the rising input, where the model's turn-off term lies 3 % to 16 % below it. The model gives both ports the larger of the two terms. The rest of the cell lies above the port figure, because the pull devices move the output gates' charge, which returns through the output devices' sources and cancels at the port. The model's first-segment term lies 20 % to 30 % below the output devices' own turn-on at the base sizing and stays below the turn-off terms at every corner.

The p ladder and N variants keep the port peaks 0.8 to 1.1 ns after an input edge, where the model's figures are its turn-off terms. These scale with the load of the pull devices, whose number follows N (N = 3: 20.91 mA/ns, N = 8: 17.35 mA/ns). At the n ladder 0.5 µm variant the VSS peak lies 3.4 ns after the falling input, where the nfets' current collapses as the pad reaches VSS, a part that the model leaves out. The model's first-segment term (41.05 mA/ns) lies 43 % above the nfets' own turn-on (28.63 mA/ns). The term takes the predriver as ideal, while ndrv's 12 µm pfet is no longer small against a 1.46 kΩ resistor. Together the two errors leave the VSS figure at +30 %.

## 5 Runner against sign-off

Sign-off simulates the committed design, so the runner's side of this comparison runs the same files. Its edge deck carries `designs/sky130/slewpad.spice`, `decapunit.spice` and `clkout.spice`, which the study first compares with the netlists of `designs/sky130/sizing.json`, and differs from the base sizing's edge deck in these cells and its title alone. The comparison is therefore like for like whatever the base sizing is. The runner's edge deck was compared at every corner with these commands, run from the repository:

```
signoff sim signoff/clkout_sky130.toml edge --corner tt --schematic --out /tmp/pc_tt
signoff sim signoff/clkout_sky130.toml edge --corner ss --schematic --out /tmp/pc_ss
signoff sim signoff/clkout_sky130.toml edge --corner ff --schematic --out /tmp/pc_ff
```

Sign-off's figures are read from `spec/values.csv` of each folder, and the runner's come from run_0025 to run_0027. In the run of this report the base sizing was the committed design, so the runner's figures below are those of run_0001, run_0004 and run_0007. The runner's figures and sign-off's are listed in the following table. They must agree within 0.5 %.

| Corner | Figure | Runner | Sign-off | Difference % |
|---|---|---|---|---|
| tt | rise_ns | 2.57555 | 2.57555 | 0.000 |
| tt | fall_ns | 2.38025 | 2.38025 | 0.000 |
| tt | tplh_ns | 3.27185 | 3.27185 | 0.000 |
| tt | tphl_ns | 3.24106 | 3.24106 | 0.000 |
| ss | rise_ns | 3.24765 | 3.24765 | 0.000 |
| ss | fall_ns | 3.14434 | 3.14434 | 0.000 |
| ss | tplh_ns | 4.17277 | 4.17277 | 0.000 |
| ss | tphl_ns | 4.17976 | 4.17976 | 0.000 |
| ff | rise_ns | 2.09189 | 2.09189 | 0.000 |
| ff | fall_ns | 1.95349 | 1.95349 | 0.000 |
| ff | tplh_ns | 2.60064 | 2.60064 | 0.000 |
| ff | tphl_ns | 2.65525 | 2.65525 | 0.000 |

## 6 Derivative step

The 5 ps step of the dI/dt figures was compared once at tt with 1 ps, on runs whose largest time step is 1 ps. The figures are listed in the following table. The last column gives the 5 ps figure of run_0002 or run_0003 against the figure of that row.

| Cell | Probe | Run | Integration | Largest step | Derivative step | Peak mA/ns | At, ns after the input edge | 5 ps figure against this % |
|---|---|---|---|---|---|---|---|---|
| slewpad | ivdd | run_0002 | trap | 5 ps | 5 ps | 16.14 | fall +0.835 | +0 |
| slewpad | ivss | run_0002 | trap | 5 ps | 5 ps | 18.40 | rise +0.795 | +0 |
| slewpad | ivdd | run_0010 | trap | 1 ps | 5 ps | 16.45 | rise +0.795 | -2 |
| slewpad | ivdd | run_0010 | trap | 1 ps | 1 ps | 24.07 | rise +0.799 | -33 |
| slewpad | ivss | run_0010 | trap | 1 ps | 5 ps | 19.32 | rise +0.795 | -5 |
| slewpad | ivss | run_0010 | trap | 1 ps | 1 ps | 88.22 | fall +6.180 | -79 |
| slewpad | ivdd | run_0012 | gear | 1 ps | 5 ps | 16.42 | fall +0.835 | -2 |
| slewpad | ivdd | run_0012 | gear | 1 ps | 1 ps | 23.59 | rise +0.799 | -32 |
| slewpad | ivss | run_0012 | gear | 1 ps | 5 ps | 19.02 | rise +0.795 | -3 |
| slewpad | ivss | run_0012 | gear | 1 ps | 1 ps | 26.12 | rise +0.799 | -30 |
| refpad | ivdd | run_0003 | trap | 5 ps | 5 ps | 237.99 | rise +2.020 | +0 |
| refpad | ivss | run_0003 | trap | 5 ps | 5 ps | 159.99 | fall +1.895 | +0 |
| refpad | ivdd | run_0011 | trap | 1 ps | 5 ps | 238.35 | rise +2.020 | +0 |
| refpad | ivdd | run_0011 | trap | 1 ps | 1 ps | 238.78 | rise +2.024 | +0 |
| refpad | ivss | run_0011 | trap | 1 ps | 5 ps | 160.01 | fall +1.895 | +0 |
| refpad | ivss | run_0011 | trap | 1 ps | 1 ps | 299.64 | fall +4.642 | -47 |

On a 5 ps derivative step, the 1 ps runs move the figures by at most 5 %, so the bench's own 5 ps time step is fine enough. On a 1 ps derivative step the figures differ in two ways. With the default trapezoidal integration, the 1 ps step picks up a point-to-point ringing of the integrator late in the falling edge (slewpad VSS at fall +6.18 ns, refpad VSS at fall +4.64 ns), which disappears with gear integration (run_0012), so these peaks are numerical. In both integrations, slewpad's turn-off event holds a feature about 2 ps wide at rise +0.80 ns, which a 1 ps step resolves at 24 to 26 mA/ns and a 5 ps step averages to 16 to 19 mA/ns. refpad's turn-on peaks, which set the ratios' denominators, agree within 0.3 % on either step. The 5 ps step therefore reads slewpad's figures, and with them the ratios, about 30 % lower than a 1 ps step would.

## 7 Limits of the edge model

The Miller charge sits on each gate as a capacitance to its rail, so the pad's swing does not couple back into the gates. The gates therefore leave the rail a little later than in ngspice, and tplh reads 6 % to 9 % high in every case. The same lumping hides the coupling that holds the turning-off segments on while the pad moves, which weighs most on a wide device with small pull devices and short ladders.

The decap of clkout is not in the integrated network. Against this study's previous runs on slewpad alone, the hand sizing's edge figures moved by at most 1.6 % (rise at ff, 2.06 ns to 2.09 ns) and the n ladder 0.5 µm variant's fall by 3 % (1.38 ns to 1.42 ns).

The netlister draws no Cf, so the model's Cf term, which adds to each gate node, is checked by no run of this study. Every sizing here has Cf = 0.

The device run is one device of the whole width. A separate DC sweep of the kit's pfet_g5v0d10v5 (l = 0.5 µm) at tt gives 0.27 mA/µm at full gate drive for w = 3.125 µm and 0.30 mA/µm for 3.05 µm, against 0.15 to 0.16 mA/µm for 3.0, 4.0, 5.0 and 300 µm. Fingers from 3.01 to 3.3 µm therefore draw up to 1.9 times the current per µm that the model assumes. An earlier run of this study with 3.125 µm fingers at N = 8 found the model's tplh 22 % high and its VDD dI/dt 55 % low. A total width past the kit model's widest bin fails the device run, as 2000 µm of pfet at ff does ("could not find a valid modelname"), while 1000 µm runs.

## 8 SG13G2

### 8.1 Sizing and runs

The SG13G2 check runs on the first optimiser sizing of SG13G2, `designs/sg13g2/sizing.json` at commit e46368d (`saaslewpadsizer size signoff/clkout_sg13g2.limits.toml --max-runs 400 --workers 4`), copied unchanged to `/tmp/sizing_sg13g2_sized.json` (sha256 7a53d19151b436b646ab538b7ee52cdd4184991d6365bfed6db44cc4585c8859). Its geometry is kept in `tests/cases/prediction_check/sizing_sg13g2.json` and is listed in the following table.

| Key | Value |
|---|---|
| segments | 2 |
| pfet_segment | 25 × 5 µm (125 µm a segment, 250 µm in all) |
| nfet_segment | 8 × 5 µm (40 µm a segment, 80 µm in all) |
| length_um | 0.5 |
| p_ladder, n_ladder resistor_um | 5.65, 18.6 (rppd, 0.5 µm wide, Cf = 0) |
| predriver, pull_up_um, pull_down_um | as the hand form in `designs/sg13g2/sizing.json` |

Every figure of this section comes from one command, which made 23 bench runs (3 workers, one ngspice thread a run), 16 small model runs and 3 sign-off runs in 72 s and ended with status 1:

```
.venv/bin/python studies/prediction_check/run.py --kit sg13g2 --sizing /tmp/sizing_sg13g2_sized.json --out /tmp/prediction_check_sg13g2
```

The limits are `signoff/clkout_sg13g2.limits.toml` (tt at 3.3 V and 27 °C, ss at 3.0 V and 125 °C, ff at 3.6 V and -40 °C). The corners that the sign-off configuration adds (fast_hot, slow_cold) are not run by this study. The decks are those of section 2 behind `ngspice.header` of the kit, which loads the IHP corner libraries, and the runs load the kit's OSDI models through `ngspice.init("sg13g2")`. The netlists are `netlist.cell_lines` of the sizing (bent rppd, `ng=` fingers, cap_cmim). No netlist is written under `designs/`. Sign-off runs in a project root inside the run folder (`/tmp/prediction_check_sg13g2/signoff_root`), which holds copies of the kit's configuration and limits, `benches/edge.sp`, `benches/package.spice` and the five netlists of the sizing, so the runner's three edge runs of section 8.6 read the same files as sign-off. The bench runs are listed in the following table.

| Run | Deck | Corner |
|---|---|---|
| run_0001, run_0004, run_0007 | edge, clkout | tt, ss, ff |
| run_0002, run_0005, run_0008 | dI/dt, slewpad | tt, ss, ff |
| run_0003, run_0006, run_0009 | dI/dt, refpad | tt, ss, ff |
| run_0010, run_0011, run_0012 | dI/dt on a largest step of 1 ps, slewpad, refpad, slewpad with gear | tt |
| run_0013 to run_0020 | edge and dI/dt of each variant, in the order of section 8.4 | tt |
| run_0021 to run_0023 | edge, clkout of the sign-off root's netlists | tt, ss, ff |

### 8.2 Bound

On SG13G2 a figure is judged within bound when the model lies within 30 % of ngspice. The bound is set under 1/3 because a prediction within b of ngspice, once doubled, lies at least 1 - 2b above it and, once halved, at least (1 - b)/2 below it, and both exceed b only while b < 1/3. With 30 %, a doubled prediction of any figure that holds reads at least 40 % high and a halved one at least 35 % low, so a factor of 2 is caught on every figure that holds. SKY130's 35 % does not give this, since a prediction 33 % low reads 34 % high when doubled. A swap is caught only in a case where the model parts the two counterparts, so the study also judges, for each figure, whether at least one case within the bound shows its swap outside the bound. A figure with no such case counts as a miss of its own. The same coverage check runs on SKY130, where every figure passes it, and the SKY130 command of section 2 still ends with status 0 with its figures unchanged by this version.

The variants of section 8.4 scale the sizing's own ladder resistors rather than set lengths, because the SG13G2 sizing is not fixed. Each variant must stay inside the kit's ranges (`ranges.check_ranges`) or the study stops before any run.

### 8.3 Model against ngspice at the corners

The figures of the sizing at tt, ss and ff are listed in the following table, with the model's error of the ngspice figure. dI/dt figures are in mA/ns. refpad's own figures are shown and not judged, as in section 3.

| Figure | tt model | tt ngspice | tt error % | ss model | ss ngspice | ss error % | ff model | ff ngspice | ff error % |
|---|---|---|---|---|---|---|---|---|---|
| rise_ns | 2.07 | 1.97 | +5 | 2.72 | 2.63 | +3 | 1.66 | 1.58 | +5 |
| fall_ns | 1.95 | 1.91 | +2 | 2.62 | 2.63 | -1 | 1.55 | 1.49 | +4 |
| tplh_ns | 3.42 | 3.08 | +11 | 4.46 | 4.09 | +9 | 2.72 | 2.44 | +12 |
| tphl_ns | 3.35 | 3.17 | +6 | 4.51 | 4.24 | +6 | 2.64 | 2.53 | +4 |
| vdd_didt | 23.66 | 17.85 | +33 | 9.70 | 8.32 | +17 | 47.55 | 36.70 | +30 |
| vss_didt | 23.66 | 18.60 | +27 | 9.70 | 8.67 | +12 | 47.55 | 37.74 | +26 |
| ratio | 0.0897 | 0.0789 | +14 | 0.0871 | 0.0915 | -5 | 0.0899 | 0.0777 | +16 |
| vss_ratio | 0.1381 | 0.1256 | +10 | 0.1417 | 0.1356 | +4 | 0.1386 | 0.1243 | +11 |
| ref_vdd_didt | 264 | 226 | +17 | 111 | 90.87 | +23 | 529 | 472 | +12 |
| ref_vss_didt | 171 | 148 | +16 | 68.47 | 63.97 | +7 | 343 | 304 | +13 |

The edges lie within 5 % and the delays within 12 %, where tplh reads 9 % to 12 % high as on SKY130 (section 7). vdd_didt at tt lies outside the bound (+33 %), and at ff it lies 0.4 points inside it (+29.6 %). The ratios lie within 16 %. The edge figures of ngspice at the three corners equal those that the optimiser recorded in the sizing's own `search.figures`, to the last printed digit.

### 8.4 Variants at tt

Each variant changes one ladder resistor of the sizing, as listed in the following table.

| Variant | Change from the sizing |
|---|---|
| n ladder / 8 | n ladder resistor 2.325 µm (18.6 µm) |
| n ladder x 2 | n ladder resistor 37.2 µm (18.6 µm) |
| p ladder / 8 | p ladder resistor 0.706 µm (5.65 µm) |
| p ladder x 2 | p ladder resistor 11.3 µm (5.65 µm) |

The variants' figures, model against ngspice with the error in %, are listed in the following table.

| Case | rise_ns | fall_ns | tplh_ns | tphl_ns | vdd_didt | vss_didt | ratio | vss_ratio |
|---|---|---|---|---|---|---|---|---|
| n ladder / 8 | 2.07 / 1.97 (+5) | 1.07 / 1.12 (-5) | 3.42 / 3.08 (+11) | 2.00 / 2.14 (-6) | 23.66 / 37.32 (-37) | 43.97 / 62.59 (-30) | 0.0897 / 0.1649 (-46) | 0.2567 / 0.4226 (-39) |
| n ladder x 2 | 2.07 / 1.97 (+5) | 2.78 / 2.72 (+2) | 3.42 / 3.08 (+11) | 4.54 / 4.14 (+10) | 23.66 / 17.83 (+33) | 23.66 / 18.04 (+31) | 0.0897 / 0.0788 (+14) | 0.1381 / 0.1218 (+13) |
| p ladder / 8 | 1.17 / 1.15 (+1) | 2.00 / 1.98 (+1) | 2.03 / 1.97 (+3) | 3.33 / 3.11 (+7) | 30.04 / 44.01 (-32) | 23.66 / 19.57 (+21) | 0.1139 / 0.1945 (-41) | 0.1381 / 0.1322 (+4) |
| p ladder x 2 | 2.88 / 2.72 (+6) | 1.92 / 1.89 (+1) | 4.63 / 4.05 (+14) | 3.38 / 3.22 (+5) | 23.66 / 18.87 (+25) | 23.66 / 19.73 (+20) | 0.0897 / 0.0834 (+8) | 0.1381 / 0.1333 (+4) |

Whether the bound catches a doubled, halved and swapped prediction of each judged figure over the seven cases is listed in the following table.

| Figure | Doubled | Halved | Swapped |
|---|---|---|---|
| rise_ns, fall_ns, tplh_ns, tphl_ns | caught | caught | caught |
| vdd_didt | caught | caught | not caught |
| vss_didt, ratio, vss_ratio | caught | caught | caught |

In ngspice the sizing's rise and fall, and its tplh and tphl, differ by at most 6 % at each corner, so no corner can catch their swaps. Both short-ladder variants catch all four, and each long-ladder variant catches two. The swap of VDD and VSS is caught on vss_didt at the n ladder / 8 variant (-62 %). At every corner the model gives vdd_didt and vss_didt the same value, so no corner can show their swap, and the two variants that part them (n ladder / 8 and p ladder / 8) have vdd_didt outside the bound. The swap of vdd_didt is therefore shown caught by no case of this run.

![model error of each judged figure, SG13G2](prediction_check_sg13g2.png)

The plot above is written by the same command (`prediction_check_sg13g2.png`).

### 8.5 Misses

The figures outside the 30 % bound are listed in the following table, in mA/ns for dI/dt.

| Case | Figure | Model | ngspice | Error % |
|---|---|---|---|---|
| tt | vdd_didt | 23.66 | 17.85 | +33 |
| n ladder / 8 | vdd_didt | 23.66 | 37.32 | -37 |
| n ladder / 8 | ratio | 0.0897 | 0.1649 | -46 |
| n ladder / 8 | vss_ratio | 0.2567 | 0.4226 | -39 |
| n ladder x 2 | vdd_didt | 23.66 | 17.83 | +33 |
| n ladder x 2 | vss_didt | 23.66 | 18.04 | +31 |
| p ladder / 8 | vdd_didt | 30.04 | 44.01 | -32 |
| p ladder / 8 | ratio | 0.1139 | 0.1945 | -41 |

The study counts one more miss, the swap of vdd_didt that no case shows caught (section 8.4). Every edge and delay figure of every case lies within the bound.

The dI/dt runs split each port current into the output devices and the rest of the cell, as in section 4. The model's turn-off terms match the rest of the cell's peaks within 7 % at every corner (tt: 22.89 against 23.17 mA/ns at VDD, 23.66 against 23.32 at VSS). The port peaks are lower (17.85 and 18.60 at tt), which means that the output devices' current moves the other way at the moment of the rest's peak, and the model takes the rest's peak as the port's. At tt and ss the port peaks fall 4.4 to 6.1 ns after the input edge, after the pad has crossed 50 %. This reads the model high at the corners and at the long-ladder variants. With a short ladder the port peaks come with the output devices' turn-on (VSS 62.59 mA/ns at fall +1.40 ns for n ladder / 8, where the output devices alone give 64.05, and VDD 44.01 mA/ns at rise +1.44 ns for p ladder / 8, where they give 45.13), and the model's first-segment terms read 30 % and 32 % low against them (43.97 and 30.04 mA/ns). At n ladder / 8 the VDD port peaks at the same moment as VSS (37.32 mA/ns at fall +1.40 ns), which no term of the model's VDD figure holds. The ratios' misses follow from the port figures, with refpad's figures reading 7 % to 23 % high (section 1.2).

### 8.6 Runner against sign-off

The runner's edge figures of the sign-off root's netlists (run_0021 to run_0023) are listed against sign-off's in the following table. Sign-off's runs were made by `signoff sim signoff/clkout_sg13g2.toml edge --corner CORNER --schematic --out /tmp/prediction_check_sg13g2/signoff/CORNER`, run from the sign-off root.

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns | Largest difference % |
|---|---|---|---|---|---|
| tt | 1.97148 | 1.91311 | 3.08346 | 3.17342 | 0.000 |
| ss | 2.63181 | 2.62997 | 4.08736 | 4.24306 | 0.000 |
| ff | 1.58305 | 1.49073 | 2.43535 | 2.53282 | 0.000 |

Sign-off ends with status 1 when a row misses its limit. The study accepts that status only when sign-off printed nothing on stderr, named a missed row and no failure, and wrote every edge figure. This sizing meets every edge row, so each of the three runs ended with status 0.

On the 1 ps derivative step at tt, slewpad's VDD peak reads 18.55 mA/ns (trapezoidal, run_0010) and 19.54 mA/ns (gear, run_0012), at the input edge itself, against 17.85 mA/ns on the 5 ps step. Every other port figure at tt is the same on either step within 0.5 %.
