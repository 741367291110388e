v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=qaf
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in sim_pinnumber=2}
B 5 97.5 -62.5 102.5 -57.5 {name=ip dir=out sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=in dir=out sim_pinnumber=4}
B 5 97.5 37.5 102.5 42.5 {name=qp dir=out sim_pinnumber=5}
B 5 97.5 57.5 102.5 62.5 {name=qn dir=out sim_pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=7}
T {inp} -75 -67.5 0 0 0.2 0.2 {}
T {inn} -75 -47.5 0 0 0.2 0.2 {}
T {ip} 75 -67.5 0 1 0.2 0.2 {}
T {in} 75 -47.5 0 1 0.2 0.2 {}
T {qp} 75 32.5 0 1 0.2 0.2 {}
T {qn} 75 52.5 0 1 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
