.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XQ1 bottom_p inp tail vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ2 bottom_n inn tail vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ3 outp sel_pos bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ4 outn sel_pos bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ5 outn sel_neg bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ6 outp sel_neg bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ7 vcc sel_dump bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ8 vcc sel_dump bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XM1 tail tail_bias vss vss sg13_lv_nmos w={{ unit.tail.width_um | um }} l={{ unit.tail.length_um | um }} ng={{ unit.tail.fingers }} m=1
XC1 sel_pos vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XC2 sel_neg vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XC3 sel_dump vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
.ends vga_unit
