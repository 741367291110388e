* The tail servo is linear about 0.6 V on the gate, with a gain of 10. Its clamped form of the unit
* benches left no operating point at slow_hot, and this one needs a start near its answer there.
.nodeset v(combiner_reference)={combiner_tail_vds} v(tail_bias)=0.6
.control
set num_threads=1

* operating point
op
let vcc_ma = -1e3*i(vvcc)
let tail_vds_v = v(xdut.tail)
echo "vcc_ma = $&vcc_ma"
echo "tail_vds_v = $&tail_vds_v"
let vce_q1_bias_v = v(xdut.bottom_p) - v(xdut.emitter_p)
let vce_q2_bias_v = v(xdut.bottom_n) - v(xdut.emitter_n)
let vce_q3_bias_v = v(xdut.collector_p) - v(xdut.bottom_p)
let vce_q4_bias_v = v(xdut.collector_n) - v(xdut.bottom_n)
print vce_q1_bias_v vce_q2_bias_v vce_q3_bias_v vce_q4_bias_v

* gain and input admittance per side at f0
ac lin 1 $&frequency $&frequency
let omega = 2*pi*real(frequency)
let drive = v(tankp) - v(tankn)
let gain_db = 20*log10(mag((v(outp) - v(outn))/drive))
let input = (i(vtankn) - i(vtankp))/drive
let input_conductance_us = 1e6*real(input)
let input_capacitance_ff = 1e15*imag(input)/omega
echo "gain_db = $&gain_db"
echo "input_conductance_us = $&input_conductance_us"
echo "input_capacitance_ff = $&input_capacitance_ff"
.endc
