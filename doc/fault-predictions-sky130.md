# SKY130 fault predictions

## 1 Faults and elements

The three code faults of clkout are predicted from the sizing before sign-off by `saaslewpadsizer/faultpredict.py`. The sizing is the committed one of `designs/sky130/sizing.json`, the optimiser's chosen point, with 2 segments of 27 pfet fingers of 5 µm (135 µm a segment), p ladder resistors of 4.1 µm and one decap tile, a 10 µm MIM square. For each fault the tool names the element that the patch touches, and the equation model gives the faulted figure of the row that must fail at every corner, beside the intact figure. The elements are listed in the following table.

| Fault | Element | Patch | Must fail | Chosen as |
|---|---|---|---|---|
| gate_resistor_bypassed | Xrp1 | Xrp1 (pdrv to pg1) replaced by a wire | didt_ratio | the p ladder resistor with the greatest predicted didt_ratio over the corners |
| pfet_half_width | Xmp1 | Xmp1 at 67.5 of 135 µm | rise_ns | the pfet segment with the greatest predicted rise_ns over the corners |
| decap_removed | Xdecap1 | the only decaptile instance removed | droop_pct | every tile of the array |

A fault whose predicted figure does not fail its row at any corner is a predicted miss. The design is not changed so that a fault is caught.

## 2 Prediction

The model figures come from `model.predict` on a copy of the sizing in which the fault is applied. Two keys describe a fault to the model alone. `p_ladder.bypassed` lists the ladder resistors (1 to N) that are wires, and `pfet_segment.widths_um` gives one width a segment. The netlister does not read them, and refpad and the model's device runs keep the sizing's own total width, so the copies share the cached runs of the intact sizing. Without these keys every figure of `model.predict` is unchanged.

In the integrated pad edge a bypassed resistor's gate shares the node in front of it, so with Xrp1 bypassed segment 1's gate sits on the output of pdrv. A segment at half width keeps its own width and gate capacitance on its node. In the dI/dt terms a gate node on the predriver's output is driven as refpad's gate is, by the pulling device of the last stage (pdrv's 10 µm nfet), at gm·I/C. The first node behind a resistor keeps the first-gate term, whose ladder is the nodes after it. Bypassing Xrp2 therefore leaves the first gate and the predicted peak unchanged. voh_drop_v and vol_v are iload·(rvdd + Rp·W/W' + rsig) and iload·(rvss + Rn·W/W' + rsig) by eq. 2, where W' is the faulted total width. For the intact sizing voh_drop_v reads 5 % to 10 % below the dc bench figures of the optimiser's re-run (`doc/optimiser.md`, section 7: 0.208 V against 0.223 V at tt, 0.296 V against 0.330 V at ss, 0.152 V against 0.160 V at ff).

The droop without decap is the estimate of `saaslewpadsizer/droop.py` on slewpad's port currents, captured on the droop bench, with no capacitor between the die rails. The intact figure beside it is the same estimate with the capacitance of the sizing's decap tiles (one here), each tile measured by the AC run of `droop.unit_deck`. Every ngspice run passes through the runner that the caller gives, so in the optimiser each run counts against its bound.

## 3 Runs

The figures come from the following command, which made 40 ngspice runs with 3 workers (4 model runs a corner, and a current capture, a tile run and two droop estimates a corner) at the five corners of `saaslewpadsizer size`, the three of the limits file and the crossings fast_hot and slow_cold of `signoff/clkout_sky130.toml`, and compares its table with the sizing's record.

```
.venv/bin/python - <<'EOF'
from saaslewpadsizer import faultpredict, netlist, ngspice, optimise, spec
limits = optimise.with_config_corners(spec.load("signoff/clkout_sky130.limits.toml"), "signoff/clkout_sky130.toml")
sizing = netlist.load_sizing("designs/sky130/sizing.json")
batch = ngspice.Batch("/tmp/fault_predictions_sky130_6/runs", 3, 60, kit=limits.kit)
corners = ["tt", "ss", "ff", "fast_hot", "slow_cold"]
faults = faultpredict.predict(limits, sizing, batch, corners, "/tmp/fault_predictions_sky130_6/droop")
print(faultpredict.report(faults))
print(f"{batch.runs} ngspice runs ({batch.failed} failed)")
print("equal to the sizing's faults record:", faults == sizing["faults"])
EOF
```

It printed the following lines.

```
gate_resistor_bypassed: Xrp1, predicted miss (didt_ratio 0.4498 at slow_cold, limit max 0.5)
  intact  didt_ratio            tt 0.07707, ss 0.07724, ff 0.07703, fast_hot 0.07715, slow_cold 0.07746
  intact  vdd_didt_ma_per_ns    tt 21.81, ss 10.74, ff 38.78, fast_hot 13.32, slow_cold 18.04
  faulted didt_ratio            tt 0.4498, ss 0.4497, ff 0.4498, fast_hot 0.4497, slow_cold 0.4498
  faulted vdd_didt_ma_per_ns    tt 127.3, ss 62.52, ff 226.4, fast_hot 77.67, slow_cold 104.7
pfet_half_width: Xmp1, predicted miss (rise_ns 3.27 at ss, limit max 5)
  intact  rise_ns               tt 2.296, ss 2.922, ff 1.849, fast_hot 2.489, slow_cold 2.413
  intact  voh_drop_v            tt 0.208, ss 0.296, ff 0.152, fast_hot 0.2663, slow_cold 0.1966
  faulted rise_ns               tt 2.548, ss 3.27, ff 2.041, fast_hot 2.791, slow_cold 2.665
  faulted voh_drop_v            tt 0.276, ss 0.3933, ff 0.2014, fast_hot 0.3538, slow_cold 0.2608
  voh_drop_v holds (0.3933 at ss)
decap_removed: Xdecap1..Xdecap1, predicted miss (droop_pct 5.926 at ff, limit max 10)
  intact  droop_pct             tt 3.277, ss 2.333, ff 5.885, fast_hot 3.001, slow_cold 3.489
  intact  decap_pf              tt 0.206, ss 0.2341, ff 0.18, fast_hot 0.18, slow_cold 0.2341
  faulted droop_pct             tt 3.236, ss 2.367, ff 5.926, fast_hot 2.985, slow_cold 3.67
40 ngspice runs (0 failed)
equal to the sizing's faults record: True
```

The table equals the record that `saaslewpadsizer size` wrote.

## 4 Predicted figures

The predictions of each fault are listed in the following table as intact / faulted.

| Fault | Figure | Limit | tt | ss | ff | fast_hot | slow_cold | Verdict |
|---|---|---|---|---|---|---|---|---|
| gate_resistor_bypassed | didt_ratio | ≤ 0.5 | 0.0771 / 0.450 | 0.0772 / 0.450 | 0.0770 / 0.450 | 0.0772 / 0.450 | 0.0775 / 0.450 | predicted miss |
| pfet_half_width | rise_ns | ≤ 5 ns | 2.30 / 2.55 | 2.92 / 3.27 | 1.85 / 2.04 | 2.49 / 2.79 | 2.41 / 2.67 | predicted miss |
| pfet_half_width | voh_drop_v | ≤ 0.4 V | 0.208 / 0.276 | 0.296 / 0.393 | 0.152 / 0.201 | 0.266 / 0.354 | 0.197 / 0.261 | holds |
| decap_removed | droop_pct | ≤ 10 % | 3.28 / 3.24 | 2.33 / 2.37 | 5.89 / 5.93 | 3.00 / 2.99 | 3.49 / 3.67 | predicted miss |

The candidates of the two chosen elements are listed in the following table, each with its greatest figure over the five corners.

| Fault | 1 | 2 |
|---|---|---|
| gate_resistor_bypassed, didt_ratio with Xrp*k* bypassed | 0.450 | 0.0775 |
| pfet_half_width, rise_ns with Xmp*k* at half width | 3.27 | 2.86 |

## 5 Predicted misses

All three faults are predicted misses of the rows that they must fail and are listed as such in `signoff/pending`. No other row is predicted to catch them.

With Xrp1 bypassed the model gives 0.450 at every corner. Segment 1's gate is then driven in the same form as refpad's gate, so the device figures of the corner cancel and the ratio follows from the sizes: half the pfet width, pdrv's 10 µm nfet against the nfet of refpad's last p stage (`designs/sky130/refpad.spice`), and half the gate capacitance. The margin to 0.5 is 10 %, smaller than the 35 % bound of the model in `studies/prediction_check/report.md`.

With Xmp1 at half width the rise slows by 0.25 ns at tt and 0.35 ns at ss, to 3.27 ns at ss. The optimiser's guard band takes extracted edges as about 1.30 times the schematic's (`guard_band_basis` in `sizing.json`), which would still leave about 4.3 ns. Half of one of two segments is a quarter of the pfet width, so voh_drop_v rises by a third, from 0.296 V to 0.393 V at ss, 1.7 % under its 0.4 V limit. The model reads voh_drop_v 10 % below the dc bench at ss on the intact sizing (section 2), and the extracted figure lies above the schematic's, so the faulted voh_drop_v may fail after extraction. Only a measurement of the built fault can tell.

Without the decap tile the estimate gives 5.93 % at ff, the greatest of the five corners and under the 10 % limit. The single 10 µm tile holds 0.18 to 0.23 pF against the 10 pF of cdie, so removing it moves the estimate by at most 0.18 percentage point, in either direction. The faulted figures agree with the listed miss of `signoff/pending` (3.2, 2.4 and 5.9 % at tt, ss and ff), and its rows of the other two faults give the same figures as section 4.

## 6 Tests

`tests/test_faultpredict.py` runs the prediction at tt on the committed sizing with ngspice (8 runs, all through the runner). The bypassed didt_ratio must lie above the intact one, the half-width rise above the intact rise, and the droop without decap must equal the estimate of `droop.py` with zero decap, captured and estimated apart from the runner, within 0.1 %. The predicted half-width rise is compared with the edge bench on a copy of the generated slewpad netlist in which Xmp1 has half its fingers (13 of 27). It must lie within 8 % of the bench, a bound that the model's faulted fall and a doubled figure both fall outside, and the predicted slowing must lie within 35 % of the simulated one. The choosing function is tested with unequal values in both orders and with ties, the verdict with a figure just past each limit, and a sizing without segments, an unknown or repeated corner, a failed model run, a failed capture run and a capture that writes no currents must each fail. On canned runs, a stated intact ladder gives the same figures as the plain sizing, and the bypassed first gate gives the worked figure of 200 mA/ns.
