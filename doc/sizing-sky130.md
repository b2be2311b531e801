# SKY130 slewpad, first sizing

This is the hand sizing that came before the optimiser, kept for comparison. Its record is `doc/sizing-sky130-hand.json` (with the MIM-only decap unit, as signed off at commit e0eaec3). The committed sizing `designs/sky130/sizing.json` is the optimiser's chosen point (`doc/optimiser.md`, section 7).

## 1 Output widths

The output widths are set by the DC rows at the ss corner (3.0 V, 125 °C). One ngspice operating point of each thick-oxide device with 3.0 V on the gate and 0.4 V across the channel gave 104.6 µA/µm for sky130_fd_pr__nfet_g5v0d10v5 and 36.0 µA/µm for sky130_fd_pr__pfet_g5v0d10v5 at L = 0.5 µm. An 8 mA load at 0.4 V then needs 77 µm of nfet and 222 µm of pfet. With about 30 % margin for rail resistance and a smaller drop, the totals are Wp = 300 µm and Wn = 100 µm, in N = 5 segments of 12 and 4 fingers of 5 µm.

## 2 Ladders and predriver

The operating points at tt gave 3.05 kΩ for a 2 µm sky130_fd_pr__res_high_po_0p35 and 6.9 kΩ for a 6 µm one. A 60 µm pfet segment takes 70 fF of gate charge per volt over a full swing, and a 20 µm nfet segment 28 fF. The Elmore delay to the last gate of a five-stage ladder is 15·Rg·C, which gives 3.2 ns for the p ladder with 2 µm resistors. Cf is zero, so each segment's own gate capacitance sets the stagger, and the n ladder has its own, longer resistor so that both ladders stagger their segments alike.

The first sizing (n resistors of 6 µm, pen and yb stages of 4/2 µm) met every edge row on its schematic but reached 5.97 ns of tphl at ss once extracted, against the 6 ns limit. The extracted netlist adds about 16 fF of wiring to each p gate node, 9 fF to each n gate node and about 25 fF to pen and yb, which also drive the pull devices across the whole cell. Junction capacitance accounts for only 0.13 ns of the difference. The pen and yb stages were therefore doubled to 8/4 µm and the n resistors shortened to 5 µm. These changes leave about 10 % of margin on both delays at ss while keeping the p ladder at 2 µm, whose stagger sets the VDD dI/dt.

## 3 Simulated edges

The edge figures of the present sizing are listed in the following table. The schematic rows are slewpad alone (`signoff sim signoff/clkout_sky130.toml edge --corner C --schematic`, run before the edge bench moved to clkout), and the extracted rows are clkout, slewpad with its eight decap units, from the spec check of `signoff run signoff/clkout_sky130.toml` in the CI run recorded in `doc/ci-times.md`.

| Corner | Netlist | rise_ns | fall_ns | tplh_ns | tphl_ns |
|---|---|---|---|---|---|
| tt | schematic, slewpad | 2.56 | 2.38 | 3.27 | 3.23 |
| ss | schematic, slewpad | 3.24 | 3.13 | 4.17 | 4.18 |
| ff | schematic, slewpad | 2.06 | 1.94 | 2.60 | 2.62 |
| tt | extracted, clkout | 3.10 | 2.89 | 4.20 | 4.16 |
| ss | extracted, clkout | 3.84 | 3.76 | 5.37 | 5.41 |
| ff | extracted, clkout | 2.50 | 2.33 | 3.35 | 3.36 |

slewpad's layout is 1736 µm² with 425 fF of wiring capacitance, and clkout's is 10964 µm², of which the eight decap units take 8968 µm². The edge bench steps at most 20 ps, because its 5 ps print step otherwise also sets the largest time step. On the first sizing's extracted netlist at ss this cut one run from 246 s to 64 s of CPU time and moved no figure by more than 0.03 %.
