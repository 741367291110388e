v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=dut
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -20 -180 -20 -160 {}
L 4 20 -180 20 -160 {}
L 4 0 160 0 180 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inp dir=inout sim_pinnumber=1}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inn dir=inout sim_pinnumber=2}
B 5 117.5 -122.5 122.5 -117.5 {name=outp dir=out sim_pinnumber=3}
B 5 117.5 -102.5 122.5 -97.5 {name=outn dir=out sim_pinnumber=4}
B 5 -122.5 -42.5 -117.5 -37.5 {name=code0 dir=in sim_pinnumber=5}
B 5 -122.5 -22.5 -117.5 -17.5 {name=code1 dir=in sim_pinnumber=6}
B 5 -122.5 -2.5 -117.5 2.5 {name=code2 dir=in sim_pinnumber=7}
B 5 -122.5 17.5 -117.5 22.5 {name=code3 dir=in sim_pinnumber=8}
B 5 -22.5 -182.5 -17.5 -177.5 {name=vcc dir=inout sim_pinnumber=9}
B 5 17.5 -182.5 22.5 -177.5 {name=vdd dir=inout sim_pinnumber=10}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout sim_pinnumber=11}
T {inp} -95 -127.5 0 0 0.2 0.2 {}
T {inn} -95 -107.5 0 0 0.2 0.2 {}
T {outp} 95 -127.5 0 1 0.2 0.2 {}
T {outn} 95 -107.5 0 1 0.2 0.2 {}
T {code0} -95 -47.5 0 0 0.2 0.2 {}
T {code1} -95 -27.5 0 0 0.2 0.2 {}
T {code2} -95 -7.5 0 0 0.2 0.2 {}
T {code3} -95 12.5 0 0 0.2 0.2 {}
T {vcc} -40 -155 0 0 0.2 0.2 {}
T {vdd} 10 -155 0 0 0.2 0.2 {}
T {vss} 5 140 0 0 0.2 0.2 {}
T {@symname} -50 60 0 0 0.3 0.3 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
