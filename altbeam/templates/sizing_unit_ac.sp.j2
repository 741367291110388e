* vga_unit in the positive state at f0: transconductance, input and output admittance
* the selects and the tail gate are fed through the select driver's output resistance
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}

* base bias one diode drop above the designed tail voltage
Ireplica 0 replica {{ collector_current }}
XQr replica replica emitter_r 0 npn13G2 Nx={{ fingers }}
Voffset emitter_r 0 {{ tail_vds }}

* tail gate servo: the reference leg holds the designed tail voltage, its loop closed on that leg alone
* Clamped to the supply, as in the unit bench: a bare gain of 100 drives the gate tens of volts
* in the first Newton steps, and the operating point fails at fast_cold.
Ireference 0 reference {{ tail_current }}
XMr reference servo 0 0 sg13_lv_nmos w={{ tail_width_um }}u l={{ tail_length_um }}u ng={{ tail_fingers }} m=1
Eservo servo 0 vol='min(max(100*(v(reference)-v(offset)),0),{{ vcc }})'
Voffset_ref offset 0 {{ tail_vds }}

Ebias_p base_p 0 replica 0 1
Ebias_n base_n 0 replica 0 1
Vinp inp base_p dc 0 ac 0.5
Vinn inn base_n dc 0 ac 0.5 180
Voutp outp 0 dc {{ vcc }}
Voutn outn 0 dc {{ vcc }}
Vvcc vcc 0 dc {{ vcc }}
Vpos pos_drive 0 dc {{ select_on }}
Vneg neg_drive 0 dc {{ select_off }}
Vdump dump_drive 0 dc {{ select_off }}
Rpos pos_drive sel_pos {{ driver_ohm }}
Rneg neg_drive sel_neg {{ driver_ohm }}
Rdump dump_drive sel_dump {{ driver_ohm }}
Rgate servo gate {{ driver_ohm }}
Vvss vss 0 dc 0
Xdut inp inn outp outn vcc sel_pos sel_neg sel_dump gate vss vga_unit

.control
set num_threads=1
op
let collector = -i(voutp)
let tail = i(vvss)
let base = v(inp)
echo "collector_current = $&collector"
echo "tail_current = $&tail"
echo "base_bias = $&base"

* differential drive
ac lin 1 {{ frequency }} {{ frequency }}
let gm = (i(voutn) - i(voutp))/1.0
let yin = -i(vinp)/0.5
let gm_real = real(gm)
let gm_imag = imag(gm)
let yin_dm_real = real(yin)
let yin_dm_imag = imag(yin)
echo "gm_real = $&gm_real"
echo "gm_imag = $&gm_imag"
echo "yin_dm_real = $&yin_dm_real"
echo "yin_dm_imag = $&yin_dm_imag"

* common-mode drive
alter vinp acmag = 1
alter vinn acmag = 1
alter vinn acphase = 0
ac lin 1 {{ frequency }} {{ frequency }}
let gm_cm = -(i(voutp) + i(voutn))/2
let yin = -i(vinp)
let gm_cm_real = real(gm_cm)
let gm_cm_imag = imag(gm_cm)
let yin_cm_real = real(yin)
let yin_cm_imag = imag(yin)
echo "gm_cm_real = $&gm_cm_real"
echo "gm_cm_imag = $&gm_cm_imag"
echo "yin_cm_real = $&yin_cm_real"
echo "yin_cm_imag = $&yin_cm_imag"

* output admittance
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let yout = -i(voutp)
let cout = imag(yout)/(2*pi*{{ frequency }})/2
let yout_real = real(yout)
let yout_imag = imag(yout)
echo "cout = $&cout"
echo "yout_real = $&yout_real"
echo "yout_imag = $&yout_imag"
.endc
.end
