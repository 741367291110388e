* qaf cell driven differentially at f0, each output loaded by the vga_unit bases it feeds
{% for line in models %}{{ line }}
{% endfor %}
.param inductor2_skin_frequency={{ frequency }}
.param inductor3_skin_frequency={{ frequency }}
.include {{ spiral_library }}
.include {{ netlist }}

Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Vvss vss 0 dc 0
Xdut {{ ports | join(" ") }} qaf
{% for output in outputs %}Rload_{{ output }} {{ output }} 0 {{ 1 / conductance }}
Cload_{{ output }} {{ output }} 0 {{ capacitance }}
{% endfor %}
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let ratio = (v(ip) - v(in))/(v(qp) - v(qn))
let ratio_db = 20*log10(mag(ratio))
let quadrature_error_deg = 180/pi*ph(ratio) - 90
echo "ratio_db = $&ratio_db"
echo "quadrature_error_deg = $&quadrature_error_deg"
.endc
.end
