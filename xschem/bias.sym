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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 0 -80 0 {}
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
B 5 -2.5 -162.5 2.5 -157.5 {name=vcc dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=core dir=inout sim_pinnumber=3}
B 5 97.5 -102.5 102.5 -97.5 {name=i_tail1 dir=out sim_pinnumber=4}
B 5 97.5 -82.5 102.5 -77.5 {name=i_tail2 dir=out sim_pinnumber=5}
B 5 97.5 -62.5 102.5 -57.5 {name=i_tail3 dir=out sim_pinnumber=6}
B 5 97.5 -42.5 102.5 -37.5 {name=q_tail1 dir=out sim_pinnumber=7}
B 5 97.5 -22.5 102.5 -17.5 {name=q_tail2 dir=out sim_pinnumber=8}
B 5 97.5 -2.5 102.5 2.5 {name=q_tail3 dir=out sim_pinnumber=9}
B 5 97.5 17.5 102.5 22.5 {name=combiner_tail dir=out sim_pinnumber=10}
B 5 97.5 37.5 102.5 42.5 {name=combiner_cascode dir=out sim_pinnumber=11}
B 5 97.5 57.5 102.5 62.5 {name=combiner_base dir=out sim_pinnumber=12}
B 5 97.5 77.5 102.5 82.5 {name=unit_base dir=out sim_pinnumber=13}
T {vcc} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {core} -75 -7.5 0 0 0.2 0.2 {}
T {i_tail1} 75 -107.5 0 1 0.2 0.2 {}
T {i_tail2} 75 -87.5 0 1 0.2 0.2 {}
T {i_tail3} 75 -67.5 0 1 0.2 0.2 {}
T {q_tail1} 75 -47.5 0 1 0.2 0.2 {}
T {q_tail2} 75 -27.5 0 1 0.2 0.2 {}
T {q_tail3} 75 -7.5 0 1 0.2 0.2 {}
T {combiner_tail} 75 12.5 0 1 0.2 0.2 {}
T {combiner_cascode} 75 32.5 0 1 0.2 0.2 {}
T {combiner_base} 75 52.5 0 1 0.2 0.2 {}
T {unit_base} 75 72.5 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
