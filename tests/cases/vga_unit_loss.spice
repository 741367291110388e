* stand-in vga_unit for the QAF stability bench: 2000 ohm from each input to vss, nothing else
.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
R1 inp vss 2000
R2 inn vss 2000
.ends vga_unit
