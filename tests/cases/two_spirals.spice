.subckt two_spirals la lb vcc p m vss
XL1 la vcc lb vss inductor3 w=5u s=2.1u d=60u nr_r=2
XL2 p m vss inductor2 w=3u s=2.1u d=25u nr_r=1
XC1 vcc vss cap_cmim w=10u l=10u m=1
.ends two_spirals
