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
C {devices/lab_pin.sym} 260 -30 1 0 {name=p5 sig_type=std_logic lab=code0_feed}
C {devices/lab_pin.sym} 260 30 3 0 {name=p6 sig_type=std_logic lab=bit0}
C {devices/vsource.sym} 260 120 0 0 {name=Vbit0 value=\{vdd_logic*(floor(code/1)-2*floor(code/2))\}}
C {devices/lab_pin.sym} 260 90 1 0 {name=p7 sig_type=std_logic lab=bit0}
C {devices/gnd.sym} 260 150 0 0 {name=l8 lab=GND}
C {devices/res.sym} 400 0 0 0 {name=Rcode1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 400 -30 1 0 {name=p9 sig_type=std_logic lab=code1_feed}
C {devices/lab_pin.sym} 400 30 3 0 {name=p10 sig_type=std_logic lab=bit1}
C {devices/vsource.sym} 400 120 0 0 {name=Vbit1 value=\{vdd_logic*(floor(code/2)-2*floor(code/4))\}}
C {devices/lab_pin.sym} 400 90 1 0 {name=p11 sig_type=std_logic lab=bit1}
C {devices/gnd.sym} 400 150 0 0 {name=l12 lab=GND}
C {devices/res.sym} 540 0 0 0 {name=Rcode2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 540 -30 1 0 {name=p13 sig_type=std_logic lab=code2_feed}
C {devices/lab_pin.sym} 540 30 3 0 {name=p14 sig_type=std_logic lab=bit2}
C {devices/vsource.sym} 540 120 0 0 {name=Vbit2 value=\{vdd_logic*(floor(code/4)-2*floor(code/8))\}}
C {devices/lab_pin.sym} 540 90 1 0 {name=p15 sig_type=std_logic lab=bit2}
C {devices/gnd.sym} 540 150 0 0 {name=l16 lab=GND}
C {devices/res.sym} 680 0 0 0 {name=Rcode3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 680 -30 1 0 {name=p17 sig_type=std_logic lab=code3_feed}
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
T {one AC source at each port} 1400 -360 0 0 0.4 0.4 {}
T {Each source sits between its port and a feed node that a large capacitor holds at AC ground,
so the operating point is the decoder's own and the source carries the port's current alone.} 1400 -330 0 0 0.25 0.25 {}
C {devices/vsource.sym} 1400 -160 0 0 {name=Vcode0 value="dc 0 ac \{ac_code0\}"}
C {devices/lab_pin.sym} 1400 -190 1 0 {name=p45 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1400 -130 3 0 {name=p46 sig_type=std_logic lab=code0_feed}
C {devices/capa.sym} 1400 -40 0 0 {name=Cblock_code0 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -70 1 0 {name=p47 sig_type=std_logic lab=code0_feed}
C {devices/gnd.sym} 1400 -10 0 0 {name=l48 lab=GND}
C {devices/vsource.sym} 1520 -160 0 0 {name=Vcode1 value="dc 0 ac \{ac_code1\}"}
C {devices/lab_pin.sym} 1520 -190 1 0 {name=p49 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1520 -130 3 0 {name=p50 sig_type=std_logic lab=code1_feed}
C {devices/capa.sym} 1520 -40 0 0 {name=Cblock_code1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1520 -70 1 0 {name=p51 sig_type=std_logic lab=code1_feed}
C {devices/gnd.sym} 1520 -10 0 0 {name=l52 lab=GND}
C {devices/vsource.sym} 1640 -160 0 0 {name=Vcode2 value="dc 0 ac \{ac_code2\}"}
C {devices/lab_pin.sym} 1640 -190 1 0 {name=p53 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1640 -130 3 0 {name=p54 sig_type=std_logic lab=code2_feed}
C {devices/capa.sym} 1640 -40 0 0 {name=Cblock_code2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 -70 1 0 {name=p55 sig_type=std_logic lab=code2_feed}
C {devices/gnd.sym} 1640 -10 0 0 {name=l56 lab=GND}
C {devices/vsource.sym} 1760 -160 0 0 {name=Vcode3 value="dc 0 ac \{ac_code3\}"}
C {devices/lab_pin.sym} 1760 -190 1 0 {name=p57 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1760 -130 3 0 {name=p58 sig_type=std_logic lab=code3_feed}
C {devices/capa.sym} 1760 -40 0 0 {name=Cblock_code3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 -70 1 0 {name=p59 sig_type=std_logic lab=code3_feed}
C {devices/gnd.sym} 1760 -10 0 0 {name=l60 lab=GND}
C {devices/vsource.sym} 1880 -160 0 0 {name=Vi_sel_pos1 value="dc 0 ac \{ac_i_sel_pos1\}"}
C {devices/lab_pin.sym} 1880 -190 1 0 {name=p61 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1880 -130 3 0 {name=p62 sig_type=std_logic lab=i_sel_pos1_feed}
C {devices/capa.sym} 1880 -40 0 0 {name=Cblock_i_sel_pos1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 -70 1 0 {name=p63 sig_type=std_logic lab=i_sel_pos1_feed}
C {devices/gnd.sym} 1880 -10 0 0 {name=l64 lab=GND}
C {devices/vsource.sym} 2000 -160 0 0 {name=Vi_sel_neg1 value="dc 0 ac \{ac_i_sel_neg1\}"}
C {devices/lab_pin.sym} 2000 -190 1 0 {name=p65 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 2000 -130 3 0 {name=p66 sig_type=std_logic lab=i_sel_neg1_feed}
C {devices/capa.sym} 2000 -40 0 0 {name=Cblock_i_sel_neg1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -70 1 0 {name=p67 sig_type=std_logic lab=i_sel_neg1_feed}
C {devices/gnd.sym} 2000 -10 0 0 {name=l68 lab=GND}
C {devices/vsource.sym} 2120 -160 0 0 {name=Vi_sel_dump1 value="dc 0 ac \{ac_i_sel_dump1\}"}
C {devices/lab_pin.sym} 2120 -190 1 0 {name=p69 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 2120 -130 3 0 {name=p70 sig_type=std_logic lab=i_sel_dump1_feed}
C {devices/capa.sym} 2120 -40 0 0 {name=Cblock_i_sel_dump1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2120 -70 1 0 {name=p71 sig_type=std_logic lab=i_sel_dump1_feed}
C {devices/gnd.sym} 2120 -10 0 0 {name=l72 lab=GND}
C {devices/vsource.sym} 2240 -160 0 0 {name=Vi_sel_pos2 value="dc 0 ac \{ac_i_sel_pos2\}"}
C {devices/lab_pin.sym} 2240 -190 1 0 {name=p73 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 2240 -130 3 0 {name=p74 sig_type=std_logic lab=i_sel_pos2_feed}
C {devices/capa.sym} 2240 -40 0 0 {name=Cblock_i_sel_pos2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2240 -70 1 0 {name=p75 sig_type=std_logic lab=i_sel_pos2_feed}
C {devices/gnd.sym} 2240 -10 0 0 {name=l76 lab=GND}
C {devices/vsource.sym} 2360 -160 0 0 {name=Vi_sel_neg2 value="dc 0 ac \{ac_i_sel_neg2\}"}
C {devices/lab_pin.sym} 2360 -190 1 0 {name=p77 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 2360 -130 3 0 {name=p78 sig_type=std_logic lab=i_sel_neg2_feed}
C {devices/capa.sym} 2360 -40 0 0 {name=Cblock_i_sel_neg2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2360 -70 1 0 {name=p79 sig_type=std_logic lab=i_sel_neg2_feed}
C {devices/gnd.sym} 2360 -10 0 0 {name=l80 lab=GND}
C {devices/vsource.sym} 2480 -160 0 0 {name=Vi_sel_dump2 value="dc 0 ac \{ac_i_sel_dump2\}"}
C {devices/lab_pin.sym} 2480 -190 1 0 {name=p81 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 2480 -130 3 0 {name=p82 sig_type=std_logic lab=i_sel_dump2_feed}
C {devices/capa.sym} 2480 -40 0 0 {name=Cblock_i_sel_dump2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2480 -70 1 0 {name=p83 sig_type=std_logic lab=i_sel_dump2_feed}
C {devices/gnd.sym} 2480 -10 0 0 {name=l84 lab=GND}
C {devices/vsource.sym} 2600 -160 0 0 {name=Vi_sel_pos3 value="dc 0 ac \{ac_i_sel_pos3\}"}
C {devices/lab_pin.sym} 2600 -190 1 0 {name=p85 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 2600 -130 3 0 {name=p86 sig_type=std_logic lab=i_sel_pos3_feed}
C {devices/capa.sym} 2600 -40 0 0 {name=Cblock_i_sel_pos3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 -70 1 0 {name=p87 sig_type=std_logic lab=i_sel_pos3_feed}
C {devices/gnd.sym} 2600 -10 0 0 {name=l88 lab=GND}
C {devices/vsource.sym} 1400 80 0 0 {name=Vi_sel_neg3 value="dc 0 ac \{ac_i_sel_neg3\}"}
C {devices/lab_pin.sym} 1400 50 1 0 {name=p89 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1400 110 3 0 {name=p90 sig_type=std_logic lab=i_sel_neg3_feed}
C {devices/capa.sym} 1400 200 0 0 {name=Cblock_i_sel_neg3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 170 1 0 {name=p91 sig_type=std_logic lab=i_sel_neg3_feed}
C {devices/gnd.sym} 1400 230 0 0 {name=l92 lab=GND}
C {devices/vsource.sym} 1520 80 0 0 {name=Vi_sel_dump3 value="dc 0 ac \{ac_i_sel_dump3\}"}
C {devices/lab_pin.sym} 1520 50 1 0 {name=p93 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 1520 110 3 0 {name=p94 sig_type=std_logic lab=i_sel_dump3_feed}
C {devices/capa.sym} 1520 200 0 0 {name=Cblock_i_sel_dump3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1520 170 1 0 {name=p95 sig_type=std_logic lab=i_sel_dump3_feed}
C {devices/gnd.sym} 1520 230 0 0 {name=l96 lab=GND}
C {devices/vsource.sym} 1640 80 0 0 {name=Vq_sel_pos1 value="dc 0 ac \{ac_q_sel_pos1\}"}
C {devices/lab_pin.sym} 1640 50 1 0 {name=p97 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1640 110 3 0 {name=p98 sig_type=std_logic lab=q_sel_pos1_feed}
C {devices/capa.sym} 1640 200 0 0 {name=Cblock_q_sel_pos1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 170 1 0 {name=p99 sig_type=std_logic lab=q_sel_pos1_feed}
C {devices/gnd.sym} 1640 230 0 0 {name=l100 lab=GND}
C {devices/vsource.sym} 1760 80 0 0 {name=Vq_sel_neg1 value="dc 0 ac \{ac_q_sel_neg1\}"}
C {devices/lab_pin.sym} 1760 50 1 0 {name=p101 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1760 110 3 0 {name=p102 sig_type=std_logic lab=q_sel_neg1_feed}
C {devices/capa.sym} 1760 200 0 0 {name=Cblock_q_sel_neg1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 170 1 0 {name=p103 sig_type=std_logic lab=q_sel_neg1_feed}
C {devices/gnd.sym} 1760 230 0 0 {name=l104 lab=GND}
C {devices/vsource.sym} 1880 80 0 0 {name=Vq_sel_dump1 value="dc 0 ac \{ac_q_sel_dump1\}"}
C {devices/lab_pin.sym} 1880 50 1 0 {name=p105 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1880 110 3 0 {name=p106 sig_type=std_logic lab=q_sel_dump1_feed}
C {devices/capa.sym} 1880 200 0 0 {name=Cblock_q_sel_dump1 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 170 1 0 {name=p107 sig_type=std_logic lab=q_sel_dump1_feed}
C {devices/gnd.sym} 1880 230 0 0 {name=l108 lab=GND}
C {devices/vsource.sym} 2000 80 0 0 {name=Vq_sel_pos2 value="dc 0 ac \{ac_q_sel_pos2\}"}
C {devices/lab_pin.sym} 2000 50 1 0 {name=p109 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 2000 110 3 0 {name=p110 sig_type=std_logic lab=q_sel_pos2_feed}
C {devices/capa.sym} 2000 200 0 0 {name=Cblock_q_sel_pos2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 170 1 0 {name=p111 sig_type=std_logic lab=q_sel_pos2_feed}
C {devices/gnd.sym} 2000 230 0 0 {name=l112 lab=GND}
C {devices/vsource.sym} 2120 80 0 0 {name=Vq_sel_neg2 value="dc 0 ac \{ac_q_sel_neg2\}"}
C {devices/lab_pin.sym} 2120 50 1 0 {name=p113 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 2120 110 3 0 {name=p114 sig_type=std_logic lab=q_sel_neg2_feed}
C {devices/capa.sym} 2120 200 0 0 {name=Cblock_q_sel_neg2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2120 170 1 0 {name=p115 sig_type=std_logic lab=q_sel_neg2_feed}
C {devices/gnd.sym} 2120 230 0 0 {name=l116 lab=GND}
C {devices/vsource.sym} 2240 80 0 0 {name=Vq_sel_dump2 value="dc 0 ac \{ac_q_sel_dump2\}"}
C {devices/lab_pin.sym} 2240 50 1 0 {name=p117 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 2240 110 3 0 {name=p118 sig_type=std_logic lab=q_sel_dump2_feed}
C {devices/capa.sym} 2240 200 0 0 {name=Cblock_q_sel_dump2 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2240 170 1 0 {name=p119 sig_type=std_logic lab=q_sel_dump2_feed}
C {devices/gnd.sym} 2240 230 0 0 {name=l120 lab=GND}
C {devices/vsource.sym} 2360 80 0 0 {name=Vq_sel_pos3 value="dc 0 ac \{ac_q_sel_pos3\}"}
C {devices/lab_pin.sym} 2360 50 1 0 {name=p121 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 2360 110 3 0 {name=p122 sig_type=std_logic lab=q_sel_pos3_feed}
C {devices/capa.sym} 2360 200 0 0 {name=Cblock_q_sel_pos3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2360 170 1 0 {name=p123 sig_type=std_logic lab=q_sel_pos3_feed}
C {devices/gnd.sym} 2360 230 0 0 {name=l124 lab=GND}
C {devices/vsource.sym} 2480 80 0 0 {name=Vq_sel_neg3 value="dc 0 ac \{ac_q_sel_neg3\}"}
C {devices/lab_pin.sym} 2480 50 1 0 {name=p125 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 2480 110 3 0 {name=p126 sig_type=std_logic lab=q_sel_neg3_feed}
C {devices/capa.sym} 2480 200 0 0 {name=Cblock_q_sel_neg3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2480 170 1 0 {name=p127 sig_type=std_logic lab=q_sel_neg3_feed}
C {devices/gnd.sym} 2480 230 0 0 {name=l128 lab=GND}
C {devices/vsource.sym} 2600 80 0 0 {name=Vq_sel_dump3 value="dc 0 ac \{ac_q_sel_dump3\}"}
C {devices/lab_pin.sym} 2600 50 1 0 {name=p129 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 2600 110 3 0 {name=p130 sig_type=std_logic lab=q_sel_dump3_feed}
C {devices/capa.sym} 2600 200 0 0 {name=Cblock_q_sel_dump3 m=1 value=1u footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 170 1 0 {name=p131 sig_type=std_logic lab=q_sel_dump3_feed}
C {devices/gnd.sym} 2600 230 0 0 {name=l132 lab=GND}
C {devices/code_shown.sym} 0 520 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.param code=0
.param ac_code0=0 ac_code1=0 ac_code2=0 ac_code3=0 ac_i_sel_pos1=0 ac_i_sel_neg1=0 ac_i_sel_dump1=0 ac_i_sel_pos2=0 ac_i_sel_neg2=0 ac_i_sel_dump2=0 ac_i_sel_pos3=0 ac_i_sel_neg3=0 ac_i_sel_dump3=0 ac_q_sel_pos1=0 ac_q_sel_neg1=0 ac_q_sel_dump1=0 ac_q_sel_pos2=0 ac_q_sel_neg2=0 ac_q_sel_dump2=0 ac_q_sel_pos3=0 ac_q_sel_neg3=0 ac_q_sel_dump3=0
)"}
C {devices/code_shown.sym} 600 520 0 0 {name=control only_toplevel=false value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
