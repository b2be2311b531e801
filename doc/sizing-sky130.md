# SKY130 slewpad, first sizing

## 1 Output widths

The output widths are set by the DC rows at the ss corner (3.0 V, 125 °C). One ngspice operating point of each thick-oxide device with 3.0 V on the gate and 0.4 V across the channel gave 104.6 µA/µm for sky130_fd_pr__nfet_g5v0d10v5 and 36.0 µA/µm for sky130_fd_pr__pfet_g5v0d10v5 at L = 0.5 µm. An 8 mA load at 0.4 V then needs 77 µm of nfet and 222 µm of pfet. With about 30 % margin for rail resistance and a smaller drop, the totals are Wp = 300 µm and Wn = 100 µm, in N = 5 segments of 12 and 4 fingers of 5 µm.

## 2 Ladders

The operating points at tt gave 3.05 kΩ for a 2 µm sky130_fd_pr__res_high_po_0p35 and 6.9 kΩ for a 6 µm one. A 60 µm pfet segment takes 70 fF of gate charge per volt over a full swing, and a 20 µm nfet segment 28 fF. The Elmore delay to the last gate of a five-stage ladder is 15·Rg·C, which gives 3.2 ns for the p ladder and 2.9 ns for the n ladder. The n ladder has its own, longer resistor so that both ladders stagger their segments alike. Cf is zero, so each segment's own gate capacitance sets the stagger.

## 3 Simulated edges

The edge bench on the schematic (`signoff sim signoff/clkout_sky130.toml edge --corner C --schematic`) gave the figures in the following table.

| Corner | rise_ns | fall_ns | tplh_ns | tphl_ns |
|---|---|---|---|---|
| tt | 2.56 | 2.57 | 3.38 | 3.51 |
| ss | 3.23 | 3.38 | 4.34 | 4.55 |
| ff | 2.06 | 2.10 | 2.68 | 2.85 |
