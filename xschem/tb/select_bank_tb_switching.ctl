.tran 20p {first_step+4*step_time} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels and supply currents at code 0
op
wrdata switching_op.data v(xbank.on) v(xbank.off) v(vcc) v(vdd) i(vcc) i(vdd)

* driver impedance, one high and one low line
alter @iprobe_high[acmag]=1
ac dec 20 1e9 300e9
let impedance_high = v(i_sel_pos1_rail)/(1 - i(vsense_i_sel_pos1))
wrdata switching_driver_high.data impedance_high
alter @iprobe_high[acmag]=0
alter @iprobe_low[acmag]=1
ac dec 20 1e9 300e9
let impedance_low = v(i_sel_neg1_rail)/(1 - i(vsense_i_sel_neg1))
wrdata switching_driver_low.data impedance_low
alter @iprobe_low[acmag]=0

* rail impedance, from below the decoupling's corner
alter @iprobe_on[acmag]=1
ac dec 10 1e3 300e9
let impedance_on = v(probe_on)
wrdata switching_rail_on.data impedance_on
alter @iprobe_on[acmag]=0
alter @iprobe_off[acmag]=1
ac dec 10 1e3 300e9
let impedance_off = v(probe_off)
wrdata switching_rail_off.data impedance_off
alter @iprobe_off[acmag]=0

* code steps
run
wrdata switching_rails.data v(xbank.on) v(xbank.off) v(vcc) v(vdd) v(code0) v(code1) v(code2) v(code3)
+ v(xbank.detect) v(xbank.ready) v(xbank.vdd_low)
foreach line i_sel_pos1 i_sel_neg1 i_sel_dump1 i_sel_pos2 i_sel_neg2 i_sel_dump2 i_sel_pos3 i_sel_neg3 i_sel_dump3 q_sel_pos1 q_sel_neg1 q_sel_dump1 q_sel_pos2 q_sel_neg2 q_sel_dump2 q_sel_pos3 q_sel_neg3 q_sel_dump3
  wrdata switching_{$line}.data v({$line}) v({$line}_rail) v(xbank.x{$line}.input_n) v(xbank.x{$line}.shift) v(xbank.x{$line}.shift_n)
end
.endc
