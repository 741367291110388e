v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=d1
spiceprefix=X
"}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 80 -180 100 -180 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=code0 dir=in sim_pinnumber=1}
B 5 -102.5 -162.5 -97.5 -157.5 {name=code1 dir=in sim_pinnumber=2}
B 5 -102.5 -142.5 -97.5 -137.5 {name=code2 dir=in sim_pinnumber=3}
B 5 -102.5 -122.5 -97.5 -117.5 {name=code3 dir=in sim_pinnumber=4}
B 5 97.5 -182.5 102.5 -177.5 {name=i_sel_pos1 dir=out sim_pinnumber=5}
B 5 97.5 -162.5 102.5 -157.5 {name=i_sel_neg1 dir=out sim_pinnumber=6}
B 5 97.5 -142.5 102.5 -137.5 {name=i_sel_dump1 dir=out sim_pinnumber=7}
B 5 97.5 -122.5 102.5 -117.5 {name=i_sel_pos2 dir=out sim_pinnumber=8}
B 5 97.5 -102.5 102.5 -97.5 {name=i_sel_neg2 dir=out sim_pinnumber=9}
B 5 97.5 -82.5 102.5 -77.5 {name=i_sel_dump2 dir=out sim_pinnumber=10}
B 5 97.5 -62.5 102.5 -57.5 {name=i_sel_pos3 dir=out sim_pinnumber=11}
B 5 97.5 -42.5 102.5 -37.5 {name=i_sel_neg3 dir=out sim_pinnumber=12}
B 5 97.5 -22.5 102.5 -17.5 {name=i_sel_dump3 dir=out sim_pinnumber=13}
B 5 97.5 -2.5 102.5 2.5 {name=q_sel_pos1 dir=out sim_pinnumber=14}
B 5 97.5 17.5 102.5 22.5 {name=q_sel_neg1 dir=out sim_pinnumber=15}
B 5 97.5 37.5 102.5 42.5 {name=q_sel_dump1 dir=out sim_pinnumber=16}
B 5 97.5 57.5 102.5 62.5 {name=q_sel_pos2 dir=out sim_pinnumber=17}
B 5 97.5 77.5 102.5 82.5 {name=q_sel_neg2 dir=out sim_pinnumber=18}
B 5 97.5 97.5 102.5 102.5 {name=q_sel_dump2 dir=out sim_pinnumber=19}
B 5 97.5 117.5 102.5 122.5 {name=q_sel_pos3 dir=out sim_pinnumber=20}
B 5 97.5 137.5 102.5 142.5 {name=q_sel_neg3 dir=out sim_pinnumber=21}
B 5 97.5 157.5 102.5 162.5 {name=q_sel_dump3 dir=out sim_pinnumber=22}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout sim_pinnumber=23}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout sim_pinnumber=24}
T {code0} -75 -187.5 0 0 0.2 0.2 {}
T {code1} -75 -167.5 0 0 0.2 0.2 {}
T {code2} -75 -147.5 0 0 0.2 0.2 {}
T {code3} -75 -127.5 0 0 0.2 0.2 {}
T {i_sel_pos1} 75 -187.5 0 1 0.2 0.2 {}
T {i_sel_neg1} 75 -167.5 0 1 0.2 0.2 {}
T {i_sel_dump1} 75 -147.5 0 1 0.2 0.2 {}
T {i_sel_pos2} 75 -127.5 0 1 0.2 0.2 {}
T {i_sel_neg2} 75 -107.5 0 1 0.2 0.2 {}
T {i_sel_dump2} 75 -87.5 0 1 0.2 0.2 {}
T {i_sel_pos3} 75 -67.5 0 1 0.2 0.2 {}
T {i_sel_neg3} 75 -47.5 0 1 0.2 0.2 {}
T {i_sel_dump3} 75 -27.5 0 1 0.2 0.2 {}
T {q_sel_pos1} 75 -7.5 0 1 0.2 0.2 {}
T {q_sel_neg1} 75 12.5 0 1 0.2 0.2 {}
T {q_sel_dump1} 75 32.5 0 1 0.2 0.2 {}
T {q_sel_pos2} 75 52.5 0 1 0.2 0.2 {}
T {q_sel_neg2} 75 72.5 0 1 0.2 0.2 {}
T {q_sel_dump2} 75 92.5 0 1 0.2 0.2 {}
T {q_sel_pos3} 75 112.5 0 1 0.2 0.2 {}
T {q_sel_neg3} 75 132.5 0 1 0.2 0.2 {}
T {q_sel_dump3} 75 152.5 0 1 0.2 0.2 {}
T {vdd} 5 -195 0 0 0.2 0.2 {}
T {vss} 5 180 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
