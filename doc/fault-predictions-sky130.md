# SKY130 fault predictions

## 1 Faults and elements

The three code faults of clkout are predicted from the sizing before sign-off by `saaslewpadsizer/faultpredict.py`. The sizing is the committed one of `designs/sky130/sizing.json`, the optimiser's chosen point, with 2 segments of 26 pfet fingers of 5 µm (130 µm a segment), p ladder resistors of 3.8 µm and one MIM-only decap unit of 34 × 34 µm. For each fault the tool names the element that the patch touches, and the equation model gives the faulted figure of the row that must fail at every corner, beside the intact figure. The elements are listed in the following table.

| Fault | Element | Patch | Must fail | Chosen as |
|---|---|---|---|---|
| gate_resistor_bypassed | Xrp1 | Xrp1 (pdrv to pg1) replaced by a wire | didt_ratio | the p ladder resistor with the greatest predicted didt_ratio over the corners |
| pfet_half_width | Xmp1 | Xmp1 at 65 of 130 µm (13 of 26 fingers) | rise_ns | the pfet segment with the greatest predicted rise_ns over the corners |
| decap_removed | Xdecap1 | the only decapunit instance removed | droop_pct | every unit of the array |

A fault whose predicted figure does not fail its row at any corner is a predicted miss. The design is not changed so that a fault is caught.

## 2 Prediction

The model figures come from `model.predict` on a copy of the sizing in which the fault is applied. Two keys describe a fault to the model alone. `p_ladder.bypassed` lists the ladder resistors (1 to N) that are wires, and `pfet_segment.widths_um` gives one width a segment. The netlister does not read them, and refpad and the model's device runs keep the sizing's own total width, so the copies share the cached runs of the intact sizing. Without these keys every figure of `model.predict` is unchanged.

In the integrated pad edge a bypassed resistor's gate shares the node in front of it, so with Xrp1 bypassed segment 1's gate sits on the output of pdrv. A segment at half width keeps its own width and gate capacitance on its node. In the dI/dt terms a gate node on the predriver's output is driven as refpad's gate is, by the pulling device of the last stage (pdrv's 10 µm nfet), at gm·I/C. The first node behind a resistor keeps the first-gate term, whose ladder is the nodes after it. Bypassing Xrp2 therefore leaves the first gate and the predicted peak unchanged. voh_drop_v and vol_v are iload·(rvdd + Rp·W/W' + rsig) and iload·(rvss + Rn·W/W' + rsig) by eq. 2, where W' is the faulted total width. For the intact sizing voh_drop_v reads 5 % to 11 % below the dc bench figures of `doc/decap-sky130.md` (0.216 V against 0.233 V at tt, 0.307 V against 0.344 V at ss, 0.158 V against 0.166 V at ff).

The droop without decap is the estimate of `saaslewpadsizer/droop.py` on slewpad's port currents, captured on the droop bench, with no capacitor between the die rails. The intact figure beside it is the same estimate with the capacitance of the sizing's decap units (one here), each unit measured by the AC run of `droop.unit_deck`. Every ngspice run passes through the runner that the caller gives, so in the optimiser each run counts against its bound.

## 3 Runs

The figures at tt, ss and ff come from one command, which made 24 ngspice runs in 7.1 s with 3 workers: 12 model runs (4 a corner), 3 current captures, 3 unit runs and 6 droop estimates.

```
.venv/bin/python -m saaslewpadsizer.faultpredict designs/sky130/sizing.json --corners tt,ss,ff \
    --out /tmp/fault_predictions_sky130_3 --json /tmp/fault_predictions_sky130_3/faults.json
```

It printed the following lines. The JSON file holds a table of the form that belongs under the key "faults" of `sizing.json`.

```
gate_resistor_bypassed: Xrp1, predicted miss (didt_ratio 0.4672 at ff, limit max 0.5)
  intact  didt_ratio            tt 0.08006, ss 0.08023, ff 0.08002
  intact  vdd_didt_ma_per_ns    tt 21.81, ss 10.74, ff 38.78
  faulted didt_ratio            tt 0.4672, ss 0.4672, ff 0.4672
  faulted vdd_didt_ma_per_ns    tt 127.3, ss 62.52, ff 226.4
pfet_half_width: Xmp1, predicted miss (rise_ns 3.208 at ss, limit max 5)
  intact  rise_ns               tt 2.233, ss 2.852, ff 1.797
  intact  voh_drop_v            tt 0.2158, ss 0.3072, ff 0.1577
  faulted rise_ns               tt 2.491, ss 3.208, ff 1.988
  faulted voh_drop_v            tt 0.2864, ss 0.4083, ff 0.209
  voh_drop_v fails (0.4083 at ss)
decap_removed: Xdecap1..Xdecap1, predicted miss (droop_pct 4.757 at ff, limit max 10)
  intact  droop_pct             tt 3.108, ss 3.25, ff 5.23
  intact  decap_pf              tt 2.332, ss 2.615, ff 2.064
  faulted droop_pct             tt 2.663, ss 1.922, ff 4.757
24 ngspice runs (0 failed) in /tmp/fault_predictions_sky130_3/runs
wrote /tmp/fault_predictions_sky130_3/faults.json
```

The record under "faults" in `sizing.json` holds five corners, because `saaslewpadsizer size` adds the corners fast_hot and slow_cold of `signoff/clkout_sky130.toml` to those of the limits file. The command line reads the limits file alone, so the five corners were predicted again by the following command, which made 40 ngspice runs in 12.3 s and compares its table with the record.

```
.venv/bin/python - <<'EOF'
from saaslewpadsizer import faultpredict, netlist, ngspice, optimise, spec
limits = optimise.with_config_corners(spec.load("signoff/clkout_sky130.limits.toml"), "signoff/clkout_sky130.toml")
sizing = netlist.load_sizing("designs/sky130/sizing.json")
batch = ngspice.Batch("/tmp/fault_predictions_sky130_5/runs", 3, 60, kit=limits.kit)
corners = ["tt", "ss", "ff", "fast_hot", "slow_cold"]
faults = faultpredict.predict(limits, sizing, batch, corners, "/tmp/fault_predictions_sky130_5/droop")
print(faultpredict.report(faults))
print(f"{batch.runs} ngspice runs ({batch.failed} failed)")
print("equal to the sizing's faults record:", faults == sizing["faults"])
EOF
```

It printed the following lines.

```
gate_resistor_bypassed: Xrp1, predicted miss (didt_ratio 0.4672 at slow_cold, limit max 0.5)
  intact  didt_ratio            tt 0.08006, ss 0.08023, ff 0.08002, fast_hot 0.08014, slow_cold 0.08046
  intact  vdd_didt_ma_per_ns    tt 21.81, ss 10.74, ff 38.78, fast_hot 13.32, slow_cold 18.04
  faulted didt_ratio            tt 0.4672, ss 0.4672, ff 0.4672, fast_hot 0.4672, slow_cold 0.4672
  faulted vdd_didt_ma_per_ns    tt 127.3, ss 62.52, ff 226.4, fast_hot 77.67, slow_cold 104.7
pfet_half_width: Xmp1, predicted miss (rise_ns 3.208 at ss, limit max 5)
  intact  rise_ns               tt 2.233, ss 2.852, ff 1.797, fast_hot 2.432, slow_cold 2.343
  intact  voh_drop_v            tt 0.2158, ss 0.3072, ff 0.1577, fast_hot 0.2764, slow_cold 0.204
  faulted rise_ns               tt 2.491, ss 3.208, ff 1.988, fast_hot 2.742, slow_cold 2.6
  faulted voh_drop_v            tt 0.2864, ss 0.4083, ff 0.209, fast_hot 0.3672, slow_cold 0.2707
  voh_drop_v fails (0.4083 at ss)
decap_removed: Xdecap1..Xdecap1, predicted miss (droop_pct 4.757 at ff, limit max 10)
  intact  droop_pct             tt 3.108, ss 3.25, ff 5.23, fast_hot 2.31, slow_cold 4.287
  intact  decap_pf              tt 2.332, ss 2.615, ff 2.064, fast_hot 2.064, slow_cold 2.615
  faulted droop_pct             tt 2.663, ss 1.922, ff 4.757, fast_hot 2.376, slow_cold 3.028
40 ngspice runs (0 failed)
equal to the sizing's faults record: True
```

The five-corner table equals the record that `saaslewpadsizer size` wrote. The three-corner table of the first command gives the same figures at tt, ss and ff. It differs from the record only where a value is taken over the corners run, in the greatest didt_ratio of candidate Xrp2 (0.08023 over tt, ss and ff, 0.08046 with slow_cold) and in the corner named for the bypass, whose ratio ties at every corner (ff, where the record names slow_cold).

## 4 Predicted figures

The predictions of each fault are listed in the following table as intact / faulted.

| Fault | Figure | Limit | tt | ss | ff | fast_hot | slow_cold | Verdict |
|---|---|---|---|---|---|---|---|---|
| gate_resistor_bypassed | didt_ratio | ≤ 0.5 | 0.0801 / 0.467 | 0.0802 / 0.467 | 0.0800 / 0.467 | 0.0801 / 0.467 | 0.0805 / 0.467 | predicted miss |
| pfet_half_width | rise_ns | ≤ 5 ns | 2.23 / 2.49 | 2.85 / 3.21 | 1.80 / 1.99 | 2.43 / 2.74 | 2.34 / 2.60 | predicted miss |
| pfet_half_width | voh_drop_v | ≤ 0.4 V | 0.216 / 0.286 | 0.307 / 0.408 | 0.158 / 0.209 | 0.276 / 0.367 | 0.204 / 0.271 | fails at ss |
| decap_removed | droop_pct | ≤ 10 % | 3.11 / 2.66 | 3.25 / 1.92 | 5.23 / 4.76 | 2.31 / 2.38 | 4.29 / 3.03 | predicted miss |

The candidates of the two chosen elements are listed in the following table, each with its greatest figure over the five corners.

| Fault | 1 | 2 |
|---|---|---|
| gate_resistor_bypassed, didt_ratio with Xrp*k* bypassed | 0.467 | 0.0805 |
| pfet_half_width, rise_ns with Xmp*k* at half width | 3.21 | 2.83 |

## 5 Predicted misses

All three faults are predicted misses of the rows that they must fail and are to be listed as such. The half-width fault is predicted to fail voh_drop_v at ss instead.

With Xrp1 bypassed the model gives 0.467 at every corner. Segment 1's gate is then driven in the same form as refpad's gate, so the device figures of the corner cancel and the ratio follows from the sizes: half the pfet width, pdrv's 10 µm nfet against the 21.7 µm nfet of refpad's last p stage (`designs/sky130/refpad.spice`), and half the gate capacitance. The margin to 0.5 is 7 %, smaller than the 35 % bound of the model in `studies/prediction_check/report.md`.

With Xmp1 at half width the rise slows by 0.26 ns at tt and 0.36 ns at ss, to 3.21 ns at ss. The optimiser's guard band takes extracted edges as about 1.30 times the schematic's (`guard_band_basis` in `sizing.json`), which would still leave about 4.2 ns. Half of one of two segments is a quarter of the pfet width, so voh_drop_v rises by a third, from 0.307 V to 0.408 V at ss, 2 % past its 0.4 V limit. The model reads voh_drop_v below the dc bench on the intact sizing (section 2), and the guard band takes the extracted figure as higher than the schematic's, so neither is expected to bring the faulted figure back under 0.4 V.

Without the decap the estimate gives 4.76 % at ff, the greatest of the five corners and under the 10 % limit. The intact figures of section 4 are the estimate with the unit's capacitance, which lies 1.08 to 1.77 times above the droop bench (`doc/droop-estimate-sky130.md`, section 4), so their difference from the faulted figures shows the estimate's error more than the decap's effect. On the droop bench the single unit changes the clocked droop by less than 0.1 percentage point at tt, ss and ff. The faulted figures agree with the listed miss of `signoff/pending` (2.7, 1.9 and 4.8 % at tt, ss and ff), and its rows of the other two faults give the same figures as section 4.

## 6 Tests

`tests/test_faultpredict.py` runs the prediction at tt on the committed sizing with ngspice (8 runs, all through the runner). The bypassed didt_ratio must lie above the intact one, the half-width rise above the intact rise, and the droop without decap must equal the estimate of `droop.py` with zero decap, captured and estimated apart from the runner, within 0.1 %. The predicted half-width rise is compared with the edge bench on a copy of the generated slewpad netlist in which Xmp1 has half its fingers (13 of 26). It must lie within 8 % of the bench, a bound that the model's faulted fall and a doubled figure both fall outside, and the predicted slowing must lie within 35 % of the simulated one. The choosing function is tested with unequal values in both orders and with ties, the verdict with a figure just past each limit, and a sizing without segments, an unknown or repeated corner, a failed model run, a failed capture run and a capture that writes no currents must each fail. On canned runs, a stated intact ladder gives the same figures as the plain sizing, and the bypassed first gate gives the worked figure of 200 mA/ns.
