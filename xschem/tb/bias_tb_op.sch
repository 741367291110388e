v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias cell} -20 -260 0 0 0.4 0.4 {}
C {bias.sym} 200 0 0 0 {name=dut}
C {devices/lab_pin.sym} 200 -160 0 0 {name=p1 sig_type=std_logic lab=bias_vcc}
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
T {supplies, with the bias cell's own VCC current} 500 -260 0 0 0.4 0.4 {}
C {devices/vsource.sym} 520 -100 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 520 -130 0 0 {name=p14 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 520 -70 0 0 {name=l15 lab=GND}
C {devices/ammeter.sym} 660 -100 0 0 {name=Vbias_vcc savecurrent=false}
C {devices/lab_pin.sym} 660 -130 0 0 {name=p16 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 660 -70 0 0 {name=p17 sig_type=std_logic lab=bias_vcc}
C {devices/vsource.sym} 800 -100 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 800 -130 0 0 {name=p18 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 800 -70 0 0 {name=l19 lab=GND}
T {selects through the driver resistance} 500 40 0 0 0.4 0.4 {}
C {devices/vsource.sym} 520 140 0 0 {name=Vpos value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 520 110 0 0 {name=p26 sig_type=std_logic lab=pos_drive}
C {devices/gnd.sym} 520 170 0 0 {name=l27 lab=GND}
C {devices/vsource.sym} 660 140 0 0 {name=Voff value=\{select_off\}}
C {devices/lab_pin.sym} 660 110 0 0 {name=p28 sig_type=std_logic lab=off_drive}
C {devices/gnd.sym} 660 170 0 0 {name=l29 lab=GND}
C {devices/res.sym} 840 140 0 0 {name=Rpos value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 840 110 0 0 {name=p30 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 840 170 0 0 {name=p31 sig_type=std_logic lab=pos_drive}
C {devices/res.sym} 980 140 0 0 {name=Rneg value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 980 110 0 0 {name=p32 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 980 170 0 0 {name=p33 sig_type=std_logic lab=off_drive}
C {devices/res.sym} 1120 140 0 0 {name=Rdump value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1120 110 0 0 {name=p34 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1120 170 0 0 {name=p35 sig_type=std_logic lab=off_drive}
T {consumers: six vga_unit in the positive state and the combiner, each vss pin through an ammeter} 500 240 0 0 0.4 0.4 {}
C {vga_unit.sym} 600 500 0 0 {name=unit_i_tail1}
C {devices/lab_pin.sym} 500 420 0 0 {name=p36 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 500 440 0 0 {name=p37 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 500 500 0 0 {name=p38 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 500 520 0 0 {name=p39 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 500 540 0 0 {name=p40 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 500 580 0 0 {name=p41 sig_type=std_logic lab=i_tail1}
C {devices/lab_pin.sym} 700 420 1 0 {name=p42 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 440 1 0 {name=p43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 360 0 0 {name=p44 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 640 0 0 {name=p45 sig_type=std_logic lab=i_tail1_vss}
C {devices/ammeter.sym} 720 700 0 0 {name=Vi_tail1 savecurrent=false}
C {devices/lab_pin.sym} 720 670 0 0 {name=p46 sig_type=std_logic lab=i_tail1_vss}
C {devices/gnd.sym} 720 730 0 0 {name=l47 lab=GND}
C {vga_unit.sym} 860 500 0 0 {name=unit_i_tail2}
C {devices/lab_pin.sym} 760 420 0 0 {name=p48 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 760 440 0 0 {name=p49 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 760 500 0 0 {name=p50 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 760 520 0 0 {name=p51 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 760 540 0 0 {name=p52 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 760 580 0 0 {name=p53 sig_type=std_logic lab=i_tail2}
C {devices/lab_pin.sym} 960 420 1 0 {name=p54 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 960 440 1 0 {name=p55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 360 0 0 {name=p56 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 640 0 0 {name=p57 sig_type=std_logic lab=i_tail2_vss}
C {devices/ammeter.sym} 980 700 0 0 {name=Vi_tail2 savecurrent=false}
C {devices/lab_pin.sym} 980 670 0 0 {name=p58 sig_type=std_logic lab=i_tail2_vss}
C {devices/gnd.sym} 980 730 0 0 {name=l59 lab=GND}
C {vga_unit.sym} 1120 500 0 0 {name=unit_i_tail3}
C {devices/lab_pin.sym} 1020 420 0 0 {name=p60 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1020 440 0 0 {name=p61 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1020 500 0 0 {name=p62 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1020 520 0 0 {name=p63 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1020 540 0 0 {name=p64 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1020 580 0 0 {name=p65 sig_type=std_logic lab=i_tail3}
C {devices/lab_pin.sym} 1220 420 1 0 {name=p66 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 440 1 0 {name=p67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 360 0 0 {name=p68 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 640 0 0 {name=p69 sig_type=std_logic lab=i_tail3_vss}
C {devices/ammeter.sym} 1240 700 0 0 {name=Vi_tail3 savecurrent=false}
C {devices/lab_pin.sym} 1240 670 0 0 {name=p70 sig_type=std_logic lab=i_tail3_vss}
C {devices/gnd.sym} 1240 730 0 0 {name=l71 lab=GND}
C {vga_unit.sym} 1380 500 0 0 {name=unit_q_tail1}
C {devices/lab_pin.sym} 1280 420 0 0 {name=p72 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1280 440 0 0 {name=p73 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1280 500 0 0 {name=p74 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1280 520 0 0 {name=p75 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1280 540 0 0 {name=p76 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1280 580 0 0 {name=p77 sig_type=std_logic lab=q_tail1}
C {devices/lab_pin.sym} 1480 420 1 0 {name=p78 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1480 440 1 0 {name=p79 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 360 0 0 {name=p80 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 640 0 0 {name=p81 sig_type=std_logic lab=q_tail1_vss}
C {devices/ammeter.sym} 1500 700 0 0 {name=Vq_tail1 savecurrent=false}
C {devices/lab_pin.sym} 1500 670 0 0 {name=p82 sig_type=std_logic lab=q_tail1_vss}
C {devices/gnd.sym} 1500 730 0 0 {name=l83 lab=GND}
C {vga_unit.sym} 1640 500 0 0 {name=unit_q_tail2}
C {devices/lab_pin.sym} 1540 420 0 0 {name=p84 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1540 440 0 0 {name=p85 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1540 500 0 0 {name=p86 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1540 520 0 0 {name=p87 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1540 540 0 0 {name=p88 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1540 580 0 0 {name=p89 sig_type=std_logic lab=q_tail2}
C {devices/lab_pin.sym} 1740 420 1 0 {name=p90 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1740 440 1 0 {name=p91 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 360 0 0 {name=p92 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 640 0 0 {name=p93 sig_type=std_logic lab=q_tail2_vss}
C {devices/ammeter.sym} 1760 700 0 0 {name=Vq_tail2 savecurrent=false}
C {devices/lab_pin.sym} 1760 670 0 0 {name=p94 sig_type=std_logic lab=q_tail2_vss}
C {devices/gnd.sym} 1760 730 0 0 {name=l95 lab=GND}
C {vga_unit.sym} 1900 500 0 0 {name=unit_q_tail3}
C {devices/lab_pin.sym} 1800 420 0 0 {name=p96 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1800 440 0 0 {name=p97 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 1800 500 0 0 {name=p98 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1800 520 0 0 {name=p99 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1800 540 0 0 {name=p100 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1800 580 0 0 {name=p101 sig_type=std_logic lab=q_tail3}
C {devices/lab_pin.sym} 2000 420 1 0 {name=p102 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 440 1 0 {name=p103 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 360 0 0 {name=p104 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 640 0 0 {name=p105 sig_type=std_logic lab=q_tail3_vss}
C {devices/ammeter.sym} 2020 700 0 0 {name=Vq_tail3 savecurrent=false}
C {devices/lab_pin.sym} 2020 670 0 0 {name=p106 sig_type=std_logic lab=q_tail3_vss}
C {devices/gnd.sym} 2020 730 0 0 {name=l107 lab=GND}
C {combiner.sym} 2200 500 0 0 {name=combiner}
C {devices/lab_pin.sym} 2100 420 0 0 {name=p108 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2100 440 0 0 {name=p109 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2100 500 0 0 {name=p110 sig_type=std_logic lab=combiner_cascode}
C {devices/lab_pin.sym} 2100 520 0 0 {name=p111 sig_type=std_logic lab=combiner_base}
C {devices/lab_pin.sym} 2100 540 0 0 {name=p112 sig_type=std_logic lab=combiner_tail}
C {devices/lab_pin.sym} 2300 420 1 0 {name=p113 sig_type=std_logic lab=combiner_outp}
C {devices/lab_pin.sym} 2300 440 1 0 {name=p114 sig_type=std_logic lab=combiner_outn}
C {devices/lab_pin.sym} 2200 360 0 0 {name=p115 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 640 0 0 {name=p116 sig_type=std_logic lab=combiner_vss}
C {devices/ammeter.sym} 2320 700 0 0 {name=Vcombiner savecurrent=false}
C {devices/lab_pin.sym} 2320 670 0 0 {name=p117 sig_type=std_logic lab=combiner_vss}
C {devices/gnd.sym} 2320 730 0 0 {name=l118 lab=GND}
T {AC-coupled outputs held to vss for the operating point} 2400 380 0 0 0.25 0.25 {}
C {devices/res.sym} 2440 500 0 0 {name=Routp value=1meg footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2440 470 0 0 {name=p119 sig_type=std_logic lab=combiner_outp}
C {devices/gnd.sym} 2440 530 0 0 {name=l120 lab=GND}
C {devices/res.sym} 2560 500 0 0 {name=Routn value=1meg footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2560 470 0 0 {name=p121 sig_type=std_logic lab=combiner_outn}
C {devices/gnd.sym} 2560 530 0 0 {name=l122 lab=GND}
C {devices/code_shown.sym} 0 900 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/bias.spice
)"}
C {devices/code_shown.sym} 900 900 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
