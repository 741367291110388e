.subckt one_spiral p m vss
XL1 p m vss inductor2 w=3u s=2.1u d=25u nr_r=1
XC1 m vss cap_cmim w=10u l=10u m=1
.ends one_spiral
