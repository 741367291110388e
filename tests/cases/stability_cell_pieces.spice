.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XC1 sel_pos__1
+ vss cap_cmim w=17.2u
+ l=17.2u m=1
XC5 damp_neg__2 vss cap_cmim w=8u l=8u m=1
XC4 tail_bias__label3xt0 vss cap_cmim w = 17.2u l = 17.2u m=1
XR4 sel_neg damp_neg__2 vss rppd w=4u l=0.5u b=0 m=1
C1 sel_pos__1 vss 1.5f
.ends vga_unit
