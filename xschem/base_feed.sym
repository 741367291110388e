v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=feed
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bias dir=in sim_pinnumber=1}
B 5 97.5 -42.5 102.5 -37.5 {name=inp dir=out sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=inn dir=out sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=4}
T {bias} -75 -27.5 0 0 0.2 0.2 {}
T {inp} 75 -47.5 0 1 0.2 0.2 {}
T {inn} 75 -27.5 0 1 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 0 0 0 0.3 0.3 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
