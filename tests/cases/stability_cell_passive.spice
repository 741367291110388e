.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
R1 inp vss 4k
R2 inn vss 4k
R3 outp vss 2k
R4 outn vss 3k
XC1 sel_pos vss cap_cmim w=17.2u l=17.2u m=1
XC2 sel_neg vss cap_cmim w=17.2u l=17.2u m=1
XC3 sel_dump vss cap_cmim w=17.2u l=17.2u m=1
XC4 tail_bias vss cap_cmim w=17.2u l=17.2u m=1
.ends vga_unit
