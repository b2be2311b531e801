# SKY130 droop estimate

## 1 Estimate

The droop estimate of `saaslewpadsizer/droop.py` replays a driver's simulated port currents on the package and die network of `benches/package.spice`, with an ideal capacitor for the decap between the die rails. The currents come from one run of the droop bench `benches/droop.sp` in which slewpad takes the place of clkout behind 0 V probes at its VDD, VSS and PAD ports. The run writes the three currents at the simulator's own time points (largest step 20 ps, about 10,300 points over four clock periods). The estimate deck drives the network with them as piecewise-linear current sources that return through the board ground. The VDD current is drawn from the die VDD node, and the VSS and PAD currents are fed into the die VSS and pad nodes, where csig, the signal pin and cload take the PAD current as in the bench. droop_pct is measured as in the bench, as the least V(VDD) - V(VSS) from 1 ns to the end of the fourth period, against vdd.

With no decap the estimate replays the captured run, so it predicts the droop of clkout with its decap removed. With a decap it keeps the captured currents, which do not follow the changed ringing of the rail.

## 2 Runs

The estimate figures come from one command, which made 12 runs in 24 s with one ngspice thread:

```
.venv/bin/python -m saaslewpadsizer.droop designs/sky130/slewpad.spice designs/sky130/decapunit.spice \
    --corners tt,ss,ff --decap 0 --units 8 --out /tmp/droop_estimate_sky130
```

The bench figures come from sign-off's simulation of `benches/droop.sp` on the schematic netlists, in a copy of the project whose configuration adds the droop bench and the cells refpad, decapunit and clkout:

```
signoff sim signoff/clkout_sky130.toml droop --corner tt,ss,ff --schematic --samples 0 -j 3 --out /tmp/didt_droop_sim
```

Both used the netlists of `designs/sky130` with the sizing's 8 decap units (`decap_units` in `sizing.json`). A capture run takes about 2 s, an estimate run about 2.8 s and a unit run 0.2 s.

## 3 Decap unit

The capacitance of one decapunit is measured by an AC analysis at 10 MHz with its VDD port at the corner's vdd. The results are listed in the following table (runs unit_tt, unit_ss and unit_ff).

| Corner | VDD (V) | decapunit (pF) | 8 units (pF) |
|---|---|---|---|
| tt | 3.3 | 3.617 | 28.93 |
| ss | 3.0 | 3.822 | 30.58 |
| ff | 3.6 | 3.420 | 27.36 |

These values equal the unit figures of `doc/decap-sky130.md`.

## 4 Estimate against the droop bench

The estimate with the capacitance of 8 units is compared with the droop bench on clkout in the following table (runs estimate_tt_2, estimate_ss_2 and estimate_ff_2, and the bench's tt, ss and ff).

| Corner | droop bench, clkout (%) | estimate, 8 units (%) | estimate over bench |
|---|---|---|---|
| tt | 3.445 | 3.526 | 1.02 |
| ss | 1.771 | 2.053 | 1.16 |
| ff | 5.202 | 6.681 | 1.28 |

The estimate lies above the bench at every corner and within the factor of 2 that it must resolve. The units themselves act as plain capacitors here. The droop bench with clkout replaced by slewpad and one ideal capacitor of the 8 units' value gave 3.446 %, 1.773 % and 5.203 % at tt, ss and ff. The difference therefore lies in the fixed currents. The captured currents do not respond to the ringing that the decap leaves on the rail, whereas the cell's own load damps that ringing in the bench.

## 5 Droop with the decap removed

The predicted droop of clkout without its decap is listed in the following table beside the captured run of slewpad alone, which is that circuit simulated directly (runs estimate_tt_1, estimate_ss_1, estimate_ff_1 and capture_tt, capture_ss, capture_ff).

| Corner | estimate, no decap (%) | slewpad alone, simulated (%) | limit (%) |
|---|---|---|---|
| tt | 1.989 | 2.014 | 10 |
| ss | 1.009 | 1.010 | 10 |
| ff | 4.441 | 4.437 | 10 |

The droop without decap stays below 10 % at every corner, so the droop_pct row cannot catch the decap_removed fault, which is to be listed as a miss. The decap raises the clocked droop at every corner (from 2.01 % to 3.44 % at tt). The 8 units lower the die resonance 1/(2π·√(L·C)), with L = lvdd + lvss, from 503 MHz with cdie alone to 255 MHz at tt.

## 6 Tests

`tests/test_droop.py` holds the estimate to a step of 100 mA for 2 ns drawn from 10 nF, whose droop I·t/C it must give within 3 %. On a stand-in driver of ideal current pulses, the estimate without decap must give the captured run's droop within 1 %, and with 30 pF the droop bench's figure for the same stand-in with that capacitor within 2 %. A missing or garbled current file, a negative or non-numeric decap, a failed run and a bench without the clkout instance must each raise an error.
