* hand-made extraction of a cell with two inductor3
.subckt combiner tankp tankn outp outn vcc cascode_bias base_bias tail_bias vss
Xspiral1 tankp vcc tankn vss inductor3 w=5u s=2.1u d=80u nr_r=2
Xspiral2 net_a vcc net_b vss inductor3 w=5u s=2.1u d=70u nr_r=2
X1 net_a outp cap_cmim l=9.5u w=9.5u
X2 net_b outn cap_cmim l=9.5u w=9.5u
C1 tankp vss 4f
C2 tankn vss 6f
C3 tankp tankn 1f
C4 net_a vss 3f
C5 net_b vss 3f
C6 net_a tankp 0.5f
C7 vcc vss 10f
.ends combiner
