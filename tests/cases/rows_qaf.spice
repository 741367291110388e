* qaf, a hand-made extraction in the shape of Magic's, with the spirals as inductor2 lines
.subckt qaf inp inn ip in qp qn vss
Xq_neg_r inp q_neg_mid vss rppd l=0.5u w=2.34u
Xi_pos_c ip inp cap_cmim l=14u w=14u
Xq_pos_r inn q_pos_mid vss rppd l=0.5u w=2.34u
Xq_pos_c qp q_pos_mid cap_cmim l=14u w=14u
Xi_neg_r i_neg_mid in vss
+ rppd l=0.5u w=8u
Xi_neg_c in inn cap_cmim l=14u w=14u
Xq_neg_c qn q_neg_mid cap_cmim l=14u w=14u
Xi_pos_r ip i_pos_mid vss rppd l=0.5u w=8u
C0 inp inn 10.5f
C1 inp vss 14.1f
C2 inn vss 15.6f
C3 i_pos_mid q_pos_mid 0.2f
C4 inp qp 0.7f
C5 ip qn 0.1f
Xspiral1 inn i_pos_mid vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral2 inp i_neg_mid vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral3 inp qp vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral4 inn qn vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
.ends qaf
