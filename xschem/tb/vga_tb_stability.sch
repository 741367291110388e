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
C {devices/vsource.sym} 460 0 0 0 {name=Vbase value=\{base_volts\}}
N 460 -30 460 -50 {lab=base}
C {devices/lab_pin.sym} 460 -50 1 0 {name=p9 sig_type=std_logic lab=base}
N 460 30 460 50 {lab=GND}
C {devices/gnd.sym} 460 50 0 0 {name=l10 lab=GND}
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
N 0 310 0 290 {lab=gate_servo}
C {devices/lab_pin.sym} 0 290 1 0 {name=p17 sig_type=std_logic lab=gate_servo}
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
C {devices/cccs.sym} 460 340 0 0 {name=Fservo vnam=Vhold value=1}
C {devices/vsource.sym} 300 340 0 0 {name=Vhold value=0}
C {devices/lab_pin.sym} 300 310 1 0 {name=p24 sig_type=std_logic lab=tail_vds}
C {devices/lab_pin.sym} 300 370 3 0 {name=p25 sig_type=std_logic lab=reference}
N 460 310 460 290 {lab=gate_servo}
C {devices/lab_pin.sym} 460 290 1 0 {name=p23 sig_type=std_logic lab=gate_servo}
N 460 370 460 390 {lab=GND}
C {devices/gnd.sym} 460 390 0 0 {name=l24 lab=GND}
T {Vhold keeps the reference drain at tail_vds, and Fservo draws the drain current out of the
gate node that Breference feeds, so the gate settles where the leg carries the tail current.
The control script copies v(replica) and v(gate_servo) from a first operating point into
base_volts and gate_volts, which Vbase and Vgate then hold. Driven by the loops directly,
the vga's operating point can fall through gmin and source stepping into a transient
operating point that does not end.} -20 430 0 0 0.25 0.25 {}
C {devices/vsource.sym} 540 180 0 0 {name=Vgate value=\{gate_volts\}}
C {devices/lab_pin.sym} 540 150 1 0 {name=p26 sig_type=std_logic lab=tail_gate}
C {devices/gnd.sym} 540 210 0 0 {name=l27 lab=GND}
C {devices/res.sym} 640 300 0 0 {name=Rgate1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 640 270 1 0 {name=p200 sig_type=std_logic lab=tail_bias1}
C {devices/lab_pin.sym} 640 330 3 0 {name=p201 sig_type=std_logic lab=tail_gate}
C {devices/res.sym} 760 300 0 0 {name=Rgate2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 760 270 1 0 {name=p202 sig_type=std_logic lab=tail_bias2}
C {devices/lab_pin.sym} 760 330 3 0 {name=p203 sig_type=std_logic lab=tail_gate}
C {devices/res.sym} 880 300 0 0 {name=Rgate3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 880 270 1 0 {name=p204 sig_type=std_logic lab=tail_bias3}
C {devices/lab_pin.sym} 880 330 3 0 {name=p205 sig_type=std_logic lab=tail_gate}
T {select drivers} 1000 170 0 0 0.4 0.4 {}
T {Each select of each unit, and each tail gate, is fed through the driver's output resistance,
so the bypass branches see a finite source as they do on the chip. The selects follow the
thermometer code of the weight, units 1 to |weight| to its sign and the rest to dump.} 1000 200 0 0 0.25 0.25 {}
C {devices/res.sym} 1000 320 0 0 {name=Rpos1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1000 290 1 0 {name=p206 sig_type=std_logic lab=sel_pos1}
C {devices/lab_pin.sym} 1000 350 3 0 {name=p207 sig_type=std_logic lab=pos1_driver}
C {devices/vsource.sym} 1000 440 0 0 {name=Vpos1 value="\{weight >= 1 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 1000 410 1 0 {name=p208 sig_type=std_logic lab=pos1_driver}
C {devices/gnd.sym} 1000 470 0 0 {name=l209 lab=GND}
C {devices/res.sym} 1200 320 0 0 {name=Rneg1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1200 290 1 0 {name=p210 sig_type=std_logic lab=sel_neg1}
C {devices/lab_pin.sym} 1200 350 3 0 {name=p211 sig_type=std_logic lab=neg1_driver}
C {devices/vsource.sym} 1200 440 0 0 {name=Vneg1 value="\{-weight >= 1 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 1200 410 1 0 {name=p212 sig_type=std_logic lab=neg1_driver}
C {devices/gnd.sym} 1200 470 0 0 {name=l213 lab=GND}
C {devices/res.sym} 1400 320 0 0 {name=Rdump1 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1400 290 1 0 {name=p214 sig_type=std_logic lab=sel_dump1}
C {devices/lab_pin.sym} 1400 350 3 0 {name=p215 sig_type=std_logic lab=dump1_driver}
C {devices/vsource.sym} 1400 440 0 0 {name=Vdump1 value="\{abs(weight) < 1 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 1400 410 1 0 {name=p216 sig_type=std_logic lab=dump1_driver}
C {devices/gnd.sym} 1400 470 0 0 {name=l217 lab=GND}
C {devices/res.sym} 1600 320 0 0 {name=Rpos2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1600 290 1 0 {name=p218 sig_type=std_logic lab=sel_pos2}
C {devices/lab_pin.sym} 1600 350 3 0 {name=p219 sig_type=std_logic lab=pos2_driver}
C {devices/vsource.sym} 1600 440 0 0 {name=Vpos2 value="\{weight >= 2 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 1600 410 1 0 {name=p220 sig_type=std_logic lab=pos2_driver}
C {devices/gnd.sym} 1600 470 0 0 {name=l221 lab=GND}
C {devices/res.sym} 1800 320 0 0 {name=Rneg2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1800 290 1 0 {name=p222 sig_type=std_logic lab=sel_neg2}
C {devices/lab_pin.sym} 1800 350 3 0 {name=p223 sig_type=std_logic lab=neg2_driver}
C {devices/vsource.sym} 1800 440 0 0 {name=Vneg2 value="\{-weight >= 2 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 1800 410 1 0 {name=p224 sig_type=std_logic lab=neg2_driver}
C {devices/gnd.sym} 1800 470 0 0 {name=l225 lab=GND}
C {devices/res.sym} 2000 320 0 0 {name=Rdump2 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2000 290 1 0 {name=p226 sig_type=std_logic lab=sel_dump2}
C {devices/lab_pin.sym} 2000 350 3 0 {name=p227 sig_type=std_logic lab=dump2_driver}
C {devices/vsource.sym} 2000 440 0 0 {name=Vdump2 value="\{abs(weight) < 2 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 2000 410 1 0 {name=p228 sig_type=std_logic lab=dump2_driver}
C {devices/gnd.sym} 2000 470 0 0 {name=l229 lab=GND}
C {devices/res.sym} 2200 320 0 0 {name=Rpos3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2200 290 1 0 {name=p230 sig_type=std_logic lab=sel_pos3}
C {devices/lab_pin.sym} 2200 350 3 0 {name=p231 sig_type=std_logic lab=pos3_driver}
C {devices/vsource.sym} 2200 440 0 0 {name=Vpos3 value="\{weight >= 3 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 2200 410 1 0 {name=p232 sig_type=std_logic lab=pos3_driver}
C {devices/gnd.sym} 2200 470 0 0 {name=l233 lab=GND}
C {devices/res.sym} 2400 320 0 0 {name=Rneg3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2400 290 1 0 {name=p234 sig_type=std_logic lab=sel_neg3}
C {devices/lab_pin.sym} 2400 350 3 0 {name=p235 sig_type=std_logic lab=neg3_driver}
C {devices/vsource.sym} 2400 440 0 0 {name=Vneg3 value="\{-weight >= 3 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 2400 410 1 0 {name=p236 sig_type=std_logic lab=neg3_driver}
C {devices/gnd.sym} 2400 470 0 0 {name=l237 lab=GND}
C {devices/res.sym} 2600 320 0 0 {name=Rdump3 value=\{driver_ohm\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2600 290 1 0 {name=p238 sig_type=std_logic lab=sel_dump3}
C {devices/lab_pin.sym} 2600 350 3 0 {name=p239 sig_type=std_logic lab=dump3_driver}
C {devices/vsource.sym} 2600 440 0 0 {name=Vdump3 value="\{abs(weight) < 3 ? vdd - select_on_drop : select_off\}"}
C {devices/lab_pin.sym} 2600 410 1 0 {name=p240 sig_type=std_logic lab=dump3_driver}
C {devices/gnd.sym} 2600 470 0 0 {name=l241 lab=GND}
C {vga.sym} 1300 -400 0 0 {name=dut}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=p242 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1200 -520 0 0 {name=p243 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1400 -540 0 1 {name=p244 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1400 -520 0 1 {name=p245 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=p246 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=p247 sig_type=std_logic lab=sel_pos1}
C {devices/lab_pin.sym} 1200 -480 0 0 {name=p248 sig_type=std_logic lab=sel_neg1}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=p249 sig_type=std_logic lab=sel_dump1}
C {devices/lab_pin.sym} 1200 -440 0 0 {name=p250 sig_type=std_logic lab=sel_pos2}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=p251 sig_type=std_logic lab=sel_neg2}
C {devices/lab_pin.sym} 1200 -400 0 0 {name=p252 sig_type=std_logic lab=sel_dump2}
C {devices/lab_pin.sym} 1200 -380 0 0 {name=p253 sig_type=std_logic lab=sel_pos3}
C {devices/lab_pin.sym} 1200 -360 0 0 {name=p254 sig_type=std_logic lab=sel_neg3}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=p255 sig_type=std_logic lab=sel_dump3}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=p256 sig_type=std_logic lab=tail_bias1}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=p257 sig_type=std_logic lab=tail_bias2}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=p258 sig_type=std_logic lab=tail_bias3}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=p259 sig_type=std_logic lab=vss}
T {outputs held at VCC, one AC source on each} 1560 -720 0 0 0.4 0.4 {}
C {devices/vsource.sym} 1600 -580 0 0 {name=Voutp value="dc 0 ac \{ac_outp\}"}
C {devices/lab_pin.sym} 1600 -610 1 0 {name=p260 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 -550 3 0 {name=p261 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 1700 -580 0 0 {name=Voutn value="dc 0 ac \{ac_outn\}"}
C {devices/lab_pin.sym} 1700 -610 1 0 {name=p262 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 -550 3 0 {name=p263 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 1820 -580 0 0 {name=Vvcc value=\{vdd\}}
C {devices/lab_pin.sym} 1820 -610 1 0 {name=p264 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 1820 -550 0 0 {name=l265 lab=GND}
C {devices/vsource.sym} 1820 -300 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 1820 -330 1 0 {name=p266 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 1820 -270 0 0 {name=l267 lab=GND}
T {altbeam.checks.stability runs this bench on a copy of the cell netlists with an inductor in series
with each cap_cmim, scaled by branch_scale. Without that copy the bench has no branch inductance.} 0 560 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 600 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.param weight=3
* starting values, which the first operating point replaces
.param base_volts=1.15 gate_volts=0.53
.param branch_scale=1
.param ac_inp=0 ac_inn=0 ac_outp=0 ac_outn=0
)"}
C {devices/code_shown.sym} 600 600 0 0 {name=control only_toplevel=false value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
