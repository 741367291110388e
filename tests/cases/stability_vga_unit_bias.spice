.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
Bgate inp vss I = 1e-4*v(tail_bias, vss)*v(inp, vss)
Bbase outp vss I = 1e-4*v(inp, vss)*v(outp, vss)
R1 inn vss 4k
R2 outn vss 4k
XC1 sel_pos vss cap_cmim w=17.2u l=17.2u m=1
XC2 sel_neg vss cap_cmim w=17.2u l=17.2u m=1
XC3 sel_dump vss cap_cmim w=17.2u l=17.2u m=1
XC4 tail_bias vss cap_cmim w=17.2u l=17.2u m=1
.ends vga_unit
