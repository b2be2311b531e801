* edge.sp  pad edges and delays of the driver on the package
* ==========================================================================
* edge.sp  rise, fall and delays at the board node
* ==========================================================================

.include package.spice

* supply, package and load
vboard bvdd 0 {vdd}
xpkg bvdd vddd vssd pad board package
cload board 0 {cload}

* input from the die VSS, 10-90 % edge of tin
.param tedge={tin/0.8} thalf={0.5/fclk}
vin in vssd pulse(0 {vdd} 5n {tedge} {tedge} {thalf-tedge} {1/fclk})
.csparam tfall={5n+thalf}

xdut in pad vddd vssd clkout

* input seen from the die VSS
einput indie 0 in vssd 1

.tran 5p 60n 0 20p

.control
set num_threads=1
run

* edges at the board node
let supply = v(bvdd)[0]
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply
meas tran rise_s trig v(board) val=$&lo rise=1 targ v(board) val=$&hi rise=1
* the falling edge only, since ringing after the rise can cross 90 %
meas tran fall_s trig v(board) val=$&hi fall=1 td=$&tfall targ v(board) val=$&lo fall=1 td=$&tfall
meas tran tplh_s trig v(indie) val=$&mid rise=1 targ v(board) val=$&mid rise=1
meas tran tphl_s trig v(indie) val=$&mid fall=1 td=$&tfall targ v(board) val=$&mid fall=1 td=$&tfall
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let tplh_ns = tplh_s*1e9
let tphl_ns = tphl_s*1e9
print rise_ns fall_ns tplh_ns tphl_ns
.endc

.end
