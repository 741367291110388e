.control
set num_threads=1

* each branch scale, a common-mode current into the I and then the Q bases, the QAF inputs held by the feeds alone
foreach scale 1 2
  if $scale = 1
    set suffix = us
  else
    set suffix = double_us
  end
  alterparam branch_scale = $scale

  * I bases
  alterparam ac_qp = 0
  alterparam ac_qn = 0
  alterparam ac_ip = 0.5
  alterparam ac_in = 0.5
  reset
  ac dec 40 1g 300g
  let conductance = 1e6*real(2/(v(ip) + v(in)))
  let least = vecmin(conductance)
  let at = vecmax((conductance le least)*real(frequency))/1e9
  echo "i_common_mode_$suffix = $&least"
  echo "i_common_mode_{$suffix}_ghz = $&at"
  set least_i = "$&least"
  set at_i = "$&at"
  destroy all

  * Q bases
  alterparam ac_ip = 0
  alterparam ac_in = 0
  alterparam ac_qp = 0.5
  alterparam ac_qn = 0.5
  reset
  ac dec 40 1g 300g
  let conductance = 1e6*real(2/(v(qp) + v(qn)))
  let least = vecmin(conductance)
  let at = vecmax((conductance le least)*real(frequency))/1e9
  echo "q_common_mode_$suffix = $&least"
  echo "q_common_mode_{$suffix}_ghz = $&at"

  * the lesser of the two
  if least > $least_i
    let least = $least_i
    let at = $at_i
  end
  echo "input_common_mode_$suffix = $&least"
  echo "input_common_mode_{$suffix}_ghz = $&at"
  destroy all
end
.endc
