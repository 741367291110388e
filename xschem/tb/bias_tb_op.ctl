.control
set num_threads=1

* operating point
op
let bias_vcc_ma = 1e3*i(vbias_vcc)
let bias_power_mw = bias_vcc_ma*v(vcc)
echo "bias_vcc_ma = $&bias_vcc_ma"
echo "bias_power_mw = $&bias_power_mw"

* consumer currents
let i_tail1_ma = 1e3*i(vi_tail1)
let i_tail2_ma = 1e3*i(vi_tail2)
let i_tail3_ma = 1e3*i(vi_tail3)
let q_tail1_ma = 1e3*i(vq_tail1)
let q_tail2_ma = 1e3*i(vq_tail2)
let q_tail3_ma = 1e3*i(vq_tail3)
let combiner_tail_ma = 1e3*i(vcombiner)
echo "i_tail1_ma = $&i_tail1_ma"
echo "i_tail2_ma = $&i_tail2_ma"
echo "i_tail3_ma = $&i_tail3_ma"
echo "q_tail1_ma = $&q_tail1_ma"
echo "q_tail2_ma = $&q_tail2_ma"
echo "q_tail3_ma = $&q_tail3_ma"
echo "combiner_tail_ma = $&combiner_tail_ma"

* tail legs and bias levels
let unit_tail_vds_v = v(xunit_i_tail1.tail)
let combiner_tail_vds_v = v(xcombiner.tail)
let unit_base_v = v(unit_base)
let combiner_base_v = v(combiner_base)
let cascode_drop_v = v(vcc) - v(combiner_cascode)
echo "unit_tail_vds_v = $&unit_tail_vds_v"
echo "combiner_tail_vds_v = $&combiner_tail_vds_v"
echo "unit_base_v = $&unit_base_v"
echo "combiner_base_v = $&combiner_base_v"
echo "cascode_drop_v = $&cascode_drop_v"

* npn13G2 Vce
let vce_q1_op_v = v(xdut.left) - v(vss)
let vce_q2_op_v = v(xdut.right) - v(xdut.emitter)
let vce_q3_op_v = v(xdut.unit_string) - v(xdut.string_upper)
let vce_q4_op_v = v(xdut.string_upper) - v(xdut.string_middle)
let vce_q5_op_v = v(bias_vcc) - v(xdut.follower_supply)
let vce_q6_op_v = v(xdut.follower_supply) - v(unit_base)
let vce_q7_op_v = v(xdut.follower_supply) - v(combiner_base)
let vce_q8_op_v = v(xdut.sense) - v(vss)
echo "vce_q1_op_v = $&vce_q1_op_v"
echo "vce_q2_op_v = $&vce_q2_op_v"
echo "vce_q3_op_v = $&vce_q3_op_v"
echo "vce_q4_op_v = $&vce_q4_op_v"
echo "vce_q5_op_v = $&vce_q5_op_v"
echo "vce_q6_op_v = $&vce_q6_op_v"
echo "vce_q7_op_v = $&vce_q7_op_v"
echo "vce_q8_op_v = $&vce_q8_op_v"
.endc
