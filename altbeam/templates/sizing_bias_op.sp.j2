* bias cell on its consumers: six vga_unit in the positive state and the combiner
{% for line in models %}{{ line }}
{% endfor %}
.param inductor2_skin_frequency={{ frequency }}
.param inductor3_skin_frequency={{ frequency }}
{% for library in libraries %}.include {{ library }}
{% endfor %}
.include bias.spice
.include vga_unit.spice
.include combiner.spice

Vvcc vcc 0 dc {{ vcc }}
Vbias_vcc vcc bias_vcc dc 0
Xbias bias_vcc 0 core i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail combiner_cascode combiner_base
+ unit_base bias

* selects through the driver resistance
Vpos pos_drive 0 dc {{ select_on }}
Voff off_drive 0 dc {{ select_off }}
Rpos pos_drive sel_pos {{ driver_ohm }}
Rneg off_drive sel_neg {{ driver_ohm }}
Rdump off_drive sel_dump {{ driver_ohm }}

{% for unit in units %}Xunit_{{ unit }} unit_base unit_base vcc vcc vcc sel_pos sel_neg sel_dump {{ unit }} unit_{{ unit }}_vss vga_unit
Vunit_{{ unit }} unit_{{ unit }}_vss 0 dc 0
{% endfor %}
Xcombiner tankp tankn combiner_outp combiner_outn vcc combiner_cascode combiner_base combiner_tail combiner_vss combiner
Vcombiner combiner_vss 0 dc 0
Rcombiner_outp combiner_outp 0 1meg
Rcombiner_outn combiner_outn 0 1meg

.control
set num_threads=1
op
let bias_vcc_current = i(vbias_vcc)
echo "bias_vcc_current = $&bias_vcc_current"
let core_current = @n.xbias.xmp1.nsg13_hv_pmos[ids]
echo "core_current = $&core_current"
let core_emitter = v(xbias.emitter)
echo "core_emitter = $&core_emitter"
{% for unit in units %}let {{ unit }}_current = i(vunit_{{ unit }})
echo "{{ unit }}_current = $&{{ unit }}_current"
let {{ unit }}_vds = v(xunit_{{ unit }}.tail)
echo "{{ unit }}_vds = $&{{ unit }}_vds"
{% endfor %}let combiner_tail_current = i(vcombiner)
echo "combiner_tail_current = $&combiner_tail_current"
let combiner_tail_vds = v(xcombiner.tail)
echo "combiner_tail_vds = $&combiner_tail_vds"
{% for side in ("i", "q", "combiner") %}let {{ side }}_reference_vds = v(xbias.{{ side }}_drain)
echo "{{ side }}_reference_vds = $&{{ side }}_reference_vds"
{% endfor %}let cascode_drop = v(vcc) - v(combiner_cascode)
echo "cascode_drop = $&cascode_drop"
{% for node, net in nodes.items() %}let node_{{ node }} = v({{ net }})
echo "node_{{ node }} = $&node_{{ node }}"
{% endfor %}.endc
.end
