# Ladder delay study

## 1 Ladders

Each ladder is the gate ladder of the segmented driver stripped to its passives, as in the RC tree of "EMI Minimization Circuits for a High Speed Embedded Processor" (section II, Fig. 5). A resistor Rg is placed in front of node 1, node k sits behind k resistors, and a capacitor Cf joins each node to ground. The resistor bodies are tied to ground. The elements are each kit's own, as listed in the following table.

| Kit | Rg | Cf |
|---|---|---|
| sky130 | sky130_fd_pr__res_high_po_0p35, l = 2 µm | sky130_fd_pr__cap_mim_m3_1, 6 µm × 6 µm |
| sg13g2 | rppd, w = 0.5 µm, l = 2 µm | cap_cmim, 7 µm × 7 µm |

The ladders are driven by a 0 V to VDD step with 10 ps edges, and the delay TdN is taken from 50 % of the step to 50 % of node N. N runs from 2 to 16 at the tt, ss and ff corners of each kit's limits file, with the model header, passive corner and temperature that sign-off uses. That is 90 ladder runs and 6 element runs, one ngspice thread a run and three runs at a time. Every figure below was made by

    .venv/bin/python -m studies.ladder_delay.run

from the repository root, which writes `fit.json` and `ladder_delay.png` into this folder and takes about 12 s. `.venv/bin/python studies/ladder_delay/run.py` does the same, and `--out DIR` and `--runs DIR` move the outputs and the run folders.

## 2 Element values

Rg and Cf are extracted from one element per kit and corner. Rg is 100 mV divided by the DC current of one resistor with its ends at VDD/2 ± 50 mV. Cf is the imaginary part of the current into one element (the capacitor, plus the resistor with both ends on the same node) at 10 MHz and a VDD/2 bias, divided by 2π·f, so the resistor's own capacitance to its body is counted with Cf. The values are listed in the following table.

| Kit | Corner | Rg (Ω) | Cf (fF) | Rg·Cf (ps) |
|---|---|---|---|---|
| sky130 | tt | 2953.2 | 75.79 | 223.8 |
| sky130 | ss | 3402.7 | 87.14 | 296.5 |
| sky130 | ff | 2558.3 | 65.37 | 167.2 |
| sg13g2 | tt | 1155.6 | 74.92 | 86.6 |
| sg13g2 | ss | 1267.1 | 82.30 | 104.3 |
| sg13g2 | ff | 1054.2 | 67.55 | 71.2 |

## 3 Fitted forms

Two forms are fitted to TdN, each with one coefficient k. The Elmore form is TdN = k·Rg·Cf·N(N+1)/2, which is the Elmore sum of this ladder because node N sits behind N resistors. The eq. 4 form is TdN = Td1 + k·(N-1)²·Rg·Cf with Td1 = Rg·Cf, the first node behind its own resistor. Each k minimises the sum of squared relative residuals (model/simulated - 1) over N = 2 to 16, so that every N weighs alike. The results are listed in the following table, where the worst residual is the signed relative residual of largest magnitude over N.

| Kit | Corner | Elmore k | Worst residual | eq. 4 k | Worst residual |
|---|---|---|---|---|---|
| sky130 | tt | 0.7548 | +1.8 % (N = 2) | 0.5173 | -31.8 % (N = 3) |
| sky130 | ss | 0.7547 | +1.8 % (N = 2) | 0.5173 | -31.8 % (N = 3) |
| sky130 | ff | 0.7548 | +1.8 % (N = 2) | 0.5173 | -31.8 % (N = 3) |
| sky130 | pooled | 0.7548 | +1.8 % | 0.5173 | -31.8 % |
| sg13g2 | tt | 0.7546 | +1.8 % (N = 2) | 0.5172 | -31.8 % (N = 3) |
| sg13g2 | ss | 0.7547 | +1.8 % (N = 2) | 0.5172 | -31.8 % (N = 3) |
| sg13g2 | ff | 0.7546 | +1.8 % (N = 2) | 0.5172 | -31.8 % (N = 3) |
| sg13g2 | pooled | 0.7546 | +1.8 % | 0.5172 | -31.8 % |

The coefficient does not move with corner or kit, because both resistors and both capacitors are close to linear, so TdN/(Rg·Cf) depends on N alone. The Elmore coefficient rises from 0.741 at N = 2 to 0.757 at N = 16. The squared form of eq. 4 cannot follow the N(N+1)/2 growth of this ladder, and its fit is worst at small N.

## 4 Forms without a fitted coefficient

The printed eq. 4 (k = 1, Td1 = Rg·Cf) and the plain Elmore sum (k = 1) both overstate the 50 % delay. Their errors against ngspice are listed in the following table. They are the same at every corner and on both kits to the digit shown.

| Form | N = 5 | N = 16 |
|---|---|---|
| Elmore, k = 1 | +32.5 % | +32.1 % |
| eq. 4, k = 1 | +50.2 % | +119.5 % |

## 5 Use in the model

`fit.json` holds the element values, every delay, both fits per corner, and the pooled coefficient per kit. Its `form` names the form whose pooled fit leaves the smaller worst residual, here the Elmore form, and its `k` gives that form's pooled coefficient per kit. `saaslewpadsizer.model` reads these two entries and fails when the file is missing or garbled. The plot `ladder_delay.png` shows TdN/(Rg·Cf) of every run against both fitted forms and both unfitted forms.

![TdN over Rg·Cf against N](ladder_delay.png)
