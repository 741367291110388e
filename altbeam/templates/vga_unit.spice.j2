.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XR1 inp base_p vss rppd w={{ unit.input_stopper.width_um | um }} l={{ unit.input_stopper.length_um | um }} b=0 m=1
XR2 inn base_n vss rppd w={{ unit.input_stopper.width_um | um }} l={{ unit.input_stopper.length_um | um }} b=0 m=1
XQ1 bottom_p base_p tail vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ2 bottom_n base_n tail vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ3 collector_3 sel_pos bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ4 collector_4 sel_pos bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ5 collector_5 sel_neg bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ6 collector_6 sel_neg bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ7 vcc sel_dump bottom_p vss npn13G2 Nx={{ unit.emitter_fingers }}
XQ8 vcc sel_dump bottom_n vss npn13G2 Nx={{ unit.emitter_fingers }}
XM1 tail tail_bias vss vss sg13_lv_nmos w={{ unit.tail.width_um | um }} l={{ unit.tail.length_um | um }} ng={{ unit.tail.fingers }} m=1
XC1 sel_pos vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XC2 sel_neg vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XC3 sel_dump vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XC4 tail_bias vss cap_cmim w={{ unit.bypass.side_um | um }} l={{ unit.bypass.side_um | um }} m=1
XR3 sel_pos damp_pos vss rppd w={{ unit.damper.resistor.width_um | um }} l={{ unit.damper.resistor.length_um | um }} b=0 m=1
XR4 sel_neg damp_neg vss rppd w={{ unit.damper.resistor.width_um | um }} l={{ unit.damper.resistor.length_um | um }} b=0 m=1
XR5 sel_dump damp_dump vss rppd w={{ unit.damper.resistor.width_um | um }} l={{ unit.damper.resistor.length_um | um }} b=0 m=1
XC5 damp_pos vss cap_cmim w={{ unit.damper.side_um | um }} l={{ unit.damper.side_um | um }} m=1
XC6 damp_neg vss cap_cmim w={{ unit.damper.side_um | um }} l={{ unit.damper.side_um | um }} m=1
XC7 damp_dump vss cap_cmim w={{ unit.damper.side_um | um }} l={{ unit.damper.side_um | um }} m=1
XR6 collector_3 outp vss rppd w={{ unit.output_stopper.width_um | um }} l={{ unit.output_stopper.length_um | um }} b=0 m=1
XR7 collector_4 outn vss rppd w={{ unit.output_stopper.width_um | um }} l={{ unit.output_stopper.length_um | um }} b=0 m=1
XR8 collector_5 outn vss rppd w={{ unit.output_stopper.width_um | um }} l={{ unit.output_stopper.length_um | um }} b=0 m=1
XR9 collector_6 outp vss rppd w={{ unit.output_stopper.width_um | um }} l={{ unit.output_stopper.length_um | um }} b=0 m=1
.ends vga_unit
