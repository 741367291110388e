{%- set lines = shifter.selects -%}
.subckt phase_shifter {{ shifter.ports | join(' ') }}
Xbias vcc vss core i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail combiner_cascode combiner_base
+ unit_base bias
Xfeed unit_base inp inn vss base_feed
Xqaf inp inn ip in qp qn vss qaf
Xdecoder code0 code1 code2 code3 {{ lines | join(' ') }} vdd vss decoder
Xselect {{ lines | join(' ') }}
+ {% for line in lines %}{{ line }}_rail{{ ' ' if not loop.last }}{% endfor %}
+ vcc vdd vss select_bank
{%- for side in ("i", "q") %}
Xvga_{{ side }} {{ side }}p {{ side }}n tankp tankn vcc
+ {% for line in lines if line.startswith(side ~ "_") %}{{ line }}_rail {% endfor %}{{ side }}_tail1 {{ side }}_tail2 {{ side }}_tail3 vss vga
{%- endfor %}
Xcombiner tankp tankn outp outn vcc combiner_cascode combiner_base combiner_tail vss combiner
.ends phase_shifter
