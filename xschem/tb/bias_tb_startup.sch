v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shifter} -120 -300 0 0 0.4 0.4 {}
C {phase_shifter.sym} 0 0 0 0 {name=dut}
C {devices/lab_pin.sym} -120 -120 0 0 {name=p1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 -100 0 0 {name=p2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -120 0 1 {name=p3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 -100 0 1 {name=p4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p5 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p6 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -120 0 0 0 {name=p7 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -120 20 0 0 {name=p8 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} -20 -180 0 0 {name=p9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -180 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 180 0 0 {name=p11 sig_type=std_logic lab=vss}
T {No RF input. The inputs carry only the base-bias feeds.} -120 -260 0 0 0.25 0.25 {}
T {stated load, 50 ohm per side} 300 -300 0 0 0.4 0.4 {}
C {devices/res.sym} 320 -150 0 0 {name=Rload_p value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=p12 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 320 -120 0 0 {name=l13 lab=GND}
C {devices/res.sym} 440 -150 0 0 {name=Rload_n value=\{port_ohm/2\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 440 -180 0 0 {name=p14 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 440 -120 0 0 {name=l15 lab=GND}
T {supply ramps from zero} 700 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} 720 -150 0 0 {name=Vvcc value="dc \{vdd\} pwl(0 0 \{vcc_ramp\} \{vdd\})"}
C {devices/lab_pin.sym} 720 -180 0 0 {name=p16 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 720 -120 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 900 -150 0 0 {name=Vvdd value="dc \{vdd_logic\} pwl(0 0 \{vdd_ramp\} \{vdd_logic\})"}
C {devices/lab_pin.sym} 900 -180 0 0 {name=p18 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 900 -120 0 0 {name=l19 lab=GND}
C {devices/vsource.sym} 1080 -150 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=p20 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 1080 -120 0 0 {name=l21 lab=GND}
T {core hold} 300 60 0 0 0.4 0.4 {}
T {The switch shorts the bias cell's core node to vss with both supplies up and then releases it.
An off resistance of 1e12 ohm left the transient with a NaN in an npn13G2's thermal node and no step.} 300 90 0 0 0.25 0.25 {}
C {devices/switch_ngspice.sym} 360 220 0 0 {name=Shold model=hold_switch device_model=".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e9"}
C {devices/lab_pin.sym} 360 190 0 0 {name=p22 sig_type=std_logic lab=xdut.core}
C {devices/lab_pin.sym} 360 250 0 0 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 220 0 0 {name=p24 sig_type=std_logic lab=hold}
C {devices/gnd.sym} 320 240 0 0 {name=l25 lab=GND}
C {devices/vsource.sym} 520 220 0 0 {name=Vhold value="dc 0 pwl(0 0 \{hold_start\} 0 \{hold_start+edge\} 1 \{hold_end\} 1 \{hold_end+edge\} 0)"}
C {devices/lab_pin.sym} 520 190 0 0 {name=p26 sig_type=std_logic lab=hold}
C {devices/gnd.sym} 520 250 0 0 {name=l27 lab=GND}
T {code 0 to 15 to 0 at VDD logic} 700 60 0 0 0.4 0.4 {}
C {devices/vsource.sym} 720 220 0 0 {name=Vcode0 value="dc 0 pwl(0 0 \{code_start+0*dwell\} 0 \{code_start+0*dwell+edge\} \{vdd_logic\} \{code_start+1*dwell\} \{vdd_logic\} \{code_start+1*dwell+edge\} 0 \{code_start+2*dwell\} 0 \{code_start+2*dwell+edge\} \{vdd_logic\} \{code_start+3*dwell\} \{vdd_logic\} \{code_start+3*dwell+edge\} 0 \{code_start+4*dwell\} 0 \{code_start+4*dwell+edge\} \{vdd_logic\} \{code_start+5*dwell\} \{vdd_logic\} \{code_start+5*dwell+edge\} 0 \{code_start+6*dwell\} 0 \{code_start+6*dwell+edge\} \{vdd_logic\} \{code_start+7*dwell\} \{vdd_logic\} \{code_start+7*dwell+edge\} 0 \{code_start+8*dwell\} 0 \{code_start+8*dwell+edge\} \{vdd_logic\} \{code_start+9*dwell\} \{vdd_logic\} \{code_start+9*dwell+edge\} 0 \{code_start+10*dwell\} 0 \{code_start+10*dwell+edge\} \{vdd_logic\} \{code_start+11*dwell\} \{vdd_logic\} \{code_start+11*dwell+edge\} 0 \{code_start+12*dwell\} 0 \{code_start+12*dwell+edge\} \{vdd_logic\} \{code_start+13*dwell\} \{vdd_logic\} \{code_start+13*dwell+edge\} 0 \{code_start+14*dwell\} 0 \{code_start+14*dwell+edge\} \{vdd_logic\} \{code_start+15*dwell\} \{vdd_logic\} \{code_start+15*dwell+edge\} 0 \{code_start+16*dwell\} 0 \{code_start+16*dwell+edge\} \{vdd_logic\} \{code_start+17*dwell\} \{vdd_logic\} \{code_start+17*dwell+edge\} 0 \{code_start+18*dwell\} 0 \{code_start+18*dwell+edge\} \{vdd_logic\} \{code_start+19*dwell\} \{vdd_logic\} \{code_start+19*dwell+edge\} 0 \{code_start+20*dwell\} 0 \{code_start+20*dwell+edge\} \{vdd_logic\} \{code_start+21*dwell\} \{vdd_logic\} \{code_start+21*dwell+edge\} 0 \{code_start+22*dwell\} 0 \{code_start+22*dwell+edge\} \{vdd_logic\} \{code_start+23*dwell\} \{vdd_logic\} \{code_start+23*dwell+edge\} 0 \{code_start+24*dwell\} 0 \{code_start+24*dwell+edge\} \{vdd_logic\} \{code_start+25*dwell\} \{vdd_logic\} \{code_start+25*dwell+edge\} 0 \{code_start+26*dwell\} 0 \{code_start+26*dwell+edge\} \{vdd_logic\} \{code_start+27*dwell\} \{vdd_logic\} \{code_start+27*dwell+edge\} 0 \{code_start+28*dwell\} 0 \{code_start+28*dwell+edge\} \{vdd_logic\} \{code_start+29*dwell\} \{vdd_logic\} \{code_start+29*dwell+edge\} 0)"}
C {devices/lab_pin.sym} 720 190 0 0 {name=p28 sig_type=std_logic lab=code0}
C {devices/gnd.sym} 720 250 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 900 220 0 0 {name=Vcode1 value="dc 0 pwl(0 0 \{code_start+1*dwell\} 0 \{code_start+1*dwell+edge\} \{vdd_logic\} \{code_start+3*dwell\} \{vdd_logic\} \{code_start+3*dwell+edge\} 0 \{code_start+5*dwell\} 0 \{code_start+5*dwell+edge\} \{vdd_logic\} \{code_start+7*dwell\} \{vdd_logic\} \{code_start+7*dwell+edge\} 0 \{code_start+9*dwell\} 0 \{code_start+9*dwell+edge\} \{vdd_logic\} \{code_start+11*dwell\} \{vdd_logic\} \{code_start+11*dwell+edge\} 0 \{code_start+13*dwell\} 0 \{code_start+13*dwell+edge\} \{vdd_logic\} \{code_start+16*dwell\} \{vdd_logic\} \{code_start+16*dwell+edge\} 0 \{code_start+18*dwell\} 0 \{code_start+18*dwell+edge\} \{vdd_logic\} \{code_start+20*dwell\} \{vdd_logic\} \{code_start+20*dwell+edge\} 0 \{code_start+22*dwell\} 0 \{code_start+22*dwell+edge\} \{vdd_logic\} \{code_start+24*dwell\} \{vdd_logic\} \{code_start+24*dwell+edge\} 0 \{code_start+26*dwell\} 0 \{code_start+26*dwell+edge\} \{vdd_logic\} \{code_start+28*dwell\} \{vdd_logic\} \{code_start+28*dwell+edge\} 0)"}
C {devices/lab_pin.sym} 900 190 0 0 {name=p30 sig_type=std_logic lab=code1}
C {devices/gnd.sym} 900 250 0 0 {name=l31 lab=GND}
C {devices/vsource.sym} 1080 220 0 0 {name=Vcode2 value="dc 0 pwl(0 0 \{code_start+3*dwell\} 0 \{code_start+3*dwell+edge\} \{vdd_logic\} \{code_start+7*dwell\} \{vdd_logic\} \{code_start+7*dwell+edge\} 0 \{code_start+11*dwell\} 0 \{code_start+11*dwell+edge\} \{vdd_logic\} \{code_start+18*dwell\} \{vdd_logic\} \{code_start+18*dwell+edge\} 0 \{code_start+22*dwell\} 0 \{code_start+22*dwell+edge\} \{vdd_logic\} \{code_start+26*dwell\} \{vdd_logic\} \{code_start+26*dwell+edge\} 0)"}
C {devices/lab_pin.sym} 1080 190 0 0 {name=p32 sig_type=std_logic lab=code2}
C {devices/gnd.sym} 1080 250 0 0 {name=l33 lab=GND}
C {devices/vsource.sym} 1260 220 0 0 {name=Vcode3 value="dc 0 pwl(0 0 \{code_start+7*dwell\} 0 \{code_start+7*dwell+edge\} \{vdd_logic\} \{code_start+22*dwell\} \{vdd_logic\} \{code_start+22*dwell+edge\} 0)"}
C {devices/lab_pin.sym} 1260 190 0 0 {name=p34 sig_type=std_logic lab=code3}
C {devices/gnd.sym} 1260 250 0 0 {name=l35 lab=GND}
T {Gear integration at a relative tolerance of 1e-5. With the trapezoidal rule the VCC ramp left a NaN in an npn13G2's thermal node
at typical and no step, and at the default tolerance the power-up release of the select bank did the same.} -120 340 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -120 400 0 0 {name=setup only_toplevel=false value="tcleval(
.include \\\\$ROOT/build/[set altbeam_design]/bench_params.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/phase_shifter.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/bias.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/base_feed.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_rails.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_driver.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/select_bank.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/vga.spice
.include \\\\$ROOT/build/[set altbeam_design]/netlists/decoder.spice
.options method=gear reltol=1e-5
.param vcc_ramp=1u vdd_ramp=100u hold_start=110u hold_end=120u code_start=130u dwell=1u edge=1n
.csparam supply=\{vdd\}
.csparam logic_supply=\{vdd_logic\}
.csparam stop=\{code_start+30*dwell\}
.csparam largest_step=100n
)"}
C {devices/code_shown.sym} 700 400 0 0 {name=control only_toplevel=false
value="tcleval([read_data_nonewline [file rootname [xschem get schname]].ctl])"}
