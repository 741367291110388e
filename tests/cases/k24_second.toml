[design]
name = "k24_second"
f0_ghz = 24.0
port_ohm = 100.0

[supply]
vcc_v = 2.5
vdd_v = 1.2
# The select-on rail sits a fixed drop below VCC and follows it over the corners.
# This is its level at the nominal VCC.
select_on_v = 2.2
select_off_v = 1.0

[unit]
# least transconductance of one bottom device at 27 C; the sizing raises the current where fT asks for it
gm_ms = 19.3
ft_ratio_min = 8.0
tail_length_um = 0.3
tail_finger_um = 2.0
tail_vds_v = 0.30
tail_vds_min_v = 0.25
bypass_ohm = 15.0
input_stopper_ohm = 100.0
output_stopper_ohm = 80.0
damper_ohm = 25.0
damper_ff = 100.0
resistor_length_um = 0.5
# peak tank swing per output, and the least Vce left at its trough
output_swing_v = 0.3
trough_vce_v = 0.3

[stability]
driver_ohm = 1000.0
bypass_branch_ph = 37.5
damper_branch_ph = 22.0
tail_branch_ph = 13.0
# The combiner's bypass and damper capacitors have the unit's sides and take the unit's branches. Its other
# branches and its feeds are planning estimates until its layout gives its own: Grover's bar formula on an
# assumed route, plus the plate and skin terms of the kit's cap_rfcmim card for a capacitor of the sized side.
# coupling and load capacitors, 3.35 and 6.24 um, each on 30 um of TopMetal1 2 um wide
combiner_coupling_branch_ph = 22.5
combiner_load_branch_ph = 23.7
# the centre taps' VCC, 50 um of TopMetal2 at the spirals' 5 um width
combiner_vcc_feed_ph = 30.6
# cascode_bias, base_bias and tail_bias, each 100 um of TopMetal1 2 um wide from a decoupled node
combiner_cascode_feed_ph = 88.4
combiner_base_feed_ph = 88.4
combiner_tail_feed_ph = 88.4
# the base feeds' decoupling, 51.59 um, on 30 um of TopMetal1 2 um wide
decoupling_branch_ph = 42.9

[qaf]
# three vga_unit bases hang on each QAF output
units_per_output = 3
# what the extracted vga_unit adds to each base in differential drive at f0, typical
base_wiring_ff = 6.42
base_wiring_us = 107.0
capacitance_least_ff = 150.0
capacitance_most_ff = 600.0
capacitance_steps = 10
# the least R_I or R_Q that rppd draws with its head resistance a small part of the value
resistance_least_ohm = 25.0
resistor_length_um = 0.5
band_low_ghz = 22.0
band_high_ghz = 26.0
band_quadrature_deg = 10.0

[qaf.spiral]
width_um = 5.0
space_um = 2.1
turns = 1
# the largest inner diameter the solve tries, the scan over the diameter at each capacitance and the
# bounded search after it
diameter_most_um = 150.0
diameter_scan = 21
diameter_steps = 20

# Wiring capacitance of the drawn qaf in fF, between two of its nodes, from its extraction.
# The inputs are driven, so pairs of inp, inn and vss alone are left out.
[qaf.wiring]
i_neg_mid-in = 2.33
i_neg_mid-inp = 2.31
i_neg_mid-ip = 0.42
i_neg_mid-vss = 6.33
i_pos_mid-in = 0.40
i_pos_mid-inn = 2.31
i_pos_mid-ip = 2.33
i_pos_mid-vss = 6.33
in-inn = 1.53
in-inp = 0.58
in-ip = 9.82
in-vss = 10.56
inn-ip = 0.58
inn-q_pos_mid = 0.87
inn-qn = 1.44
inp-ip = 1.53
inp-q_neg_mid = 0.87
inp-qp = 1.44
ip-vss = 10.24
q_neg_mid-qn = 1.53
q_neg_mid-qp = 0.57
q_neg_mid-vss = 7.36
q_pos_mid-qn = 0.57
q_pos_mid-qp = 1.53
q_pos_mid-vss = 7.36
qn-qp = 8.29
qn-vss = 7.01
qp-vss = 7.01

[feeds]
# Least common-mode conductance of the loaded QAF at its tied inputs with the feeds left out, over 1 to 300 GHz,
# the three corners and the unit branch inductance once and twice. These are the least of loaded_common_mode_us
# and loaded_common_mode_double_us that python3 -m altbeam.checks.stability --cell qaf --corner CORNER printed after
# make, with --schematic for the schematic netlists.
loaded_schematic_us = -5214.31
loaded_extracted_us = -1039.19
# the feeds' common-mode conductance over the worse of the two
margin = 2.0
resistor_length_um = 2.0
loss_most_db = 0.3
decoupling_pf = 4.0

[select]
# string current of the rails at the nominal VCC, and the rppd width of the string
rail_current_ua = 150.0
rail_width_um = 1.0
# each rail's decoupling holds it within this droop while the most lines of one code change switch,
# drawn as squares of this side
droop_v = 0.1
decoupling_side_um = 40.0
# how far a rail may lie from its level at the corner's VCC, and a line from its rail
on_tolerance_v = 0.03
off_tolerance_v = 0.08
line_tolerance_v = 0.05
# input inverter at VDD, sg13_lv
logic_nmos_width_um = 0.5
logic_pmos_width_um = 1.0
logic_length_um = 0.13
# level shifter to VCC and output stage between the rails, sg13_hv
shift_nmos_width_um = 4.0
shift_pmos_width_um = 1.0
shift_pmos_length_um = 0.45
output_nmos_width_um = 7.0
output_pmos_width_um = 11.0
output_fingers = 2
high_voltage_length_um = 0.45
# power-up hold, sg13_hv: a VDD-low detector in the bank holds every line at the on rail until VDD
# passes the level at which the level shifters switch
hold_nmos_width_um = 1.0
detector_sense_width_um = 0.3
detector_sense_length_um = 2.0
detector_hold_width_um = 0.3
detector_hold_length_um = 10.0
detector_buffer_nmos_width_um = 0.3
detector_buffer_pmos_width_um = 1.0
detector_capacitor_side_um = 5.0

[combiner]
# tail current of the degenerated pair at 27 C; the bias scales it with the units' PTAT factor
tail_current_ma = 2.5
degeneration_ohm = 80.0
degeneration_length_um = 0.5
# An rppd from cascode_bias to each cascode base. Without it the output common mode turned negative near
# 250 GHz at typical and fast_cold in combiner_tb_stability, the shared base node being inductive there.
# With 50 ohm the extracted cell still read -373 uS in tank differential mode near 159 GHz at fast_cold
# with twice the branch inductances.
stopper_ohm = 100.0
stopper_length_um = 0.5
feed_ohm = 2000.0
feed_length_um = 4.0
# C0 over the pair's input capacitance
coupling_ratio = 2.0
# the resistance that the L-section of L1 and C1 presents to each collector
collector_ohm = 300.0
# what an extracted vga_unit adds to each output at f0, typical, over the schematic's figure:
# vga_tb_states read 87.08 fF and 553.3 uS per side for six extracted units at b39ac93
collector_wiring_ff = 8.10
collector_wiring_us = 48.3
# the combiner's own wiring per side at the tank node and at the collectors, from its extraction:
# python3 -m altbeam.wiring build/k24/extracted/combiner.spice --cell combiner --sides after make.
# From the guesses of 10 fF the rounds read 23.55 and 16.21, then 23.19 and 16.21 twice. With the
# cascode's collector stack raised off its emitter they read 23.19 and 15.76, then 23.20 and 15.76 twice.
tank_wiring_ff = 23.20
load_wiring_ff = 15.76
# The rppd across the tank is sized for this peak swing per side at fast_cold with a lossless match,
# below unit.output_swing_v, which the unit's headroom rows assume.
tank_swing_v = 0.28
# The shunt takes about 3.4 kohm with the tank wiring from the extraction, which no rppd 6 um long
# and 0.5 to 12 um wide reaches.
shunt_length_um = 8.0
# the plan's input, and the Q of the series spiral of the input match that it assumes
input_dbm = -15.0
match_quality = 6.0
gain_margin_db = 2.0
# gain trim at full scale over the VGA current, and the budget of references, rails, drivers and decoder
trim_share = 0.15
bias_allowance_mw = 2.0

[combiner.tank_spiral]
width_um = 5.0
space_um = 2.1
turns = 2

[combiner.load_spiral]
width_um = 5.0
space_um = 2.1
turns = 2

[reference]
# PTAT core: npn13G2 emitter ratio and the number of the bias block's rppd in series
emitter_ratio = 8
core_resistors = 2
# PMOS legs of each tail reference, of the base string and of its drain replica, in core currents
reference_multiplier = 4
string_multiplier = 2
base_multiplier = 2
unit_follower_ua = 40.0
combiner_follower_ua = 20.0
cascode_divider_ua = 40.0
resistor_width_um = 0.5
current_tolerance_pct = 5.0

[vga.decoder]
# width of every nmos and of every pmos in the decoder gates, and the length of both
nmos_width_um = 0.5
pmos_width_um = 1.0
length_um = 0.13
