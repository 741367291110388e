v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT reference of the corner} -420 -160 0 0 0.4 0.4 {}
T {The rppd of the bias block's sizing at the same 1.0 V, so each reference takes its design
current times T/300.15 K times that rppd's typical value over its present one. The clamp
holds the first Newton steps, before the sense current is known.} -420 -130 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 0 0 0 {name=Vptat value=1.0}
C {devices/lab_pin.sym} -400 -30 1 0 {name=p1 sig_type=std_logic lab=ptat_top}
C {devices/gnd.sym} -400 30 0 0 {name=l2 lab=GND}
C {sg13g2_pr/rppd.sym} -260 0 0 0 {name=Rptat w=\{bias_rppd_width\} l=\{bias_rppd_length\} model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/gnd.sym} -260 -30 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} -260 30 3 0 {name=p4 sig_type=std_logic lab=ptat_top}
T {combiner bias} -20 -160 0 0 0.4 0.4 {}
T {Bench-only bias until the bias block exists. The tail gate comes from a servo that holds a
replica of the combiner's tail leg, carrying its tail current on the PTAT reference, at the designed Vds. The base
bias puts the tail leg at its designed Vds through a replica of one side of the pair, with its
degeneration resistor, carrying half that current.} -20 -130 0 0 0.25 0.25 {}
C {devices/bsource.sym} 0 0 0 0 {name=Bcombiner_tail VAR=I FUNC="\{combiner_tail_current\}*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 -30 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 0 30 3 0 {name=p6 sig_type=std_logic lab=combiner_reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Mcombiner_tail model=sg13_lv_nmos spiceprefix=X w=\{combiner_tail_width\} l=\{combiner_tail_length\} ng=\{combiner_tail_fingers\} m=1}
C {devices/lab_pin.sym} 180 -30 1 0 {name=p7 sig_type=std_logic lab=combiner_reference}
C {devices/lab_pin.sym} 140 0 0 0 {name=p8 sig_type=std_logic lab=tail_far}
C {devices/gnd.sym} 180 30 0 0 {name=l9 lab=GND}
C {devices/vsource_arith.sym} 760 0 0 0 {name=Ecombiner_servo VOL="0.6+10*(v(combiner_reference)-v(combiner_tail_vds))"}
C {devices/lab_pin.sym} 760 -30 0 0 {name=pservo1 sig_type=std_logic lab=tail_far}
C {devices/gnd.sym} 760 30 0 0 {name=lservo2 lab=GND}
C {devices/gnd.sym} 180 0 0 0 {name=l10 lab=GND}
C {devices/bsource.sym} 0 200 0 0 {name=Bcombiner_replica VAR=I FUNC="\{combiner_tail_current\}/2*min(max(-i(vptat)*\{bias_rppd_ohm\},0.5),2)*(temper+273.15)/300.15" m=1}
C {devices/gnd.sym} 0 170 0 0 {name=l11 lab=GND}
C {devices/lab_pin.sym} 0 230 3 0 {name=p12 sig_type=std_logic lab=combiner_replica}
C {sg13g2_pr/npn13G2.sym} 160 200 0 0 {name=Qcombiner_replica model=npn13G2 spiceprefix=X Nx=\{combiner_emitter_fingers\}}
C {devices/lab_pin.sym} 180 170 1 0 {name=p13 sig_type=std_logic lab=combiner_replica}
C {devices/lab_pin.sym} 140 200 0 0 {name=p14 sig_type=std_logic lab=combiner_replica}
C {devices/lab_pin.sym} 180 230 3 0 {name=p15 sig_type=std_logic lab=combiner_emitter}
C {devices/gnd.sym} 180 200 0 0 {name=l16 lab=GND}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=Rcombiner_replica w=\{combiner_degeneration_width\} l=\{combiner_degeneration_length\} model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 1 0 {name=p17 sig_type=std_logic lab=combiner_emitter}
C {devices/lab_pin.sym} 300 230 3 0 {name=p18 sig_type=std_logic lab=combiner_tail_vds}
C {devices/vsource.sym} 420 200 0 0 {name=Vcombiner_tail_vds value=\{combiner_tail_vds\}}
C {devices/lab_pin.sym} 420 170 1 0 {name=p19 sig_type=std_logic lab=combiner_tail_vds}
C {devices/gnd.sym} 420 230 0 0 {name=l20 lab=GND}
C {devices/vcvs.sym} 580 200 0 0 {name=Ecombiner_base value=1}
C {devices/lab_pin.sym} 580 170 1 0 {name=p21 sig_type=std_logic lab=base_far}
C {devices/gnd.sym} 580 230 0 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 540 180 0 0 {name=p23 sig_type=std_logic lab=combiner_replica}
C {devices/gnd.sym} 540 220 0 0 {name=l24 lab=GND}
T {cascode bias at the select-on level, following VCC, from a decoupled node} 880 -100 0 0 0.25 0.25 {}
C {devices/vsource.sym} 900 0 0 0 {name=Vcascode value="\{vdd - select_on_drop\}"}
C {devices/lab_pin.sym} 900 -30 1 0 {name=p25 sig_type=std_logic lab=cascode_rail}
C {devices/gnd.sym} 900 30 0 0 {name=l26 lab=GND}
C {devices/res.sym} 1040 0 0 0 {name=Rcascode value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1040 -30 1 0 {name=p27 sig_type=std_logic lab=cascode_far}
C {devices/lab_pin.sym} 1040 30 3 0 {name=p28 sig_type=std_logic lab=cascode_rail}
C {devices/capa.sym} 1160 0 0 0 {name=Ccascode value=1u m=1}
C {devices/lab_pin.sym} 1160 -30 1 0 {name=p29 sig_type=std_logic lab=cascode_far}
C {devices/gnd.sym} 1160 30 0 0 {name=l30 lab=GND}
T {bias feeds} 880 200 0 0 0.4 0.4 {}
T {Each bias pin and the centre taps' VCC are fed from an AC ground through the estimated feed
inductance, scaled by branch_scale.} 880 230 0 0 0.25 0.25 {}
C {devices/ind.sym} 900 400 0 0 {name=Lvcc value=\{branch_scale*combiner_vcc_feed_l\} m=1}
C {devices/lab_pin.sym} 900 370 1 0 {name=p31 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} 900 430 3 0 {name=p32 sig_type=std_logic lab=vcc}
C {devices/ind.sym} 1040 400 0 0 {name=Lcascode value=\{branch_scale*combiner_cascode_feed_l\} m=1}
C {devices/lab_pin.sym} 1040 370 1 0 {name=p33 sig_type=std_logic lab=cascode_far}
C {devices/lab_pin.sym} 1040 430 3 0 {name=p34 sig_type=std_logic lab=cascode_bias}
C {devices/ind.sym} 1180 400 0 0 {name=Lbase value=\{branch_scale*combiner_base_feed_l\} m=1}
C {devices/lab_pin.sym} 1180 370 1 0 {name=p35 sig_type=std_logic lab=base_far}
C {devices/lab_pin.sym} 1180 430 3 0 {name=p36 sig_type=std_logic lab=base_bias}
C {devices/ind.sym} 1320 400 0 0 {name=Ltail value=\{branch_scale*combiner_tail_feed_l\} m=1}
C {devices/lab_pin.sym} 1320 370 1 0 {name=p37 sig_type=std_logic lab=tail_far}
C {devices/lab_pin.sym} 1320 430 3 0 {name=p38 sig_type=std_logic lab=tail_bias}
C {combiner.sym} 1700 0 0 0 {name=dut}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=p39 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=p40 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=p41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=p42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 -140 1 0 {name=p43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1600 0 0 0 {name=p44 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 1600 20 0 0 {name=p45 sig_type=std_logic lab=base_bias}
C {devices/lab_pin.sym} 1600 40 0 0 {name=p46 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1700 140 3 0 {name=p47 sig_type=std_logic lab=vss}
T {tank ports held at VCC and outputs at ground, one AC source on each} 2000 -400 0 0 0.4 0.4 {}
C {devices/vsource.sym} 2000 -250 0 0 {name=Vtankp value="dc 0 ac \{ac_tankp\}"}
C {devices/lab_pin.sym} 2000 -280 1 0 {name=p48 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2000 -220 3 0 {name=p49 sig_type=std_logic lab=supply}
C {devices/vsource.sym} 2120 -250 0 0 {name=Vtankn value="dc 0 ac \{ac_tankn\}"}
C {devices/lab_pin.sym} 2120 -280 1 0 {name=p50 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2120 -220 3 0 {name=p51 sig_type=std_logic lab=supply}
C {devices/vsource.sym} 2240 -250 0 0 {name=Voutp value="dc 0 ac \{ac_outp\}"}
C {devices/lab_pin.sym} 2240 -280 1 0 {name=p52 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 2240 -220 0 0 {name=l53 lab=GND}
C {devices/vsource.sym} 2360 -250 0 0 {name=Voutn value="dc 0 ac \{ac_outn\}"}
C {devices/lab_pin.sym} 2360 -280 1 0 {name=p54 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 2360 -220 0 0 {name=l55 lab=GND}
C {devices/vsource.sym} 2100 0 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 2100 -30 1 0 {name=p56 sig_type=std_logic lab=supply}
C {devices/gnd.sym} 2100 30 0 0 {name=l57 lab=GND}
C {devices/vsource.sym} 2220 0 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 2220 -30 1 0 {name=p58 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 2220 30 0 0 {name=l59 lab=GND}
T {altbeam.checks.stability runs this bench on a copy of the cell netlist with an inductor in series
with each cap_cmim, scaled by branch_scale. Without that copy the bench has no branch inductance.} 0 560 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 600 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.param branch_scale=1
.param ac_tankp=0 ac_tankn=0 ac_outp=0 ac_outn=0
)"}
C {devices/code_shown.sym} 900 600 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
