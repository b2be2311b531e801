* didt.sp  supply dI/dt of slewpad against refpad
* ==========================================================================
* didt.sp  peak supply dI/dt, slewpad over refpad
* ==========================================================================

.include package.spice

* supply, one package and load for each cell
vboard bvdd 0 {vdd}
xpkg_slew bvdd vdd_slew vss_slew pad_slew board_slew package
xpkg_ref  bvdd vdd_ref  vss_ref  pad_ref  board_ref  package
cload_slew board_slew 0 {cload}
cload_ref  board_ref  0 {cload}

* input from each die VSS, one rising and one falling edge
* The edges are 10 ns apart rather than half a clock period. The latest peak of
* the extracted cells comes 7.2 ns after its input edge (slewpad at ss), and the
* rails start settled from the operating point, so the first edge is at 2 ns.
.param tedge={tin/0.8} thalf=10n tstop={2n+2*thalf}
vin_slew in_slew vss_slew pulse(0 {vdd} 2n {tedge} {tedge} {thalf-tedge} {2*thalf})
vin_ref  in_ref  vss_ref  pulse(0 {vdd} 2n {tedge} {tedge} {thalf-tedge} {2*thalf})

* edge windows from 0.5 ns before each input edge
.csparam rise_start={1.5n} fall_start={1.5n+thalf} fall_end={1.5n+2*thalf}

* probes at the ports, no decap
vslew_vdd vdd_slew port_vdd_slew 0
vslew_vss port_vss_slew vss_slew 0
vref_vdd  vdd_ref  port_vdd_ref  0
vref_vss  port_vss_ref  vss_ref  0
xslew in_slew pad_slew port_vdd_slew port_vss_slew slewpad
xref  in_ref  pad_ref  port_vdd_ref  port_vss_ref  refpad

* Currents are read on a 5 ps grid from steps of at most 25 ps, which moved the
* extracted ratios by under 0.4 % from 20 ps at tt and ss.
.tran 5p {tstop} 0 25p

.control
set num_threads=1
run

* probe currents on the fixed 5 ps grid of the tran line
let slew_vdd = i(vslew_vdd)
let slew_vss = i(vslew_vss)
let ref_vdd = i(vref_vdd)
let ref_vss = i(vref_vss)
linearize slew_vdd slew_vss ref_vdd ref_vss

* The last step of a linearized vector can jump, so the windows must end a step before it.
let last = time[length(time)-1]
let step = time[1] - time[0]
if fall_end gt (last - step)
  echo Error: the edge windows reach the end of the run
end

* first differences, each placed at the end of its step
set dpolydegree=1
let slew_vdd_slope = abs(deriv(slew_vdd))
let slew_vss_slope = abs(deriv(slew_vss))
let ref_vdd_slope = abs(deriv(ref_vdd))
let ref_vss_slope = abs(deriv(ref_vss))

* peaks in each edge window, A/s
meas tran slew_vdd_rise max slew_vdd_slope from=$&rise_start to=$&fall_start
meas tran slew_vdd_fall max slew_vdd_slope from=$&fall_start to=$&fall_end
meas tran slew_vss_rise max slew_vss_slope from=$&rise_start to=$&fall_start
meas tran slew_vss_fall max slew_vss_slope from=$&fall_start to=$&fall_end
meas tran ref_vdd_rise max ref_vdd_slope from=$&rise_start to=$&fall_start
meas tran ref_vdd_fall max ref_vdd_slope from=$&fall_start to=$&fall_end
meas tran ref_vss_rise max ref_vss_slope from=$&rise_start to=$&fall_start
meas tran ref_vss_fall max ref_vss_slope from=$&fall_start to=$&fall_end

* larger edge of each probe, A/ns
let slew_vdd_didt = 1e-9*(slew_vdd_rise*(slew_vdd_rise ge slew_vdd_fall) + slew_vdd_fall*(slew_vdd_fall gt slew_vdd_rise))
let slew_vss_didt = 1e-9*(slew_vss_rise*(slew_vss_rise ge slew_vss_fall) + slew_vss_fall*(slew_vss_fall gt slew_vss_rise))
let ref_vdd_didt = 1e-9*(ref_vdd_rise*(ref_vdd_rise ge ref_vdd_fall) + ref_vdd_fall*(ref_vdd_fall gt ref_vdd_rise))
let ref_vss_didt = 1e-9*(ref_vss_rise*(ref_vss_rise ge ref_vss_fall) + ref_vss_fall*(ref_vss_fall gt ref_vss_rise))
let ratio = slew_vdd_didt/ref_vdd_didt
let vss_ratio = slew_vss_didt/ref_vss_didt
print slew_vdd_didt slew_vss_didt ref_vdd_didt ref_vss_didt ratio vss_ratio
.endc

.end
