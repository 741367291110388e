.subckt two_bipolars c1 b1 e1 c2 b2 e2 vss
XQ1 c1 b1 e1 vss npn13G2 Nx=1
XQ2 c2 b2 e2 vss npn13G2 Nx=2
.ends two_bipolars
