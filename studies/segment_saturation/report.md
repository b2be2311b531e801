# Segment saturation of the SKY130 slewpad

## 1 Sweep

The study varies the segment count N of the SKY130 slewpad of the hand sizing in `doc/sizing-sky130-hand.json` (Wp = 60 fingers and Wn = 20 fingers of 5 µm, L = 0.5 µm, N = 5, ladders of sky130_fd_pr__res_high_po_0p35 of 2 µm on the p side and 5 µm on the n side, Cf = 0). The total pfet and nfet widths stay at 300 µm and 100 µm. N takes the values 1, 2, 3, 4, 5, 6, 8, 10 and 12, and N = 1 is one segment behind one resistor. The predriver, pull devices and refpad are those of the sizing file at every N. Every figure of this report is of that file's sizing, whose slewpad and refpad netlists were those of the committed `designs/sky130/sizing.json` when the runs were made.

The fingers of each device are spread as evenly as the count allows. Each segment gets ceil(F/N) fingers, where F is the total finger count, and the finger width is set to W/(N·ceil(F/N)) on a 1 nm grid, so it never exceeds 5 µm. The finger width therefore changes for the pfet at N = 8 (4.688 µm) and for the nfet at N = 3, 6, 8 and 12 (4.762 µm and 4.167 µm). The total width then differs from 300 µm and 100 µm by at most 0.032 µm.

The ladder keeps the Elmore delay to its last gate, Rg·C·N(N+1)/2, at the value of the sizing's N = 5 ladder. The gate capacitance C of one segment scales as 1/N at fixed total width, so the rule is Rg(N) = Rg(5)·6/(N+1). The resistance of the resistor is taken as a head resistance plus a part proportional to its length, from one operating point at tt of a 1 µm and an 11 µm resistor (run_0001), which gave 963.3 Ω + 994.94 Ω/µm. The length of each N follows from that line on a 1 nm grid. The rule leaves out the capacitance that a gate node carries whatever N is (the pull device's drain and the resistor's own capacitance), which adds delay at large N. The sizings of the sweep are listed in the following table.

| N | p fingers × µm | n fingers × µm | p / n resistor (µm) | p / n Rg (Ω) | p / n Rg·(N+1)/2 (Ω) |
|---|---|---|---|---|---|
| 1 | 60 × 5 | 20 × 5 | 7.936 / 16.936 | 8859 / 17814 | 8859 / 17814 |
| 2 | 30 × 5 | 10 × 5 | 4.968 / 10.968 | 5906 / 11876 | 8859 / 17814 |
| 3 | 20 × 5 | 7 × 4.762 | 3.484 / 7.984 | 4430 / 8907 | 8859 / 17814 |
| 4 | 15 × 5 | 5 × 5 | 2.594 / 6.194 | 3544 / 7126 | 8860 / 17815 |
| 5 | 12 × 5 | 4 × 5 | 2 / 5 | 2953 / 5938 | 8860 / 17814 |
| 6 | 10 × 5 | 4 × 4.167 | 1.576 / 4.147 | 2531 / 5089 | 8860 / 17813 |
| 8 | 8 × 4.688 | 3 × 4.167 | 1.011 / 3.011 | 1969 / 3959 | 8861 / 17816 |
| 10 | 6 × 5 | 2 × 5 | 0.651 / 2.287 | 1611 / 3239 | 8861 / 17813 |
| 12 | 5 × 5 | 2 × 4.167 | 0.402 / 1.786 | 1363 / 2740 | 8861 / 17812 |

## 2 Bench and measurement

Each cell is simulated on its schematic netlist on the package network of `benches/package.spice`, in the form of `benches/edge.sp`, with the corner parameters of `signoff/clkout_sky130.limits.toml`. A 0 V probe sits at the cell's VDD port and one at its VSS port, and no decap is connected. The input rises at 5 ns and falls at 30 ns with the specification's edge, and the transient runs to 55 ns with a largest step of 5 ps.

The probe currents are written with `wrdata` and measured in Python by `measure` in `run.py`. The currents are interpolated linearly onto a fixed 5 ps grid from t = 0 and differenced, and the peak |dI/dt| is taken inside two windows, 4.5 to 29.5 ns for the rising edge and 29.5 to 54.5 ns for the falling edge. A window must end at least one step before the last time point, because the last step of a run can jump. The peak current is the largest |I| of the simulator's points inside the windows.

The current of the output devices alone is also recorded, to tell the output stage from the rest of the cell. The source and body of the output devices are moved to internal rails, each behind a 0 V source inside the cell, so the port probes still see the whole cell. This figure is taken over the device's turn-on edge only (rising for the pfets, falling for the nfets), because at turn-off their source current is mostly gate charge moved by the pull devices, which cancels at the port. The port current less the output devices' current is recorded as the rest of the cell (predriver, ladders and pull devices), over both edges. It contains the gate charge of the output devices, part of which returns through the output devices' own sources, so its peaks are not a share of the port's.

Every figure of this report comes from one command, which made 13 runs in about 15 s with 3 workers and one ngspice thread a run:

```
.venv/bin/python studies/segment_saturation/run.py --ff --out /tmp/segment_saturation
```

The run folder of each row is named in the tables. The same command writes `segment_saturation.png`, and `results.json` in the run folder with the figures of each edge.

## 3 Figures at tt

The measured figures at tt are listed in the following table. The delay after the input edge names where each peak lies.

| N | Run | VDD dI/dt (A/ns) | at (ns) | VSS dI/dt (A/ns) | at (ns) | VDD peak (mA) | VSS peak (mA) | pfet turn-on dI/dt (A/ns) | at (ns) | nfet turn-on dI/dt (A/ns) | at (ns) | tplh (ns) | tphl (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | run_0002 | 0.0211 | rise +1.07 | 0.0215 | rise +1.07 | 13.19 | 14.21 | 0.0102 | rise +5.90 | 0.0115 | fall +5.65 | 4.18 | 3.94 |
| 2 | run_0003 | 0.0180 | rise +1.08 | 0.0185 | rise +0.79 | 14.16 | 15.00 | 0.0108 | rise +5.23 | 0.0132 | fall +5.06 | 3.67 | 3.51 |
| 3 | run_0004 | 0.0174 | rise +0.79 | 0.0191 | rise +0.79 | 14.26 | 15.13 | 0.0112 | rise +5.04 | 0.0140 | fall +4.91 | 3.45 | 3.35 |
| 4 | run_0005 | 0.0168 | rise +0.79 | 0.0191 | rise +0.79 | 14.24 | 15.20 | 0.0114 | rise +4.96 | 0.0143 | fall +4.82 | 3.33 | 3.27 |
| 5 | run_0006 | 0.0161 | fall +0.84 | 0.0184 | rise +0.79 | 14.22 | 15.21 | 0.0114 | rise +4.92 | 0.0144 | fall +4.78 | 3.26 | 3.23 |
| 6 | run_0007 | 0.0158 | fall +0.84 | 0.0187 | rise +0.80 | 14.19 | 15.19 | 0.0114 | rise +4.89 | 0.0143 | fall +4.75 | 3.22 | 3.20 |
| 8 | run_0008 | 0.0154 | rise +0.80 | 0.0195 | rise +0.80 | 14.14 | 15.17 | 0.0120 | rise +1.18 | 0.0162 | fall +1.20 | 3.18 | 3.17 |
| 10 | run_0009 | 0.0150 | fall +0.84 | 0.0188 | rise +0.80 | 14.09 | 15.17 | 0.0134 | rise +1.19 | 0.0174 | fall +1.20 | 3.15 | 3.16 |
| 12 | run_0010 | 0.0146 | fall +0.85 | 0.0198 | rise +0.80 | 14.05 | 15.12 | 0.0143 | rise +1.18 | 0.0178 | fall +1.21 | 3.14 | 3.17 |
| refpad | run_0011 | 0.2380 | rise +2.02 | 0.1600 | fall +1.89 | 37.30 | 31.18 | 0.2419 | rise +2.02 | 0.1609 | fall +1.89 | 2.26 | 2.41 |

The figures of the rest of the cell at tt are listed in the following table.

| N | Run | VDD dI/dt (A/ns) | at (ns) | VSS dI/dt (A/ns) | at (ns) | VDD peak (mA) | VSS peak (mA) |
|---|---|---|---|---|---|---|---|
| 1 | run_0002 | 0.0229 | rise +1.06 | 0.0208 | rise +1.07 | 1.73 | 1.84 |
| 2 | run_0003 | 0.0220 | fall +0.84 | 0.0228 | rise +0.79 | 2.11 | 2.21 |
| 3 | run_0004 | 0.0232 | fall +0.84 | 0.0250 | rise +0.79 | 2.44 | 2.52 |
| 4 | run_0005 | 0.0244 | fall +0.84 | 0.0265 | rise +0.79 | 2.73 | 2.73 |
| 5 | run_0006 | 0.0256 | fall +0.85 | 0.0274 | rise +0.80 | 2.98 | 2.81 |
| 6 | run_0007 | 0.0265 | fall +0.86 | 0.0293 | rise +0.80 | 3.20 | 2.76 |
| 8 | run_0008 | 0.0284 | fall +0.86 | 0.0322 | rise +0.80 | 3.56 | 3.17 |
| 10 | run_0009 | 0.0298 | fall +0.87 | 0.0345 | rise +0.80 | 3.87 | 3.55 |
| 12 | run_0010 | 0.0311 | fall +0.87 | 0.0368 | rise +0.80 | 4.24 | 3.88 |
| refpad | run_0011 | 0.0462 | fall +1.31 | 0.0513 | rise +2.09 | 6.37 | 6.27 |

The port figures as fractions of refpad's are listed in the following table.

| N | VDD dI/dt | VSS dI/dt | VDD peak | VSS peak | pfet turn-on dI/dt | nfet turn-on dI/dt |
|---|---|---|---|---|---|---|
| 1 | 0.089 | 0.135 | 0.354 | 0.456 | 0.042 | 0.071 |
| 2 | 0.076 | 0.115 | 0.380 | 0.481 | 0.045 | 0.082 |
| 3 | 0.073 | 0.119 | 0.382 | 0.485 | 0.046 | 0.087 |
| 4 | 0.071 | 0.119 | 0.382 | 0.487 | 0.047 | 0.089 |
| 5 | 0.068 | 0.115 | 0.381 | 0.488 | 0.047 | 0.090 |
| 6 | 0.066 | 0.117 | 0.380 | 0.487 | 0.047 | 0.089 |
| 8 | 0.065 | 0.122 | 0.379 | 0.486 | 0.049 | 0.101 |
| 10 | 0.063 | 0.118 | 0.378 | 0.486 | 0.055 | 0.108 |
| 12 | 0.061 | 0.124 | 0.377 | 0.485 | 0.059 | 0.111 |

The figures as fractions of those at N = 1 are listed in the following table.

| N | VDD dI/dt | VSS dI/dt | VDD peak | VSS peak | pfet turn-on dI/dt | nfet turn-on dI/dt |
|---|---|---|---|---|---|---|
| 2 | 0.855 | 0.857 | 1.073 | 1.056 | 1.056 | 1.150 |
| 3 | 0.824 | 0.888 | 1.081 | 1.065 | 1.100 | 1.217 |
| 4 | 0.797 | 0.888 | 1.080 | 1.070 | 1.114 | 1.246 |
| 5 | 0.764 | 0.855 | 1.077 | 1.071 | 1.117 | 1.253 |
| 6 | 0.747 | 0.867 | 1.075 | 1.069 | 1.116 | 1.246 |
| 8 | 0.731 | 0.905 | 1.071 | 1.068 | 1.171 | 1.413 |
| 10 | 0.710 | 0.875 | 1.068 | 1.068 | 1.309 | 1.517 |
| 12 | 0.690 | 0.919 | 1.065 | 1.064 | 1.401 | 1.548 |

![slewpad over refpad against N at tt](segment_saturation.png)

## 4 Figures at ff

N = 5 and refpad were also simulated at ff (3.6 V, -40 °C, low passives). The figures are listed in the following table.

| Cell | Run | VDD dI/dt (A/ns) | VSS dI/dt (A/ns) | VDD peak (mA) | VSS peak (mA) | pfet turn-on dI/dt (A/ns) | nfet turn-on dI/dt (A/ns) |
|---|---|---|---|---|---|---|---|
| slewpad N = 5 | run_0012 | 0.0297 | 0.0334 | 19.27 | 20.29 | 0.0189 | 0.0248 |
| refpad | run_0013 | 0.4348 | 0.2734 | 49.86 | 39.08 | 0.4420 | 0.2760 |

The fractions of refpad at ff are 0.068 (VDD dI/dt), 0.122 (VSS dI/dt), 0.386 (VDD peak) and 0.519 (VSS peak), close to those at tt. The port peaks of slewpad lie at fall +0.74 ns (VDD) and rise +0.68 ns (VSS), the same events as at tt.

## 5 Comparison with the paper

"EMI Minimization Circuits for a High Speed Embedded Processor" (section II.3) reports that splitting the output driver into N parallel devices with staggered gate RC improves the delta current by about a factor of 3 and that the improvement saturates near N = 5. Its section IV gives peak supply currents of 474 mA without the circuits, 246 mA with the parallel driver alone and 134 mA with the driver and 1 nF of decap, the one-third reduction of its conclusion. These figures are set beside the study's and are not limits.

The peak supply current of slewpad is 0.38 (VDD) and 0.49 (VSS) of refpad's at every N from 2 to 12, and 0.35 and 0.46 at N = 1. The VDD figure is near the paper's one third, and the VSS figure is near its 0.52 for the parallel driver alone. The peak current barely depends on N at a constant stagger, so against refpad it is the ladder's stagger, not the segment count, that lowers it.

The peak dI/dt at the ports falls much further, to 0.07 (VDD) and 0.12 (VSS) of refpad's at N = 5. Against N = 1 the reduction saturates earlier than in the paper. The VDD figure drops by 14 % from N = 1 to N = 2 and then by 2 % to 4 % between neighbouring values of N, to 0.76 at N = 5 and 0.69 at N = 12. The VSS figure reaches 0.86 at N = 2 and then stays between 0.85 and 0.92.

## 6 Where the reduction saturates

From N = 3 on, the port peaks lie 0.8 ns after an input edge, while the output devices' own turn-on peaks lie 1.2 ns or more after it. At VDD the peaks after the rising and the falling edge are within 6 % of each other (both are in results.json), and at VSS the larger follows the rising input. At that moment the predriver switches, and the pull devices switch the opposite output device off, fast and in common for every segment by design. The rest of the cell draws peak currents of 1.7 mA at N = 1 to 4.2 mA at N = 12, and its dI/dt lies above the port figure, because part of the gate charge returns through the output devices' sources and cancels at the port. The output devices' own turn-on dI/dt is below the port figure at every N, so the predriver and the common turn-off, and not the segment count, set slewpad's port dI/dt in this sweep.

The output devices' own turn-on dI/dt does not fall with N either. Up to N = 6 its peak lies about 5 ns after the input edge, where the current falls back as the pad nears the rail, a slope that changes little with N. From N = 8 the first segment, behind a resistor of about 1 µm or less, turns on fast enough to set the peak, 1.2 ns after the edge, and the figure rises with N (to 1.40 and 1.55 times the N = 1 figure at N = 12). With the Elmore delay of the ladder held constant, a longer ladder turns its first segments on sooner, so N trades against the stagger rather than adding to it. The paper's Fig. 6 varies the input R and C together with N, which this sweep does not, and its section II.3 notes that fewer devices with a larger gate R and C reduce the delta current more than more devices with a smaller R and C, in line with the rising turn-on figure at large N here.

tplh and tphl fall from 4.18 and 3.94 ns at N = 1 to 3.14 and 3.17 ns at N = 12, so the constant-stagger rule holds the delays within about 1 ns.
