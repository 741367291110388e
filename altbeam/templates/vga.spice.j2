.subckt vga inp inn outp outn vcc sel_pos1 sel_neg1 sel_dump1 sel_pos2 sel_neg2 sel_dump2 sel_pos3 sel_neg3 sel_dump3 tail_bias1 tail_bias2 tail_bias3 vss
{%- for unit in range(1, vga.units + 1) %}
XU{{ unit }} inp inn outp outn vcc sel_pos{{ unit }} sel_neg{{ unit }} sel_dump{{ unit }} tail_bias{{ unit }} vss vga_unit
{%- endfor %}
.ends vga
