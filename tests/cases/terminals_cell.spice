.subckt pair first second output vss
XM1 output first inner vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 inner second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends pair

.subckt cell a b y vdd vss
XP1 a b y vss pair
XM3 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
R1 y vss 1k
.ends cell
