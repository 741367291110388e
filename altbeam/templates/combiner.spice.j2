{%- set tank = combiner.tank.spiral %}
{%- set load = combiner.load.spiral %}
.subckt combiner tankp tankn outp outn vcc cascode_bias base_bias tail_bias vss
XL1 tankp vcc tankn vss inductor3 w={{ tank.width_um | um }} s={{ tank.space_um | um }} d={{ tank.diameter_um | um }} nr_r={{ tank.turns }}
XR6 tankp tankn vss rppd w={{ combiner.shunt.width_um | um }} l={{ combiner.shunt.length_um | um }} b=0 m=1
XC1 tankp base_p cap_cmim w={{ combiner.coupling.side_um | um }} l={{ combiner.coupling.side_um | um }} m=1
XC2 tankn base_n cap_cmim w={{ combiner.coupling.side_um | um }} l={{ combiner.coupling.side_um | um }} m=1
XR1 base_bias base_p vss rppd w={{ combiner.feed.width_um | um }} l={{ combiner.feed.length_um | um }} b=0 m=1
XR2 base_bias base_n vss rppd w={{ combiner.feed.width_um | um }} l={{ combiner.feed.length_um | um }} b=0 m=1
XC3 base_bias vss cap_cmim w={{ combiner.bypass.side_um | um }} l={{ combiner.bypass.side_um | um }} m=1
XQ1 bottom_p base_p emitter_p vss npn13G2 Nx={{ combiner.emitter_fingers }}
XQ2 bottom_n base_n emitter_n vss npn13G2 Nx={{ combiner.emitter_fingers }}
XR3 emitter_p tail vss rppd w={{ combiner.degeneration.width_um | um }} l={{ combiner.degeneration.length_um | um }} b=0 m=1
XR4 emitter_n tail vss rppd w={{ combiner.degeneration.width_um | um }} l={{ combiner.degeneration.length_um | um }} b=0 m=1
XM1 tail tail_bias vss vss sg13_lv_nmos w={{ combiner.tail.width_um | um }} l={{ combiner.tail.length_um | um }} ng={{ combiner.tail.fingers }} m=1
XC4 tail_bias vss cap_cmim w={{ combiner.bypass.side_um | um }} l={{ combiner.bypass.side_um | um }} m=1
XQ3 collector_p cascode_p bottom_p vss npn13G2 Nx={{ combiner.emitter_fingers }}
XQ4 collector_n cascode_n bottom_n vss npn13G2 Nx={{ combiner.emitter_fingers }}
XR7 cascode_bias cascode_p vss rppd w={{ combiner.stopper.width_um | um }} l={{ combiner.stopper.length_um | um }} b=0 m=1
XR8 cascode_bias cascode_n vss rppd w={{ combiner.stopper.width_um | um }} l={{ combiner.stopper.length_um | um }} b=0 m=1
XC5 cascode_bias vss cap_cmim w={{ combiner.bypass.side_um | um }} l={{ combiner.bypass.side_um | um }} m=1
XR5 cascode_bias damp vss rppd w={{ combiner.damper.resistor.width_um | um }} l={{ combiner.damper.resistor.length_um | um }} b=0 m=1
XC6 damp vss cap_cmim w={{ combiner.damper.side_um | um }} l={{ combiner.damper.side_um | um }} m=1
XL2 collector_p vcc collector_n vss inductor3 w={{ load.width_um | um }} s={{ load.space_um | um }} d={{ load.diameter_um | um }} nr_r={{ load.turns }}
XC7 collector_p outp cap_cmim w={{ combiner.load.capacitor.side_um | um }} l={{ combiner.load.capacitor.side_um | um }} m=1
XC8 collector_n outn cap_cmim w={{ combiner.load.capacitor.side_um | um }} l={{ combiner.load.capacitor.side_um | um }} m=1
.ends combiner
