v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica base bias, carried to the VGA bases through the feeds and the QAF} -20 -160 0 0 0.4 0.4 {}
T {The replica follows the tail's PTAT law,
so it keeps the pair's current density.} -20 -130 0 0 0.25 0.25 {}
C {devices/bsource.sym} 0 0 2 0 {name=Breplica VAR=I FUNC="\{unit_collector_current\}*(temper+273.15)/300.15" m=1}
N 0 -30 0 -50 {lab=replica}
C {devices/lab_pin.sym} 0 -50 1 0 {name=p1 sig_type=std_logic lab=replica}
N 0 30 0 50 {lab=GND}
C {devices/gnd.sym} 0 50 0 0 {name=l2 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=\{unit_emitter_fingers\}}
N 180 -30 180 -50 {lab=replica}
C {devices/lab_pin.sym} 180 -50 1 0 {name=p3 sig_type=std_logic lab=replica}
N 140 0 120 0 {lab=replica}
C {devices/lab_pin.sym} 120 0 0 0 {name=p4 sig_type=std_logic lab=replica}
N 180 30 180 50 {lab=tail_vds}
C {devices/lab_pin.sym} 180 50 3 0 {name=p5 sig_type=std_logic lab=tail_vds}
N 180 0 200 0 {lab=GND}
N 200 0 200 20 {lab=GND}
C {devices/gnd.sym} 200 20 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 300 100 0 0 {name=Vtail_vds value=\{unit_tail_vds\}}
N 300 70 300 50 {lab=tail_vds}
C {devices/lab_pin.sym} 300 50 1 0 {name=p7 sig_type=std_logic lab=tail_vds}
N 300 130 300 150 {lab=GND}
C {devices/gnd.sym} 300 150 0 0 {name=l8 lab=GND}
C {devices/vcvs.sym} 460 0 0 0 {name=Ebase value=1}
N 460 -30 460 -50 {lab=base}
C {devices/lab_pin.sym} 460 -50 1 0 {name=p9 sig_type=std_logic lab=base}
N 460 30 460 50 {lab=GND}
C {devices/gnd.sym} 460 50 0 0 {name=l10 lab=GND}
N 420 -20 400 -20 {lab=replica}
C {devices/lab_pin.sym} 400 -20 0 0 {name=p11 sig_type=std_logic lab=replica}
N 420 20 400 20 {lab=GND}
N 400 20 400 40 {lab=GND}
C {devices/gnd.sym} 400 40 0 0 {name=l12 lab=GND}
T {base-bias feeds, their bias node held by the replica} 560 -560 0 0 0.4 0.4 {}
C {base_feed.sym} 700 -440 0 0 {name=feed}
N 600 -460 580 -460 {lab=base}
C {devices/lab_pin.sym} 580 -460 0 0 {name=p13 sig_type=std_logic lab=base}
N 800 -480 820 -480 {lab=inp}
C {devices/lab_pin.sym} 820 -480 0 1 {name=p14 sig_type=std_logic lab=inp}
N 800 -460 820 -460 {lab=inn}
C {devices/lab_pin.sym} 820 -460 0 1 {name=p15 sig_type=std_logic lab=inn}
N 700 -360 700 -340 {lab=vss}
C {devices/lab_pin.sym} 700 -340 3 0 {name=p16 sig_type=std_logic lab=vss}
T {current into the QAF pins} 960 -560 0 0 0.4 0.4 {}
C {devices/ammeter.sym} 1000 -440 0 0 {name=Vqafp savecurrent=false}
N 1000 -470 1000 -490 {lab=inp}
C {devices/lab_pin.sym} 1000 -490 1 0 {name=p60 sig_type=std_logic lab=inp}
N 1000 -410 1000 -390 {lab=qaf_inp}
C {devices/lab_pin.sym} 1000 -390 3 0 {name=p61 sig_type=std_logic lab=qaf_inp}
C {devices/ammeter.sym} 1100 -440 0 0 {name=Vqafn savecurrent=false}
N 1100 -470 1100 -490 {lab=inn}
C {devices/lab_pin.sym} 1100 -490 1 0 {name=p62 sig_type=std_logic lab=inn}
N 1100 -410 1100 -390 {lab=qaf_inn}
C {devices/lab_pin.sym} 1100 -390 3 0 {name=p63 sig_type=std_logic lab=qaf_inn}
T {AC currents into the QAF inputs and outputs} 1260 -760 0 0 0.4 0.4 {}
C {devices/isource.sym} 1300 -640 0 0 {name=Iinp value="dc 0 ac \{ac_inp\}"}
N 1300 -670 1300 -690 {lab=GND}
C {devices/gnd.sym} 1300 -690 2 0 {name=l64 lab=GND}
N 1300 -610 1300 -590 {lab=inp}
C {devices/lab_pin.sym} 1300 -590 3 0 {name=p65 sig_type=std_logic lab=inp}
C {devices/isource.sym} 1400 -640 0 0 {name=Iinn value="dc 0 ac \{ac_inn\}"}
N 1400 -670 1400 -690 {lab=GND}
C {devices/gnd.sym} 1400 -690 2 0 {name=l66 lab=GND}
N 1400 -610 1400 -590 {lab=inn}
C {devices/lab_pin.sym} 1400 -590 3 0 {name=p67 sig_type=std_logic lab=inn}
C {devices/isource.sym} 1500 -640 0 0 {name=Iip value="dc 0 ac \{ac_ip\}"}
N 1500 -670 1500 -690 {lab=GND}
C {devices/gnd.sym} 1500 -690 2 0 {name=l68 lab=GND}
N 1500 -610 1500 -590 {lab=ip}
C {devices/lab_pin.sym} 1500 -590 3 0 {name=p69 sig_type=std_logic lab=ip}
C {devices/isource.sym} 1600 -640 0 0 {name=Iin value="dc 0 ac \{ac_in\}"}
N 1600 -670 1600 -690 {lab=GND}
C {devices/gnd.sym} 1600 -690 2 0 {name=l70 lab=GND}
N 1600 -610 1600 -590 {lab=in}
C {devices/lab_pin.sym} 1600 -590 3 0 {name=p71 sig_type=std_logic lab=in}
C {devices/isource.sym} 1700 -640 0 0 {name=Iqp value="dc 0 ac \{ac_qp\}"}
N 1700 -670 1700 -690 {lab=GND}
C {devices/gnd.sym} 1700 -690 2 0 {name=l72 lab=GND}
N 1700 -610 1700 -590 {lab=qp}
C {devices/lab_pin.sym} 1700 -590 3 0 {name=p73 sig_type=std_logic lab=qp}
C {devices/isource.sym} 1800 -640 0 0 {name=Iqn value="dc 0 ac \{ac_qn\}"}
N 1800 -670 1800 -690 {lab=GND}
C {devices/gnd.sym} 1800 -690 2 0 {name=l74 lab=GND}
N 1800 -610 1800 -590 {lab=qn}
C {devices/lab_pin.sym} 1800 -590 3 0 {name=p75 sig_type=std_logic lab=qn}
T {tail gate servo} -20 210 0 0 0.4 0.4 {}
C {devices/bsource.sym} 0 340 2 0 {name=Breference VAR=I FUNC="\{unit_tail_current\}*(temper+273.15)/300.15" m=1}
N 0 310 0 290 {lab=reference}
C {devices/lab_pin.sym} 0 290 1 0 {name=p17 sig_type=std_logic lab=reference}
N 0 370 0 390 {lab=GND}
C {devices/gnd.sym} 0 390 0 0 {name=l18 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 340 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=\{unit_tail_width\} l=\{unit_tail_length\} ng=\{unit_tail_fingers\} m=1}
N 180 310 180 290 {lab=reference}
C {devices/lab_pin.sym} 180 290 1 0 {name=p19 sig_type=std_logic lab=reference}
N 140 340 120 340 {lab=tail_bias}
C {devices/lab_pin.sym} 120 340 0 0 {name=p20 sig_type=std_logic lab=tail_bias}
N 180 370 180 390 {lab=GND}
C {devices/gnd.sym} 180 390 0 0 {name=l21 lab=GND}
N 180 340 200 340 {lab=GND}
N 200 340 200 360 {lab=GND}
C {devices/gnd.sym} 200 360 0 0 {name=l22 lab=GND}
C {devices/vsource_arith.sym} 460 340 0 0 {name=Eservo VOL="min(max(100*(v(reference)-v(tail_vds)),0),vdd)"}
N 460 310 460 290 {lab=tail_bias}
C {devices/lab_pin.sym} 460 290 1 0 {name=p23 sig_type=std_logic lab=tail_bias}
N 460 370 460 390 {lab=GND}
C {devices/gnd.sym} 460 390 0 0 {name=l24 lab=GND}
T {The servo output is clamped to 0..VCC. With a bare gain of 100 the first Newton steps
drive the gate tens of volts, and the operating point fails at fast_cold.} -20 430 0 0 0.25 0.25 {}
T {select drivers} 760 170 0 0 0.4 0.4 {}
T {Each select is fed through the driver's output resistance, as on the chip. Ideal sources
straight on the cascode bases give them a volt or more of Vbe in the first Newton steps of an
operating point, and the self-heating of the npn13G2 card then fails it at some corners.} 760 200 0 0 0.25 0.25 {}
C {devices/res.sym} 800 300 0 0 {name=Rpos value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 800 270 800 250 {lab=sel_pos}
C {devices/lab_pin.sym} 800 250 1 0 {name=p50 sig_type=std_logic lab=sel_pos}
N 800 330 800 370 {lab=pos_driver}
C {devices/lab_pin.sym} 800 350 0 0 {name=p51 sig_type=std_logic lab=pos_driver}
C {devices/vsource.sym} 800 400 0 0 {name=Vpos value="\{positive ? vdd - select_on_drop : select_off\}"}
N 800 430 800 450 {lab=GND}
C {devices/gnd.sym} 800 450 0 0 {name=l50 lab=GND}
C {devices/res.sym} 1000 300 0 0 {name=Rneg value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 1000 270 1000 250 {lab=sel_neg}
C {devices/lab_pin.sym} 1000 250 1 0 {name=p52 sig_type=std_logic lab=sel_neg}
N 1000 330 1000 370 {lab=neg_driver}
C {devices/lab_pin.sym} 1000 350 0 0 {name=p53 sig_type=std_logic lab=neg_driver}
C {devices/vsource.sym} 1000 400 0 0 {name=Vneg value="\{negative ? vdd - select_on_drop : select_off\}"}
N 1000 430 1000 450 {lab=GND}
C {devices/gnd.sym} 1000 450 0 0 {name=l51 lab=GND}
C {devices/res.sym} 1200 300 0 0 {name=Rdump value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 1200 270 1200 250 {lab=sel_dump}
C {devices/lab_pin.sym} 1200 250 1 0 {name=p54 sig_type=std_logic lab=sel_dump}
N 1200 330 1200 370 {lab=dump_driver}
C {devices/lab_pin.sym} 1200 350 0 0 {name=p55 sig_type=std_logic lab=dump_driver}
C {devices/vsource.sym} 1200 400 0 0 {name=Vdump value="\{dump ? vdd - select_on_drop : select_off\}"}
N 1200 430 1200 450 {lab=GND}
C {devices/gnd.sym} 1200 450 0 0 {name=l52 lab=GND}
C {qaf.sym} 1400 0 0 0 {name=qaf}
N 1300 -60 1280 -60 {lab=qaf_inp}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=p101 sig_type=std_logic lab=qaf_inp}
N 1300 -40 1280 -40 {lab=qaf_inn}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=p102 sig_type=std_logic lab=qaf_inn}
N 1500 -60 1520 -60 {lab=ip}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=p103 sig_type=std_logic lab=ip}
N 1500 -40 1520 -40 {lab=in}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=p104 sig_type=std_logic lab=in}
N 1500 40 1520 40 {lab=qp}
C {devices/lab_pin.sym} 1520 40 0 1 {name=p105 sig_type=std_logic lab=qp}
N 1500 60 1520 60 {lab=qn}
C {devices/lab_pin.sym} 1520 60 0 1 {name=p106 sig_type=std_logic lab=qn}
N 1400 100 1400 120 {lab=vss}
C {devices/lab_pin.sym} 1400 120 3 0 {name=p107 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1800 -200 0 0 {name=unit_i1}
N 1700 -280 1680 -280 {lab=ip}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=p108 sig_type=std_logic lab=ip}
N 1700 -260 1680 -260 {lab=in}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=p109 sig_type=std_logic lab=in}
N 1900 -280 1920 -280 {lab=outp}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=p110 sig_type=std_logic lab=outp}
N 1900 -260 1920 -260 {lab=outn}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=p111 sig_type=std_logic lab=outn}
N 1800 -340 1800 -360 {lab=vcc}
C {devices/lab_pin.sym} 1800 -360 1 0 {name=p112 sig_type=std_logic lab=vcc}
N 1700 -200 1680 -200 {lab=sel_pos}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=p113 sig_type=std_logic lab=sel_pos}
N 1700 -180 1680 -180 {lab=sel_neg}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=p114 sig_type=std_logic lab=sel_neg}
N 1700 -160 1680 -160 {lab=sel_dump}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=p115 sig_type=std_logic lab=sel_dump}
N 1700 -120 1680 -120 {lab=tail_bias}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=p116 sig_type=std_logic lab=tail_bias}
N 1800 -60 1800 -40 {lab=vss}
C {devices/lab_pin.sym} 1800 -40 3 0 {name=p117 sig_type=std_logic lab=vss}
C {vga_unit.sym} 2100 -200 0 0 {name=unit_i2}
N 2000 -280 1980 -280 {lab=ip}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=p118 sig_type=std_logic lab=ip}
N 2000 -260 1980 -260 {lab=in}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=p119 sig_type=std_logic lab=in}
N 2200 -280 2220 -280 {lab=outp}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=p120 sig_type=std_logic lab=outp}
N 2200 -260 2220 -260 {lab=outn}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=p121 sig_type=std_logic lab=outn}
N 2100 -340 2100 -360 {lab=vcc}
C {devices/lab_pin.sym} 2100 -360 1 0 {name=p122 sig_type=std_logic lab=vcc}
N 2000 -200 1980 -200 {lab=sel_pos}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=p123 sig_type=std_logic lab=sel_pos}
N 2000 -180 1980 -180 {lab=sel_neg}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=p124 sig_type=std_logic lab=sel_neg}
N 2000 -160 1980 -160 {lab=sel_dump}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=p125 sig_type=std_logic lab=sel_dump}
N 2000 -120 1980 -120 {lab=tail_bias}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=p126 sig_type=std_logic lab=tail_bias}
N 2100 -60 2100 -40 {lab=vss}
C {devices/lab_pin.sym} 2100 -40 3 0 {name=p127 sig_type=std_logic lab=vss}
C {vga_unit.sym} 2400 -200 0 0 {name=unit_i3}
N 2300 -280 2280 -280 {lab=ip}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=p128 sig_type=std_logic lab=ip}
N 2300 -260 2280 -260 {lab=in}
C {devices/lab_pin.sym} 2280 -260 0 0 {name=p129 sig_type=std_logic lab=in}
N 2500 -280 2520 -280 {lab=outp}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=p130 sig_type=std_logic lab=outp}
N 2500 -260 2520 -260 {lab=outn}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=p131 sig_type=std_logic lab=outn}
N 2400 -340 2400 -360 {lab=vcc}
C {devices/lab_pin.sym} 2400 -360 1 0 {name=p132 sig_type=std_logic lab=vcc}
N 2300 -200 2280 -200 {lab=sel_pos}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=p133 sig_type=std_logic lab=sel_pos}
N 2300 -180 2280 -180 {lab=sel_neg}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=p134 sig_type=std_logic lab=sel_neg}
N 2300 -160 2280 -160 {lab=sel_dump}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=p135 sig_type=std_logic lab=sel_dump}
N 2300 -120 2280 -120 {lab=tail_bias}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=p136 sig_type=std_logic lab=tail_bias}
N 2400 -60 2400 -40 {lab=vss}
C {devices/lab_pin.sym} 2400 -40 3 0 {name=p137 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1800 250 0 0 {name=unit_q1}
N 1700 170 1680 170 {lab=qp}
C {devices/lab_pin.sym} 1680 170 0 0 {name=p138 sig_type=std_logic lab=qp}
N 1700 190 1680 190 {lab=qn}
C {devices/lab_pin.sym} 1680 190 0 0 {name=p139 sig_type=std_logic lab=qn}
N 1900 170 1920 170 {lab=outp}
C {devices/lab_pin.sym} 1920 170 0 1 {name=p140 sig_type=std_logic lab=outp}
N 1900 190 1920 190 {lab=outn}
C {devices/lab_pin.sym} 1920 190 0 1 {name=p141 sig_type=std_logic lab=outn}
N 1800 110 1800 90 {lab=vcc}
C {devices/lab_pin.sym} 1800 90 1 0 {name=p142 sig_type=std_logic lab=vcc}
N 1700 250 1680 250 {lab=sel_pos}
C {devices/lab_pin.sym} 1680 250 0 0 {name=p143 sig_type=std_logic lab=sel_pos}
N 1700 270 1680 270 {lab=sel_neg}
C {devices/lab_pin.sym} 1680 270 0 0 {name=p144 sig_type=std_logic lab=sel_neg}
N 1700 290 1680 290 {lab=sel_dump}
C {devices/lab_pin.sym} 1680 290 0 0 {name=p145 sig_type=std_logic lab=sel_dump}
N 1700 330 1680 330 {lab=tail_bias}
C {devices/lab_pin.sym} 1680 330 0 0 {name=p146 sig_type=std_logic lab=tail_bias}
N 1800 390 1800 410 {lab=vss}
C {devices/lab_pin.sym} 1800 410 3 0 {name=p147 sig_type=std_logic lab=vss}
C {vga_unit.sym} 2100 250 0 0 {name=unit_q2}
N 2000 170 1980 170 {lab=qp}
C {devices/lab_pin.sym} 1980 170 0 0 {name=p148 sig_type=std_logic lab=qp}
N 2000 190 1980 190 {lab=qn}
C {devices/lab_pin.sym} 1980 190 0 0 {name=p149 sig_type=std_logic lab=qn}
N 2200 170 2220 170 {lab=outp}
C {devices/lab_pin.sym} 2220 170 0 1 {name=p150 sig_type=std_logic lab=outp}
N 2200 190 2220 190 {lab=outn}
C {devices/lab_pin.sym} 2220 190 0 1 {name=p151 sig_type=std_logic lab=outn}
N 2100 110 2100 90 {lab=vcc}
C {devices/lab_pin.sym} 2100 90 1 0 {name=p152 sig_type=std_logic lab=vcc}
N 2000 250 1980 250 {lab=sel_pos}
C {devices/lab_pin.sym} 1980 250 0 0 {name=p153 sig_type=std_logic lab=sel_pos}
N 2000 270 1980 270 {lab=sel_neg}
C {devices/lab_pin.sym} 1980 270 0 0 {name=p154 sig_type=std_logic lab=sel_neg}
N 2000 290 1980 290 {lab=sel_dump}
C {devices/lab_pin.sym} 1980 290 0 0 {name=p155 sig_type=std_logic lab=sel_dump}
N 2000 330 1980 330 {lab=tail_bias}
C {devices/lab_pin.sym} 1980 330 0 0 {name=p156 sig_type=std_logic lab=tail_bias}
N 2100 390 2100 410 {lab=vss}
C {devices/lab_pin.sym} 2100 410 3 0 {name=p157 sig_type=std_logic lab=vss}
C {vga_unit.sym} 2400 250 0 0 {name=unit_q3}
N 2300 170 2280 170 {lab=qp}
C {devices/lab_pin.sym} 2280 170 0 0 {name=p158 sig_type=std_logic lab=qp}
N 2300 190 2280 190 {lab=qn}
C {devices/lab_pin.sym} 2280 190 0 0 {name=p159 sig_type=std_logic lab=qn}
N 2500 170 2520 170 {lab=outp}
C {devices/lab_pin.sym} 2520 170 0 1 {name=p160 sig_type=std_logic lab=outp}
N 2500 190 2520 190 {lab=outn}
C {devices/lab_pin.sym} 2520 190 0 1 {name=p161 sig_type=std_logic lab=outn}
N 2400 110 2400 90 {lab=vcc}
C {devices/lab_pin.sym} 2400 90 1 0 {name=p162 sig_type=std_logic lab=vcc}
N 2300 250 2280 250 {lab=sel_pos}
C {devices/lab_pin.sym} 2280 250 0 0 {name=p163 sig_type=std_logic lab=sel_pos}
N 2300 270 2280 270 {lab=sel_neg}
C {devices/lab_pin.sym} 2280 270 0 0 {name=p164 sig_type=std_logic lab=sel_neg}
N 2300 290 2280 290 {lab=sel_dump}
C {devices/lab_pin.sym} 2280 290 0 0 {name=p165 sig_type=std_logic lab=sel_dump}
N 2300 330 2280 330 {lab=tail_bias}
C {devices/lab_pin.sym} 2280 330 0 0 {name=p166 sig_type=std_logic lab=tail_bias}
N 2400 390 2400 410 {lab=vss}
C {devices/lab_pin.sym} 2400 410 3 0 {name=p167 sig_type=std_logic lab=vss}
T {outputs held at VCC} 2800 -320 0 0 0.4 0.4 {}
C {devices/ammeter.sym} 2800 -180 0 0 {name=Voutp savecurrent=false}
N 2800 -210 2800 -230 {lab=vcc}
C {devices/lab_pin.sym} 2800 -230 1 0 {name=p41 sig_type=std_logic lab=vcc}
N 2800 -150 2800 -130 {lab=outp}
C {devices/lab_pin.sym} 2800 -130 3 0 {name=p42 sig_type=std_logic lab=outp}
C {devices/ammeter.sym} 2900 -180 0 0 {name=Voutn savecurrent=false}
N 2900 -210 2900 -230 {lab=vcc}
C {devices/lab_pin.sym} 2900 -230 1 0 {name=p43 sig_type=std_logic lab=vcc}
N 2900 -150 2900 -130 {lab=outn}
C {devices/lab_pin.sym} 2900 -130 3 0 {name=p44 sig_type=std_logic lab=outn}
C {devices/vsource.sym} 3020 -180 0 0 {name=Vvcc value=\{vdd\}}
N 3020 -210 3020 -230 {lab=vcc}
C {devices/lab_pin.sym} 3020 -230 1 0 {name=p45 sig_type=std_logic lab=vcc}
N 3020 -150 3020 -130 {lab=GND}
C {devices/gnd.sym} 3020 -130 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} 3020 100 0 0 {name=Vvss value=0}
N 3020 70 3020 50 {lab=vss}
C {devices/lab_pin.sym} 3020 50 1 0 {name=p47 sig_type=std_logic lab=vss}
N 3020 130 3020 150 {lab=GND}
C {devices/gnd.sym} 3020 150 0 0 {name=l48 lab=GND}
T {altbeam.checks.stability runs this bench for the unit cell on a copy of the unit netlist with an inductor
in series with each of its cap_cmim, scaled by branch_scale. Each pair of bases sees the rest of this
network as its source, so the admittance at a QAF output is the whole admittance at those bases.} 0 480 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 520 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/base_feed.spice
.param positive=1 negative=0 dump=0
.param branch_scale=1
.param ac_inp=0 ac_inn=0 ac_ip=0 ac_in=0 ac_qp=0 ac_qn=0
)"}
C {devices/code_shown.sym} 600 520 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
