.subckt decoder code0 code1 code2 code3 i_sel_pos1 i_sel_neg1 i_sel_dump1 i_sel_pos2 i_sel_neg2 i_sel_dump2 i_sel_pos3 i_sel_neg3 i_sel_dump3 q_sel_pos1 q_sel_neg1 q_sel_dump1 q_sel_pos2 q_sel_neg2 q_sel_dump2 q_sel_pos3 q_sel_neg3 q_sel_dump3 vdd vss
R1 code0 vss 1000
R2 code1 vss 1100
R3 code2 vss 1200
R4 code3 vss 1300
R5 i_sel_pos1 vss 1400
R6 i_sel_neg1 vss 1500
R7 i_sel_dump1 vss 1600
R8 i_sel_pos2 vss 1700
R9 i_sel_neg2 vss 1800
R10 i_sel_dump2 vss 1900
R11 i_sel_pos3 vss 2000
R12 i_sel_neg3 vss 2100
R13 i_sel_dump3 vss 2200
R14 q_sel_pos1 vss 2300
R15 q_sel_neg1 vss 2400
R16 q_sel_dump1 vss 2500
R17 q_sel_pos2 vss 2600
R18 q_sel_neg2 vss 2700
R19 q_sel_dump2 vss 2800
R20 q_sel_pos3 vss 2900
R21 q_sel_neg3 vss 3000
R22 q_sel_dump3 vss 3100
R99 vdd vss 10k
.ends decoder
