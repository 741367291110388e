.subckt qaf inp inn ip in qp qn vss
XC1 ip inp cap_cmim w={{ qaf.capacitor.side_um | um }} l={{ qaf.capacitor.side_um | um }} m=1
XL1 inn i_pos_mid vss inductor2 w={{ qaf.spiral.width_um | um }} s={{ qaf.spiral.space_um | um }} d={{ qaf.spiral.diameter_um | um }} nr_r={{ qaf.spiral.turns }}
XR1 i_pos_mid ip vss rppd w={{ qaf.resistor_i.width_um | um }} l={{ qaf.resistor_i.length_um | um }} b=0 m=1
XC2 in inn cap_cmim w={{ qaf.capacitor.side_um | um }} l={{ qaf.capacitor.side_um | um }} m=1
XL2 inp i_neg_mid vss inductor2 w={{ qaf.spiral.width_um | um }} s={{ qaf.spiral.space_um | um }} d={{ qaf.spiral.diameter_um | um }} nr_r={{ qaf.spiral.turns }}
XR2 i_neg_mid in vss rppd w={{ qaf.resistor_i.width_um | um }} l={{ qaf.resistor_i.length_um | um }} b=0 m=1
XL3 inp qp vss inductor2 w={{ qaf.spiral.width_um | um }} s={{ qaf.spiral.space_um | um }} d={{ qaf.spiral.diameter_um | um }} nr_r={{ qaf.spiral.turns }}
XR3 inn q_pos_mid vss rppd w={{ qaf.resistor_q.width_um | um }} l={{ qaf.resistor_q.length_um | um }} b=0 m=1
XC3 qp q_pos_mid cap_cmim w={{ qaf.capacitor.side_um | um }} l={{ qaf.capacitor.side_um | um }} m=1
XL4 inn qn vss inductor2 w={{ qaf.spiral.width_um | um }} s={{ qaf.spiral.space_um | um }} d={{ qaf.spiral.diameter_um | um }} nr_r={{ qaf.spiral.turns }}
XR4 inp q_neg_mid vss rppd w={{ qaf.resistor_q.width_um | um }} l={{ qaf.resistor_q.length_um | um }} b=0 m=1
XC4 qn q_neg_mid cap_cmim w={{ qaf.capacitor.side_um | um }} l={{ qaf.capacitor.side_um | um }} m=1
.ends qaf
