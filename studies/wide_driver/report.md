# Delay against driver width at the shortest ladder

## 1 Question

With a heavy load the edge rows, not the DC rows, set the driver's width, and the sizer finds the least width on the model's edge integration (`doc/optimiser.md`, section 1.6). This study shows how the rising edge and tplh_ns at ss move with the pfet width when both ladders are at their shortest drawn resistor, 0.55 µm of res_high_po_0p35, for the 30 pF and 60 pF cases of `tests/cases/heavy_load/`. It is the basis of two choices in the sizer: the least is found by a growing scan and not by a bisection up to the widest driver, and the 60 pF case is a listed miss (PF-6 of `doc/design_review.rst`).

## 2 Run

Every figure below comes from one command on commit 112b9e2, which made 10 ngspice runs (four model runs and one edge bench run for each load) in 7 s:

```
.venv/bin/python studies/wide_driver/run.py --out /tmp/wide_driver
```

It writes `figures.json`, committed beside this report. The model figures are `model.predict` through the sizer's model screen at ss, N = 2, 30 nfet fingers of 5 µm a segment, with the predriver taper of the sizer. The checked point is the same sizing at 60 pfet fingers on the edge bench at ss, with its plain netlists as sign-off runs them.

## 3 Figures

The model's figures at ss are listed in the following table. Wp is the pfet width of both segments, and stagger_p_ns is the fitted ladder's spread from the first gate to the last, which is the same for both loads.

| p fingers a segment | Wp (µm) | rise_ns, 30 pF | tplh_ns, 30 pF | rise_ns, 60 pF | tplh_ns, 60 pF | stagger_p_ns |
|---|---|---|---|---|---|---|
| 20 | 200 | 5.05 | 4.70 | 9.61 | 6.95 | 0.39 |
| 30 | 300 | 3.71 | 4.39 | 6.65 | 6.00 | 0.59 |
| 45 | 450 | 3.01 | 4.35 | 4.93 | 5.62 | 0.89 |
| 60 | 600 | 2.76 | 4.43 | 4.25 | 5.56 | 1.18 |
| 80 | 800 | 2.64 | 4.60 | 3.87 | 5.66 | 1.58 |
| 100 | 1000 | 2.63 | 4.79 | 3.71 | 5.83 | 1.97 |
| 130 | 1300 | 2.68 | 5.09 | 3.65 | 6.13 | 2.56 |
| 160 | 1600 | 2.74 | 5.38 | 3.68 | 6.44 | 3.15 |

tplh_ns falls with width only until the gate RC of a segment behind its shortest resistor takes over, and then grows again, from 45 fingers at 30 pF and from 60 fingers at 60 pF. The rise time flattens near 2.6 ns and 3.6 ns for the same reason. A bisection between the DC least and the widest driver assumes that a row which holds at some width holds at every wider one, so it can land past the first width that holds, or on the widest driver where nothing holds.

With the 1.30 band of the edge rows, tplh_ns may reach 4.62 ns on the schematic. At 30 pF it holds from 30 to 60 fingers. At 60 pF its least is 5.56 ns, 20 % over, so no width meets the row, and the sizer refuses the case with the best simulated figure (5.16 ns at 81/23 fingers in the run of `doc/optimiser.md`, section 8.2).

## 4 Check against the edge bench

The model's figures at the checked point are compared with the edge bench in the following table. The model reads tplh_ns 8 % high and rise_ns 3 to 4 % low, within the 15 % margin of the sizer's screen, and far inside a factor of 2.

| Load | Figure | Model (ns) | Edge bench (ns) |
|---|---|---|---|
| 30 pF | rise_ns | 2.76 | 2.85 |
| 30 pF | tplh_ns | 4.43 | 4.08 |
| 60 pF | rise_ns | 4.25 | 4.44 |
| 60 pF | tplh_ns | 5.56 | 5.17 |
