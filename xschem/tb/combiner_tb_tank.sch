v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica base bias of the units, whose inputs sit at AC ground on it} -20 -160 0 0 0.4 0.4 {}
C {devices/bsource.sym} 0 0 0 0 {name=Breplica VAR=I FUNC="\{unit_collector_current\}*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 -30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 30 3 0 {name=p2 sig_type=std_logic lab=replica}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=\{unit_emitter_fingers\}}
C {devices/lab_pin.sym} 180 -30 1 0 {name=p3 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 140 0 0 0 {name=p4 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 180 30 3 0 {name=p5 sig_type=std_logic lab=tail_vds}
C {devices/gnd.sym} 180 0 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 300 0 0 0 {name=Vtail_vds value=\{unit_tail_vds\}}
C {devices/lab_pin.sym} 300 -30 1 0 {name=p7 sig_type=std_logic lab=tail_vds}
C {devices/gnd.sym} 300 30 0 0 {name=l8 lab=GND}
C {devices/vcvs.sym} 460 0 0 0 {name=Ebase value=1}
C {devices/lab_pin.sym} 460 -30 1 0 {name=p9 sig_type=std_logic lab=base}
C {devices/gnd.sym} 460 30 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 420 -20 0 0 {name=p11 sig_type=std_logic lab=replica}
C {devices/gnd.sym} 420 20 0 0 {name=l12 lab=GND}
T {unit tail gate servo} -20 210 0 0 0.4 0.4 {}
T {The servo serves op and AC runs only. Its loop has a right-half-plane pole through the tail
device's gate-drain capacitance, and in a transient it runs away between its clamps.} -20 240 0 0 0.25 0.25 {}
C {devices/bsource.sym} 0 340 0 0 {name=Breference VAR=I FUNC="\{unit_tail_current\}*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 310 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 0 370 3 0 {name=p14 sig_type=std_logic lab=reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 340 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=\{unit_tail_width\} l=\{unit_tail_length\} ng=\{unit_tail_fingers\} m=1}
C {devices/lab_pin.sym} 180 310 1 0 {name=p15 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 140 340 0 0 {name=p16 sig_type=std_logic lab=unit_tail_bias}
C {devices/gnd.sym} 180 370 0 0 {name=l17 lab=GND}
C {devices/gnd.sym} 180 340 0 0 {name=l18 lab=GND}
C {devices/vsource_arith.sym} 460 340 0 0 {name=Eservo VOL="min(max(100*(v(reference)-v(tail_vds)),0),vdd)"}
C {devices/lab_pin.sym} 460 310 1 0 {name=p19 sig_type=std_logic lab=unit_tail_bias}
C {devices/gnd.sym} 460 370 0 0 {name=l20 lab=GND}
T {PTAT reference of the corner} -420 540 0 0 0.4 0.4 {}
T {The rppd of the bias block's sizing at the same 1.0 V, so each reference takes its design
current times T/300.15 K times that rppd's typical value over its present one. The clamp
holds the first Newton steps, before the sense current is known.} -420 570 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 700 0 0 {name=Vptat value=1.0}
C {devices/lab_pin.sym} -400 670 1 0 {name=p21 sig_type=std_logic lab=ptat_top}
C {devices/gnd.sym} -400 730 0 0 {name=l22 lab=GND}
C {sg13g2_pr/rppd.sym} -260 700 0 0 {name=Rptat w=\{bias_rppd_width\} l=\{bias_rppd_length\} model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/gnd.sym} -260 670 0 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} -260 730 3 0 {name=p24 sig_type=std_logic lab=ptat_top}
T {selects of code 0} 780 -160 0 0 0.4 0.4 {}
T {The I VGA takes weight 3 and the Q VGA weight 0, so every I unit is on its positive select and
every Q unit on its dump select. Each select line has its own driver resistance.} 780 -130 0 0 0.25 0.25 {}
C {devices/vsource.sym} 800 0 0 0 {name=Von value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 800 -30 1 0 {name=p25 sig_type=std_logic lab=on_rail}
C {devices/gnd.sym} 800 30 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} 920 0 0 0 {name=Voff value=\{select_off\}}
C {devices/lab_pin.sym} 920 -30 1 0 {name=p27 sig_type=std_logic lab=off_rail}
C {devices/gnd.sym} 920 30 0 0 {name=l28 lab=GND}
C {devices/res.sym} 1080 0 0 0 {name=Rdriver_i_sel_pos1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1080 -30 1 0 {name=p29 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1080 30 3 0 {name=p30 sig_type=std_logic lab=on_rail}
C {devices/res.sym} 1200 0 0 0 {name=Rdriver_i_sel_neg1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1200 -30 1 0 {name=p31 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 1200 30 3 0 {name=p32 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1320 0 0 0 {name=Rdriver_i_sel_dump1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1320 -30 1 0 {name=p33 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 1320 30 3 0 {name=p34 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1440 0 0 0 {name=Rdriver_i_sel_pos2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1440 -30 1 0 {name=p35 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 1440 30 3 0 {name=p36 sig_type=std_logic lab=on_rail}
C {devices/res.sym} 1560 0 0 0 {name=Rdriver_i_sel_neg2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1560 -30 1 0 {name=p37 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 1560 30 3 0 {name=p38 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1680 0 0 0 {name=Rdriver_i_sel_dump2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1680 -30 1 0 {name=p39 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 1680 30 3 0 {name=p40 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1800 0 0 0 {name=Rdriver_i_sel_pos3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1800 -30 1 0 {name=p41 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 1800 30 3 0 {name=p42 sig_type=std_logic lab=on_rail}
C {devices/res.sym} 1920 0 0 0 {name=Rdriver_i_sel_neg3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1920 -30 1 0 {name=p43 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1920 30 3 0 {name=p44 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 2040 0 0 0 {name=Rdriver_i_sel_dump3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2040 -30 1 0 {name=p45 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 2040 30 3 0 {name=p46 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1080 200 0 0 {name=Rdriver_q_sel_pos1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1080 170 1 0 {name=p47 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1080 230 3 0 {name=p48 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1200 200 0 0 {name=Rdriver_q_sel_neg1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1200 170 1 0 {name=p49 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1200 230 3 0 {name=p50 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1320 200 0 0 {name=Rdriver_q_sel_dump1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1320 170 1 0 {name=p51 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1320 230 3 0 {name=p52 sig_type=std_logic lab=on_rail}
C {devices/res.sym} 1440 200 0 0 {name=Rdriver_q_sel_pos2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1440 170 1 0 {name=p53 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 1440 230 3 0 {name=p54 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1560 200 0 0 {name=Rdriver_q_sel_neg2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1560 170 1 0 {name=p55 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 1560 230 3 0 {name=p56 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1680 200 0 0 {name=Rdriver_q_sel_dump2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1680 170 1 0 {name=p57 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 1680 230 3 0 {name=p58 sig_type=std_logic lab=on_rail}
C {devices/res.sym} 1800 200 0 0 {name=Rdriver_q_sel_pos3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1800 170 1 0 {name=p59 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 1800 230 3 0 {name=p60 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 1920 200 0 0 {name=Rdriver_q_sel_neg3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1920 170 1 0 {name=p61 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 1920 230 3 0 {name=p62 sig_type=std_logic lab=off_rail}
C {devices/res.sym} 2040 200 0 0 {name=Rdriver_q_sel_dump3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2040 170 1 0 {name=p63 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 2040 230 3 0 {name=p64 sig_type=std_logic lab=on_rail}
T {combiner bias} -20 840 0 0 0.4 0.4 {}
T {Bench-only bias until the bias block exists. The tail gate comes from a servo that holds a
replica of the combiner's tail leg, carrying its tail current on the PTAT reference, at the designed Vds. The base
bias puts the tail leg at its designed Vds through a replica of one side of the pair, with its
degeneration resistor, carrying half that current.} -20 870 0 0 0.25 0.25 {}
C {devices/bsource.sym} 0 1000 0 0 {name=Bcombiner_tail VAR=I FUNC="\{combiner_tail_current\}*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 970 0 0 {name=l65 lab=GND}
C {devices/lab_pin.sym} 0 1030 3 0 {name=p66 sig_type=std_logic lab=combiner_reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=Mcombiner_tail model=sg13_lv_nmos spiceprefix=X w=\{combiner_tail_width\} l=\{combiner_tail_length\} ng=\{combiner_tail_fingers\} m=1}
C {devices/lab_pin.sym} 180 970 1 0 {name=p67 sig_type=std_logic lab=combiner_reference}
C {devices/lab_pin.sym} 140 1000 0 0 {name=p68 sig_type=std_logic lab=tail_bias}
C {devices/gnd.sym} 180 1030 0 0 {name=l69 lab=GND}
C {devices/vsource_arith.sym} 760 1000 0 0 {name=Ecombiner_servo VOL="0.6+10*(v(combiner_reference)-v(combiner_tail_vds))"}
C {devices/lab_pin.sym} 760 970 0 0 {name=pservo1 sig_type=std_logic lab=tail_bias}
C {devices/gnd.sym} 760 1030 0 0 {name=lservo2 lab=GND}
C {devices/gnd.sym} 180 1000 0 0 {name=l70 lab=GND}
C {devices/bsource.sym} 0 1200 0 0 {name=Bcombiner_replica VAR=I FUNC="\{combiner_tail_current\}/2*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 1170 0 0 {name=l71 lab=GND}
C {devices/lab_pin.sym} 0 1230 3 0 {name=p72 sig_type=std_logic lab=combiner_replica}
C {sg13g2_pr/npn13G2.sym} 160 1200 0 0 {name=Qcombiner_replica model=npn13G2 spiceprefix=X Nx=\{combiner_emitter_fingers\}}
C {devices/lab_pin.sym} 180 1170 1 0 {name=p73 sig_type=std_logic lab=combiner_replica}
C {devices/lab_pin.sym} 140 1200 0 0 {name=p74 sig_type=std_logic lab=combiner_replica}
C {devices/lab_pin.sym} 180 1230 3 0 {name=p75 sig_type=std_logic lab=combiner_emitter}
C {devices/gnd.sym} 180 1200 0 0 {name=l76 lab=GND}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=Rcombiner_replica w=\{combiner_degeneration_width\} l=\{combiner_degeneration_length\} model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1170 1 0 {name=p77 sig_type=std_logic lab=combiner_emitter}
C {devices/lab_pin.sym} 300 1230 3 0 {name=p78 sig_type=std_logic lab=combiner_tail_vds}
C {devices/vsource.sym} 420 1200 0 0 {name=Vcombiner_tail_vds value=\{combiner_tail_vds\}}
C {devices/lab_pin.sym} 420 1170 1 0 {name=p79 sig_type=std_logic lab=combiner_tail_vds}
C {devices/gnd.sym} 420 1230 0 0 {name=l80 lab=GND}
C {devices/vcvs.sym} 580 1200 0 0 {name=Ecombiner_base value=1}
C {devices/lab_pin.sym} 580 1170 1 0 {name=p81 sig_type=std_logic lab=base_bias}
C {devices/gnd.sym} 580 1230 0 0 {name=l82 lab=GND}
C {devices/lab_pin.sym} 540 1180 0 0 {name=p83 sig_type=std_logic lab=combiner_replica}
C {devices/gnd.sym} 540 1220 0 0 {name=l84 lab=GND}
T {cascode bias at the select-on level, following VCC, through the driver resistance} 880 900 0 0 0.25 0.25 {}
C {devices/vsource.sym} 900 1000 0 0 {name=Vcascode value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 900 970 1 0 {name=p85 sig_type=std_logic lab=cascode_rail}
C {devices/gnd.sym} 900 1030 0 0 {name=l86 lab=GND}
C {devices/res.sym} 1040 1000 0 0 {name=Rcascode value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1040 970 1 0 {name=p87 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 1040 1030 3 0 {name=p88 sig_type=std_logic lab=cascode_rail}
C {vga.sym} 1900 600 0 0 {name=vga_i}
C {devices/lab_pin.sym} 1800 460 0 0 {name=p89 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1800 480 0 0 {name=p90 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2000 460 0 1 {name=p91 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2000 480 0 1 {name=p92 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1900 420 1 0 {name=p93 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1800 500 0 0 {name=p94 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1800 520 0 0 {name=p95 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 1800 540 0 0 {name=p96 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 1800 560 0 0 {name=p97 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 1800 580 0 0 {name=p98 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 1800 600 0 0 {name=p99 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 1800 620 0 0 {name=p100 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 1800 640 0 0 {name=p101 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1800 660 0 0 {name=p102 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 1800 680 0 0 {name=p103 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1800 700 0 0 {name=p104 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1800 720 0 0 {name=p105 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1900 780 3 0 {name=p106 sig_type=std_logic lab=vss}
C {vga.sym} 1900 1100 0 0 {name=vga_q}
C {devices/lab_pin.sym} 1800 960 0 0 {name=p107 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1800 980 0 0 {name=p108 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2000 960 0 1 {name=p109 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2000 980 0 1 {name=p110 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1900 920 1 0 {name=p111 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=p112 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1800 1020 0 0 {name=p113 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=p114 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=p115 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 1800 1080 0 0 {name=p116 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=p117 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 1800 1120 0 0 {name=p118 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 1800 1140 0 0 {name=p119 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=p120 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 1800 1180 0 0 {name=p121 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=p122 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1800 1220 0 0 {name=p123 sig_type=std_logic lab=unit_tail_bias}
C {devices/lab_pin.sym} 1900 1280 3 0 {name=p124 sig_type=std_logic lab=vss}
C {combiner.sym} 2500 800 0 0 {name=dut}
C {devices/lab_pin.sym} 2400 720 0 0 {name=p125 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2400 740 0 0 {name=p126 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2600 720 0 1 {name=p127 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2600 740 0 1 {name=p128 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2500 660 1 0 {name=p129 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2400 800 0 0 {name=p130 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 2400 820 0 0 {name=p131 sig_type=std_logic lab=base_bias}
C {devices/lab_pin.sym} 2400 840 0 0 {name=p132 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2500 940 3 0 {name=p133 sig_type=std_logic lab=vss}
T {stated load, 50 ohm per side to AC ground} 2780 700 0 0 0.4 0.4 {}
C {devices/res.sym} 2800 800 0 0 {name=Rload_p value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2800 770 1 0 {name=p134 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 2800 830 0 0 {name=l135 lab=GND}
C {devices/res.sym} 2920 800 0 0 {name=Rload_n value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2920 770 1 0 {name=p136 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 2920 830 0 0 {name=l137 lab=GND}
T {differential probe current at the tank} 2380 420 0 0 0.4 0.4 {}
C {devices/isource.sym} 2400 560 0 0 {name=Itank value="dc 0 ac 1"}
C {devices/lab_pin.sym} 2400 530 1 0 {name=p138 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2400 590 3 0 {name=p139 sig_type=std_logic lab=tankp}
T {lone copy of the tank spiral, probed alike, whose admittance the node figures leave out} 2380 1250 0 0 0.25 0.25 {}
C {devices/isource.sym} 2400 1400 0 0 {name=Ispiral value="dc 0 ac 1"}
C {devices/lab_pin.sym} 2400 1370 1 0 {name=p140 sig_type=std_logic lab=spiral_n}
C {devices/lab_pin.sym} 2400 1430 3 0 {name=p141 sig_type=std_logic lab=spiral_p}
C {devices/vsource.sym} 3100 800 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 3100 770 1 0 {name=p142 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 3100 830 0 0 {name=l143 lab=GND}
C {devices/vsource.sym} 3220 800 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 3220 770 1 0 {name=p144 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 3220 830 0 0 {name=l145 lab=GND}
C {devices/code_shown.sym} 0 1500 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/vga.spice
XLspiral spiral_p vcc spiral_n vss inductor3 w=\{combiner_tank_width\} s=\{combiner_tank_space\} d=\{combiner_tank_diameter\} nr_r=\{combiner_tank_turns\}
.csparam frequency=\{f0\}
)"}
C {devices/code_shown.sym} 900 1500 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
