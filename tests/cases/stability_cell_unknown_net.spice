.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XC1 sel_pos vss cap_cmim w=17.2u l=17.2u m=1
XC8 tail vss cap_cmim w=8u l=8u m=1
.ends vga_unit
