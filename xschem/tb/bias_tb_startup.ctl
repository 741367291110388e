.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The hold switch takes steps of about 10 fs near 110 us, which wrdata's default digits print as equal times.
set numdgt=15

* operating point at full supply, code 0
op
foreach side i q
  foreach unit 1 2 3
    let {$side}_tail{$unit} = -(@q.xdut.xvga_{$side}.xu{$unit}.xq1.qnpn13g2[ie] + @q.xdut.xvga_{$side}.xu{$unit}.xq2.qnpn13g2[ie])
  end
end
let combiner_tail = -(@q.xdut.xcombiner.xq1.qnpn13g2[ie] + @q.xdut.xcombiner.xq2.qnpn13g2[ie])
foreach tail i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail
  let current_ua = 1e6*{$tail}
  echo "op_{$tail}_ua = $&current_ua"
end

* power
let units_mw = 1e3*supply*(i_tail1 + i_tail2 + i_tail3 + q_tail1 + q_tail2 + q_tail3)
let combiner_mw = 1e3*supply*combiner_tail
let vcc_power_mw = -1e3*supply*i(vvcc)
let vdd_power_mw = -1e3*logic_supply*i(vvdd)
let vcc_rest_mw = vcc_power_mw - units_mw - combiner_mw
echo "units_mw = $&units_mw"
echo "combiner_mw = $&combiner_mw"
echo "vcc_rest_mw = $&vcc_rest_mw"
echo "vcc_power_mw = $&vcc_power_mw"
echo "vdd_power_mw = $&vdd_power_mw"
destroy all

* ramps from zero, hold and release, code sequence
save vcc vdd hold code0 code1 code2 code3 i(vvcc) i(vvdd)
foreach side i q
  foreach unit 1 2 3
    save @q.xdut.xvga_{$side}.xu{$unit}.xq1.qnpn13g2[ie] @q.xdut.xvga_{$side}.xu{$unit}.xq2.qnpn13g2[ie]
    foreach state pos neg dump
      save xdut.{$side}_sel_{$state}{$unit}_rail
    end
  end
end
save @q.xdut.xcombiner.xq1.qnpn13g2[ie] @q.xdut.xcombiner.xq2.qnpn13g2[ie]
tran $&largest_step $&stop 0 $&largest_step uic

* samples
foreach side i q
  foreach unit 1 2 3
    let {$side}_tail{$unit} = -(@q.xdut.xvga_{$side}.xu{$unit}.xq1.qnpn13g2[ie] + @q.xdut.xvga_{$side}.xu{$unit}.xq2.qnpn13g2[ie])
    foreach state pos neg dump
      let {$side}_sel_{$state}{$unit}_rail = v(xdut.{$side}_sel_{$state}{$unit}_rail)
    end
  end
end
let combiner_tail = -(@q.xdut.xcombiner.xq1.qnpn13g2[ie] + @q.xdut.xcombiner.xq2.qnpn13g2[ie])
let vcc_current = -i(vvcc)
let vdd_current = -i(vvdd)
wrdata startup.data code0 code1 code2 code3 hold vcc vdd vcc_current vdd_current
+ i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail
+ i_sel_pos1_rail i_sel_neg1_rail i_sel_dump1_rail i_sel_pos2_rail i_sel_neg2_rail i_sel_dump2_rail
+ i_sel_pos3_rail i_sel_neg3_rail i_sel_dump3_rail q_sel_pos1_rail q_sel_neg1_rail q_sel_dump1_rail
+ q_sel_pos2_rail q_sel_neg2_rail q_sel_dump2_rail q_sel_pos3_rail q_sel_neg3_rail q_sel_dump3_rail
.endc
