# SKY130 droop estimate

## 1 Estimate

The droop estimate of `saaslewpadsizer/droop.py` replays a driver's simulated port currents on the package and die network of `benches/package.spice`, with an ideal capacitor for the decap between the die rails. The currents come from one run of the droop bench `benches/droop.sp` in which slewpad takes the place of clkout behind 0 V probes at its VDD, VSS and PAD ports. The run writes the three currents at the simulator's own time points (largest step 100 ps, set by the bench deck, and 2,143 to 2,185 points over four clock periods). The estimate deck drives the network with them as piecewise-linear current sources that return through the board ground. The VDD current is drawn from the die VDD node, and the VSS and PAD currents are fed into the die VSS and pad nodes, where csig, the signal pin and cload take the PAD current as in the bench. droop_pct is measured as in the bench, as the least V(VDD) - V(VSS) from 1 ns to the end of the fourth period, against vdd.

With no decap the estimate replays the captured run, so it predicts the droop of clkout with its decap removed. With a decap it keeps the captured currents, which do not follow the changed ringing of the rail.

## 2 Runs

The estimate figures come from one command, which made 12 runs in 4.2 s with one ngspice thread:

```
.venv/bin/python -m saaslewpadsizer.droop designs/sky130/slewpad.spice designs/sky130/decapunit.spice \
    --corners tt,ss,ff --decap 0 --units 1 --out /tmp/droop_estimate_1unit
```

The bench figures come from sign-off's simulation of the droop bench on the schematic netlists. At the time of that run the bench was the command `benches/droop.py`, whose first deck `benches/droop.sp` clocks clkout and prints droop_pct, and whose other two decks ran the equal-droop search, whose figures are not used here. droop_pct was read from each corner's `command.log`. The run took 6.3 s for the three corners. The droop bench is now `benches/droop.sp` alone, so the same command runs that deck and no search.

```
signoff sim signoff/clkout_sky130.toml droop --corner tt,ss,ff --schematic --samples 0 -j 3 --out /tmp/droop_bench_1unit
```

The check with an ideal capacitor in section 4 comes from the following command, which runs `benches/droop.sp` with clkout replaced by slewpad and one capacitor of the decap's value between the die rails.

```
.venv/bin/python - <<'EOF'
import json, tempfile
from pathlib import Path
from saaslewpadsizer import droop, ngspice, spec
limits = spec.load("signoff/clkout_sky130.limits.toml")
units = json.load(open("designs/sky130/sizing.json"))["decap_units"]
root = Path(tempfile.mkdtemp(prefix="droop_ideal_"))
netlists = [Path("designs/sky130", cell + ".spice").resolve() for cell in ("slewpad", "decapunit")]
text = Path("benches/droop.sp").read_text().replace("package.spice", str(Path("benches/package.spice").resolve()))
assert text.count("xdut in pad vddd vssd clkout") == 1
for name in ("tt", "ss", "ff"):
    decap_f = units * droop.unit_capacitance(limits, name, netlists[1:], root / f"unit_{name}")
    title, *body = text.replace("xdut in pad vddd vssd clkout", f"xdut in pad vddd vssd slewpad\ncdecap vddd vssd {decap_f:.6g}").split("\n")
    deck = "\n".join([title, ngspice.header(limits, name), ngspice.parameters(limits.corner(name)),
                      *(f".include {path}" for path in netlists), *body])
    found = ngspice.run(deck, root / f"ideal_{name}", ["droop_pct"], kit="sky130")
    print(f"{name}: slewpad with {decap_f*1e12:.3f} pF ideal, droop_pct {found['droop_pct']:.3f} %")
EOF
```

All three used the netlists of `designs/sky130` with the sizing's single decap unit (`decap_units` = 1 in `sizing.json`).

## 3 Decap unit

The capacitance of one decapunit is measured by an AC analysis at 10 MHz with its VDD port at the corner's vdd. The results are listed in the following table (runs unit_tt, unit_ss and unit_ff of the estimate command). With one unit this is also the capacitance of the whole array.

| Corner | VDD (V) | decapunit (pF) |
|---|---|---|
| tt | 3.3 | 2.332 |
| ss | 3.0 | 2.615 |
| ff | 3.6 | 2.064 |

These values equal the unit figures of `doc/decap-sky130.md`.

## 4 Estimate against the droop bench

The estimate with the capacitance of the one unit is compared with the droop bench on clkout in the following table (runs estimate_tt_2, estimate_ss_2 and estimate_ff_2, and droop_pct of the bench's tt, ss and ff).

| Corner | droop bench, clkout (%) | estimate, 1 unit (%) | estimate over bench |
|---|---|---|---|
| tt | 2.562 | 3.108 | 1.21 |
| ss | 1.841 | 3.250 | 1.77 |
| ff | 4.840 | 5.230 | 1.08 |

The estimate lies above the bench at every corner and within the factor of 2 that it must resolve, with the least margin at ss. The unit itself acts as a plain capacitor here. The droop bench with clkout replaced by slewpad and one ideal capacitor of the unit's value gave 2.562 %, 1.841 % and 4.840 % at tt, ss and ff, equal to the bench on clkout. The difference therefore lies in the fixed currents. The captured currents do not respond to the ringing that the decap leaves on the rail, whereas the cell's own load damps that ringing in the bench.

## 5 Droop with the decap removed

The predicted droop of clkout without its decap is listed in the following table beside the captured run of slewpad alone, which is that circuit simulated directly (runs estimate_tt_1, estimate_ss_1, estimate_ff_1 and capture_tt, capture_ss, capture_ff).

| Corner | estimate, no decap (%) | slewpad alone, simulated (%) | limit (%) |
|---|---|---|---|
| tt | 2.663 | 2.642 | 10 |
| ss | 1.922 | 1.893 | 10 |
| ff | 4.757 | 4.758 | 10 |

The droop without decap stays below 10 % at every corner, so the droop_pct row cannot catch the decap_removed fault, which is to be listed as a miss. On the bench the single unit changes the clocked droop by less than 0.1 percentage point at every corner. It lowers the droop from 2.642 % to 2.562 % at tt and from 1.893 % to 1.841 % at ss, and raises it from 4.758 % to 4.840 % at ff.

## 6 Tests

`tests/test_droop.py` holds the estimate to a step of 100 mA for 2 ns drawn from 10 nF, whose droop I·t/C it must give within 3 %. On a stand-in driver of ideal current pulses, the estimate without decap must give the captured run's droop within 1 %, and with 30 pF the droop bench's figure for the same stand-in with that capacitor within 2 %. A missing or garbled current file, a negative or non-numeric decap, a failed run and a bench without the clkout instance must each raise an error.
