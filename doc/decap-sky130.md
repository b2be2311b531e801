# SKY130 decoupling unit

## 1 Unit

`decapunit` (ports VDD, VSS) is one sky130_fd_pr__cap_mim_m3_1 of 34 µm × 34 µm, with its top plate (met4) on VDD and its bottom plate (met3) on VSS. The kit's MIM model takes w and l in µm and adds 0.15 µm to each of them at the nominal corner. The dimensions are held in `designs/sky130/sizing.json` under `decapunit` (`mim_w_um` and `mim_l_um`). The plate with its 0.14 µm met3 surround (capm.3) and a 1 µm edge makes a footprint of 36 µm × 36 µm, or 1296 µm².

The first unit was a thick-oxide nfet capacitor (20 fingers of 12 µm × 2.5 µm) under a 30 µm × 30 µm MIM, 3.6 pF in 1121 µm². It was replaced because the equal-droop search simulates refpad with a bank of up to 1023 extracted units (architecture section 3). With "rc" extraction each such unit held 21 transistors and about 1,170 wiring resistors, and the first transient of a 511-unit bank with "c" extraction, 21 transistors a unit, had not ended after 5 minutes on one core. A MIM-only unit is one capacitor, the only unit for which the plan allows "c" extraction, and refpad's single-edge transient with its bank takes about 11 s at tt. The unit gives about 44 % less capacitance per µm² than the stacked one (finding PF-5 of `doc/design_review.rst`).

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

`clkout` is `slewpad` plus K repeated `decapunit` instances (`Xdecap1` to `XdecapK`), never one instance with m=. K is `decap_units` in `sizing.json`, and the netlister accepts 1 to 64. The first value is K = 8, 28.9 pF at tt. The droop bench sets the final K.

`designs/sky130/clkout.spice` holds only the clkout subcircuit. Sign-off builds a cell's schematic from its own file and takes the subcircuits that it uses from the other cells' files, so `slewpad` and `decapunit` must be listed as cells of the configuration. Each subcircuit then has exactly one definition, and a patch to `slewpad.spice` reaches clkout without a second copy to keep in step. A scratch deck outside sign-off includes `slewpad.spice`, `decapunit.spice` and `clkout.spice`.

The resonance bound of 243 pF (fband = 100 MHz, lvdd + lvss = 10 nH, less cdie) holds 63 units at ss, where the unit is largest. With K = 8 the hand estimate 1/(2π·√((lvdd + lvss)·(cdie + K·Cunit))) gives 255 MHz at tt, 250 MHz at ss and 260 MHz at ff.

## 5 Bench figures

dc solves IN high with iload drawn from the board node and IN low with iload driven into it, each on its own copy of the package, in one operating point. pdn holds IN high and sweeps 200 points a decade from 1 MHz to 3 GHz, so one point is 1.2 % from the next. With IN high the pfets hang csig and the load on VDD, and the resonance came out one sweep point lower than with IN low at every corner. pdn prints no figure when the largest |Z| lies on the first or last point of the sweep.

The benches were run on the schematic netlists at each corner by the command of section 6 (second part). The results are listed in the following table.

| Corner | voh_drop_v (V) | vol_v (V) | resonance_mhz | Hand estimate (MHz) |
|---|---|---|---|---|
| tt | 0.200 | 0.189 | 243.5 | 255 |
| ss | 0.294 | 0.302 | 240.7 | 250 |
| ff | 0.144 | 0.137 | 246.3 | 260 |

The simulated resonance is 3.7 to 5.4 % below the hand estimate, because slewpad's own capacitance between the rails and the pad network add to the decap.

## 6 Commands

The figures of sections 2 and 3 were printed by the following command, run from the project's root.

```
.venv/bin/python - <<'EOF'
import json, math, pathlib
from saaslewpadsizer import ngspice, spec
limits = spec.load("signoff/clkout_sky130.limits.toml")
unit = json.load(open("designs/sky130/sizing.json"))["decapunit"]
mos = "sky130_fd_pr__nfet_g5v0d10v5 w={mos_w_um} l={mos_l_um} m={mos_fingers}".format(**unit)
mim = "sky130_fd_pr__cap_mim_m3_1 w={mim_w_um} l={mim_l_um}".format(**unit)
poly = "sky130_fd_pr__res_generic_po w={mos_l_um} l={mos_w_um}".format(**unit)
gate_um2 = unit["mos_w_um"] * unit["mos_l_um"] * unit["mos_fingers"]
plate_um2 = unit["mim_w_um"] * unit["mim_l_um"]
for name in ("tt", "ss", "ff"):
    corner = limits.corner(name)
    deck = f"""* decapunit capacitance and gate resistance
{ngspice.header(limits, corner)}{ngspice.parameters(corner)}
.include {pathlib.Path("designs/sky130/decapunit.spice").resolve()}
vunit unit 0 dc {{vdd}} ac 1
xunit unit 0 decapunit
vmos gate 0 dc {{vdd}} ac 1
xmos 0 gate 0 0 {mos}
vmim top 0 dc {{vdd}} ac 1
xmim top 0 {mim}
vdrain drain 0 0.01
vgate channel 0 {{vdd}}
xchannel drain channel 0 0 {mos}
vpoly end 0 0.01
xpoly end 0 {poly}
.control
set num_threads=1
ac dec 1 1e6 1e9
let cunit = abs(imag(i(vunit)))/(2*pi*real(frequency))
let cmos = abs(imag(i(vmos)))/(2*pi*real(frequency))
let cmim = abs(imag(i(vmim)))/(2*pi*real(frequency))
let cunit_low = cunit[0]
let cunit_high = cunit[3]
let cmos_f = cmos[0]
let cmim_f = cmim[0]
print cunit_low cunit_high cmos_f cmim_f
op
let ron = 0.01/abs(i(vdrain))
let rpoly = 0.01/abs(i(vpoly))
print ron rpoly
.endc
.end
"""
    got = ngspice.run(deck, f"/tmp/decapunit_{name}", ["cunit_low", "cunit_high", "cmos_f", "cmim_f", "ron", "rpoly"], kit="sky130")
    channel = got["ron"] * got["cmos_f"] / 4
    gate = got["rpoly"] * got["cmos_f"] / unit["mos_fingers"] / 3
    print(f"{name}: unit {got['cunit_low']*1e12:.3f} pF at 1 MHz, {got['cunit_high']*1e12:.3f} pF at 1 GHz; "
          f"MOS {got['cmos_f']*1e12:.3f} pF, {got['cmos_f']/gate_um2*1e15:.2f} fF/um2; "
          f"MIM {got['cmim_f']*1e12:.3f} pF, {got['cmim_f']/plate_um2*1e15:.2f} fF/um2; "
          f"Ron {got['ron']:.1f} ohm, finger poly {got['rpoly']:.0f} ohm, "
          f"RC corner {1/(2*math.pi*(channel+gate))/1e9:.1f} GHz")
EOF
```

The figures of section 5 were printed by the following command, run from the project's root.

```
.venv/bin/python - <<'EOF'
from pathlib import Path
from saaslewpadsizer import ngspice, spec
limits = spec.load("signoff/clkout_sky130.limits.toml")
cells = "\n".join(f".include {Path('designs/sky130', cell + '.spice').resolve()}" for cell in ("slewpad", "decapunit", "clkout"))
for bench, figures in (("dc", ["voh_drop_v", "vol_v"]), ("pdn", ["resonance_mhz"])):
    title, *body = Path(f"benches/{bench}.sp").read_text().replace("package.spice", str(Path("benches/package.spice").resolve())).split("\n")
    for name in ("tt", "ss", "ff"):
        deck = "\n".join([title, ngspice.header(limits, name), ngspice.parameters(limits.corner(name)), cells, *body])
        print(bench, name, ngspice.run(deck, f"/tmp/decapunit_bench_{bench}_{name}", figures, kit="sky130"))
EOF
```
