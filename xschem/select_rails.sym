v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=x1
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 0 30 0 50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vcc dir=inout sim_pinnumber=1}
B 5 17.5 -52.5 22.5 -47.5 {name=vdd dir=inout sim_pinnumber=2}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout sim_pinnumber=3}
B 5 77.5 -12.5 82.5 -7.5 {name=on dir=out sim_pinnumber=4}
B 5 77.5 7.5 82.5 12.5 {name=off dir=out sim_pinnumber=5}
T {on} 55 -17.5 0 1 0.2 0.2 {}
T {off} 55 2.5 0 1 0.2 0.2 {}
T {vcc} -15 -25 0 0 0.2 0.2 {}
T {vdd} 25 -25 0 0 0.2 0.2 {}
T {vss} 5 10 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 65 -50 0 0 0.2 0.2 {}
