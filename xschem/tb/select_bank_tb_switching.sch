v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supplies, the bank's apart from the load's} -20 -160 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vcc value=\{vdd\}}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vcc_load value=\{vdd\}}
C {devices/lab_pin.sym} 120 -30 0 0 {name=p3 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 120 30 0 0 {name=p4 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 0 0 0 {name=Vdd value=\{vdd_logic\}}
C {devices/lab_pin.sym} 240 -30 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 30 0 0 {name=p6 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 360 0 0 0 {name=Vlogic value=\{vdd_logic\}}
C {devices/lab_pin.sym} 360 -30 0 0 {name=p7 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 360 30 0 0 {name=p8 sig_type=std_logic lab=GND}
T {code 0, 4, 8, 12 and 0 again, one step each step_time from first_step} -20 140 0 0 0.4 0.4 {}
T {Every step turns six select lines on and six off, and each line rises and falls.} -20 170 0 0 0.25 0.25 {}
C {devices/vsource.sym} 0 300 0 0 {name=Vcode2 value="pwl(0 0 \{first_step+0*step_time\} 0 \{first_step+0*step_time+edge_time\} \{vdd_logic\} \{first_step+1*step_time\} \{vdd_logic\} \{first_step+1*step_time+edge_time\} 0 \{first_step+2*step_time\} 0 \{first_step+2*step_time+edge_time\} \{vdd_logic\} \{first_step+3*step_time\} \{vdd_logic\} \{first_step+3*step_time+edge_time\} 0)"}
C {devices/lab_pin.sym} 0 270 0 0 {name=p9 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 0 330 0 0 {name=p10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 300 0 0 {name=Vcode3 value="pwl(0 0 \{first_step+1*step_time\} 0 \{first_step+1*step_time+edge_time\} \{vdd_logic\} \{first_step+3*step_time\} \{vdd_logic\} \{first_step+3*step_time+edge_time\} 0)"}
C {devices/lab_pin.sym} 120 270 0 0 {name=p11 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 120 330 0 0 {name=p12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 300 0 0 {name=Vcode0 value=0}
C {devices/lab_pin.sym} 240 270 0 0 {name=p13 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 240 330 0 0 {name=p14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 360 300 0 0 {name=Vcode1 value=0}
C {devices/lab_pin.sym} 360 270 0 0 {name=p15 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 360 330 0 0 {name=p16 sig_type=std_logic lab=GND}
C {decoder.sym} 800 0 0 0 {name=decoder}
C {devices/lab_pin.sym} 700 -180 0 0 {name=p17 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 700 -160 0 0 {name=p18 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 700 -140 0 0 {name=p19 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 700 -120 0 0 {name=p20 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 900 -180 0 1 {name=p21 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 900 -160 0 1 {name=p22 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 900 -140 0 1 {name=p23 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 900 -120 0 1 {name=p24 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 900 -100 0 1 {name=p25 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 900 -80 0 1 {name=p26 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 900 -60 0 1 {name=p27 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 900 -40 0 1 {name=p28 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 900 -20 0 1 {name=p29 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 900 0 0 1 {name=p30 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 900 20 0 1 {name=p31 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 900 40 0 1 {name=p32 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 900 60 0 1 {name=p33 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 900 80 0 1 {name=p34 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 900 100 0 1 {name=p35 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 900 120 0 1 {name=p36 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 900 140 0 1 {name=p37 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 900 160 0 1 {name=p38 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 800 -220 0 0 {name=p39 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 800 220 0 0 {name=p40 sig_type=std_logic lab=GND}
T {select bank on its own VCC and VDD} 1200 -560 0 0 0.4 0.4 {}
C {select_bank.sym} 1400 0 0 0 {name=bank}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=p41 sig_type=std_logic lab=i_sel_pos1}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=p42 sig_type=std_logic lab=i_sel_neg1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=p43 sig_type=std_logic lab=i_sel_dump1}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=p44 sig_type=std_logic lab=i_sel_pos2}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=p45 sig_type=std_logic lab=i_sel_neg2}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=p46 sig_type=std_logic lab=i_sel_dump2}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=p47 sig_type=std_logic lab=i_sel_pos3}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p48 sig_type=std_logic lab=i_sel_neg3}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=p49 sig_type=std_logic lab=i_sel_dump3}
C {devices/lab_pin.sym} 1300 10 0 0 {name=p50 sig_type=std_logic lab=q_sel_pos1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p51 sig_type=std_logic lab=q_sel_neg1}
C {devices/lab_pin.sym} 1300 50 0 0 {name=p52 sig_type=std_logic lab=q_sel_dump1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=p53 sig_type=std_logic lab=q_sel_pos2}
C {devices/lab_pin.sym} 1300 90 0 0 {name=p54 sig_type=std_logic lab=q_sel_neg2}
C {devices/lab_pin.sym} 1300 110 0 0 {name=p55 sig_type=std_logic lab=q_sel_dump2}
C {devices/lab_pin.sym} 1300 130 0 0 {name=p56 sig_type=std_logic lab=q_sel_pos3}
C {devices/lab_pin.sym} 1300 150 0 0 {name=p57 sig_type=std_logic lab=q_sel_neg3}
C {devices/lab_pin.sym} 1300 170 0 0 {name=p58 sig_type=std_logic lab=q_sel_dump3}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=p59 sig_type=std_logic lab=i_sel_pos1_rail}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=p60 sig_type=std_logic lab=i_sel_neg1_rail}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=p61 sig_type=std_logic lab=i_sel_dump1_rail}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=p62 sig_type=std_logic lab=i_sel_pos2_rail}
C {devices/lab_pin.sym} 1500 -90 0 1 {name=p63 sig_type=std_logic lab=i_sel_neg2_rail}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=p64 sig_type=std_logic lab=i_sel_dump2_rail}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=p65 sig_type=std_logic lab=i_sel_pos3_rail}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=p66 sig_type=std_logic lab=i_sel_neg3_rail}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=p67 sig_type=std_logic lab=i_sel_dump3_rail}
C {devices/lab_pin.sym} 1500 10 0 1 {name=p68 sig_type=std_logic lab=q_sel_pos1_rail}
C {devices/lab_pin.sym} 1500 30 0 1 {name=p69 sig_type=std_logic lab=q_sel_neg1_rail}
C {devices/lab_pin.sym} 1500 50 0 1 {name=p70 sig_type=std_logic lab=q_sel_dump1_rail}
C {devices/lab_pin.sym} 1500 70 0 1 {name=p71 sig_type=std_logic lab=q_sel_pos2_rail}
C {devices/lab_pin.sym} 1500 90 0 1 {name=p72 sig_type=std_logic lab=q_sel_neg2_rail}
C {devices/lab_pin.sym} 1500 110 0 1 {name=p73 sig_type=std_logic lab=q_sel_dump2_rail}
C {devices/lab_pin.sym} 1500 130 0 1 {name=p74 sig_type=std_logic lab=q_sel_pos3_rail}
C {devices/lab_pin.sym} 1500 150 0 1 {name=p75 sig_type=std_logic lab=q_sel_neg3_rail}
C {devices/lab_pin.sym} 1500 170 0 1 {name=p76 sig_type=std_logic lab=q_sel_dump3_rail}
C {devices/lab_pin.sym} 1380 -210 0 0 {name=p77 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 210 0 0 {name=p79 sig_type=std_logic lab=GND}
T {line sense sources, and an AC probe on one high and one low line} 1800 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} 1800 -400 0 0 {name=Vsense_i_sel_pos1 value=0}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=p80 sig_type=std_logic lab=i_sel_pos1_rail}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=p81 sig_type=std_logic lab=i_sel_pos1_load}
C {devices/vsource.sym} 1920 -400 0 0 {name=Vsense_i_sel_neg1 value=0}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=p82 sig_type=std_logic lab=i_sel_neg1_rail}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=p83 sig_type=std_logic lab=i_sel_neg1_load}
C {devices/vsource.sym} 2040 -400 0 0 {name=Vsense_i_sel_dump1 value=0}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=p84 sig_type=std_logic lab=i_sel_dump1_rail}
C {devices/lab_pin.sym} 2040 -370 0 0 {name=p85 sig_type=std_logic lab=i_sel_dump1_load}
C {devices/vsource.sym} 2160 -400 0 0 {name=Vsense_i_sel_pos2 value=0}
C {devices/lab_pin.sym} 2160 -430 0 0 {name=p86 sig_type=std_logic lab=i_sel_pos2_rail}
C {devices/lab_pin.sym} 2160 -370 0 0 {name=p87 sig_type=std_logic lab=i_sel_pos2_load}
C {devices/vsource.sym} 2280 -400 0 0 {name=Vsense_i_sel_neg2 value=0}
C {devices/lab_pin.sym} 2280 -430 0 0 {name=p88 sig_type=std_logic lab=i_sel_neg2_rail}
C {devices/lab_pin.sym} 2280 -370 0 0 {name=p89 sig_type=std_logic lab=i_sel_neg2_load}
C {devices/vsource.sym} 2400 -400 0 0 {name=Vsense_i_sel_dump2 value=0}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=p90 sig_type=std_logic lab=i_sel_dump2_rail}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=p91 sig_type=std_logic lab=i_sel_dump2_load}
C {devices/vsource.sym} 2520 -400 0 0 {name=Vsense_i_sel_pos3 value=0}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=p92 sig_type=std_logic lab=i_sel_pos3_rail}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=p93 sig_type=std_logic lab=i_sel_pos3_load}
C {devices/vsource.sym} 2640 -400 0 0 {name=Vsense_i_sel_neg3 value=0}
C {devices/lab_pin.sym} 2640 -430 0 0 {name=p94 sig_type=std_logic lab=i_sel_neg3_rail}
C {devices/lab_pin.sym} 2640 -370 0 0 {name=p95 sig_type=std_logic lab=i_sel_neg3_load}
C {devices/vsource.sym} 2760 -400 0 0 {name=Vsense_i_sel_dump3 value=0}
C {devices/lab_pin.sym} 2760 -430 0 0 {name=p96 sig_type=std_logic lab=i_sel_dump3_rail}
C {devices/lab_pin.sym} 2760 -370 0 0 {name=p97 sig_type=std_logic lab=i_sel_dump3_load}
C {devices/vsource.sym} 1800 -200 0 0 {name=Vsense_q_sel_pos1 value=0}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=p98 sig_type=std_logic lab=q_sel_pos1_rail}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=p99 sig_type=std_logic lab=q_sel_pos1_load}
C {devices/vsource.sym} 1920 -200 0 0 {name=Vsense_q_sel_neg1 value=0}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=p100 sig_type=std_logic lab=q_sel_neg1_rail}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=p101 sig_type=std_logic lab=q_sel_neg1_load}
C {devices/vsource.sym} 2040 -200 0 0 {name=Vsense_q_sel_dump1 value=0}
C {devices/lab_pin.sym} 2040 -230 0 0 {name=p102 sig_type=std_logic lab=q_sel_dump1_rail}
C {devices/lab_pin.sym} 2040 -170 0 0 {name=p103 sig_type=std_logic lab=q_sel_dump1_load}
C {devices/vsource.sym} 2160 -200 0 0 {name=Vsense_q_sel_pos2 value=0}
C {devices/lab_pin.sym} 2160 -230 0 0 {name=p104 sig_type=std_logic lab=q_sel_pos2_rail}
C {devices/lab_pin.sym} 2160 -170 0 0 {name=p105 sig_type=std_logic lab=q_sel_pos2_load}
C {devices/vsource.sym} 2280 -200 0 0 {name=Vsense_q_sel_neg2 value=0}
C {devices/lab_pin.sym} 2280 -230 0 0 {name=p106 sig_type=std_logic lab=q_sel_neg2_rail}
C {devices/lab_pin.sym} 2280 -170 0 0 {name=p107 sig_type=std_logic lab=q_sel_neg2_load}
C {devices/vsource.sym} 2400 -200 0 0 {name=Vsense_q_sel_dump2 value=0}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=p108 sig_type=std_logic lab=q_sel_dump2_rail}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=p109 sig_type=std_logic lab=q_sel_dump2_load}
C {devices/vsource.sym} 2520 -200 0 0 {name=Vsense_q_sel_pos3 value=0}
C {devices/lab_pin.sym} 2520 -230 0 0 {name=p110 sig_type=std_logic lab=q_sel_pos3_rail}
C {devices/lab_pin.sym} 2520 -170 0 0 {name=p111 sig_type=std_logic lab=q_sel_pos3_load}
C {devices/vsource.sym} 2640 -200 0 0 {name=Vsense_q_sel_neg3 value=0}
C {devices/lab_pin.sym} 2640 -230 0 0 {name=p112 sig_type=std_logic lab=q_sel_neg3_rail}
C {devices/lab_pin.sym} 2640 -170 0 0 {name=p113 sig_type=std_logic lab=q_sel_neg3_load}
C {devices/vsource.sym} 2760 -200 0 0 {name=Vsense_q_sel_dump3 value=0}
C {devices/lab_pin.sym} 2760 -230 0 0 {name=p114 sig_type=std_logic lab=q_sel_dump3_rail}
C {devices/lab_pin.sym} 2760 -170 0 0 {name=p115 sig_type=std_logic lab=q_sel_dump3_load}
C {devices/isource.sym} 1800 100 0 0 {name=Iprobe_high value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1800 70 0 0 {name=p116 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 130 0 0 {name=p117 sig_type=std_logic lab=i_sel_pos1_rail}
C {devices/isource.sym} 1920 100 0 0 {name=Iprobe_low value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1920 70 0 0 {name=p118 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1920 130 0 0 {name=p119 sig_type=std_logic lab=i_sel_neg1_rail}
T {the rails alone, with an AC probe on each} 1800 260 0 0 0.4 0.4 {}
C {select_rails.sym} 1900 460 0 0 {name=rails}
C {devices/lab_pin.sym} 1880 410 0 0 {name=p120 sig_type=std_logic lab=vcc_probe}
C {devices/lab_pin.sym} 1920 410 0 1 {name=p121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 510 0 0 {name=p122 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1980 450 0 1 {name=p123 sig_type=std_logic lab=probe_on}
C {devices/lab_pin.sym} 1980 470 0 1 {name=p124 sig_type=std_logic lab=probe_off}
C {devices/vsource.sym} 2100 460 0 0 {name=Vcc_probe value=\{vdd\}}
C {devices/lab_pin.sym} 2100 430 0 0 {name=p125 sig_type=std_logic lab=vcc_probe}
C {devices/lab_pin.sym} 2100 490 0 0 {name=p126 sig_type=std_logic lab=GND}
C {devices/isource.sym} 2220 460 0 0 {name=Iprobe_on value="dc 0 ac 0"}
C {devices/lab_pin.sym} 2220 430 0 0 {name=p127 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2220 490 0 0 {name=p128 sig_type=std_logic lab=probe_on}
C {devices/isource.sym} 2340 460 0 0 {name=Iprobe_off value="dc 0 ac 0"}
C {devices/lab_pin.sym} 2340 430 0 0 {name=p129 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2340 490 0 0 {name=p130 sig_type=std_logic lab=probe_off}
T {load bias: replica base bias and a mirrored tail gate} -20 560 0 0 0.4 0.4 {}
T {A plain mirror holds the tail gates. The servo of the states bench runs away in a transient.} -20 590 0 0 0.25 0.25 {}
C {devices/bsource.sym} 0 760 0 0 {name=Breplica VAR=I FUNC="\{unit_collector_current\}*(temper+273.15)/300.15" m=1}
C {devices/lab_pin.sym} 0 730 0 0 {name=p131 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 0 790 0 0 {name=p132 sig_type=std_logic lab=replica}
C {sg13g2_pr/npn13G2.sym} 160 760 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=\{unit_emitter_fingers\}}
C {devices/lab_pin.sym} 180 730 0 1 {name=p133 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 140 760 0 0 {name=p134 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 180 790 0 1 {name=p135 sig_type=std_logic lab=tail_vds}
C {devices/lab_pin.sym} 180 760 0 1 {name=p136 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 300 860 0 0 {name=Vtail_vds value=\{unit_tail_vds\}}
C {devices/lab_pin.sym} 300 830 0 0 {name=p137 sig_type=std_logic lab=tail_vds}
C {devices/lab_pin.sym} 300 890 0 0 {name=p138 sig_type=std_logic lab=GND}
C {devices/vcvs.sym} 460 760 0 0 {name=Ebase value=1}
C {devices/lab_pin.sym} 460 730 0 0 {name=p139 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 460 790 0 0 {name=p140 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 740 0 0 {name=p141 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 420 780 0 0 {name=p142 sig_type=std_logic lab=GND}
C {devices/bsource.sym} 600 760 0 0 {name=Breference VAR=I FUNC="\{unit_tail_current\}*(temper+273.15)/300.15" m=1}
C {devices/lab_pin.sym} 600 730 0 0 {name=p143 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 790 0 0 {name=p144 sig_type=std_logic lab=tail_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=\{unit_tail_width\} l=\{unit_tail_length\} ng=\{unit_tail_fingers\} m=1}
C {devices/lab_pin.sym} 780 730 0 1 {name=p145 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 740 760 0 0 {name=p146 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 780 790 0 1 {name=p147 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 780 760 0 1 {name=p148 sig_type=std_logic lab=GND}
T {load: the six units of both VGAs} 2700 -560 0 0 0.4 0.4 {}
C {vga.sym} 2900 -300 0 0 {name=vga_i}
C {devices/lab_pin.sym} 2800 -440 0 0 {name=p149 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2800 -420 0 0 {name=p150 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 3000 -440 0 1 {name=p151 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 3000 -420 0 1 {name=p152 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 2900 -480 0 0 {name=p153 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 2900 -120 0 0 {name=p154 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2800 -220 0 0 {name=p155 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 -200 0 0 {name=p156 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 -180 0 0 {name=p157 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 -400 0 0 {name=p158 sig_type=std_logic lab=i_sel_pos1_load}
C {devices/lab_pin.sym} 2800 -380 0 0 {name=p159 sig_type=std_logic lab=i_sel_neg1_load}
C {devices/lab_pin.sym} 2800 -360 0 0 {name=p160 sig_type=std_logic lab=i_sel_dump1_load}
C {devices/lab_pin.sym} 2800 -340 0 0 {name=p161 sig_type=std_logic lab=i_sel_pos2_load}
C {devices/lab_pin.sym} 2800 -320 0 0 {name=p162 sig_type=std_logic lab=i_sel_neg2_load}
C {devices/lab_pin.sym} 2800 -300 0 0 {name=p163 sig_type=std_logic lab=i_sel_dump2_load}
C {devices/lab_pin.sym} 2800 -280 0 0 {name=p164 sig_type=std_logic lab=i_sel_pos3_load}
C {devices/lab_pin.sym} 2800 -260 0 0 {name=p165 sig_type=std_logic lab=i_sel_neg3_load}
C {devices/lab_pin.sym} 2800 -240 0 0 {name=p166 sig_type=std_logic lab=i_sel_dump3_load}
C {vga.sym} 2900 300 0 0 {name=vga_q}
C {devices/lab_pin.sym} 2800 160 0 0 {name=p167 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 2800 180 0 0 {name=p168 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 3000 160 0 1 {name=p169 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 3000 180 0 1 {name=p170 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 2900 120 0 0 {name=p171 sig_type=std_logic lab=vcc_load}
C {devices/lab_pin.sym} 2900 480 0 0 {name=p172 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2800 380 0 0 {name=p173 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 400 0 0 {name=p174 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 420 0 0 {name=p175 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2800 200 0 0 {name=p176 sig_type=std_logic lab=q_sel_pos1_load}
C {devices/lab_pin.sym} 2800 220 0 0 {name=p177 sig_type=std_logic lab=q_sel_neg1_load}
C {devices/lab_pin.sym} 2800 240 0 0 {name=p178 sig_type=std_logic lab=q_sel_dump1_load}
C {devices/lab_pin.sym} 2800 260 0 0 {name=p179 sig_type=std_logic lab=q_sel_pos2_load}
C {devices/lab_pin.sym} 2800 280 0 0 {name=p180 sig_type=std_logic lab=q_sel_neg2_load}
C {devices/lab_pin.sym} 2800 300 0 0 {name=p181 sig_type=std_logic lab=q_sel_dump2_load}
C {devices/lab_pin.sym} 2800 320 0 0 {name=p182 sig_type=std_logic lab=q_sel_pos3_load}
C {devices/lab_pin.sym} 2800 340 0 0 {name=p183 sig_type=std_logic lab=q_sel_neg3_load}
C {devices/lab_pin.sym} 2800 360 0 0 {name=p184 sig_type=std_logic lab=q_sel_dump3_load}
C {devices/code_shown.sym} 0 1000 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/decoder.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/vga.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_driver.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_rails.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_bank.spice
.param first_step=100n step_time=300n edge_time=100p
)"}
C {devices/code_shown.sym} 800 1000 0 0 {name=control only_toplevel=false value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
