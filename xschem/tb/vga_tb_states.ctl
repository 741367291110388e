.control
set num_threads=1

* node capacitance of the outputs
* The probe drives the outputs differentially with the source off and the load open, at code 0.
op
ac lin 1 $&frequency $&frequency
let node = 1/(v(outp) - v(outn))
let side_capacitance = 2*imag(node)/(2*pi*frequency)
let side_conductance = 2*real(node)
let load_inductance = 1/((2*pi*frequency)^2*side_capacitance)
let node_capacitance_ff = 1e15*side_capacitance
let node_conductance_us = 1e6*side_conductance
let load_inductance_ph = 1e12*load_inductance
echo "node_capacitance_ff = $&node_capacitance_ff"
echo "node_conductance_us = $&node_conductance_us"
echo "load_inductance_ph = $&load_inductance_ph"

* the 16 states at f0
alterparam load_l = $&load_inductance
alterparam tuned = 1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  reset
  op
  let vcc_ma = -1e3*i(vvcc)
  let vdd_ma = -1e3*i(vlogic)
  let power_mw = supply*vcc_ma + logic_supply*vdd_ma
  echo "state{$index}_vcc_ma = $&vcc_ma"
  echo "state{$index}_vdd_ma = $&vdd_ma"
  echo "state{$index}_power_mw = $&power_mw"

  * largest and least Vce of the 48 npn13G2
  let vce_largest = -1e9
  let vce_least = 1e9
  foreach unit xvga_i.xu1 xvga_i.xu2 xvga_i.xu3 xvga_q.xu1 xvga_q.xu2 xvga_q.xu3
    let vce = vector(8)
    let vce[0] = v({$unit}.bottom_p) - v({$unit}.tail)
    let vce[1] = v({$unit}.bottom_n) - v({$unit}.tail)
    let vce[2] = v({$unit}.collector_3) - v({$unit}.bottom_p)
    let vce[3] = v({$unit}.collector_4) - v({$unit}.bottom_n)
    let vce[4] = v({$unit}.collector_5) - v({$unit}.bottom_p)
    let vce[5] = v({$unit}.collector_6) - v({$unit}.bottom_n)
    let vce[6] = v(vcc) - v({$unit}.bottom_p)
    let vce[7] = v(vcc) - v({$unit}.bottom_n)
    let most = vecmax(vce)
    let fewest = vecmin(vce)
    let vce_largest = (most + vce_largest + abs(most - vce_largest))/2
    let vce_least = (fewest + vce_least - abs(fewest - vce_least))/2
  end
  echo "state{$index}_vce_largest_v = $&vce_largest"
  echo "state{$index}_vce_least_v = $&vce_least"
  ac lin 1 $&frequency $&frequency
  let gain = 2*(v(outp) - v(outn))
  let zin = (v(inp) - v(inn))/(-i(vinp))
  let gain_real = real(gain)
  let gain_imag = imag(gain)
  let zin_real = real(zin)
  let zin_imag = imag(zin)
  echo "state{$index}_gain_real = $&gain_real"
  echo "state{$index}_gain_imag = $&gain_imag"
  echo "state{$index}_zin_real = $&zin_real"
  echo "state{$index}_zin_imag = $&zin_imag"
end
.endc
