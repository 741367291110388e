* npn13G2 base current at a collector current
{% for line in models %}{{ line }}
{% endfor %}
Vb b 0 dc 0.8
Vc c 0 dc {{ vce }}
XQ1 c b 0 0 npn13G2 Nx={{ fingers }}
.control
set num_threads=1
dc vb 0.5 1.1 0.0005
let ic = -i(vc)
let ib = -i(vb)
meas dc base_current find ib when ic={{ current }}
echo "base_current = $&base_current"
.endc
.end
