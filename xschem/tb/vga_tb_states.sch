v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica base bias, carried to the VGA bases through the QAF} -20 -160 0 0 0.4 0.4 {}
C {devices/bsource.sym} 0 0 0 0 {name=Breplica VAR=I FUNC="\{unit_collector_current\}*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 -30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=replica}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=\{unit_emitter_fingers\}}
C {devices/lab_pin.sym} 180 -30 0 0 {name=p3 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 140 0 0 0 {name=p4 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 180 30 0 0 {name=p5 sig_type=std_logic lab=tail_vds}
C {devices/gnd.sym} 180 0 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 300 100 0 0 {name=Vtail_vds value=\{unit_tail_vds\}}
C {devices/lab_pin.sym} 300 70 0 0 {name=p7 sig_type=std_logic lab=tail_vds}
C {devices/gnd.sym} 300 130 0 0 {name=l8 lab=GND}
C {devices/vcvs.sym} 460 0 0 0 {name=Ebase value=1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=p9 sig_type=std_logic lab=base}
C {devices/gnd.sym} 460 30 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 420 -20 0 0 {name=p11 sig_type=std_logic lab=replica}
C {devices/gnd.sym} 420 20 0 0 {name=l12 lab=GND}
T {100 ohm differential source} 560 -160 0 0 0.4 0.4 {}
C {devices/vsource.sym} 600 0 0 0 {name=Vinp value="dc 0 ac \{tuned ? 0.5 : 0\}"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p13 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=p14 sig_type=std_logic lab=base}
C {devices/res.sym} 600 -120 0 0 {name=Rsource_p value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -150 0 0 {name=p15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 600 -90 0 0 {name=p16 sig_type=std_logic lab=source_p}
C {devices/vsource.sym} 720 0 0 0 {name=Vinn value="dc 0 ac \{tuned ? 0.5 : 0\} 180"}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p17 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 720 30 0 0 {name=p18 sig_type=std_logic lab=base}
C {devices/res.sym} 720 -120 0 0 {name=Rsource_n value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 720 -150 0 0 {name=p19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -90 0 0 {name=p20 sig_type=std_logic lab=source_n}
T {tail gate servo} -20 210 0 0 0.4 0.4 {}
C {devices/bsource.sym} 0 340 0 0 {name=Breference VAR=I FUNC="\{unit_tail_current\}*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 310 0 0 {name=l21 lab=GND}
C {devices/lab_pin.sym} 0 370 0 0 {name=p22 sig_type=std_logic lab=reference}
C {devices/vsource.sym} -300 260 0 0 {name=Vptat value=1.0}
C {devices/lab_pin.sym} -300 230 0 0 {name=p23 sig_type=std_logic lab=ptat_top}
C {devices/gnd.sym} -300 290 0 0 {name=l24 lab=GND}
C {sg13g2_pr/rppd.sym} -160 260 0 0 {name=Rptat w=\{bias_rppd_width\} l=\{bias_rppd_length\} model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/gnd.sym} -160 230 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} -160 290 0 0 {name=p26 sig_type=std_logic lab=ptat_top}
T {PTAT reference of the corner: the rppd of the bias block's sizing at the same 1.0 V,
so the tails take the design current times T/300.15 K times its typical over its present value.
The clamp holds the first Newton steps, before the sense current is known.} -320 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 340 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=\{unit_tail_width\} l=\{unit_tail_length\} ng=\{unit_tail_fingers\} m=1}
C {devices/lab_pin.sym} 180 310 0 0 {name=p27 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 140 340 0 0 {name=p28 sig_type=std_logic lab=tail_bias}
C {devices/gnd.sym} 180 370 0 0 {name=l29 lab=GND}
C {devices/gnd.sym} 180 340 0 0 {name=l30 lab=GND}
C {devices/vsource_arith.sym} 460 340 0 0 {name=Eservo VOL="min(max(100*(v(reference)-v(tail_vds)),0),vdd)"}
C {devices/lab_pin.sym} 460 310 0 0 {name=p31 sig_type=std_logic lab=tail_bias}
C {devices/gnd.sym} 460 370 0 0 {name=l32 lab=GND}
T {The servo serves op and AC runs only. Its loop has a right-half-plane pole through the tail
device's gate-drain capacitance, and in a transient it runs away between its clamps.} -20 430 0 0 0.25 0.25 {}
C {qaf.sym} 1400 0 0 0 {name=qaf}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=p33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=p34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=p35 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=p36 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 40 0 1 {name=p37 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1500 60 0 1 {name=p38 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1400 100 0 0 {name=p39 sig_type=std_logic lab=vss}
C {vga.sym} 1900 -300 0 0 {name=vga_i}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=p40 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=p41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2000 -440 0 1 {name=p42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=p43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 -480 0 0 {name=p44 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=p46 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1800 -380 0 0 {name=p47 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 1800 -360 0 0 {name=p48 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=p49 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1800 -340 0 0 {name=p50 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 1800 -320 0 0 {name=p51 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=p52 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=p53 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=p54 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 1800 -260 0 0 {name=p55 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1800 -240 0 0 {name=p56 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=p57 sig_type=std_logic lab=tail_bias}
C {vga.sym} 1900 300 0 0 {name=vga_q}
C {devices/lab_pin.sym} 1800 160 0 0 {name=p58 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1800 180 0 0 {name=p59 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2000 160 0 1 {name=p60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2000 180 0 1 {name=p61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 120 0 0 {name=p62 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 480 0 0 {name=p63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 200 0 0 {name=p64 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=p65 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1800 240 0 0 {name=p66 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1800 380 0 0 {name=p67 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1800 260 0 0 {name=p68 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 1800 280 0 0 {name=p69 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 1800 300 0 0 {name=p70 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 1800 400 0 0 {name=p71 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1800 320 0 0 {name=p72 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 1800 340 0 0 {name=p73 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 1800 360 0 0 {name=p74 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 1800 420 0 0 {name=p75 sig_type=std_logic lab=tail_bias}
T {decoder at VDD logic, code stepped by alterparam} 2600 -560 0 0 0.4 0.4 {}
C {decoder.sym} 2800 -200 0 0 {name=decoder}
C {devices/lab_pin.sym} 2700 -380 0 0 {name=p76 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 2700 -360 0 0 {name=p77 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2700 -340 0 0 {name=p78 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2700 -320 0 0 {name=p79 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2900 -380 0 1 {name=p80 sig_type=std_logic lab=i_sel_pos1_logic}
C {devices/lab_pin.sym} 2900 -360 0 1 {name=p81 sig_type=std_logic lab=i_sel_neg1_logic}
C {devices/lab_pin.sym} 2900 -340 0 1 {name=p82 sig_type=std_logic lab=i_sel_dump1_logic}
C {devices/lab_pin.sym} 2900 -320 0 1 {name=p83 sig_type=std_logic lab=i_sel_pos2_logic}
C {devices/lab_pin.sym} 2900 -300 0 1 {name=p84 sig_type=std_logic lab=i_sel_neg2_logic}
C {devices/lab_pin.sym} 2900 -280 0 1 {name=p85 sig_type=std_logic lab=i_sel_dump2_logic}
C {devices/lab_pin.sym} 2900 -260 0 1 {name=p86 sig_type=std_logic lab=i_sel_pos3_logic}
C {devices/lab_pin.sym} 2900 -240 0 1 {name=p87 sig_type=std_logic lab=i_sel_neg3_logic}
C {devices/lab_pin.sym} 2900 -220 0 1 {name=p88 sig_type=std_logic lab=i_sel_dump3_logic}
C {devices/lab_pin.sym} 2900 -200 0 1 {name=p89 sig_type=std_logic lab=q_sel_pos1_logic}
C {devices/lab_pin.sym} 2900 -180 0 1 {name=p90 sig_type=std_logic lab=q_sel_neg1_logic}
C {devices/lab_pin.sym} 2900 -160 0 1 {name=p91 sig_type=std_logic lab=q_sel_dump1_logic}
C {devices/lab_pin.sym} 2900 -140 0 1 {name=p92 sig_type=std_logic lab=q_sel_pos2_logic}
C {devices/lab_pin.sym} 2900 -120 0 1 {name=p93 sig_type=std_logic lab=q_sel_neg2_logic}
C {devices/lab_pin.sym} 2900 -100 0 1 {name=p94 sig_type=std_logic lab=q_sel_dump2_logic}
C {devices/lab_pin.sym} 2900 -80 0 1 {name=p95 sig_type=std_logic lab=q_sel_pos3_logic}
C {devices/lab_pin.sym} 2900 -60 0 1 {name=p96 sig_type=std_logic lab=q_sel_neg3_logic}
C {devices/lab_pin.sym} 2900 -40 0 1 {name=p97 sig_type=std_logic lab=q_sel_dump3_logic}
C {devices/lab_pin.sym} 2800 -420 0 0 {name=p98 sig_type=std_logic lab=logic_vdd}
C {devices/lab_pin.sym} 2800 20 0 0 {name=p99 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 2400 -700 0 0 {name=Vcode0 value=\{vdd_logic*(floor(code/1)-2*floor(code/2))\}}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=p100 sig_type=std_logic lab=code0}
C {devices/gnd.sym} 2400 -670 0 0 {name=l101 lab=GND}
C {devices/vsource.sym} 2520 -700 0 0 {name=Vcode1 value=\{vdd_logic*(floor(code/2)-2*floor(code/4))\}}
C {devices/lab_pin.sym} 2520 -730 0 0 {name=p102 sig_type=std_logic lab=code1}
C {devices/gnd.sym} 2520 -670 0 0 {name=l103 lab=GND}
C {devices/vsource.sym} 2640 -700 0 0 {name=Vcode2 value=\{vdd_logic*(floor(code/4)-2*floor(code/8))\}}
C {devices/lab_pin.sym} 2640 -730 0 0 {name=p104 sig_type=std_logic lab=code2}
C {devices/gnd.sym} 2640 -670 0 0 {name=l105 lab=GND}
C {devices/vsource.sym} 2760 -700 0 0 {name=Vcode3 value=\{vdd_logic*(floor(code/8)-2*floor(code/16))\}}
C {devices/lab_pin.sym} 2760 -730 0 0 {name=p106 sig_type=std_logic lab=code3}
C {devices/gnd.sym} 2760 -670 0 0 {name=l107 lab=GND}
C {devices/vsource.sym} 2900 -700 0 0 {name=Vlogic value=\{vdd_logic\}}
C {devices/lab_pin.sym} 2900 -730 0 0 {name=p108 sig_type=std_logic lab=logic_vdd}
C {devices/gnd.sym} 2900 -670 0 0 {name=l109 lab=GND}
T {select drivers} 3300 -560 0 0 0.4 0.4 {}
T {Bench-only level translation from the decoder's VDD logic to the select rails of the sizing,
the on rail a fixed drop below VCC and the off rail at its level, through the driver resistance
of the stability bench.} 3300 -530 0 0 0.25 0.25 {}
C {devices/bsource.sym} 3300 -300 0 0 {name=Bshift_i_sel_pos1 VAR=V FUNC="select_off+v(i_sel_pos1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3300 -330 0 0 {name=p110 sig_type=std_logic lab=i_sel_pos1_driver}
C {devices/gnd.sym} 3300 -270 0 0 {name=l111 lab=GND}
C {devices/res.sym} 3300 -180 0 0 {name=Rdriver_i_sel_pos1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3300 -210 0 0 {name=p112 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 3300 -150 0 0 {name=p113 sig_type=std_logic lab=i_sel_pos1_driver}
C {devices/bsource.sym} 3460 -300 0 0 {name=Bshift_i_sel_neg1 VAR=V FUNC="select_off+v(i_sel_neg1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3460 -330 0 0 {name=p114 sig_type=std_logic lab=i_sel_neg1_driver}
C {devices/gnd.sym} 3460 -270 0 0 {name=l115 lab=GND}
C {devices/res.sym} 3460 -180 0 0 {name=Rdriver_i_sel_neg1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3460 -210 0 0 {name=p116 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 3460 -150 0 0 {name=p117 sig_type=std_logic lab=i_sel_neg1_driver}
C {devices/bsource.sym} 3620 -300 0 0 {name=Bshift_i_sel_dump1 VAR=V FUNC="select_off+v(i_sel_dump1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=p118 sig_type=std_logic lab=i_sel_dump1_driver}
C {devices/gnd.sym} 3620 -270 0 0 {name=l119 lab=GND}
C {devices/res.sym} 3620 -180 0 0 {name=Rdriver_i_sel_dump1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3620 -210 0 0 {name=p120 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 3620 -150 0 0 {name=p121 sig_type=std_logic lab=i_sel_dump1_driver}
C {devices/bsource.sym} 3780 -300 0 0 {name=Bshift_i_sel_pos2 VAR=V FUNC="select_off+v(i_sel_pos2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3780 -330 0 0 {name=p122 sig_type=std_logic lab=i_sel_pos2_driver}
C {devices/gnd.sym} 3780 -270 0 0 {name=l123 lab=GND}
C {devices/res.sym} 3780 -180 0 0 {name=Rdriver_i_sel_pos2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3780 -210 0 0 {name=p124 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=p125 sig_type=std_logic lab=i_sel_pos2_driver}
C {devices/bsource.sym} 3940 -300 0 0 {name=Bshift_i_sel_neg2 VAR=V FUNC="select_off+v(i_sel_neg2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3940 -330 0 0 {name=p126 sig_type=std_logic lab=i_sel_neg2_driver}
C {devices/gnd.sym} 3940 -270 0 0 {name=l127 lab=GND}
C {devices/res.sym} 3940 -180 0 0 {name=Rdriver_i_sel_neg2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3940 -210 0 0 {name=p128 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 3940 -150 0 0 {name=p129 sig_type=std_logic lab=i_sel_neg2_driver}
C {devices/bsource.sym} 4100 -300 0 0 {name=Bshift_i_sel_dump2 VAR=V FUNC="select_off+v(i_sel_dump2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4100 -330 0 0 {name=p130 sig_type=std_logic lab=i_sel_dump2_driver}
C {devices/gnd.sym} 4100 -270 0 0 {name=l131 lab=GND}
C {devices/res.sym} 4100 -180 0 0 {name=Rdriver_i_sel_dump2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4100 -210 0 0 {name=p132 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 4100 -150 0 0 {name=p133 sig_type=std_logic lab=i_sel_dump2_driver}
C {devices/bsource.sym} 4260 -300 0 0 {name=Bshift_i_sel_pos3 VAR=V FUNC="select_off+v(i_sel_pos3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4260 -330 0 0 {name=p134 sig_type=std_logic lab=i_sel_pos3_driver}
C {devices/gnd.sym} 4260 -270 0 0 {name=l135 lab=GND}
C {devices/res.sym} 4260 -180 0 0 {name=Rdriver_i_sel_pos3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4260 -210 0 0 {name=p136 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 4260 -150 0 0 {name=p137 sig_type=std_logic lab=i_sel_pos3_driver}
C {devices/bsource.sym} 4420 -300 0 0 {name=Bshift_i_sel_neg3 VAR=V FUNC="select_off+v(i_sel_neg3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4420 -330 0 0 {name=p138 sig_type=std_logic lab=i_sel_neg3_driver}
C {devices/gnd.sym} 4420 -270 0 0 {name=l139 lab=GND}
C {devices/res.sym} 4420 -180 0 0 {name=Rdriver_i_sel_neg3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4420 -210 0 0 {name=p140 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 4420 -150 0 0 {name=p141 sig_type=std_logic lab=i_sel_neg3_driver}
C {devices/bsource.sym} 4580 -300 0 0 {name=Bshift_i_sel_dump3 VAR=V FUNC="select_off+v(i_sel_dump3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4580 -330 0 0 {name=p142 sig_type=std_logic lab=i_sel_dump3_driver}
C {devices/gnd.sym} 4580 -270 0 0 {name=l143 lab=GND}
C {devices/res.sym} 4580 -180 0 0 {name=Rdriver_i_sel_dump3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4580 -210 0 0 {name=p144 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 4580 -150 0 0 {name=p145 sig_type=std_logic lab=i_sel_dump3_driver}
C {devices/bsource.sym} 3300 0 0 0 {name=Bshift_q_sel_pos1 VAR=V FUNC="select_off+v(q_sel_pos1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=p146 sig_type=std_logic lab=q_sel_pos1_driver}
C {devices/gnd.sym} 3300 30 0 0 {name=l147 lab=GND}
C {devices/res.sym} 3300 120 0 0 {name=Rdriver_q_sel_pos1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3300 90 0 0 {name=p148 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 3300 150 0 0 {name=p149 sig_type=std_logic lab=q_sel_pos1_driver}
C {devices/bsource.sym} 3460 0 0 0 {name=Bshift_q_sel_neg1 VAR=V FUNC="select_off+v(q_sel_neg1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3460 -30 0 0 {name=p150 sig_type=std_logic lab=q_sel_neg1_driver}
C {devices/gnd.sym} 3460 30 0 0 {name=l151 lab=GND}
C {devices/res.sym} 3460 120 0 0 {name=Rdriver_q_sel_neg1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3460 90 0 0 {name=p152 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 3460 150 0 0 {name=p153 sig_type=std_logic lab=q_sel_neg1_driver}
C {devices/bsource.sym} 3620 0 0 0 {name=Bshift_q_sel_dump1 VAR=V FUNC="select_off+v(q_sel_dump1_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=p154 sig_type=std_logic lab=q_sel_dump1_driver}
C {devices/gnd.sym} 3620 30 0 0 {name=l155 lab=GND}
C {devices/res.sym} 3620 120 0 0 {name=Rdriver_q_sel_dump1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3620 90 0 0 {name=p156 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 3620 150 0 0 {name=p157 sig_type=std_logic lab=q_sel_dump1_driver}
C {devices/bsource.sym} 3780 0 0 0 {name=Bshift_q_sel_pos2 VAR=V FUNC="select_off+v(q_sel_pos2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3780 -30 0 0 {name=p158 sig_type=std_logic lab=q_sel_pos2_driver}
C {devices/gnd.sym} 3780 30 0 0 {name=l159 lab=GND}
C {devices/res.sym} 3780 120 0 0 {name=Rdriver_q_sel_pos2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3780 90 0 0 {name=p160 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 3780 150 0 0 {name=p161 sig_type=std_logic lab=q_sel_pos2_driver}
C {devices/bsource.sym} 3940 0 0 0 {name=Bshift_q_sel_neg2 VAR=V FUNC="select_off+v(q_sel_neg2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 3940 -30 0 0 {name=p162 sig_type=std_logic lab=q_sel_neg2_driver}
C {devices/gnd.sym} 3940 30 0 0 {name=l163 lab=GND}
C {devices/res.sym} 3940 120 0 0 {name=Rdriver_q_sel_neg2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3940 90 0 0 {name=p164 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 3940 150 0 0 {name=p165 sig_type=std_logic lab=q_sel_neg2_driver}
C {devices/bsource.sym} 4100 0 0 0 {name=Bshift_q_sel_dump2 VAR=V FUNC="select_off+v(q_sel_dump2_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=p166 sig_type=std_logic lab=q_sel_dump2_driver}
C {devices/gnd.sym} 4100 30 0 0 {name=l167 lab=GND}
C {devices/res.sym} 4100 120 0 0 {name=Rdriver_q_sel_dump2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4100 90 0 0 {name=p168 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 4100 150 0 0 {name=p169 sig_type=std_logic lab=q_sel_dump2_driver}
C {devices/bsource.sym} 4260 0 0 0 {name=Bshift_q_sel_pos3 VAR=V FUNC="select_off+v(q_sel_pos3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4260 -30 0 0 {name=p170 sig_type=std_logic lab=q_sel_pos3_driver}
C {devices/gnd.sym} 4260 30 0 0 {name=l171 lab=GND}
C {devices/res.sym} 4260 120 0 0 {name=Rdriver_q_sel_pos3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4260 90 0 0 {name=p172 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 4260 150 0 0 {name=p173 sig_type=std_logic lab=q_sel_pos3_driver}
C {devices/bsource.sym} 4420 0 0 0 {name=Bshift_q_sel_neg3 VAR=V FUNC="select_off+v(q_sel_neg3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=p174 sig_type=std_logic lab=q_sel_neg3_driver}
C {devices/gnd.sym} 4420 30 0 0 {name=l175 lab=GND}
C {devices/res.sym} 4420 120 0 0 {name=Rdriver_q_sel_neg3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4420 90 0 0 {name=p176 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 4420 150 0 0 {name=p177 sig_type=std_logic lab=q_sel_neg3_driver}
C {devices/bsource.sym} 4580 0 0 0 {name=Bshift_q_sel_dump3 VAR=V FUNC="select_off+v(q_sel_dump3_logic)/vdd_logic*(vdd-select_on_drop-select_off)" m=1}
C {devices/lab_pin.sym} 4580 -30 0 0 {name=p178 sig_type=std_logic lab=q_sel_dump3_driver}
C {devices/gnd.sym} 4580 30 0 0 {name=l179 lab=GND}
C {devices/res.sym} 4580 120 0 0 {name=Rdriver_q_sel_dump3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4580 90 0 0 {name=p180 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 4580 150 0 0 {name=p181 sig_type=std_logic lab=q_sel_dump3_driver}
T {ideal bench load, tuned at f0 on the node capacitance that the bench measures} 1700 560 0 0 0.4 0.4 {}
C {devices/ind.sym} 1800 700 0 0 {name=Lload_p value="\{tuned ? load_l : 1\}" m=1}
C {devices/lab_pin.sym} 1800 670 0 0 {name=p182 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1800 730 0 0 {name=p183 sig_type=std_logic lab=outp}
C {devices/res.sym} 1920 700 0 0 {name=Rload_p value="\{tuned ? load_ohm : 1e9\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1920 670 0 0 {name=p184 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1920 730 0 0 {name=p185 sig_type=std_logic lab=outp}
C {devices/ind.sym} 2100 700 0 0 {name=Lload_n value="\{tuned ? load_l : 1\}" m=1}
C {devices/lab_pin.sym} 2100 670 0 0 {name=p186 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2100 730 0 0 {name=p187 sig_type=std_logic lab=outn}
C {devices/res.sym} 2220 700 0 0 {name=Rload_n value="\{tuned ? load_ohm : 1e9\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2220 670 0 0 {name=p188 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2220 730 0 0 {name=p189 sig_type=std_logic lab=outn}
C {devices/isource.sym} 2400 700 0 0 {name=Iprobe value="dc 0 ac \{tuned ? 0 : 1\}"}
C {devices/lab_pin.sym} 2400 670 0 0 {name=p190 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2400 730 0 0 {name=p191 sig_type=std_logic lab=outp}
C {devices/vsource.sym} 2700 700 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 2700 670 0 0 {name=p192 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 2700 730 0 0 {name=l193 lab=GND}
C {devices/vsource.sym} 2820 700 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 2820 670 0 0 {name=p194 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 2820 730 0 0 {name=l195 lab=GND}
C {devices/code_shown.sym} 0 900 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/vga.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/decoder.spice
.param code=0 tuned=0 load_l=1 load_ohm=200
.csparam frequency=\{f0\}
.csparam supply=\{vdd\}
.csparam logic_supply=\{vdd_logic\}
)"}
C {devices/code_shown.sym} 900 900 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
