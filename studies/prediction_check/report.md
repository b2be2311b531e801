# Equation model against ngspice

## 1 Figures of the model

`model.predict` gives, for a slewpad sizing at one corner, the edge figures at the board node (tplh_ns, tphl_ns, rise_ns, fall_ns) and the peak |dI/dt| at the VDD and VSS ports of slewpad and of its refpad over one rising and one falling edge, in mA/ns, as the didt bench takes them (0 V probes at the ports, no decap). Their quotients are the specification's ratio and vss_ratio. The dI/dt figures are listed in the following table.

| Figure | Taken as |
|---|---|
| vdd_didt_ma_per_ns | largest of turnoff_rise, turnoff_fall and segment_p |
| vss_didt_ma_per_ns | largest of turnoff_rise, turnoff_fall and segment_n |
| turnoff_rise_didt_ma_per_ns | yb rises and turns ndrv's nfet on, at both ports |
| turnoff_fall_didt_ma_per_ns | pen falls and turns pdrv's pfet on, at both ports |
| segment_p_didt_ma_per_ns, segment_n_didt_ma_per_ns | turn-on of the first segment, at its own rail |
| ref_vdd_didt_ma_per_ns, ref_vss_didt_ma_per_ns | turn-on of refpad's pfet (nfet) |
| ratio, vss_ratio | slewpad's figure over refpad's, at VDD and at VSS |

Every term has one form. A device whose gate node is moved by a current I into a capacitance C draws a current that rises at gm·I/C while it stays in saturation. Each term is taken where the node crosses vdd/2. gm is the central difference of a transfer table (drain current at VDS = vdd for VGS in 24 steps of vdd, from the model's device run of each corner), I is the driving device's current at full gate drive with vdd/2 across it, and C is the gate capacitance with its Miller charge, as in the edge figures.

Each input edge first turns the opposite output off. The node that drives the last predriver stage and the pull devices switches, and the device that turns on in that stage conducts from VDD to VSS while the other is still on, so this term appears at both ports. The pull devices' own current is mostly the output gates' charge, which returns through the output devices' sources, and is left out.

The first segment's gate sees the predriver through Rg and, behind it, a ladder still at the rail through the next Rg. Its overdrive therefore heads for vdd/2 with a time constant of Rg·C/2 (vdd with Rg·C when N = 1), and its current rises at gm(V)·(vdd/2 - V)/(Rg·C/2), which is largest a little above threshold. The later segments start while their gates are already moving and add less. refpad's output gates are pulled by the last stage of each chain into the gate capacitance of Wp (Wn) and of the feedback inverter.

The model leaves out the sag of the die rails through the package, which lowers refpad's turn-on slope under its edge of 21 to 50 mA (peak port current over the corners), and the fall of the output current where the pad reaches the rail.

## 2 Runs

Every figure of this report comes from one command, which made 14 bench runs (3 workers, one ngspice thread a run), 13 small model runs and 3 sign-off runs in 29 s to 44 s, depending on the load of the machine:

```
.venv/bin/python studies/prediction_check/run.py --out /tmp/prediction_check
```

The bench runs are in `/tmp/prediction_check/bench`, the model runs in `/tmp/prediction_check/model` (device, chain and resistor decks of each corner, and the variant's resistors) and the sign-off runs in `/tmp/pc_tt`, `/tmp/pc_ss` and `/tmp/pc_ff`. The same command writes `prediction_check.png` and `results.json` in the run folder. It ends with status 1 while any judged figure lies outside the bound of section 3 or any runner figure lies more than 0.5 % from sign-off's.

The edge deck is `benches/edge.sp` behind `ngspice.header` and `ngspice.parameters` of each corner of `signoff/clkout_sky130.limits.toml`, with `designs/sky130/slewpad.spice`, which the study first compares with the netlist of `designs/sky130/sizing.json`. The dI/dt deck is `didt_deck` of `studies/segment_saturation/run.py` (the package network, 0 V probes at VDD and VSS, no decap, a largest step of 5 ps). Its currents are measured by `measure` of the same study on a 5 ps step inside the windows 4.5 to 29.5 ns and 29.5 to 54.5 ns, which end before the last time point at 55 ns.

The nominal sizing has nearly equal rise and fall, so a swap of the two cannot be told apart there. A variant at tt with an n ladder resistor of 0.5 µm instead of 5 µm makes the fall and the VSS figure differ from the rise and the VDD figure. refpad does not change, so its tt runs serve the variant. The bench runs are listed in the following table.

| Run | Deck | Corner |
|---|---|---|
| run_0001, run_0004, run_0007 | edge, slewpad | tt, ss, ff |
| run_0002, run_0005, run_0008 | dI/dt, slewpad | tt, ss, ff |
| run_0003, run_0006, run_0009 | dI/dt, refpad | tt, ss, ff |
| run_0010, run_0011 | dI/dt on a largest step of 1 ps, slewpad and refpad | tt |
| run_0012 | dI/dt on a largest step of 1 ps with gear integration, slewpad | tt |
| run_0013, run_0014 | edge and dI/dt, variant | tt |

## 3 Model against ngspice

A figure is judged within bound when the model lies within 35 % of ngspice. Rise, fall, tplh, tphl, the VDD and VSS figures and both ratios are judged. refpad's own figures are shown but not judged, because the model leaves out the rail sag that sets them (section 1). Beside each error the tables give the error that the prediction would have if doubled (x2) or halved (x1/2), and the error of its counterpart's prediction in its place (rise and fall, tplh and tphl, VDD and VSS, ratio and vss_ratio). A verdict names each of these that would still lie within the bound.

The figures at tt are listed in the following table.

| Figure | Model | ngspice | Error % | x2 % | x1/2 % | Swapped % | Verdict |
|---|---|---|---|---|---|---|---|
| rise_ns | 2.95 | 2.56 | +15 | +130 | -42 | -5 | within, not caught: swapped |
| fall_ns | 2.44 | 2.38 | +3 | +105 | -49 | +24 | within, not caught: swapped |
| tplh_ns | 3.57 | 3.27 | +9 | +118 | -45 | -6 | within, not caught: swapped |
| tphl_ns | 3.06 | 3.23 | -5 | +90 | -53 | +11 | within, not caught: swapped |
| vdd_didt | 19.33 | 16.14 | +20 | +140 | -40 | +20 | within, not caught: swapped |
| vss_didt | 19.33 | 18.40 | +5 | +110 | -47 | +5 | within, not caught: swapped |
| ratio | 0.0614 | 0.0678 | -9 | +81 | -55 | +77 | within |
| vss_ratio | 0.1197 | 0.1150 | +4 | +108 | -48 | -47 | within |
| ref_vdd_didt | 315 | 238 | +32 | +165 | -34 | -32 | shown, not caught: halved swapped |
| ref_vss_didt | 161 | 160 | +1 | +102 | -50 | +97 | shown |

The figures at ss are listed in the following table.

| Figure | Model | ngspice | Error % | x2 % | x1/2 % | Swapped % | Verdict |
|---|---|---|---|---|---|---|---|
| rise_ns | 3.38 | 3.24 | +4 | +109 | -48 | -13 | within, not caught: swapped |
| fall_ns | 2.82 | 3.13 | -10 | +80 | -55 | +8 | within, not caught: swapped |
| tplh_ns | 4.34 | 4.17 | +4 | +109 | -48 | -9 | within, not caught: swapped |
| tphl_ns | 3.79 | 4.18 | -9 | +81 | -55 | +4 | within, not caught: swapped |
| vdd_didt | 9.51 | 7.68 | +24 | +148 | -38 | +24 | within, not caught: swapped |
| vss_didt | 9.51 | 8.81 | +8 | +116 | -46 | +8 | within, not caught: swapped |
| ratio | 0.0615 | 0.0676 | -9 | +82 | -54 | +72 | within |
| vss_ratio | 0.1162 | 0.1098 | +6 | +112 | -47 | -44 | within |
| ref_vdd_didt | 155 | 114 | +36 | +172 | -32 | -28 | shown, not caught: halved swapped |
| ref_vss_didt | 81.84 | 80.26 | +2 | +104 | -49 | +93 | shown |

The figures at ff are listed in the following table.

| Figure | Model | ngspice | Error % | x2 % | x1/2 % | Swapped % | Verdict |
|---|---|---|---|---|---|---|---|
| rise_ns | 2.60 | 2.06 | +26 | +153 | -37 | +4 | within, not caught: swapped |
| fall_ns | 2.14 | 1.94 | +10 | +120 | -45 | +34 | within, not caught: swapped |
| tplh_ns | 3.02 | 2.60 | +16 | +133 | -42 | -1 | within, not caught: swapped |
| tphl_ns | 2.57 | 2.62 | -2 | +96 | -51 | +15 | within, not caught: swapped |
| vdd_didt | 34.36 | 29.66 | +16 | +132 | -42 | +16 | within, not caught: swapped |
| vss_didt | 34.36 | 33.35 | +3 | +106 | -48 | +3 | within, not caught: swapped |
| ratio | 0.0614 | 0.0682 | -10 | +80 | -55 | +90 | within |
| vss_ratio | 0.1299 | 0.1220 | +6 | +113 | -47 | -50 | within |
| ref_vdd_didt | 560 | 435 | +29 | +158 | -36 | -39 | shown |
| ref_vss_didt | 265 | 273 | -3 | +94 | -52 | +105 | shown |

Every judged figure lies within 35 % at the three corners, the largest errors being +26 % (rise at ff) and +24 % (VDD dI/dt at ss). A doubled or halved prediction lies outside the bound for every judged figure. Between rise and fall, tplh and tphl, and VDD and VSS, ngspice differs by less than the bound at this sizing, and the model gives both ports the same turn-off figure, so no bound could catch those swaps here. The ratios differ by almost a factor of 2, and their swap is caught at every corner.

refpad's own VDD figure reads 29 % to 36 % high, and its VSS figure lies within 3 %. The errors of slewpad's VDD figure (+16 % to +24 %) and refpad's (+29 % to +36 %) partly cancel, so ratio reads 9 % to 10 % low.

The figures of the variant at tt are listed in the following table.

| Figure | Model | ngspice | Error % | x2 % | x1/2 % | Swapped % | Verdict |
|---|---|---|---|---|---|---|---|
| rise_ns | 2.95 | 2.56 | +15 | +130 | -42 | -68 | within |
| fall_ns | 0.8138 | 1.38 | -41 | +18 | -70 | +114 | outside, not caught: doubled |
| tplh_ns | 3.57 | 3.26 | +9 | +119 | -45 | -53 | within |
| tphl_ns | 1.53 | 2.20 | -31 | +39 | -65 | +62 | within |
| vdd_didt | 19.33 | 20.56 | -6 | +88 | -53 | +100 | within |
| vss_didt | 41.05 | 31.59 | +30 | +160 | -35 | -39 | within |
| ratio | 0.0614 | 0.0864 | -29 | +42 | -64 | +194 | within |
| vss_ratio | 0.2543 | 0.1974 | +29 | +158 | -36 | -69 | within |
| ref_vdd_didt | 315 | 238 | +32 | +165 | -34 | -32 | shown, not caught: halved swapped |
| ref_vss_didt | 161 | 160 | +1 | +102 | -50 | +97 | shown |

At the variant every swap lies outside the bound. The dI/dt figures hold, but the model's fall (0.81 ns against 1.38 ns, -41 %) lies outside the bound and tphl (-31 %) near it. The edge model takes the fall from the ladder's stagger (0.58 ns here) and the output RC alone. It leaves out the package's signal pin (lsig, rsig) and the predriver's own resistance in front of the 1.46 kΩ ladder resistors (model run_0013), both of which weigh more on a fast edge. This miss is why the command ends with status 1.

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
| variant | VDD | run_0014 | 20.56 (fall +1.23) | 25.60 (fall +0.85) | 9.88 (rise +1.07) | 16.99 | 19.33 | 6.98 |
| variant | VSS | run_0014 | 31.59 (fall +3.40) | 28.93 (rise +0.82) | 28.63 (fall +1.49) | 16.99 | 19.33 | 41.05 |

At the nominal sizing every port peak lies 0.7 to 1.0 ns after an input edge, at the same moment as the peak of the rest of the cell, and before the output devices turn on. The VDD peak follows the falling input, where the model's turn-off term lies 16 % to 24 % above it. The VSS peak follows the rising input, where the model's turn-off term lies 3 % to 16 % below it. The model gives both ports the larger of the two terms. The rest of the cell lies above the port figure, because the pull devices move the output gates' charge, which returns through the output devices' sources and cancels at the port. The model's first-segment term lies 20 % to 30 % below the output devices' own turn-on at the nominal sizing and stays below the turn-off terms at every corner.

At the variant the VSS peak lies 3.4 ns after the falling input, where the nfets' current collapses as the pad reaches VSS, a part that the model leaves out. The model's first-segment term (41.05 mA/ns) lies 43 % above the nfets' own turn-on (28.63 mA/ns). The term takes the predriver as ideal, while ndrv's 12 µm pfet is no longer small against a 1.46 kΩ resistor. Together the two errors leave the VSS figure at +30 %.

## 5 Runner against sign-off

The runner's edge deck was compared at every corner with these commands, run from the repository:

```
signoff sim signoff/clkout_sky130.toml edge --corner tt --schematic --out /tmp/pc_tt
signoff sim signoff/clkout_sky130.toml edge --corner ss --schematic --out /tmp/pc_ss
signoff sim signoff/clkout_sky130.toml edge --corner ff --schematic --out /tmp/pc_ff
```

Sign-off's figures are read from `spec/values.csv` of each folder. The runner's figures (run_0001, run_0004, run_0007) and sign-off's are listed in the following table. They must agree within 0.5 %.

| Corner | Figure | Runner | Sign-off | Difference % |
|---|---|---|---|---|
| tt | rise_ns | 2.56091 | 2.56091 | 0.000 |
| tt | fall_ns | 2.37595 | 2.37595 | 0.000 |
| tt | tplh_ns | 3.26527 | 3.26527 | 0.000 |
| tt | tphl_ns | 3.22742 | 3.22742 | 0.000 |
| ss | rise_ns | 3.24223 | 3.24223 | 0.000 |
| ss | fall_ns | 3.13347 | 3.13347 | 0.000 |
| ss | tplh_ns | 4.16563 | 4.16563 | 0.000 |
| ss | tphl_ns | 4.18049 | 4.18049 | 0.000 |
| ff | rise_ns | 2.05905 | 2.05905 | 0.000 |
| ff | fall_ns | 1.94464 | 1.94464 | 0.000 |
| ff | tplh_ns | 2.59855 | 2.59855 | 0.000 |
| ff | tphl_ns | 2.62234 | 2.62234 | 0.000 |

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
