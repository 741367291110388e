v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias cell, its core left to its start-up device} -20 -260 0 0 0.4 0.4 {}
C {bias.sym} 200 0 0 0 {name=bias}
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
T {base-bias feeds from the bias cell, and the QAF} 500 -260 0 0 0.4 0.4 {}
C {base_feed.sym} 600 -120 0 0 {name=feed}
C {devices/lab_pin.sym} 500 -140 0 0 {name=p14 sig_type=std_logic lab=unit_base}
C {devices/lab_pin.sym} 700 -160 1 0 {name=p15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 -140 1 0 {name=p16 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 -40 0 0 {name=p17 sig_type=std_logic lab=vss}
C {qaf.sym} 900 -120 0 0 {name=qaf}
C {devices/lab_pin.sym} 800 -180 0 0 {name=p18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 -160 0 0 {name=p19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -180 1 0 {name=p20 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1000 -160 1 0 {name=p21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1000 -80 1 0 {name=p22 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1000 -60 1 0 {name=p23 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 -20 0 0 {name=p24 sig_type=std_logic lab=vss}
T {transformer centre tap as the source, with a DC block so that the feeds keep the base bias} 1200 -260 0 0 0.4 0.4 {}
C {devices/ind.sym} 1240 -160 0 0 {name=Lhalfp value=1n m=1}
C {devices/lab_pin.sym} 1240 -190 0 0 {name=p25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=p26 sig_type=std_logic lab=tap}
C {devices/ind.sym} 1360 -160 0 0 {name=Lhalfn value=1n m=1}
C {devices/lab_pin.sym} 1360 -190 0 0 {name=p27 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=p28 sig_type=std_logic lab=inn}
C {devices/k.sym} 1300 -160 0 0 {name=Kcentre K=0.999 L1=Lhalfp L2=Lhalfn}
C {devices/ind.sym} 1480 -160 0 0 {name=Ltap value=\{tap_inductance\} m=1}
C {devices/lab_pin.sym} 1480 -190 0 0 {name=p29 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1480 -130 0 0 {name=p30 sig_type=std_logic lab=tap_series}
C {devices/res.sym} 1580 -160 0 0 {name=Rtap value=5 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1580 -190 0 0 {name=p31 sig_type=std_logic lab=tap_series}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=p32 sig_type=std_logic lab=tap_block}
C {devices/capa.sym} 1680 -160 0 0 {name=Ctap value=1n m=1}
C {devices/lab_pin.sym} 1680 -190 0 0 {name=p33 sig_type=std_logic lab=tap_block}
C {devices/gnd.sym} 1680 -130 0 0 {name=l34 lab=GND}
T {10 ps common-mode current kick into both inputs} 1200 -40 0 0 0.4 0.4 {}
C {devices/isource.sym} 1240 60 0 0 {name=Ikickp value="pulse(0 \{kick\} 20p 1p 1p 10p 1)"}
C {devices/gnd.sym} 1240 30 2 0 {name=l35 lab=GND}
C {devices/lab_pin.sym} 1240 90 0 0 {name=p36 sig_type=std_logic lab=inp}
C {devices/isource.sym} 1360 60 0 0 {name=Ikickn value="pulse(0 \{kick\} 20p 1p 1p 10p 1)"}
C {devices/gnd.sym} 1360 30 2 0 {name=l37 lab=GND}
C {devices/lab_pin.sym} 1360 90 0 0 {name=p38 sig_type=std_logic lab=inn}
T {supplies and selects, each select through the driver resistance} 500 180 0 0 0.4 0.4 {}
C {devices/vsource.sym} 520 300 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 520 270 0 0 {name=p39 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 520 330 0 0 {name=l40 lab=GND}
C {devices/vsource.sym} 640 300 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 640 270 0 0 {name=p41 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 640 330 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} 760 300 0 0 {name=Vpos value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 760 270 0 0 {name=p43 sig_type=std_logic lab=pos_drive}
C {devices/gnd.sym} 760 330 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} 880 300 0 0 {name=Voff value=\{select_off\}}
C {devices/lab_pin.sym} 880 270 0 0 {name=p45 sig_type=std_logic lab=off_drive}
C {devices/gnd.sym} 880 330 0 0 {name=l46 lab=GND}
C {devices/res.sym} 1000 300 0 0 {name=Rpos value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p47 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p48 sig_type=std_logic lab=pos_drive}
C {devices/res.sym} 1120 300 0 0 {name=Rneg value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=p49 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1120 330 0 0 {name=p50 sig_type=std_logic lab=off_drive}
C {devices/res.sym} 1240 300 0 0 {name=Rdump value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1240 270 0 0 {name=p51 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1240 330 0 0 {name=p52 sig_type=std_logic lab=off_drive}
T {six vga_unit in the positive state, outputs held at VCC} 500 380 0 0 0.4 0.4 {}
C {vga_unit.sym} 600 600 0 0 {name=unit_i1}
C {devices/lab_pin.sym} 500 520 0 0 {name=p53 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 500 540 0 0 {name=p54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 600 0 0 {name=p55 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 500 620 0 0 {name=p56 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 500 640 0 0 {name=p57 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 500 680 0 0 {name=p58 sig_type=std_logic lab=i_tail1}
C {devices/lab_pin.sym} 700 520 1 0 {name=p59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 540 1 0 {name=p60 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 460 0 0 {name=p61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 740 0 0 {name=p62 sig_type=std_logic lab=vss}
C {vga_unit.sym} 860 600 0 0 {name=unit_i2}
C {devices/lab_pin.sym} 760 520 0 0 {name=p63 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 760 540 0 0 {name=p64 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 760 600 0 0 {name=p65 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 760 620 0 0 {name=p66 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 760 640 0 0 {name=p67 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 760 680 0 0 {name=p68 sig_type=std_logic lab=i_tail2}
C {devices/lab_pin.sym} 960 520 1 0 {name=p69 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 960 540 1 0 {name=p70 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 460 0 0 {name=p71 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 740 0 0 {name=p72 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1120 600 0 0 {name=unit_i3}
C {devices/lab_pin.sym} 1020 520 0 0 {name=p73 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1020 540 0 0 {name=p74 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 600 0 0 {name=p75 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1020 620 0 0 {name=p76 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1020 640 0 0 {name=p77 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1020 680 0 0 {name=p78 sig_type=std_logic lab=i_tail3}
C {devices/lab_pin.sym} 1220 520 1 0 {name=p79 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 540 1 0 {name=p80 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 460 0 0 {name=p81 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1120 740 0 0 {name=p82 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1380 600 0 0 {name=unit_q1}
C {devices/lab_pin.sym} 1280 520 0 0 {name=p83 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1280 540 0 0 {name=p84 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=p85 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1280 620 0 0 {name=p86 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1280 640 0 0 {name=p87 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1280 680 0 0 {name=p88 sig_type=std_logic lab=q_tail1}
C {devices/lab_pin.sym} 1480 520 1 0 {name=p89 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1480 540 1 0 {name=p90 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 460 0 0 {name=p91 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 740 0 0 {name=p92 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1640 600 0 0 {name=unit_q2}
C {devices/lab_pin.sym} 1540 520 0 0 {name=p93 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1540 540 0 0 {name=p94 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1540 600 0 0 {name=p95 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1540 620 0 0 {name=p96 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1540 640 0 0 {name=p97 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1540 680 0 0 {name=p98 sig_type=std_logic lab=q_tail2}
C {devices/lab_pin.sym} 1740 520 1 0 {name=p99 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1740 540 1 0 {name=p100 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 460 0 0 {name=p101 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1640 740 0 0 {name=p102 sig_type=std_logic lab=vss}
C {vga_unit.sym} 1900 600 0 0 {name=unit_q3}
C {devices/lab_pin.sym} 1800 520 0 0 {name=p103 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1800 540 0 0 {name=p104 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1800 600 0 0 {name=p105 sig_type=std_logic lab=sel_pos}
C {devices/lab_pin.sym} 1800 620 0 0 {name=p106 sig_type=std_logic lab=sel_neg}
C {devices/lab_pin.sym} 1800 640 0 0 {name=p107 sig_type=std_logic lab=sel_dump}
C {devices/lab_pin.sym} 1800 680 0 0 {name=p108 sig_type=std_logic lab=q_tail3}
C {devices/lab_pin.sym} 2000 520 1 0 {name=p109 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 540 1 0 {name=p110 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 460 0 0 {name=p111 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 740 0 0 {name=p112 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} 0 900 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/bias.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/base_feed.spice
.param kick=0.1m tap_inductance=0.5n
)"}
C {devices/code_shown.sym} 900 900 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
