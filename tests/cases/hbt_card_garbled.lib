.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ re = 'seven ohms'
.ends npn13G2
