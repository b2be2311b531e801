# SKY130 fault predictions

## 1 Faults and elements

The three code faults of clkout are predicted from the sizing before sign-off by `saaslewpadsizer/faultpredict.py`. The sizing is the committed one of `designs/sky130/sizing.json`, with 5 segments of 12 pfet fingers of 5 µm (60 µm a segment), p ladder resistors of 2 µm and 8 MIM-only decap units of 34 × 34 µm. For each fault the tool names the element that the patch touches, and the equation model gives the faulted figure of the row that must fail at every corner, beside the intact figure. The elements are listed in the following table.

| Fault | Element | Patch | Must fail | Chosen as |
|---|---|---|---|---|
| gate_resistor_bypassed | Xrp1 | Xrp1 (pdrv to pg1) replaced by a wire | didt_ratio | the p ladder resistor with the greatest predicted didt_ratio over the corners |
| pfet_half_width | Xmp1 | Xmp1 at 30 of 60 µm (6 of 12 fingers) | rise_ns | the pfet segment with the greatest predicted rise_ns over the corners |
| decap_removed | Xdecap1..Xdecap8 | every decapunit instance removed | droop_pct | every unit of the array |

A fault whose predicted figure does not fail its row at any corner is a predicted miss. The design is not changed so that a fault is caught.

## 2 Prediction

The model figures come from `model.predict` on a copy of the sizing in which the fault is applied. Two keys describe a fault to the model alone. `p_ladder.bypassed` lists the ladder resistors (1 to N) that are wires, and `pfet_segment.widths_um` gives one width a segment. The netlister does not read them, and refpad and the model's device runs keep the sizing's own total width, so the copies share the cached runs of the intact sizing. Without these keys every figure of `model.predict` is unchanged.

In the integrated pad edge a bypassed resistor's gate shares the node in front of it, so with Xrp1 bypassed segment 1's gate sits on the output of pdrv. A segment at half width keeps its own width and gate capacitance on its node. In the dI/dt terms a gate node on the predriver's output is driven as refpad's gate is, by the pulling device of the last stage (pdrv's 10 µm nfet), at gm·I/C. The first node behind a resistor keeps the first-gate term, whose ladder is the nodes after it. Bypassing Xrp2 to Xrp5 therefore leaves the first gate and the predicted peak unchanged. voh_drop_v and vol_v are iload·(rvdd + Rp·W/W' + rsig) and iload·(rvss + Rn·W/W' + rsig) by eq. 2, where W' is the faulted total width. For the intact sizing they read 5 % to 9 % below the dc bench figures of `doc/decap-sky130.md` (0.188 V against 0.200 V at tt, 0.267 V against 0.294 V at ss).

The droop without decap is the estimate of `saaslewpadsizer/droop.py` on slewpad's port currents, captured on the droop bench, with no capacitor between the die rails. The intact figure beside it is the same estimate with the 8 units' capacitance, each unit measured by the AC run of `droop.unit_deck`. Every ngspice run passes through the runner that the caller gives, so in the optimiser each run counts against its bound.

## 3 Runs

The figures of section 4 come from one command, which made 24 ngspice runs in 17 s with 3 workers: 12 model runs (4 a corner), 3 current captures, 3 unit runs and 6 droop estimates.

```
.venv/bin/python -m saaslewpadsizer.faultpredict designs/sky130/sizing.json --corners tt,ss,ff \
    --out /tmp/fault_predictions_sky130 --json /tmp/fault_predictions_sky130/faults.json
```

It printed the following lines. The JSON file holds the table that belongs under the key "faults" of `sizing.json`.

```
gate_resistor_bypassed: Xrp1, predicted miss (didt_ratio 0.4043 at ff, limit max 0.5)
  intact  didt_ratio            tt 0.06139, ss 0.06151, ff 0.06137
  intact  vdd_didt_ma_per_ns    tt 19.33, ss 9.513, ff 34.36
  faulted didt_ratio            tt 0.4043, ss 0.4043, ff 0.4043
  faulted vdd_didt_ma_per_ns    tt 127.3, ss 62.52, ff 226.4
pfet_half_width: Xmp1, predicted miss (rise_ns 3.414 at ss, limit max 5)
  intact  rise_ns               tt 2.615, ss 3.264, ff 2.112
  intact  voh_drop_v            tt 0.1876, ss 0.2668, ff 0.1372
  faulted rise_ns               tt 2.732, ss 3.414, ff 2.227
  faulted voh_drop_v            tt 0.208, ss 0.296, ff 0.152
  voh_drop_v holds (0.296 at ss)
decap_removed: Xdecap1..Xdecap8, predicted miss (droop_pct 4.368 at ff, limit max 10)
  intact  droop_pct             tt 3.278, ss 2.332, ff 6.017
  intact  decap_pf              tt 18.66, ss 20.92, ff 16.51
  faulted droop_pct             tt 1.992, ss 1.024, ff 4.368
24 ngspice runs (0 failed) in /tmp/fault_predictions_sky130/runs
```

## 4 Predicted figures

The predictions of each fault are listed in the following table.

| Fault | Figure | Limit | tt intact / faulted | ss intact / faulted | ff intact / faulted | Verdict |
|---|---|---|---|---|---|---|
| gate_resistor_bypassed | didt_ratio | ≤ 0.5 | 0.0614 / 0.404 | 0.0615 / 0.404 | 0.0614 / 0.404 | predicted miss |
| pfet_half_width | rise_ns | ≤ 5 ns | 2.62 / 2.73 | 3.26 / 3.41 | 2.11 / 2.23 | predicted miss |
| pfet_half_width | voh_drop_v | ≤ 0.4 V | 0.188 / 0.208 | 0.267 / 0.296 | 0.137 / 0.152 | holds |
| decap_removed | droop_pct | ≤ 10 % | 3.28 / 1.99 | 2.33 / 1.02 | 6.02 / 4.37 | predicted miss |

The candidates of the two chosen elements are listed in the following table, each with its greatest figure over the three corners.

| Fault | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| gate_resistor_bypassed, didt_ratio with Xrp*k* bypassed | 0.404 | 0.0615 | 0.0615 | 0.0615 | 0.0615 |
| pfet_half_width, rise_ns with Xmp*k* at half width | 3.41 | 3.38 | 3.22 | 3.13 | 3.11 |

## 5 Predicted misses

All three faults are predicted misses of the committed sizing and are to be listed as such.

With Xrp1 bypassed the model gives 0.404 at every corner. Segment 1's gate is then driven in the same form as refpad's gate, so the device figures of the corner cancel and the ratio follows from the sizes: a fifth of the pfet width, pdrv's 10 µm nfet against the 25 µm nfet of refpad's last p stage, and about five times less gate capacitance. The margin to 0.5 is smaller than the 35 % bound of the model in `studies/prediction_check/report.md`, where the model's ratio of the intact sizing lies 9 % below ngspice.

With Xmp1 at half width the rise slows by 0.12 ns at tt and 0.15 ns at ss, to 3.41 ns at ss. The extracted clkout rises 18 % slower than its schematic at ss (3.84 ns against 3.24 ns in `doc/sizing-sky130.md`), which would still leave about 4.0 ns. voh_drop_v rises by the 11 % of the lost width and holds 0.4 V, so in the prediction the fault trips no row.

Without the decap the droop falls at every corner, to 4.37 % at ff, because slewpad's current ramp is slow against the die resonance and the package supplies most of an edge's charge. These figures agree with the listed miss of `signoff/pending` (2.0, 1.0 and 4.4 % at tt, ss and ff).

## 6 Tests

`tests/test_faultpredict.py` runs the prediction at tt on the committed sizing with ngspice (8 runs, all through the runner). The bypassed didt_ratio must lie above the intact one, the half-width rise above the intact rise, and the droop without decap must equal the estimate of `droop.py` with zero decap, captured and estimated apart from the runner, within 0.1 %. The predicted half-width rise is compared with the edge bench on a copy of the generated slewpad netlist in which Xmp1 has 6 of its 12 fingers. It must lie within 8 % of the bench, a bound that the model's faulted fall and a doubled figure both fall outside, and the predicted slowing must lie within 35 % of the simulated one. The choosing function is tested with unequal values in both orders and with ties, the verdict with a figure just past each limit, and a sizing without segments, an unknown or repeated corner, a failed model run, a failed capture run and a capture that writes no currents must each fail. On canned runs, a stated intact ladder gives the same figures as the plain sizing, and the bypassed first gate gives the worked figure of 200 mA/ns.
