* the combiner's devices alone, for the headroom readings
.subckt combiner tankp tankn outp outn vcc cascode_bias base_bias tail_bias vss
XC1 tankp base_p cap_cmim w=6u l=6u m=1
XQ1 bottom_p base_p emitter_p vss npn13G2 Nx=1
XQ2 bottom_n base_n emitter_n vss npn13G2 Nx=1
XM1 tail tail_bias vss vss sg13_lv_nmos w=20u l=0.3u ng=10 m=1
XQ3 collector_p cascode_bias bottom_p vss npn13G2 Nx=1
XQ4 collector_n cascode_bias bottom_n vss npn13G2 Nx=1
.ends combiner
