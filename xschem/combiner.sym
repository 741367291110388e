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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 0 -140 0 -120 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=tankp dir=inout sim_pinnumber=1}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tankn dir=inout sim_pinnumber=2}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=out sim_pinnumber=3}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out sim_pinnumber=4}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcc dir=inout sim_pinnumber=5}
B 5 -102.5 -2.5 -97.5 2.5 {name=cascode_bias dir=in sim_pinnumber=6}
B 5 -102.5 17.5 -97.5 22.5 {name=base_bias dir=in sim_pinnumber=7}
B 5 -102.5 37.5 -97.5 42.5 {name=tail_bias dir=in sim_pinnumber=8}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=9}
T {tankp} -75 -87.5 0 0 0.2 0.2 {}
T {tankn} -75 -67.5 0 0 0.2 0.2 {}
T {outp} 75 -87.5 0 1 0.2 0.2 {}
T {outn} 75 -67.5 0 1 0.2 0.2 {}
T {vcc} 5 -115 0 0 0.2 0.2 {}
T {cascode_bias} -75 -7.5 0 0 0.2 0.2 {}
T {base_bias} -75 12.5 0 0 0.2 0.2 {}
T {tail_bias} -75 32.5 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
