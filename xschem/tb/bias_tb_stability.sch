v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias cell, each output on its own sense} -20 -260 0 0 0.4 0.4 {}
C {bias.sym} 200 0 0 0 {name=dut}
C {devices/lab_pin.sym} 200 -160 0 0 {name=p1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 160 0 0 {name=p2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 0 0 0 {name=p3 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 300 -100 1 0 {name=p4 sig_type=std_logic lab=i_tail1}
C {devices/lab_pin.sym} 300 -80 1 0 {name=p5 sig_type=std_logic lab=i_tail2}
C {devices/lab_pin.sym} 300 -60 1 0 {name=p6 sig_type=std_logic lab=i_tail3}
C {devices/lab_pin.sym} 300 -40 1 0 {name=p7 sig_type=std_logic lab=q_tail1}
C {devices/lab_pin.sym} 300 -20 1 0 {name=p8 sig_type=std_logic lab=q_tail2}
C {devices/lab_pin.sym} 300 0 1 0 {name=p9 sig_type=std_logic lab=q_tail3}
C {devices/lab_pin.sym} 300 20 1 0 {name=p10 sig_type=std_logic lab=combiner_tail}
C {devices/lab_pin.sym} 300 40 1 0 {name=p11 sig_type=std_logic lab=combiner_cascode}
C {devices/lab_pin.sym} 300 60 1 0 {name=p12 sig_type=std_logic lab=combiner_base}
C {devices/lab_pin.sym} 300 80 1 0 {name=p13 sig_type=std_logic lab=unit_base}
T {one AC current into each load node, the cell's current read by its sense} 500 -460 0 0 0.4 0.4 {}
C {devices/ammeter.sym} 520 -300 0 0 {name=Vi_tail1 savecurrent=false}
C {devices/lab_pin.sym} 520 -330 0 0 {name=p14 sig_type=std_logic lab=i_tail1_load}
C {devices/lab_pin.sym} 520 -270 0 0 {name=p15 sig_type=std_logic lab=i_tail1}
C {devices/isource.sym} 520 -380 0 0 {name=Ii_tail1 value="dc 0 ac \{ac_i_tail1\}"}
C {devices/gnd.sym} 520 -410 2 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} 520 -350 0 0 {name=p17 sig_type=std_logic lab=i_tail1_load}
C {devices/ammeter.sym} 640 -300 0 0 {name=Vi_tail2 savecurrent=false}
C {devices/lab_pin.sym} 640 -330 0 0 {name=p18 sig_type=std_logic lab=i_tail2_load}
C {devices/lab_pin.sym} 640 -270 0 0 {name=p19 sig_type=std_logic lab=i_tail2}
C {devices/isource.sym} 640 -380 0 0 {name=Ii_tail2 value="dc 0 ac \{ac_i_tail2\}"}
C {devices/gnd.sym} 640 -410 2 0 {name=l20 lab=GND}
C {devices/lab_pin.sym} 640 -350 0 0 {name=p21 sig_type=std_logic lab=i_tail2_load}
C {devices/ammeter.sym} 760 -300 0 0 {name=Vi_tail3 savecurrent=false}
C {devices/lab_pin.sym} 760 -330 0 0 {name=p22 sig_type=std_logic lab=i_tail3_load}
C {devices/lab_pin.sym} 760 -270 0 0 {name=p23 sig_type=std_logic lab=i_tail3}
C {devices/isource.sym} 760 -380 0 0 {name=Ii_tail3 value="dc 0 ac \{ac_i_tail3\}"}
C {devices/gnd.sym} 760 -410 2 0 {name=l24 lab=GND}
C {devices/lab_pin.sym} 760 -350 0 0 {name=p25 sig_type=std_logic lab=i_tail3_load}
C {devices/ammeter.sym} 880 -300 0 0 {name=Vq_tail1 savecurrent=false}
C {devices/lab_pin.sym} 880 -330 0 0 {name=p26 sig_type=std_logic lab=q_tail1_load}
C {devices/lab_pin.sym} 880 -270 0 0 {name=p27 sig_type=std_logic lab=q_tail1}
C {devices/isource.sym} 880 -380 0 0 {name=Iq_tail1 value="dc 0 ac \{ac_q_tail1\}"}
C {devices/gnd.sym} 880 -410 2 0 {name=l28 lab=GND}
C {devices/lab_pin.sym} 880 -350 0 0 {name=p29 sig_type=std_logic lab=q_tail1_load}
C {devices/ammeter.sym} 1000 -300 0 0 {name=Vq_tail2 savecurrent=false}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=p30 sig_type=std_logic lab=q_tail2_load}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=p31 sig_type=std_logic lab=q_tail2}
C {devices/isource.sym} 1000 -380 0 0 {name=Iq_tail2 value="dc 0 ac \{ac_q_tail2\}"}
C {devices/gnd.sym} 1000 -410 2 0 {name=l32 lab=GND}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=p33 sig_type=std_logic lab=q_tail2_load}
C {devices/ammeter.sym} 1120 -300 0 0 {name=Vq_tail3 savecurrent=false}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=p34 sig_type=std_logic lab=q_tail3_load}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=p35 sig_type=std_logic lab=q_tail3}
C {devices/isource.sym} 1120 -380 0 0 {name=Iq_tail3 value="dc 0 ac \{ac_q_tail3\}"}
C {devices/gnd.sym} 1120 -410 2 0 {name=l36 lab=GND}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=p37 sig_type=std_logic lab=q_tail3_load}
C {devices/ammeter.sym} 1240 -300 0 0 {name=Vcombiner_tail savecurrent=false}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=p38 sig_type=std_logic lab=combiner_tail_load}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=p39 sig_type=std_logic lab=combiner_tail}
C {devices/isource.sym} 1240 -380 0 0 {name=Icombiner_tail value="dc 0 ac \{ac_combiner_tail\}"}
C {devices/gnd.sym} 1240 -410 2 0 {name=l40 lab=GND}
C {devices/lab_pin.sym} 1240 -350 0 0 {name=p41 sig_type=std_logic lab=combiner_tail_load}
C {devices/ammeter.sym} 1360 -300 0 0 {name=Vcombiner_cascode savecurrent=false}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=p42 sig_type=std_logic lab=combiner_cascode_load}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=p43 sig_type=std_logic lab=combiner_cascode}
C {devices/isource.sym} 1360 -380 0 0 {name=Icombiner_cascode value="dc 0 ac \{ac_combiner_cascode\}"}
C {devices/gnd.sym} 1360 -410 2 0 {name=l44 lab=GND}
C {devices/lab_pin.sym} 1360 -350 0 0 {name=p45 sig_type=std_logic lab=combiner_cascode_load}
C {devices/ammeter.sym} 1480 -300 0 0 {name=Vcombiner_base savecurrent=false}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=p46 sig_type=std_logic lab=combiner_base_load}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=p47 sig_type=std_logic lab=combiner_base}
C {devices/isource.sym} 1480 -380 0 0 {name=Icombiner_base value="dc 0 ac \{ac_combiner_base\}"}
C {devices/gnd.sym} 1480 -410 2 0 {name=l48 lab=GND}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=p49 sig_type=std_logic lab=combiner_base_load}
C {devices/ammeter.sym} 1600 -300 0 0 {name=Vunit_base savecurrent=false}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=p50 sig_type=std_logic lab=unit_base_load}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=p51 sig_type=std_logic lab=unit_base}
C {devices/isource.sym} 1600 -380 0 0 {name=Iunit_base value="dc 0 ac \{ac_unit_base\}"}
C {devices/gnd.sym} 1600 -410 2 0 {name=l52 lab=GND}
C {devices/lab_pin.sym} 1600 -350 0 0 {name=p53 sig_type=std_logic lab=unit_base_load}
C {devices/ammeter.sym} 1720 -300 0 0 {name=Vcore savecurrent=false}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=p54 sig_type=std_logic lab=core_load}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=p55 sig_type=std_logic lab=core}
C {devices/isource.sym} 1720 -380 0 0 {name=Icore value="dc 0 ac \{ac_core\}"}
C {devices/gnd.sym} 1720 -410 2 0 {name=l56 lab=GND}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=p57 sig_type=std_logic lab=core_load}
T {the base feeds' own current} 1840 -460 0 0 0.4 0.4 {}
C {devices/ammeter.sym} 1840 -300 0 0 {name=Vfeed savecurrent=false}
C {devices/lab_pin.sym} 1840 -330 0 0 {name=p58 sig_type=std_logic lab=unit_base_load}
C {devices/lab_pin.sym} 1840 -270 0 0 {name=p59 sig_type=std_logic lab=feed_bias}
T {base-bias feeds and the QAF} 500 -160 0 0 0.4 0.4 {}
C {base_feed.sym} 600 -60 0 0 {name=feed}
C {devices/lab_pin.sym} 500 -80 0 0 {name=p60 sig_type=std_logic lab=feed_bias}
C {devices/lab_pin.sym} 700 -100 1 0 {name=p61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 -80 1 0 {name=p62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 20 0 0 {name=p63 sig_type=std_logic lab=vss}
C {qaf.sym} 900 -60 0 0 {name=qaf}
C {devices/lab_pin.sym} 800 -120 0 0 {name=p64 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 -100 0 0 {name=p65 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -120 1 0 {name=p66 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1000 -100 1 0 {name=p67 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1000 -20 1 0 {name=p68 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1000 0 1 0 {name=p69 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 40 0 0 {name=p70 sig_type=std_logic lab=vss}
T {combiner, each bias pin on its estimated route} 1200 -160 0 0 0.4 0.4 {}
C {devices/ind.sym} 1240 -40 0 0 {name=Lcascode value=\{branch_scale*combiner_cascode_feed_l\} m=1}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=p71 sig_type=std_logic lab=combiner_cascode_load}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=p72 sig_type=std_logic lab=combiner_cascode_route}
C {devices/ind.sym} 1360 -40 0 0 {name=Lbase value=\{branch_scale*combiner_base_feed_l\} m=1}
C {devices/lab_pin.sym} 1360 -70 0 0 {name=p73 sig_type=std_logic lab=combiner_base_load}
C {devices/lab_pin.sym} 1360 -10 0 0 {name=p74 sig_type=std_logic lab=combiner_base_route}
C {devices/ind.sym} 1480 -40 0 0 {name=Ltail value=\{branch_scale*combiner_tail_feed_l\} m=1}
C {devices/lab_pin.sym} 1480 -70 0 0 {name=p75 sig_type=std_logic lab=combiner_tail_load}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=p76 sig_type=std_logic lab=combiner_tail_route}
C {combiner.sym} 1800 -20 0 0 {name=combiner}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=p77 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=p78 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=p79 sig_type=std_logic lab=combiner_cascode_route}
C {devices/lab_pin.sym} 1700 0 0 0 {name=p80 sig_type=std_logic lab=combiner_base_route}
C {devices/lab_pin.sym} 1700 20 0 0 {name=p81 sig_type=std_logic lab=combiner_tail_route}
C {devices/lab_pin.sym} 1900 -100 1 0 {name=p82 sig_type=std_logic lab=combiner_outp}
C {devices/lab_pin.sym} 1900 -80 1 0 {name=p83 sig_type=std_logic lab=combiner_outn}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=p84 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1800 120 0 0 {name=p85 sig_type=std_logic lab=vss}
T {AC-coupled outputs held to vss for the operating point} 2000 -160 0 0 0.25 0.25 {}
C {devices/res.sym} 2040 -40 0 0 {name=Routp value=1meg footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2040 -70 0 0 {name=p86 sig_type=std_logic lab=combiner_outp}
C {devices/gnd.sym} 2040 -10 0 0 {name=l87 lab=GND}
C {devices/res.sym} 2160 -40 0 0 {name=Routn value=1meg footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2160 -70 0 0 {name=p88 sig_type=std_logic lab=combiner_outn}
C {devices/gnd.sym} 2160 -10 0 0 {name=l89 lab=GND}
T {supplies and selects, each select through the driver resistance} 500 180 0 0 0.4 0.4 {}
C {devices/vsource.sym} 520 300 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 520 270 0 0 {name=p90 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 520 330 0 0 {name=l91 lab=GND}
C {devices/vsource.sym} 640 300 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 640 270 0 0 {name=p92 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 640 330 0 0 {name=l93 lab=GND}
C {devices/vsource.sym} 760 300 0 0 {name=Vpos value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 760 270 0 0 {name=p94 sig_type=std_logic lab=pos_drive}
C {devices/gnd.sym} 760 330 0 0 {name=l95 lab=GND}
C {devices/vsource.sym} 880 300 0 0 {name=Voff value=\{select_off\}}
C {devices/lab_pin.sym} 880 270 0 0 {name=p96 sig_type=std_logic lab=off_drive}
C {devices/gnd.sym} 880 330 0 0 {name=l97 lab=GND}
C {devices/res.sym} 1000 300 0 0 {name=Rpos value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p98 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p99 sig_type=std_logic lab=pos_drive}
C {devices/res.sym} 1120 300 0 0 {name=Rneg value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=p100 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1120 330 0 0 {name=p101 sig_type=std_logic lab=off_drive}
C {devices/res.sym} 1240 300 0 0 {name=Rdump value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1240 270 0 0 {name=p102 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1240 330 0 0 {name=p103 sig_type=std_logic lab=off_drive}
T {six vga_unit in the positive state, outputs held at VCC} 500 380 0 0 0.4 0.4 {}
C {vga_unit.sym} 600 600 0 0 {name=unit_i1}
C {devices/lab_pin.sym} 500 520 0 0 {name=p104 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 500 540 0 0 {name=p105 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 600 0 0 {name=p106 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 500 620 0 0 {name=p107 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 500 640 0 0 {name=p108 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 500 680 0 0 {name=p109 sig_type=std_logic lab=i_tail1_load}
C {devices/lab_pin.sym} 700 520 1 0 {name=p110 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 540 1 0 {name=p111 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 460 0 0 {name=p112 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 740 0 0 {name=p113 sig_type=std_logic lab=vss}
C {vga_unit.sym} 860 600 0 0 {name=unit_i2}
C {devices/lab_pin.sym} 760 520 0 0 {name=p114 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 760 540 0 0 {name=p115 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 760 600 0 0 {name=p116 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 760 620 0 0 {name=p117 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 760 640 0 0 {name=p118 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 760 680 0 0 {name=p119 sig_type=std_logic lab=i_tail2_load}
C {devices/lab_pin.sym} 960 520 1 0 {name=p120 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 960 540 1 0 {name=p121 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 460 0 0 {name=p122 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 740 0 0 {name=p123 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1120 600 0 0 {name=unit_i3}
C {devices/lab_pin.sym} 1020 520 0 0 {name=p124 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1020 540 0 0 {name=p125 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 600 0 0 {name=p126 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1020 620 0 0 {name=p127 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1020 640 0 0 {name=p128 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1020 680 0 0 {name=p129 sig_type=std_logic lab=i_tail3_load}
C {devices/lab_pin.sym} 1220 520 1 0 {name=p130 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 540 1 0 {name=p131 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 460 0 0 {name=p132 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 740 0 0 {name=p133 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1380 600 0 0 {name=unit_q1}
C {devices/lab_pin.sym} 1280 520 0 0 {name=p134 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1280 540 0 0 {name=p135 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=p136 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1280 620 0 0 {name=p137 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1280 640 0 0 {name=p138 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1280 680 0 0 {name=p139 sig_type=std_logic lab=q_tail1_load}
C {devices/lab_pin.sym} 1480 520 1 0 {name=p140 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1480 540 1 0 {name=p141 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 460 0 0 {name=p142 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 740 0 0 {name=p143 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1640 600 0 0 {name=unit_q2}
C {devices/lab_pin.sym} 1540 520 0 0 {name=p144 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1540 540 0 0 {name=p145 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1540 600 0 0 {name=p146 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1540 620 0 0 {name=p147 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1540 640 0 0 {name=p148 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1540 680 0 0 {name=p149 sig_type=std_logic lab=q_tail2_load}
C {devices/lab_pin.sym} 1740 520 1 0 {name=p150 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1740 540 1 0 {name=p151 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 460 0 0 {name=p152 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 740 0 0 {name=p153 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1900 600 0 0 {name=unit_q3}
C {devices/lab_pin.sym} 1800 520 0 0 {name=p154 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1800 540 0 0 {name=p155 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1800 600 0 0 {name=p156 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1800 620 0 0 {name=p157 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1800 640 0 0 {name=p158 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1800 680 0 0 {name=p159 sig_type=std_logic lab=q_tail3_load}
C {devices/lab_pin.sym} 2000 520 1 0 {name=p160 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 540 1 0 {name=p161 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 460 0 0 {name=p162 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 740 0 0 {name=p163 sig_type=std_logic lab=vss}
T {altbeam.checks.stability runs this bench on copies of the cell netlists with an inductor in series
with each cap_cmim of the units and of the feeds, scaled by branch_scale.} 0 860 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 900 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.param branch_scale=1
.param ac_i_tail1=0 ac_i_tail2=0 ac_i_tail3=0 ac_q_tail1=0 ac_q_tail2=0 ac_q_tail3=0 ac_combiner_tail=0 ac_combiner_cascode=0 ac_combiner_base=0 ac_unit_base=0 ac_core=0
)"}
C {devices/code_shown.sym} 900 900 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
