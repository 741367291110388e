.control
set num_threads=1

* bias through the QAF
op
let base_bias_v = v(ip)
let idc_ma = 1e3*i(vvss)
echo "base_bias_v = $&base_bias_v"
echo "idc_ma = $&idc_ma"

* balance at f0
ac lin 1 $&frequency $&frequency
let ratio = (v(ip) - v(in))/(v(qp) - v(qn))
let ratio_db = 20*log10(mag(ratio))
let quadrature_error_deg = 180/pi*ph(ratio) - 90
let gain_i_db = 20*log10(mag(v(ip) - v(in)))
let gain_q_db = 20*log10(mag(v(qp) - v(qn)))
let input_ohm = mag(1/(-i(vinp)))
echo "ratio_db = $&ratio_db"
echo "quadrature_error_deg = $&quadrature_error_deg"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "input_ohm = $&input_ohm"
.endc
