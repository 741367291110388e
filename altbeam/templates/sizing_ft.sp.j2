* npn13G2 transit frequency against collector current, as |h21|·f in the -20 dB/decade region
{% for line in models %}{{ line }}
{% endfor %}
.param fingers={{ fingers }}
Vb b 0 dc 0.8 ac 1
Vc c 0 dc {{ vce }}
XQ1 c b 0 0 npn13G2 Nx={fingers}
.control
set num_threads=1
{% for current in currents %}
* point {{ loop.index0 }}
dc vb 0.5 1.1 0.0005
let ic = -i(vc)
meas dc vbe_{{ loop.index0 }} find v(b) when ic={{ current }}
set vbe_value = "$&vbe_{{ loop.index0 }}"
alter vb dc = $vbe_value
ac dec 40 1e9 100e9
let h21 = abs(i(vc)/i(vb))
meas ac h21_reading_{{ loop.index0 }} find h21 at={{ reading }}
meas ac h21_check_{{ loop.index0 }} find h21 at={{ check }}
let ft_{{ loop.index0 }} = h21_reading_{{ loop.index0 }}*{{ reading }}
let ft_check_{{ loop.index0 }} = h21_check_{{ loop.index0 }}*{{ check }}
echo "ft_{{ loop.index0 }} = $&ft_{{ loop.index0 }}"
echo "ft_check_{{ loop.index0 }} = $&ft_check_{{ loop.index0 }}"
echo "vbe_{{ loop.index0 }} = $vbe_value"
{% endfor %}
.endc
.end
