* npn13G2 transit frequency against collector current
{% for line in models %}{{ line }}
{% endfor %}
.param fingers={{ fingers }}
Vb b 0 dc 0.8 ac 1
Vc c 0 dc {{ vce }}
XQ1 c b 0 0 npn13G2 Nx={fingers}
.control
set num_threads=1
let currents = vector({{ currents | length }})
{% for current in currents %}
* point {{ loop.index0 }}
dc vb 0.5 1.1 0.0005
let ic = -i(vc)
meas dc vbe_{{ loop.index0 }} find v(b) when ic={{ current }}
set vbe_value = "$&vbe_{{ loop.index0 }}"
alter vb dc = $vbe_value
ac dec 40 1e9 2e12
let h21 = abs(i(vc)/i(vb))
meas ac ft_{{ loop.index0 }} when h21=1
echo "current_{{ loop.index0 }} = {{ current }}"
echo "vbe_{{ loop.index0 }} = $vbe_value"
{% endfor %}
.endc
.end
