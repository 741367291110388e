.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
Bpositive outp vss I = 1e-4*v(sel_pos, vss)*v(outp, vss)
Bnegative outn vss I = 1e-4*v(sel_neg, vss)*v(outn, vss)
Bdump inp vss I = 1e-4*v(sel_dump, vss)*v(inp, vss)
R1 inn vss 4k
XC1 sel_pos vss cap_cmim w=17.2u l=17.2u m=1
XC2 sel_neg vss cap_cmim w=17.2u l=17.2u m=1
XC3 sel_dump vss cap_cmim w=17.2u l=17.2u m=1
XC4 tail_bias vss cap_cmim w=17.2u l=17.2u m=1
.ends vga_unit
