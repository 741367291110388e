v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica base bias} -20 -160 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 580 -40 0 0 {name=Vinp value="dc 0 ac \{ac_inp\}"}
N 580 -70 580 -90 {lab=inp}
C {devices/lab_pin.sym} 580 -90 1 0 {name=p13 sig_type=std_logic lab=inp}
N 580 -10 580 10 {lab=base}
C {devices/lab_pin.sym} 580 10 3 0 {name=p14 sig_type=std_logic lab=base}
C {devices/vsource.sym} 680 -40 0 0 {name=Vinn value="dc 0 ac \{ac_inn\}"}
N 680 -70 680 -90 {lab=inn}
C {devices/lab_pin.sym} 680 -90 1 0 {name=p15 sig_type=std_logic lab=inn}
N 680 -10 680 10 {lab=base}
C {devices/lab_pin.sym} 680 10 3 0 {name=p16 sig_type=std_logic lab=base}
T {tail gate servo} -20 210 0 0 0.4 0.4 {}
C {devices/bsource.sym} 0 340 2 0 {name=Breference VAR=I FUNC="\{unit_tail_current\}*(temper+273.15)/300.15" m=1}
N 0 310 0 290 {lab=reference}
C {devices/lab_pin.sym} 0 290 1 0 {name=p17 sig_type=std_logic lab=reference}
N 0 370 0 390 {lab=GND}
C {devices/gnd.sym} 0 390 0 0 {name=l18 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 340 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=\{unit_tail_width\} l=\{unit_tail_length\} ng=\{unit_tail_fingers\} m=1}
N 180 310 180 290 {lab=reference}
C {devices/lab_pin.sym} 180 290 1 0 {name=p19 sig_type=std_logic lab=reference}
N 140 340 120 340 {lab=gate_servo}
C {devices/lab_pin.sym} 120 340 0 0 {name=p20 sig_type=std_logic lab=gate_servo}
N 180 370 180 390 {lab=GND}
C {devices/gnd.sym} 180 390 0 0 {name=l21 lab=GND}
N 180 340 200 340 {lab=GND}
N 200 340 200 360 {lab=GND}
C {devices/gnd.sym} 200 360 0 0 {name=l22 lab=GND}
C {devices/vsource_arith.sym} 460 340 0 0 {name=Eservo VOL="min(max(100*(v(reference)-v(tail_vds)),0),vdd)"}
N 460 310 460 290 {lab=gate_servo}
C {devices/lab_pin.sym} 460 290 1 0 {name=p23 sig_type=std_logic lab=gate_servo}
C {devices/res.sym} 580 300 0 0 {name=Rgate value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 580 270 580 250 {lab=tail_bias}
C {devices/lab_pin.sym} 580 250 1 0 {name=p48 sig_type=std_logic lab=tail_bias}
N 580 330 580 350 {lab=gate_servo}
C {devices/lab_pin.sym} 580 350 0 0 {name=p49 sig_type=std_logic lab=gate_servo}
N 460 370 460 390 {lab=GND}
C {devices/gnd.sym} 460 390 0 0 {name=l24 lab=GND}
T {The servo output is clamped to 0..VCC. With a bare gain of 100 the first Newton steps
drive the gate tens of volts, and the operating point fails at fast_cold.} -20 430 0 0 0.25 0.25 {}
T {select drivers} 760 170 0 0 0.4 0.4 {}
T {Each select, and the tail gate, is fed through the driver's output resistance,
so the bypass branches see a finite source as they do on the chip. The servo loop
closes on the reference leg alone, so the cell's tail gate sees only that resistance.} 760 200 0 0 0.25 0.25 {}
C {devices/res.sym} 800 300 0 0 {name=Rpos value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 800 270 800 250 {lab=sel_pos}
C {devices/lab_pin.sym} 800 250 1 0 {name=p25 sig_type=std_logic lab=sel_pos}
N 800 330 800 350 {lab=pos_driver}
N 800 350 800 370 {lab=pos_driver}
C {devices/lab_pin.sym} 800 350 0 0 {name=p26 sig_type=std_logic lab=pos_driver}
C {devices/vsource.sym} 800 400 0 0 {name=Vpos value="\{positive ? vdd - select_on_drop : select_off\}"}
N 800 430 800 450 {lab=GND}
C {devices/gnd.sym} 800 450 0 0 {name=l27 lab=GND}
C {devices/res.sym} 1000 300 0 0 {name=Rneg value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 1000 270 1000 250 {lab=sel_neg}
C {devices/lab_pin.sym} 1000 250 1 0 {name=p28 sig_type=std_logic lab=sel_neg}
N 1000 330 1000 350 {lab=neg_driver}
N 1000 350 1000 370 {lab=neg_driver}
C {devices/lab_pin.sym} 1000 350 0 0 {name=p29 sig_type=std_logic lab=neg_driver}
C {devices/vsource.sym} 1000 400 0 0 {name=Vneg value="\{negative ? vdd - select_on_drop : select_off\}"}
N 1000 430 1000 450 {lab=GND}
C {devices/gnd.sym} 1000 450 0 0 {name=l30 lab=GND}
C {devices/res.sym} 1200 300 0 0 {name=Rdump value=\{driver_ohm\} footprint=1206 device=resistor m=1}
N 1200 270 1200 250 {lab=sel_dump}
C {devices/lab_pin.sym} 1200 250 1 0 {name=p31 sig_type=std_logic lab=sel_dump}
N 1200 330 1200 350 {lab=dump_driver}
N 1200 350 1200 370 {lab=dump_driver}
C {devices/lab_pin.sym} 1200 350 0 0 {name=p32 sig_type=std_logic lab=dump_driver}
C {devices/vsource.sym} 1200 400 0 0 {name=Vdump value="\{dump ? vdd - select_on_drop : select_off\}"}
N 1200 430 1200 450 {lab=GND}
C {devices/gnd.sym} 1200 450 0 0 {name=l33 lab=GND}
C {vga_unit.sym} 1400 0 0 0 {name=dut}
N 1300 -80 1280 -80 {lab=inp}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=p31 sig_type=std_logic lab=inp}
N 1300 -60 1280 -60 {lab=inn}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=p32 sig_type=std_logic lab=inn}
N 1500 -80 1520 -80 {lab=outp}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=p33 sig_type=std_logic lab=outp}
N 1500 -60 1520 -60 {lab=outn}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=p34 sig_type=std_logic lab=outn}
N 1400 -140 1400 -160 {lab=vcc}
C {devices/lab_pin.sym} 1400 -160 1 0 {name=p35 sig_type=std_logic lab=vcc}
N 1300 0 1280 0 {lab=sel_pos}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p36 sig_type=std_logic lab=sel_pos}
N 1300 20 1280 20 {lab=sel_neg}
C {devices/lab_pin.sym} 1280 20 0 0 {name=p37 sig_type=std_logic lab=sel_neg}
N 1300 40 1280 40 {lab=sel_dump}
C {devices/lab_pin.sym} 1280 40 0 0 {name=p38 sig_type=std_logic lab=sel_dump}
N 1300 80 1280 80 {lab=tail_bias}
C {devices/lab_pin.sym} 1280 80 0 0 {name=p39 sig_type=std_logic lab=tail_bias}
N 1400 140 1400 160 {lab=vss}
C {devices/lab_pin.sym} 1400 160 3 0 {name=p40 sig_type=std_logic lab=vss}
T {outputs held at VCC, one AC source on each} 1560 -320 0 0 0.4 0.4 {}
C {devices/vsource.sym} 1600 -180 0 0 {name=Voutp value="dc 0 ac \{ac_outp\}"}
N 1600 -210 1600 -230 {lab=outp}
C {devices/lab_pin.sym} 1600 -230 1 0 {name=p41 sig_type=std_logic lab=outp}
N 1600 -150 1600 -130 {lab=vcc}
C {devices/lab_pin.sym} 1600 -130 3 0 {name=p42 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 1700 -180 0 0 {name=Voutn value="dc 0 ac \{ac_outn\}"}
N 1700 -210 1700 -230 {lab=outn}
C {devices/lab_pin.sym} 1700 -230 1 0 {name=p43 sig_type=std_logic lab=outn}
N 1700 -150 1700 -130 {lab=vcc}
C {devices/lab_pin.sym} 1700 -130 3 0 {name=p44 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 1820 -180 0 0 {name=Vvcc value=\{vdd\}}
N 1820 -210 1820 -230 {lab=vcc}
C {devices/lab_pin.sym} 1820 -230 1 0 {name=p45 sig_type=std_logic lab=vcc}
N 1820 -150 1820 -130 {lab=GND}
C {devices/gnd.sym} 1820 -130 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} 1820 100 0 0 {name=Vvss value=0}
N 1820 70 1820 50 {lab=vss}
C {devices/lab_pin.sym} 1820 50 1 0 {name=p47 sig_type=std_logic lab=vss}
N 1820 130 1820 150 {lab=GND}
C {devices/gnd.sym} 1820 150 0 0 {name=l48 lab=GND}
T {altbeam.checks.stability runs this bench on a copy of the cell netlist with an inductor in series
with each cap_cmim, scaled by branch_scale. Without that copy the bench has no branch inductance.} 0 480 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 520 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.param positive=1 negative=0 dump=0
.param branch_scale=1
.param ac_inp=0 ac_inn=0 ac_outp=0 ac_outn=0
)"}
C {devices/code_shown.sym} 600 520 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
