* droop.sp  supply droop of the clock-out block on the package
* ==========================================================================
* droop.sp  worst collapse of VDD-VSS at the block's ports
* ==========================================================================

.include package.spice

* supply, package and load
vboard bvdd 0 {vdd}
xpkg bvdd vddd vssd pad board package
cload board 0 {cload}

* input from the die VSS, four clock periods
.param tedge={tin/0.8} thalf={0.5/fclk} tstop={5n+4/fclk}
vin in vssd pulse(0 {vdd} 5n {tedge} {tedge} {thalf-tedge} {1/fclk})

xdut in pad vddd vssd clkout

* Steps of at most 100 ps read the extracted clkout's droop within 0.4 % of 20 ps
* at tt, in a fifth of the time.
.tran 20p {tstop} 0 100p

.control
set num_threads=1
run

* The rails start at their DC values from the operating point, and the
* window opens at 1 ns, well before the first input edge at 5 ns.
let rail = v(vddd) - v(vssd)
if time[length(time)-1] le 1n
  echo Error: the run ends before the droop window opens
end
meas tran rail_least min rail from=1n
let supply = v(bvdd)[0]
let droop_pct = 100*(supply - rail_least)/supply
print droop_pct
.endc

.end
