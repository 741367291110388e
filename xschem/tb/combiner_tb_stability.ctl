* The tail servo is linear about 0.6 V on the gate, with a gain of 10. Its clamped form of the unit
* benches left no operating point at slow_hot, and this one needs a start near its answer there.
.nodeset v(combiner_reference)={combiner_tail_vds} v(tail_far)=0.6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every branch scale and driven port
foreach scale 1 2
  foreach port tankp tankn outp outn
    alterparam branch_scale = $scale
    alterparam ac_tankp = 0
    alterparam ac_tankn = 0
    alterparam ac_outp = 0
    alterparam ac_outn = 0
    alterparam ac_{$port} = 1
    reset
    ac dec 40 1g 300g
    wrdata stability_biased_{$scale}_{$port}.data i(vtankp) i(vtankn) i(voutp) i(voutn)
    destroy all
  end
end
.endc
