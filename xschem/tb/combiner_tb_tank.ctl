* The tail servo is linear about 0.6 V on the gate, with a gain of 10. Its clamped form of the unit
* benches left no operating point at slow_hot, and this one needs a start near its answer there.
.nodeset v(combiner_reference)={combiner_tail_vds} v(tail_bias)=0.6
.control
set num_threads=1

* operating point
op
let vcc_ma = -1e3*i(vvcc)
echo "vcc_ma = $&vcc_ma"

* impedance and node admittance per side at f0
* The lone spiral's admittance comes off the tank's, which leaves the units, the shunt, the combiner input and wiring.
ac lin 1 $&frequency $&frequency
let omega = 2*pi*real(frequency)
let tank_impedance_ohm = mag(v(tankp) - v(tankn))/2
let node = 2/(v(tankp) - v(tankn)) - 2/(v(spiral_p) - v(spiral_n))
let node_conductance_us = 1e6*real(node)
let node_capacitance_ff = 1e15*imag(node)/omega
echo "tank_impedance_ohm = $&tank_impedance_ohm"
echo "node_conductance_us = $&node_conductance_us"
echo "node_capacitance_ff = $&node_capacitance_ff"

* impedance peak from 18 to 30 GHz
* A largest value at either end of the sweep is no peak, and the division by zero fails the run.
ac lin 1201 18e9 30e9
let impedance = mag(v(tankp) - v(tankn))/2
let sweep = real(frequency)
let inside = (sweep gt 18e9)*(sweep lt 30e9)
let top = (impedance ge vecmax(impedance))*inside
let tank_peak_hz = mean(top*sweep)/mean(top)
let tank_peak_impedance_ohm = mean(top*impedance)/mean(top)
echo "tank_peak_hz = $&tank_peak_hz"
echo "tank_peak_impedance_ohm = $&tank_peak_impedance_ohm"
.endc
