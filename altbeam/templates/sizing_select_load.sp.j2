* vga_unit in the positive state: current into the on select line and into each off line
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}

* base bias one diode drop above the designed tail voltage
Ireplica 0 replica {{ collector_current }}
XQr replica replica emitter_r 0 npn13G2 Nx={{ fingers }}
Voffset emitter_r 0 {{ tail_vds }}

* tail gate servo, as in the unit's AC run
Ireference 0 reference {{ tail_current }}
XMr reference servo 0 0 sg13_lv_nmos w={{ tail_width_um }}u l={{ tail_length_um }}u ng={{ tail_fingers }} m=1
Eservo servo 0 vol='min(max(100*(v(reference)-v(offset)),0),{{ vcc }})'
Voffset_ref offset 0 {{ tail_vds }}

Ebias_p inp 0 replica 0 1
Ebias_n inn 0 replica 0 1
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
Xdut inp inn outp outn vcc sel_pos sel_neg sel_dump gate 0 vga_unit

.control
set num_threads=1
op
let on_line = -i(vpos)
let off_line = -i(vneg)
echo "on_line_current = $&on_line"
echo "off_line_current = $&off_line"
.endc
.end
