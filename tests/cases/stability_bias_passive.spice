.subckt bias vcc vss core i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail combiner_cascode combiner_base unit_base
R1 i_tail1 vss 1000
R2 i_tail2 vss 1100
R3 i_tail3 vss 1200
R4 q_tail1 vss 1300
R5 q_tail2 vss 1400
R6 q_tail3 vss 1500
R7 combiner_tail vss 1600
R8 combiner_cascode vss 1700
R9 combiner_base vss 1800
R10 unit_base vss 1900
R11 core vss 2000
R12 vcc vss 10000
.ends bias
.subckt base_feed bias inp inn vss
R1 bias vss 4000
R2 inp vss 1000
R3 inn vss 1000
.ends base_feed
.subckt qaf inp inn ip in qp qn vss
R1 inp vss 1000
R2 inn vss 1000
R3 ip vss 1000
R4 in vss 1000
R5 qp vss 1000
R6 qn vss 1000
.ends qaf
.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
R1 inp vss 2000
R2 inn vss 2000
R3 sel_pos vss 2000
R4 sel_neg vss 2000
R5 sel_dump vss 2000
R6 tail_bias vss 2000
XC1 tail_bias vss cap_cmim w=7u l=7u m=1
.ends vga_unit
.subckt combiner tankp tankn outp outn vcc cascode_bias base_bias tail_bias vss
R1 cascode_bias vss 3000
R2 base_bias vss 3000
R3 tail_bias vss 3000
R4 outp vss 3000
R5 outn vss 3000
.ends combiner
