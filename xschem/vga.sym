v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=v1
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=inp dir=in sim_pinnumber=1}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inn dir=in sim_pinnumber=2}
B 5 97.5 -142.5 102.5 -137.5 {name=outp dir=out sim_pinnumber=3}
B 5 97.5 -122.5 102.5 -117.5 {name=outn dir=out sim_pinnumber=4}
B 5 -2.5 -182.5 2.5 -177.5 {name=vcc dir=inout sim_pinnumber=5}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sel_pos1 dir=in sim_pinnumber=6}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel_neg1 dir=in sim_pinnumber=7}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sel_dump1 dir=in sim_pinnumber=8}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sel_pos2 dir=in sim_pinnumber=9}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel_neg2 dir=in sim_pinnumber=10}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel_dump2 dir=in sim_pinnumber=11}
B 5 -102.5 17.5 -97.5 22.5 {name=sel_pos3 dir=in sim_pinnumber=12}
B 5 -102.5 37.5 -97.5 42.5 {name=sel_neg3 dir=in sim_pinnumber=13}
B 5 -102.5 57.5 -97.5 62.5 {name=sel_dump3 dir=in sim_pinnumber=14}
B 5 -102.5 77.5 -97.5 82.5 {name=tail_bias1 dir=in sim_pinnumber=15}
B 5 -102.5 97.5 -97.5 102.5 {name=tail_bias2 dir=in sim_pinnumber=16}
B 5 -102.5 117.5 -97.5 122.5 {name=tail_bias3 dir=in sim_pinnumber=17}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout sim_pinnumber=18}
T {inp} -75 -147.5 0 0 0.2 0.2 {}
T {inn} -75 -127.5 0 0 0.2 0.2 {}
T {sel_pos1} -75 -107.5 0 0 0.2 0.2 {}
T {sel_neg1} -75 -87.5 0 0 0.2 0.2 {}
T {sel_dump1} -75 -67.5 0 0 0.2 0.2 {}
T {sel_pos2} -75 -47.5 0 0 0.2 0.2 {}
T {sel_neg2} -75 -27.5 0 0 0.2 0.2 {}
T {sel_dump2} -75 -7.5 0 0 0.2 0.2 {}
T {sel_pos3} -75 12.5 0 0 0.2 0.2 {}
T {sel_neg3} -75 32.5 0 0 0.2 0.2 {}
T {sel_dump3} -75 52.5 0 0 0.2 0.2 {}
T {tail_bias1} -75 72.5 0 0 0.2 0.2 {}
T {tail_bias2} -75 92.5 0 0 0.2 0.2 {}
T {tail_bias3} -75 112.5 0 0 0.2 0.2 {}
T {outp} 75 -147.5 0 1 0.2 0.2 {}
T {outn} 75 -127.5 0 1 0.2 0.2 {}
T {vcc} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 140 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
