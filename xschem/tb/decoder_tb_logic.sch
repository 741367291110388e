v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic supply and code bits} -20 -160 0 0 0.4 0.4 {}
T {Each code bit comes from its ideal source through the driver resistance.} -20 -130 0 0 0.25 0.25 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vlogic value=\{vdd_logic\}}
C {devices/lab_pin.sym} 0 -30 1 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 120 -30 1 0 {name=p3 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 120 30 0 0 {name=l4 lab=GND}
C {devices/res.sym} 260 0 0 0 {name=Rcode0 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 260 -30 1 0 {name=p5 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 260 30 3 0 {name=p6 sig_type=std_logic lab=bit0}
C {devices/vsource.sym} 260 120 0 0 {name=Vbit0 value=\{vdd_logic*(floor(code/1)-2*floor(code/2))\}}
C {devices/lab_pin.sym} 260 90 1 0 {name=p7 sig_type=std_logic lab=bit0}
C {devices/gnd.sym} 260 150 0 0 {name=l8 lab=GND}
C {devices/res.sym} 400 0 0 0 {name=Rcode1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 400 -30 1 0 {name=p9 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 400 30 3 0 {name=p10 sig_type=std_logic lab=bit1}
C {devices/vsource.sym} 400 120 0 0 {name=Vbit1 value=\{vdd_logic*(floor(code/2)-2*floor(code/4))\}}
C {devices/lab_pin.sym} 400 90 1 0 {name=p11 sig_type=std_logic lab=bit1}
C {devices/gnd.sym} 400 150 0 0 {name=l12 lab=GND}
C {devices/res.sym} 540 0 0 0 {name=Rcode2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 540 -30 1 0 {name=p13 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 540 30 3 0 {name=p14 sig_type=std_logic lab=bit2}
C {devices/vsource.sym} 540 120 0 0 {name=Vbit2 value=\{vdd_logic*(floor(code/4)-2*floor(code/8))\}}
C {devices/lab_pin.sym} 540 90 1 0 {name=p15 sig_type=std_logic lab=bit2}
C {devices/gnd.sym} 540 150 0 0 {name=l16 lab=GND}
C {devices/res.sym} 680 0 0 0 {name=Rcode3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 680 -30 1 0 {name=p17 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 680 30 3 0 {name=p18 sig_type=std_logic lab=bit3}
C {devices/vsource.sym} 680 120 0 0 {name=Vbit3 value=\{vdd_logic*(floor(code/8)-2*floor(code/16))\}}
C {devices/lab_pin.sym} 680 90 1 0 {name=p19 sig_type=std_logic lab=bit3}
C {devices/gnd.sym} 680 150 0 0 {name=l20 lab=GND}
C {decoder.sym} 1100 0 0 0 {name=dut}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=p21 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=p22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=p23 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=p24 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=p25 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=p26 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 1200 -140 0 1 {name=p27 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=p28 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=p29 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=p30 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=p31 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=p32 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=p33 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 1200 0 0 1 {name=p34 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1200 20 0 1 {name=p35 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1200 40 0 1 {name=p36 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1200 60 0 1 {name=p37 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 1200 80 0 1 {name=p38 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 1200 100 0 1 {name=p39 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 1200 120 0 1 {name=p40 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 1200 140 0 1 {name=p41 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 1200 160 0 1 {name=p42 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=p43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 220 0 0 {name=p44 sig_type=std_logic lab=vss}
T {The select lines carry no load. The select drivers that they feed are not built yet.} 1400 -330 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 520 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/decoder.spice
.param code=0
)"}
C {devices/code_shown.sym} 600 520 0 0 {name=control only_toplevel=false value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
