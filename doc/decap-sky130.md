# SKY130 decoupling unit

## 1 Unit

`decapunit` (ports VDD, VSS) is a thick-oxide nfet capacitor with a MIM capacitor stacked above it. The sky130_fd_pr__nfet_g5v0d10v5 has its gate on VDD and its source, drain and body on VSS, so the channel is inverted from the source and drain at every corner. The sky130_fd_pr__cap_mim_m3_1 has its top plate (met4) on VDD and its bottom plate (met3) on VSS. The kit's MIM model takes w and l in µm and adds 0.15 µm to each of them at the nominal corner.

The dimensions are held in `designs/sky130/sizing.json` under `decapunit` and are listed in the following table.

| Key | Value | Meaning |
|---|---|---|
| mos_w_um | 12 | nfet finger width, µm |
| mos_l_um | 2.5 | nfet gate length, µm |
| mos_fingers | 20 | fingers, written as the kit device's m= |
| mim_w_um | 30 | MIM width, µm |
| mim_l_um | 30 | MIM length, µm |

The MIM is the largest that the kit's generator draws (30 µm a side), and its plate with the 0.14 µm met3 surround (capm.3) is 30.28 µm square. The 20 fingers are meant as two rows of ten, about 29.5 µm × 27 µm with the p-tap ring, so the MOS fits under the plate and the plate sets the unit's footprint. Magic keeps via2 off the MIM (capm.8) and unrelated met3 1.34 µm away from it (capm.11), so the gate's connection to met4 is made beside the plate. The gate length of 2.5 µm keeps the channel's RC corner above 4 GHz at every corner (section 3).

## 2 Capacitance

The capacitance was measured by ngspice in an AC analysis with a 1 V source at DC = vdd of each corner, through the model headers of `saaslewpadsizer.ngspice.header`. The MOS figure is per µm² of gate area (W·L·fingers = 600 µm²) and the MIM figure per µm² of drawn plate (900 µm²). The results are listed in the following table.

| Corner | VDD (V) | MOS (pF) | MOS (fF/µm²) | MIM (pF) | MIM (fF/µm²) | Unit at 1 MHz (pF) | Unit at 1 GHz (pF) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.799 | 3.00 | 1.818 | 2.02 | 3.617 | 3.617 |
| ss | 3.0 | 1.782 | 2.97 | 2.040 | 2.27 | 3.822 | 3.822 |
| ff | 3.6 | 1.812 | 3.02 | 1.608 | 1.79 | 3.420 | 3.420 |

On the 30.28 µm plate the unit gives 3.94 fF/µm² at tt. The MIM follows the passive corner (cap high at ss, low at ff), while the MOS part moves by less than 2 %.

## 3 Frequency response

The kit's nfet model is quasi-static (acnqsmod = 0), so the AC figures of section 2 do not fall with frequency and the RC corner is taken from two resistances simulated at each corner. Ron is the nfet's source-to-drain resistance with the gate at vdd and 10 mV across it, and the finger's poly is a sky130_fd_pr__res_generic_po of the gate's size (0.01 V across it). The channel is fed from both ends and is taken as a lumped Ron·C/4, which bounds the distributed Ron·C/12 from above. The poly of each finger is contacted at one end, which gives R·C/3 a finger. The results are listed in the following table.

| Corner | Ron (Ω) | Finger poly (Ω) | RC corner (GHz) |
|---|---|---|---|
| tt | 40.6 | 237 | 6.3 |
| ss | 69.6 | 302 | 4.0 |
| ff | 25.7 | 193 | 9.1 |

The lowest corner, 4.0 GHz at ss, is 40 times fband (100 MHz).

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
