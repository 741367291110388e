.control
set num_threads=1

* each centre-tap inductance, 1 ns after the kick at a 0.5 ps step
foreach tap 500 2000
  alterparam tap_inductance = {$tap}p
  reset
  tran 0.5p 1.02n 0 0.5p
  let common = (v(inp) + v(inn))/2

  * Half the swing in each window. The kick's charge settles on the DC block, and an envelope read from
  * the starting level would end on that offset, about 2 uV, instead of on the ringing.
  meas tran early_swing pp common from=40p to=240p
  meas tran late_swing pp common from=820p to=1020p
  let early = early_swing/2
  let late = late_swing/2
  echo "early_envelope_tap{$tap}_v = $&early"
  echo "late_envelope_tap{$tap}_v = $&late"
  destroy all
end
.endc
