.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XR3 sel_pos damp_pos vss rppd w=4u l=0.5u b=0 m=1
C1 sel_pos vss 1.5f
.ends vga_unit
