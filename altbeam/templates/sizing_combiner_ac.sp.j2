* combiner pair at f0: transconductance to the collectors, input and output admittance
* the base bias puts the tail leg at its designed voltage, through a replica of one side
{% for line in models %}{{ line }}
{% endfor %}
Ireplica 0 replica {{ collector_current }}
XQr replica replica emitter_r 0 npn13G2 Nx={{ fingers }}
XRr emitter_r offset_r 0 rppd w={{ degeneration_width_um }}u l={{ degeneration_length_um }}u b=0 m=1
Voffset offset_r 0 {{ tail_vds }}

* tail gate servo on the reference leg alone, clamped to the supply as in the unit's run
Ireference 0 reference {{ tail_current }}
XMr reference servo 0 0 sg13_lv_nmos w={{ tail_width_um }}u l={{ tail_length_um }}u ng={{ tail_fingers }} m=1
Eservo servo 0 vol='min(max(100*(v(reference)-v(offset_t)),0),{{ vcc }})'
Voffset_t offset_t 0 {{ tail_vds }}

Ebias_p bias_p 0 replica 0 1
Ebias_n bias_n 0 replica 0 1
Vinp base_p bias_p dc 0 ac 0.5
Vinn base_n bias_n dc 0 ac 0.5 180
XQ1 bottom_p base_p emitter_p 0 npn13G2 Nx={{ fingers }}
XQ2 bottom_n base_n emitter_n 0 npn13G2 Nx={{ fingers }}
XR3 emitter_p tail 0 rppd w={{ degeneration_width_um }}u l={{ degeneration_length_um }}u b=0 m=1
XR4 emitter_n tail 0 rppd w={{ degeneration_width_um }}u l={{ degeneration_length_um }}u b=0 m=1
XM1 tail servo 0 0 sg13_lv_nmos w={{ tail_width_um }}u l={{ tail_length_um }}u ng={{ tail_fingers }} m=1
Vcascode cascode 0 dc {{ cascode }}
XQ3 collector_p cascode_p bottom_p 0 npn13G2 Nx={{ fingers }}
XQ4 collector_n cascode_n bottom_n 0 npn13G2 Nx={{ fingers }}
XR7 cascode cascode_p 0 rppd w={{ stopper_width_um }}u l={{ stopper_length_um }}u b=0 m=1
XR8 cascode cascode_n 0 rppd w={{ stopper_width_um }}u l={{ stopper_length_um }}u b=0 m=1
Voutp collector_p 0 dc {{ vcc }}
Voutn collector_n 0 dc {{ vcc }}

.control
set num_threads=1
op
let collector = -i(voutp)
let tail_current = -(i(voutp) + i(voutn))
let base = v(base_p)
let pair_vce = v(bottom_p) - v(emitter_p)
let cascode_vce = v(collector_p) - v(bottom_p)
let tail_vds = v(tail)
echo "collector_current = $&collector"
echo "tail_current = $&tail_current"
echo "base_bias = $&base"
echo "pair_vce = $&pair_vce"
echo "cascode_vce = $&cascode_vce"
echo "tail_vds = $&tail_vds"

* differential drive
ac lin 1 {{ frequency }} {{ frequency }}
let gm = (i(voutn) - i(voutp))/1.0
let yin = -i(vinp)/0.5
let gm_real = real(gm)
let gm_imag = imag(gm)
let yin_real = real(yin)
let yin_imag = imag(yin)
echo "gm_real = $&gm_real"
echo "gm_imag = $&gm_imag"
echo "yin_real = $&yin_real"
echo "yin_imag = $&yin_imag"

* output admittance
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let yout = -i(voutp)
let yout_real = real(yout)
let yout_imag = imag(yout)
echo "yout_real = $&yout_real"
echo "yout_imag = $&yout_imag"
.endc
.end
