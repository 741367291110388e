* hand-written extraction of a qaf: inner nodes under Magic's kind of names
.subckt qaf inp inn ip in qp qn vss
X0 ip a_1# vss rppd l=0.5u w=8u
X1 a_2# in vss rppd l=0.5u w=8u
X2 ip inp cap_cmim l=14u w=14u
X3 in inn cap_cmim l=14u w=14u
X4 inn a_3# vss rppd l=0.5u w=2u
X5 qp a_3# cap_cmim l=14u w=14u
X6 inp a_4# vss rppd l=0.5u w=2u
X7 qn a_4# cap_cmim l=14u w=14u
C0 ip vss 10f
C1 in vss 9f
C2 ip in 4f
C3 in ip 1f
C4 a_1# vss 3.5f
C5 a_3# qn 0.25f
C6 inp vss 30f
C7 inp inn 20f
C8 a_2# a_4# 0.5f
C9 qp vss 0.004f
Xspiral1 inn a_1# vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral2 inp a_2# vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral3 inp qp vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
Xspiral4 inn qn vss inductor2 w=5u s=2.1u d=77.1u nr_r=1
.ends qaf
