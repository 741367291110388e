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
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -190 {}
L 4 -100 -170 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 -100 150 -80 150 {}
L 4 -100 170 -80 170 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 170 100 170 {}
L 4 -20 -210 -20 -190 {}
L 4 20 -210 20 -190 {}
L 4 0 190 0 210 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=i_sel_pos1 dir=in sim_pinnumber=1}
B 5 -102.5 -152.5 -97.5 -147.5 {name=i_sel_neg1 dir=in sim_pinnumber=2}
B 5 -102.5 -132.5 -97.5 -127.5 {name=i_sel_dump1 dir=in sim_pinnumber=3}
B 5 -102.5 -112.5 -97.5 -107.5 {name=i_sel_pos2 dir=in sim_pinnumber=4}
B 5 -102.5 -92.5 -97.5 -87.5 {name=i_sel_neg2 dir=in sim_pinnumber=5}
B 5 -102.5 -72.5 -97.5 -67.5 {name=i_sel_dump2 dir=in sim_pinnumber=6}
B 5 -102.5 -52.5 -97.5 -47.5 {name=i_sel_pos3 dir=in sim_pinnumber=7}
B 5 -102.5 -32.5 -97.5 -27.5 {name=i_sel_neg3 dir=in sim_pinnumber=8}
B 5 -102.5 -12.5 -97.5 -7.5 {name=i_sel_dump3 dir=in sim_pinnumber=9}
B 5 -102.5 7.5 -97.5 12.5 {name=q_sel_pos1 dir=in sim_pinnumber=10}
B 5 -102.5 27.5 -97.5 32.5 {name=q_sel_neg1 dir=in sim_pinnumber=11}
B 5 -102.5 47.5 -97.5 52.5 {name=q_sel_dump1 dir=in sim_pinnumber=12}
B 5 -102.5 67.5 -97.5 72.5 {name=q_sel_pos2 dir=in sim_pinnumber=13}
B 5 -102.5 87.5 -97.5 92.5 {name=q_sel_neg2 dir=in sim_pinnumber=14}
B 5 -102.5 107.5 -97.5 112.5 {name=q_sel_dump2 dir=in sim_pinnumber=15}
B 5 -102.5 127.5 -97.5 132.5 {name=q_sel_pos3 dir=in sim_pinnumber=16}
B 5 -102.5 147.5 -97.5 152.5 {name=q_sel_neg3 dir=in sim_pinnumber=17}
B 5 -102.5 167.5 -97.5 172.5 {name=q_sel_dump3 dir=in sim_pinnumber=18}
B 5 97.5 -172.5 102.5 -167.5 {name=i_sel_pos1_rail dir=out sim_pinnumber=19}
B 5 97.5 -152.5 102.5 -147.5 {name=i_sel_neg1_rail dir=out sim_pinnumber=20}
B 5 97.5 -132.5 102.5 -127.5 {name=i_sel_dump1_rail dir=out sim_pinnumber=21}
B 5 97.5 -112.5 102.5 -107.5 {name=i_sel_pos2_rail dir=out sim_pinnumber=22}
B 5 97.5 -92.5 102.5 -87.5 {name=i_sel_neg2_rail dir=out sim_pinnumber=23}
B 5 97.5 -72.5 102.5 -67.5 {name=i_sel_dump2_rail dir=out sim_pinnumber=24}
B 5 97.5 -52.5 102.5 -47.5 {name=i_sel_pos3_rail dir=out sim_pinnumber=25}
B 5 97.5 -32.5 102.5 -27.5 {name=i_sel_neg3_rail dir=out sim_pinnumber=26}
B 5 97.5 -12.5 102.5 -7.5 {name=i_sel_dump3_rail dir=out sim_pinnumber=27}
B 5 97.5 7.5 102.5 12.5 {name=q_sel_pos1_rail dir=out sim_pinnumber=28}
B 5 97.5 27.5 102.5 32.5 {name=q_sel_neg1_rail dir=out sim_pinnumber=29}
B 5 97.5 47.5 102.5 52.5 {name=q_sel_dump1_rail dir=out sim_pinnumber=30}
B 5 97.5 67.5 102.5 72.5 {name=q_sel_pos2_rail dir=out sim_pinnumber=31}
B 5 97.5 87.5 102.5 92.5 {name=q_sel_neg2_rail dir=out sim_pinnumber=32}
B 5 97.5 107.5 102.5 112.5 {name=q_sel_dump2_rail dir=out sim_pinnumber=33}
B 5 97.5 127.5 102.5 132.5 {name=q_sel_pos3_rail dir=out sim_pinnumber=34}
B 5 97.5 147.5 102.5 152.5 {name=q_sel_neg3_rail dir=out sim_pinnumber=35}
B 5 97.5 167.5 102.5 172.5 {name=q_sel_dump3_rail dir=out sim_pinnumber=36}
B 5 -22.5 -212.5 -17.5 -207.5 {name=vcc dir=inout sim_pinnumber=37}
B 5 17.5 -212.5 22.5 -207.5 {name=vdd dir=inout sim_pinnumber=38}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout sim_pinnumber=39}
T {i_sel_pos1} -75 -177.5 0 0 0.2 0.2 {}
T {i_sel_neg1} -75 -157.5 0 0 0.2 0.2 {}
T {i_sel_dump1} -75 -137.5 0 0 0.2 0.2 {}
T {i_sel_pos2} -75 -117.5 0 0 0.2 0.2 {}
T {i_sel_neg2} -75 -97.5 0 0 0.2 0.2 {}
T {i_sel_dump2} -75 -77.5 0 0 0.2 0.2 {}
T {i_sel_pos3} -75 -57.5 0 0 0.2 0.2 {}
T {i_sel_neg3} -75 -37.5 0 0 0.2 0.2 {}
T {i_sel_dump3} -75 -17.5 0 0 0.2 0.2 {}
T {q_sel_pos1} -75 2.5 0 0 0.2 0.2 {}
T {q_sel_neg1} -75 22.5 0 0 0.2 0.2 {}
T {q_sel_dump1} -75 42.5 0 0 0.2 0.2 {}
T {q_sel_pos2} -75 62.5 0 0 0.2 0.2 {}
T {q_sel_neg2} -75 82.5 0 0 0.2 0.2 {}
T {q_sel_dump2} -75 102.5 0 0 0.2 0.2 {}
T {q_sel_pos3} -75 122.5 0 0 0.2 0.2 {}
T {q_sel_neg3} -75 142.5 0 0 0.2 0.2 {}
T {q_sel_dump3} -75 162.5 0 0 0.2 0.2 {}
T {i_sel_pos1_rail} 75 -177.5 0 1 0.2 0.2 {}
T {i_sel_neg1_rail} 75 -157.5 0 1 0.2 0.2 {}
T {i_sel_dump1_rail} 75 -137.5 0 1 0.2 0.2 {}
T {i_sel_pos2_rail} 75 -117.5 0 1 0.2 0.2 {}
T {i_sel_neg2_rail} 75 -97.5 0 1 0.2 0.2 {}
T {i_sel_dump2_rail} 75 -77.5 0 1 0.2 0.2 {}
T {i_sel_pos3_rail} 75 -57.5 0 1 0.2 0.2 {}
T {i_sel_neg3_rail} 75 -37.5 0 1 0.2 0.2 {}
T {i_sel_dump3_rail} 75 -17.5 0 1 0.2 0.2 {}
T {q_sel_pos1_rail} 75 2.5 0 1 0.2 0.2 {}
T {q_sel_neg1_rail} 75 22.5 0 1 0.2 0.2 {}
T {q_sel_dump1_rail} 75 42.5 0 1 0.2 0.2 {}
T {q_sel_pos2_rail} 75 62.5 0 1 0.2 0.2 {}
T {q_sel_neg2_rail} 75 82.5 0 1 0.2 0.2 {}
T {q_sel_dump2_rail} 75 102.5 0 1 0.2 0.2 {}
T {q_sel_pos3_rail} 75 122.5 0 1 0.2 0.2 {}
T {q_sel_neg3_rail} 75 142.5 0 1 0.2 0.2 {}
T {q_sel_dump3_rail} 75 162.5 0 1 0.2 0.2 {}
T {vcc} -15 -185 0 0 0.2 0.2 {}
T {vdd} 25 -185 0 0 0.2 0.2 {}
T {vss} 5 170 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 85 -210 0 0 0.2 0.2 {}
