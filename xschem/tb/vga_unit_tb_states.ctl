.control
set num_threads=1

* positive state
op
let idc_ma = 1e3*i(vvss)
let collector_ma = 1e3*i(voutp)
echo "idc_ma = $&idc_ma"
echo "collector_ma = $&collector_ma"
let vbe_replica_v = v(replica) - v(tail_vds)
print vbe_replica_v
let vce_q1_pos_v = v(xdut.bottom_p) - v(xdut.tail)
let vce_q2_pos_v = v(xdut.bottom_n) - v(xdut.tail)
let vce_q3_pos_v = v(xdut.collector_3) - v(xdut.bottom_p)
let vce_q4_pos_v = v(xdut.collector_4) - v(xdut.bottom_n)
let vce_q5_pos_v = v(xdut.collector_5) - v(xdut.bottom_p)
let vce_q6_pos_v = v(xdut.collector_6) - v(xdut.bottom_n)
let vce_q7_pos_v = v(vcc) - v(xdut.bottom_p)
let vce_q8_pos_v = v(vcc) - v(xdut.bottom_n)
print vce_q1_pos_v vce_q2_pos_v vce_q3_pos_v vce_q4_pos_v vce_q5_pos_v vce_q6_pos_v vce_q7_pos_v vce_q8_pos_v
ac lin 1 $&frequency $&frequency
let gm = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_pos_ms = 1e3*mag(gm)
let gm_pos_real = real(gm)
echo "gm_pos_ms = $&gm_pos_ms"
set positive_ms = "$&gm_pos_ms"
set positive_real = "$&gm_pos_real"

* output admittance, input drive off
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 1
ac lin 1 $&frequency $&frequency
let yout = i(voutp)/v(outp)
let output_conductance_us = 1e6*real(yout)
let output_capacitance_ff = 1e15*imag(yout)/(2*pi*real(frequency))
echo "output_conductance_us = $&output_conductance_us"
echo "output_capacitance_ff = $&output_capacitance_ff"
alter voutp acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5

* negative state
alterparam positive = 0
alterparam negative = 1
reset
op
let vce_q1_neg_v = v(xdut.bottom_p) - v(xdut.tail)
let vce_q2_neg_v = v(xdut.bottom_n) - v(xdut.tail)
let vce_q3_neg_v = v(xdut.collector_3) - v(xdut.bottom_p)
let vce_q4_neg_v = v(xdut.collector_4) - v(xdut.bottom_n)
let vce_q5_neg_v = v(xdut.collector_5) - v(xdut.bottom_p)
let vce_q6_neg_v = v(xdut.collector_6) - v(xdut.bottom_n)
let vce_q7_neg_v = v(vcc) - v(xdut.bottom_p)
let vce_q8_neg_v = v(vcc) - v(xdut.bottom_n)
print vce_q1_neg_v vce_q2_neg_v vce_q3_neg_v vce_q4_neg_v vce_q5_neg_v vce_q6_neg_v vce_q7_neg_v vce_q8_neg_v
ac lin 1 $&frequency $&frequency
let gm = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_neg_ms = 1e3*mag(gm)
let negative_ratio = -real(gm)/($positive_real)
echo "gm_neg_ms = $&gm_neg_ms"
echo "negative_ratio = $&negative_ratio"

* dump state
* each output holds one off cascode from each side, so the leakage cancels in the schematic
* and shows only with layout asymmetry or mismatch; the floor reads anything past 120 dB as 120
alterparam negative = 0
alterparam dump = 1
reset
op
let vce_q1_dump_v = v(xdut.bottom_p) - v(xdut.tail)
let vce_q2_dump_v = v(xdut.bottom_n) - v(xdut.tail)
let vce_q3_dump_v = v(xdut.collector_3) - v(xdut.bottom_p)
let vce_q4_dump_v = v(xdut.collector_4) - v(xdut.bottom_n)
let vce_q5_dump_v = v(xdut.collector_5) - v(xdut.bottom_p)
let vce_q6_dump_v = v(xdut.collector_6) - v(xdut.bottom_n)
let vce_q7_dump_v = v(vcc) - v(xdut.bottom_p)
let vce_q8_dump_v = v(vcc) - v(xdut.bottom_n)
print vce_q1_dump_v vce_q2_dump_v vce_q3_dump_v vce_q4_dump_v vce_q5_dump_v vce_q6_dump_v vce_q7_dump_v vce_q8_dump_v
ac lin 1 $&frequency $&frequency
let gm = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_dump_ms = 1e3*mag(gm)
let dump_rejection_db = 20*log10($positive_ms/(gm_dump_ms + 1e-6*$positive_ms))
echo "gm_dump_ms = $&gm_dump_ms"
echo "dump_rejection_db = $&dump_rejection_db"
.endc
