# SKY130 decoupling unit

## 1 Unit

`decapunit` (ports VDD, VSS) is one sky130_fd_pr__cap_mim_m3_1 of 34 µm × 34 µm, with its top plate (met4) on VDD and its bottom plate (met3) on VSS. The kit's MIM model takes w and l in µm and adds 0.15 µm to each of them at the nominal corner. The dimensions are held in `designs/sky130/sizing.json` under `decapunit` (`mim_w_um` and `mim_l_um`). The plate with its 0.14 µm met3 surround (capm.3) and a 1 µm edge makes a footprint of 36 µm × 36 µm, or 1296 µm².

The first unit was a thick-oxide nfet capacitor (20 fingers of 12 µm × 2.5 µm) under a 30 µm × 30 µm MIM, 3.6 pF in 1121 µm². It was replaced because the equal-droop search simulates refpad with a bank of hundreds of extracted units (architecture section 3). With "rc" extraction each such unit held 21 transistors and 1,167 wiring resistors (`build/signoff/clkout_sky130/netlists/decapunit.spice` of sign-off's run on commit 1f150de), and the first transient of a 511-unit bank with "c" extraction, 21 transistors a unit, had not ended after 5 minutes on one core (`signoff sim signoff/clkout_sky130.toml refdroop --corner tt` in a copy of commit 1f150de with decapunit on "c" and the refdroop deck as a bench, stopped after 5 minutes). A MIM-only unit is one capacitor, the only unit for which the plan allows "c" extraction, and refpad's single-edge transient with its bank of 511 extracted units took about 13 s in the CI run of `doc/ci-times.md`. The unit gives about 44 % less capacitance per µm² than the stacked one (finding PF-5 of `doc/design_review.rst`).

The kit's own MIM generator stops at 30 µm a side, while no rule of Magic's or KLayout's deck limits the plate's size. The 34 µm plate keeps every corner above 2 pF, and sign-off's drc and lvs of `decapunit` pass with it.

## 2 Capacitance

The capacitance was measured by ngspice in an AC analysis at 10 MHz with the unit's VDD port at the corner's vdd (`droop.unit_deck`, run by the command of section 6). The results are listed in the following table, per µm² of drawn plate (1156 µm²) and per µm² of footprint (1296 µm²).

| Corner | VDD (V) | Unit (pF) | Plate (fF/µm²) | Footprint (fF/µm²) |
|---|---|---|---|---|
| tt | 3.3 | 2.332 | 2.02 | 1.80 |
| ss | 3.0 | 2.615 | 2.26 | 2.02 |
| ff | 3.6 | 2.064 | 1.79 | 1.59 |

The MIM follows the passive corner (cap high at ss, low at ff) and does not depend on the voltage.

## 3 Frequency response and extraction

The kit's cap_mim_m3_1 is one capacitor. The plates are single squares of met3 and met4, about 0.05 Ω a square in the kit's tables, so a plate fed from its edge adds about 0.02 Ω, and the unit's RC corner lies in the THz range, far above fband (100 MHz). The configuration therefore extracts `decapunit` with "c", as architecture section 6 allows for a unit without MOS, while clkout, whose extraction holds its units with the rest of the block, stays on "rc".

## 4 Array in clkout

`clkout` is `slewpad` plus K repeated `decaptile` instances (`Xdecap1` to `XdecapK`), never one instance with m=. `decaptile` (ports VDD, VSS) is one cap_mim_m3_1 square, drawn by the same generator as `decapunit` with the same 1 µm edge, of a side that the sizer chooses from 10, 14, 20, 26 and 34 µm (`decaptile.side_um` in `sizing.json`). K is `decap_tiles`, and the netlister accepts 1 to 64. A side off the list is refused. `decapunit` stays the 34 µm square, the kit's densest unit and the unit of the reference's count, because a smaller unit has less capacitance per µm² of footprint (a 10 µm tile holds 0.21 pF at tt in 144 µm², 1.43 fF/µm², against 1.80 fF/µm² for the 34 µm unit) and would inflate the denominator of area_ratio with neither driver changed.

The optimiser's chosen point has K = 1 tile of 10 µm (`doc/optimiser.md`, section 7), 0.21 pF at tt and 0.18 to 0.23 pF over the corners in the runs of that sizing's `faults` record. Every side held the droop row with one tile in that run, and the 10 µm side gives the least clkout area, 1869 µm² against 3222 µm² with the 34 µm tile.

`designs/sky130/clkout.spice` holds only the clkout subcircuit. Sign-off builds a cell's schematic from its own file and takes the subcircuits that it uses from the other cells' files, so `slewpad` and `decaptile` must be listed as cells of the configuration. Each subcircuit then has exactly one definition, and a patch to `slewpad.spice` reaches clkout without a second copy to keep in step. A scratch deck outside sign-off includes `slewpad.spice`, `decaptile.spice` and `clkout.spice`. `decaptile` is extracted with "c", as `decapunit` is.

The resonance bound of 243.3 pF (fband = 100 MHz, lvdd + lvss = 10 nH, less cdie) holds 93 units of 34 µm at ss, where the unit is largest, so every K that the netlister accepts lies below it.

## 5 Bench figures

dc solves IN high with iload drawn from the board node and IN low with iload driven into it, each on its own copy of the package, in one operating point. pdn holds IN high and sweeps 200 points a decade from 1 MHz to 3 GHz, so one point is 1.2 % from the next. pdn prints no figure when the largest |Z| lies on the first or last point of the sweep.

The benches were run on the schematic netlists at each corner by the command of section 6 (second part), on the sizing before the decap tile (26/10 fingers and one 34 µm unit). The schematic figures of the present sizing are in section 7 of `doc/optimiser.md`. The results are listed in the following table.

| Corner | voh_drop_v (V) | vol_v (V) | resonance_mhz | Hand estimate (MHz) |
|---|---|---|---|---|
| tt | 0.233 | 0.189 | 408.9 | 453 |
| ss | 0.344 | 0.302 | 423.3 | 448 |
| ff | 0.166 | 0.137 | 395.0 | 458 |

The simulated resonance is 5.5 to 13.8 % below the hand estimate, because slewpad's own capacitance between the rails and the pad network add to the decap. With a single unit their share is larger, and the simulated corners do not follow the order of the unit (ss resonates highest, ff lowest). With IN held low, pdn gives the same 408.9 MHz at tt, one sweep point lower at ss (418.4 MHz) and one point higher at ff (399.6 MHz), so the input state moves the resonance by at most one point.

## 6 Commands

The figures of section 2 and the estimates of section 4 were printed by the following command, run from the project's root. It measures the unit by an AC deck of its own at 1 MHz and 1 GHz, and by `droop.unit_deck` at 10 MHz.

```
.venv/bin/python - <<'EOF'
import json, math, pathlib, tempfile
from saaslewpadsizer import droop, ngspice, spec
limits = spec.load("signoff/clkout_sky130.limits.toml")
sizing = json.load(open("designs/sky130/sizing.json"))
unit, units = sizing["decapunit"], sizing["decap_units"]
netlist = pathlib.Path("designs/sky130/decapunit.spice").resolve()
plate_um2 = unit["mim_w_um"] * unit["mim_l_um"]
footprint_um2 = 36 * 36
root = pathlib.Path(tempfile.mkdtemp(prefix="decapunit_"))
for name in ("tt", "ss", "ff"):
    corner = limits.corner(name)
    deck = f"""* decapunit capacitance at 1 MHz and 1 GHz
{ngspice.header(limits, corner)}{ngspice.parameters(corner)}
.include {netlist}
vunit unit 0 dc {{vdd}} ac 1
xunit unit 0 decapunit
.control
set num_threads=1
ac dec 1 1e6 1e9
let cunit = abs(imag(i(vunit)))/(2*pi*real(frequency))
let cunit_low = cunit[0]
let cunit_high = cunit[3]
print cunit_low cunit_high
.endc
.end
"""
    got = ngspice.run(deck, root / f"ac_{name}", ["cunit_low", "cunit_high"], kit="sky130")
    cunit = droop.unit_capacitance(limits, name, [netlist], root / f"unit_{name}")
    params = corner.params
    inductance = params["lvdd"] + params["lvss"]
    bound = 1 / ((2 * math.pi * params["fband"]) ** 2 * inductance) - params["cdie"]
    estimate = 1 / (2 * math.pi * math.sqrt(inductance * (params["cdie"] + units * cunit)))
    print(f"{name}: unit {got['cunit_low']*1e12:.3f} pF at 1 MHz, {cunit*1e12:.3f} pF at 10 MHz, "
          f"{got['cunit_high']*1e12:.3f} pF at 1 GHz; "
          f"{cunit/plate_um2*1e15:.2f} fF/um2 of plate, {cunit/footprint_um2*1e15:.2f} fF/um2 of footprint; "
          f"bound {bound*1e12:.1f} pF, {math.floor(bound/cunit)} units; "
          f"K = {units}, {units*cunit*1e12:.3f} pF, hand estimate {estimate/1e6:.0f} MHz")
EOF
```

It printed the following lines, which reproduce the table of section 2. The unit reads the same at 1 MHz, 10 MHz and 1 GHz, as a single capacitor does.

```
tt: unit 2.332 pF at 1 MHz, 2.332 pF at 10 MHz, 2.332 pF at 1 GHz; 2.02 fF/um2 of plate, 1.80 fF/um2 of footprint; bound 243.3 pF, 104 units; K = 1, 2.332 pF, hand estimate 453 MHz
ss: unit 2.615 pF at 1 MHz, 2.615 pF at 10 MHz, 2.615 pF at 1 GHz; 2.26 fF/um2 of plate, 2.02 fF/um2 of footprint; bound 243.3 pF, 93 units; K = 1, 2.615 pF, hand estimate 448 MHz
ff: unit 2.064 pF at 1 MHz, 2.064 pF at 10 MHz, 2.064 pF at 1 GHz; 1.79 fF/um2 of plate, 1.59 fF/um2 of footprint; bound 243.3 pF, 117 units; K = 1, 2.064 pF, hand estimate 458 MHz
```

The figures of section 5 were printed by the following command, run from the project's root. Its third deck is pdn with IN held low.

```
.venv/bin/python - <<'EOF'
import tempfile
from pathlib import Path
from saaslewpadsizer import ngspice, spec
limits = spec.load("signoff/clkout_sky130.limits.toml")
root = Path(tempfile.mkdtemp(prefix="decapunit_bench_"))
cells = "\n".join(f".include {Path('designs/sky130', cell + '.spice').resolve()}" for cell in ("slewpad", "decapunit", "clkout"))
pdn = Path("benches/pdn.sp").read_text()
assert pdn.count("vin in vssd {vdd}") == 1
decks = {"dc": Path("benches/dc.sp").read_text(), "pdn": pdn, "pdn_in_low": pdn.replace("vin in vssd {vdd}", "vin in vssd 0")}
figures = {"dc": ["voh_drop_v", "vol_v"], "pdn": ["resonance_mhz"], "pdn_in_low": ["resonance_mhz"]}
for bench, text in decks.items():
    title, *body = text.replace("package.spice", str(Path("benches/package.spice").resolve())).split("\n")
    for name in ("tt", "ss", "ff"):
        deck = "\n".join([title, ngspice.header(limits, name), ngspice.parameters(limits.corner(name)), cells, *body])
        print(bench, name, ngspice.run(deck, root / f"{bench}_{name}", figures[bench], kit="sky130"))
EOF
```

It printed the following lines.

```
dc tt {'voh_drop_v': 0.23253867612, 'vol_v': 0.18881594645}
dc ss {'voh_drop_v': 0.34361191777, 'vol_v': 0.30154949386}
dc ff {'voh_drop_v': 0.1663288026, 'vol_v': 0.13660393288}
pdn tt {'resonance_mhz': 408.8775}
pdn ss {'resonance_mhz': 423.2553}
pdn ff {'resonance_mhz': 394.9882}
pdn_in_low tt {'resonance_mhz': 408.8775}
pdn_in_low ss {'resonance_mhz': 418.4074}
pdn_in_low ff {'resonance_mhz': 399.5647}
```
