* dc.sp  output levels of the clock-out block under the DC test current
* ==========================================================================
* dc.sp  VOH drop and VOL at the board node under iload
* ==========================================================================

.include package.spice

* IN high, iload drawn from the board node
vboard_high bvdd_high 0 {vdd}
xpkg_high bvdd_high vdd_high vss_high pad_high board_high package
vin_high in_high vss_high {vdd}
iload_high board_high 0 {iload}
xdut_high in_high pad_high vdd_high vss_high clkout

* IN low, iload driven into the board node
vboard_low bvdd_low 0 {vdd}
xpkg_low bvdd_low vdd_low vss_low pad_low board_low package
vin_low in_low vss_low 0
iload_low 0 board_low {iload}
xdut_low in_low pad_low vdd_low vss_low clkout

.control
set num_threads=1

* no .op card, since ngspice -b runs one a second time and lists every device
op

* both states are solved in one operating point, each on its own network
let voh_drop_v = v(bvdd_high) - v(board_high)
let vol_v = v(board_low)
print voh_drop_v vol_v
.endc

.end
