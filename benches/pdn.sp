* pdn.sp  supply resonance of the clock-out block on the package
* ==========================================================================
* pdn.sp  frequency of the largest rail impedance, 1 MHz to 3 GHz
* ==========================================================================

.include package.spice

* supply, package and load
vboard bvdd 0 {vdd}
xpkg bvdd vddd vssd pad board package
cload board 0 {cload}

* Input held high, so the pfets hang csig and the load on VDD. Against IN
* low this moves the resonance by at most one sweep point
* (doc/decap-sky130.md, section 5).
vin in vssd {vdd}

xdut in pad vddd vssd clkout

* 1 A into the die VDD rail, back from the die VSS rail
iprobe vssd vddd dc 0 ac 1

* 200 points a decade, 1.2 % from one point to the next
.ac dec 200 1e6 3e9
.csparam fstart=1e6 fstop=3e9

.control
set num_threads=1
run

let impedance = mag(v(vddd) - v(vssd))
meas ac impedance_peak max impedance
meas ac peak_hz max_at impedance

* A largest value on the sweep's first or last point is no resonance, so nothing is printed.
if peak_hz > fstart*1.001 and peak_hz < fstop/1.001
  let resonance_mhz = peak_hz/1e6
  print resonance_mhz
else
  echo "pdn: largest impedance at the end of the sweep, no resonance inside it"
end
.endc

.end
