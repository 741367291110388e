.subckt tapped_spiral la lb vcc vss
XL1 la vcc lb vss inductor3 w=5u s=2.1u d=60u nr_r=2
XC1 vcc vss cap_cmim w=10u l=10u m=1
.ends tapped_spiral
