.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inputs and tail gates from the loops
op
let base = v(replica)
let gate = v(gate_servo)
print base gate
alterparam base_volts = $&base
alterparam gate_volts = $&gate
destroy all

* every branch scale, weight and driven port
foreach scale 1 2
  foreach weight 3 2 1 0 -1 -2 -3
    foreach port inp inn outp outn
      alterparam branch_scale = $scale
      alterparam weight = $weight
      alterparam ac_inp = 0
      alterparam ac_inn = 0
      alterparam ac_outp = 0
      alterparam ac_outn = 0
      alterparam ac_{$port} = 1
      reset
      ac dec 40 1g 300g
      wrdata stability_weight{$weight}_{$scale}_{$port}.data i(vinp) i(vinn) i(voutp) i(voutn)
      destroy all
    end
  end
end
.endc
