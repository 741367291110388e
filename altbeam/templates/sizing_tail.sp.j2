* tail leg saturation voltage against finger count
{% for line in models %}{{ line }}
{% endfor %}
.param fingers=1
Vd d 0 {{ vds }}
Vg g 0 0.7
XM1 d g 0 0 sg13_lv_nmos w={fingers*{{ finger_um }}u} l={{ length_um }}u ng={fingers} m=1
.control
set num_threads=1
{% for count in counts %}
alterparam fingers={{ count }}
reset
dc vg 0.2 1.5 0.001
let id = -i(vd)
meas dc vgs_{{ count }} find v(g) when id={{ current }}
set vgs_value = "$&vgs_{{ count }}"
alter vg dc = $vgs_value
op
let vdss = @n.xm1.nsg13_lv_nmos[vdss]
echo "vdss_{{ count }} = $&vdss"
echo "vgs_{{ count }} = $vgs_value"
{% endfor %}
.endc
.end
