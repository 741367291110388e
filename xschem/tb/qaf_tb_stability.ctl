.control
set num_threads=1

* each branch scale, the inputs driven by currents with the feeds as their only termination
foreach scale 1 2
  if $scale = 1
    set suffix = us
  else
    set suffix = double_us
  end
  alterparam branch_scale = $scale

  * differential drive, 1 A from inp to inn
  alterparam ac_inp = 0.5
  alterparam ac_inn = -0.5
  reset
  ac dec 40 1g 300g
  let conductance = 1e6*real(0.5/(v(inp) - v(inn)))
  let least = vecmin(conductance)
  let at = vecmax((conductance le least)*real(frequency))/1e9
  echo "least_differential_$suffix = $&least"
  echo "least_differential_{$suffix}_ghz = $&at"
  destroy all

  * common-mode drive, 1 A into both inputs, with the feeds and into the QAF pins alone
  alterparam ac_inn = 0.5
  reset
  ac dec 40 1g 300g
  let common = (v(inp) + v(inn))/2
  let conductance = 1e6*real(1/common)
  let least = vecmin(conductance)
  let at = vecmax((conductance le least)*real(frequency))/1e9
  echo "least_common_mode_$suffix = $&least"
  echo "least_common_mode_{$suffix}_ghz = $&at"
  let conductance = 1e6*real((i(vqafp) + i(vqafn))/common)
  let least = vecmin(conductance)
  let at = vecmax((conductance le least)*real(frequency))/1e9
  echo "loaded_common_mode_$suffix = $&least"
  echo "loaded_common_mode_{$suffix}_ghz = $&at"
  destroy all
end
.endc
