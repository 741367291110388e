.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every code and driven port
* Each port's source goes back to AC zero after its run.
foreach code 0 3 8 12
  foreach port code0 code1 code2 code3 i_sel_pos1 i_sel_neg1 i_sel_dump1 i_sel_pos2 i_sel_neg2 i_sel_dump2 i_sel_pos3 i_sel_neg3 i_sel_dump3 q_sel_pos1 q_sel_neg1 q_sel_dump1 q_sel_pos2 q_sel_neg2 q_sel_dump2 q_sel_pos3 q_sel_neg3 q_sel_dump3
    alterparam code = $code
    alterparam ac_{$port} = 1
    reset
    ac dec 40 1g 300g
    wrdata stability_code{$code}_1_{$port}.data i(vcode0) i(vcode1) i(vcode2) i(vcode3) i(vi_sel_pos1) i(vi_sel_neg1) i(vi_sel_dump1) i(vi_sel_pos2) i(vi_sel_neg2) i(vi_sel_dump2) i(vi_sel_pos3) i(vi_sel_neg3) i(vi_sel_dump3) i(vq_sel_pos1) i(vq_sel_neg1) i(vq_sel_dump1) i(vq_sel_pos2) i(vq_sel_neg2) i(vq_sel_dump2) i(vq_sel_pos3) i(vq_sel_neg3) i(vq_sel_dump3)
    destroy all
    alterparam ac_{$port} = 0
  end
end
.endc
