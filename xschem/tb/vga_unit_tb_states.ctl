.control
set num_threads=1

* positive state
op
let idc_ma = 1e3*i(vvss)
let collector_ma = 1e3*i(voutp)
echo "idc_ma = $&idc_ma"
echo "collector_ma = $&collector_ma"
ac lin 1 $&frequency $&frequency
let gm = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_pos_ms = 1e3*mag(gm)
let gm_pos_real = real(gm)
echo "gm_pos_ms = $&gm_pos_ms"
set positive_ms = "$&gm_pos_ms"
set positive_real = "$&gm_pos_real"

* negative state
alterparam positive = 0
alterparam negative = 1
reset
op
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
ac lin 1 $&frequency $&frequency
let gm = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_dump_ms = 1e3*mag(gm)
let dump_rejection_db = 20*log10($positive_ms/(gm_dump_ms + 1e-6*$positive_ms))
echo "gm_dump_ms = $&gm_dump_ms"
echo "dump_rejection_db = $&dump_rejection_db"
.endc
