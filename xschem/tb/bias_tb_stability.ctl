.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each output and core driven alone, the others loaded as in the shifter
foreach port i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail combiner_cascode combiner_base core
  alterparam ac_i_tail1 = 0
  alterparam ac_i_tail2 = 0
  alterparam ac_i_tail3 = 0
  alterparam ac_q_tail1 = 0
  alterparam ac_q_tail2 = 0
  alterparam ac_q_tail3 = 0
  alterparam ac_combiner_tail = 0
  alterparam ac_combiner_cascode = 0
  alterparam ac_combiner_base = 0
  alterparam ac_unit_base = 0
  alterparam ac_core = 0
  alterparam ac_{$port} = 1
  reset
  ac dec 40 1g 300g
  wrdata stability_biased_1_{$port}.data v({$port}) i(v{$port})
  destroy all
end

* unit_base, with the current into the base feeds beside the cell's
alterparam ac_core = 0
alterparam ac_unit_base = 1
reset
ac dec 40 1g 300g
wrdata stability_biased_1_unit_base.data v(unit_base) i(vunit_base)
wrdata stability_biased_1_feed.data v(unit_base) i(vfeed)
destroy all
.endc
