* w, s and d in metres, as the kit's xschem symbol and KLayout's LVS give them; the pins in the order of the
* kit's inductor3.sym, LA LC LB and the substrate
.subckt inductor3 la lc lb bn w=5u s=2.1u d=80u nr_r=2

* SG13G2 Process Specification, Rev. 1.2, sections 2.13 to 2.17 and figure 1.1.1, with the heights of
* TopMetal1 and TopMetal2 above the silicon under the shallow trench
.param tm2_thickness=3.0e-6
.param tm1_thickness=2.0e-6
.param tm2_sheet=0.011
.param tm1_sheet=0.018
.param via_resistance=1.1
.param overlap_capacitance=13e-6
.param oxide_permittivity=4.1
.param substrate_resistivity=0.5
.param tm1_height=6.43e-6
.param tm2_height=11.23e-6

.param pi=3.141592653589793
.param mu0={4e-7*pi}
.param epsilon0=8.8541878128e-12
.param silicon_permittivity=11.9
.param sheet_c1=1.07
.param sheet_c2=2.29
.param sheet_c3=0.0
.param sheet_c4=0.19
.param bar_constant=0.50049
.param distance_a1=12
.param distance_a2=60
.param distance_a3=168
.param distance_a4=360
.param distance_a5=660
.param octagon_perimeter={8*(sqrt(2)-1)}
.param disk_ratio={sqrt(8*(sqrt(2)-1)/pi)}

* the inductor3 PCell widens each turn's space by 10 nm, starts the outermost turn 30 um above the pins,
* runs the leads and the centre tap from 1 um below them and sets TopVia2 cuts at a 1.96 um pitch
.param step=0.01e-6
.param lead_start=31e-6
.param via_pitch=1.96
.param via_allowance=0.06

* geometry; the model holds two turns, and any other nr_r leaves the elements no finite value, which ngspice refuses
.param turns={nr_r == 2 ? 2 : 1/0}
.param turn_space={s + step}
.param outer={d + 2*turns*w + 2*(turns - 1)*turn_space}
.param mean={(d + outer)/2}
.param fill={(outer - d)/(outer + d)}
.param length={octagon_perimeter*turns*mean}
.param lead={lead_start + (turns - 1)*(w + s) + w/2}
.param tap={lead_start + w/2}
.param pitch={2*(w + s)}

* differential inductance, LA to LB: current sheet, its thickness term, the gap between the leads and the feed pair
.param sheet_l={mu0*turns*turns*mean*sheet_c1/2*(ln(sheet_c2/fill) + sheet_c3*fill + sheet_c4*fill*fill)}
.param thickness_l={-mu0/(2*pi)*length*ln(1 + tm2_thickness/w)}
.param gap_l={-(sheet_l + thickness_l)*pitch/length}
.param ratio={(w/pitch)*(w/pitch)}
.param distance={pitch*exp(-(ratio/distance_a1 + ratio*ratio/distance_a2 + ratio*ratio*ratio/distance_a3 + ratio*ratio*ratio*ratio/distance_a4 + ratio*ratio*ratio*ratio*ratio/distance_a5))}
.param bar={mu0/(2*pi)*lead*(ln(2*lead/(w + tm1_thickness)) + bar_constant + (w + tm1_thickness)/(3*lead))}
.param parallel={mu0/(2*pi)*lead*(ln(lead/distance + sqrt(1 + (lead/distance)*(lead/distance))) - sqrt(1 + (distance/lead)*(distance/lead)) + distance/lead)}
.param total_l={sheet_l + thickness_l + gap_l + 2*(bar - parallel)}

* LA and LB tied against LC: the pair of the two halves' traces on either side and the leads with the tap
.param side={octagon_perimeter*mean/2}
.param pair_pitch={w + turn_space}
.param pair_ratio={(w/pair_pitch)*(w/pair_pitch)}
.param pair_distance={pair_pitch*exp(-(pair_ratio/distance_a1 + pair_ratio*pair_ratio/distance_a2 + pair_ratio*pair_ratio*pair_ratio/distance_a3 + pair_ratio*pair_ratio*pair_ratio*pair_ratio/distance_a4 + pair_ratio*pair_ratio*pair_ratio*pair_ratio*pair_ratio/distance_a5))}
.param side_bar={mu0/(2*pi)*side*(ln(2*side/(w + tm2_thickness)) + bar_constant + (w + tm2_thickness)/(3*side))}
.param side_parallel={mu0/(2*pi)*side*(ln(side/pair_distance + sqrt(1 + (side/pair_distance)*(side/pair_distance))) - sqrt(1 + (pair_distance/side)*(pair_distance/side)) + pair_distance/side)}
.param pair_l={2*(side_bar - side_parallel)}
.param tap_bar={mu0/(2*pi)*tap*(ln(2*tap/(w + tm2_thickness)) + bar_constant + (w + tm2_thickness)/(3*tap))}
.param rise={tm2_height + tm2_thickness/2 - tm1_height - tm1_thickness/2}
.param beside={sqrt(pitch*pitch/4 + rise*rise)}
.param lead_term={lead*ln(lead/beside + sqrt(1 + (lead/beside)*(lead/beside))) - sqrt(lead*lead + beside*beside)}
.param tap_term={tap*ln(tap/beside + sqrt(1 + (tap/beside)*(tap/beside))) - sqrt(tap*tap + beside*beside)}
.param overhang={lead - tap}
.param overhang_term={overhang*ln(overhang/beside + sqrt(1 + (overhang/beside)*(overhang/beside))) - sqrt(overhang*overhang + beside*beside)}
.param beside_m={mu0/(4*pi)*(lead_term + tap_term - overhang_term + beside)}
.param tap_l={bar + 2*tap_bar + parallel - 4*beside_m}
.param common_l={(pair_l + tap_l)/2}

* the halves: L_half from LA to LC with LB open, and M, with total_l = 2*(half_l + mutual_l)
.param half_l={total_l/4 + common_l}
.param mutual_l={total_l/2 - half_l}

* resistance of one half and of the tap, direct and at the design's f0, which the bench parameters give as
* inductor3_skin_frequency
.param skin_frequency={inductor3_skin_frequency}
.param omega={2*pi*skin_frequency}
.param depth={sqrt(tm2_sheet*tm2_thickness/(pi*skin_frequency*mu0))}
.param lead_depth={sqrt(tm1_sheet*tm1_thickness/(pi*skin_frequency*mu0))}
.param skin_factor={tm2_thickness/depth/(1 - exp(-tm2_thickness/depth))}
.param lead_skin_factor={tm1_thickness/lead_depth/(1 - exp(-tm1_thickness/lead_depth))}
.param coil_r={tm2_sheet*(length - pitch)/2/w}
.param lead_r={tm1_sheet*lead/w}
.param cuts={floor((w*1e6 + via_allowance)/via_pitch)}
.param vias_r={turns*via_resistance/(cuts*cuts)}
.param direct_r={coil_r + lead_r + vias_r}
.param skin_total={coil_r*skin_factor + lead_r*lead_skin_factor + vias_r}
.param skin_r={2*(skin_total - direct_r)}
.param skin_l={skin_r/omega}
.param tap_r={tm2_sheet*tap/w}
.param tap_skin_r={2*(tap_r*skin_factor - tap_r)}
.param tap_skin_l={tap_skin_r/omega}
.param main_l={half_l - skin_r/(2*omega) - tap_skin_r/(2*omega)}
.param main_k={(mutual_l + tap_skin_r/(2*omega))/main_l}

* capacitance
.param oxide={epsilon0*oxide_permittivity}
.param gaps={octagon_perimeter*((turns - 1)*(d - turn_space) + turns*(turns - 1)*(w + turn_space))}
.param series_c={(overlap_capacitance*3*(turns - 1)*w*w + oxide*tm2_thickness*gaps/turn_space)/(turns*turns) + oxide*tm1_thickness*lead/(pitch - w)}
.param coil_c={oxide*w*(length - pitch)/tm2_height}
.param end_c={coil_c/4 + oxide*w*lead/tm1_height}
.param tap_c={coil_c/2 + oxide*w*tap/tm2_height}

* substrate, a disk of the outer octagon's area on a half-space, a quarter under each end and half under the tap
.param disk={disk_ratio*outer}
.param end_substrate_r={2*substrate_resistivity/disk}
.param end_substrate_c={epsilon0*silicon_permittivity*disk/2}
.param tap_substrate_r={substrate_resistivity/disk}
.param tap_substrate_c={epsilon0*silicon_permittivity*disk}

* half LA to the centre x
R1 la a1 {direct_r}
L1 a1 a2 {main_l}
R2 a2 x {skin_r}
L2 a2 x {skin_l}
* half from the centre x to LB; L3 names its centre end first, so that the differential current enters it
* at its dotted end, as it enters L1
R3 x b2 {skin_r}
L4 x b2 {skin_l}
L3 b2 b1 {main_l}
R4 b1 lb {direct_r}
K1 L1 L3 {main_k}
* centre tap
R5 x t {tap_r}
R6 t lc {tap_skin_r}
L5 t lc {tap_skin_l}
C1 la lb {series_c}
C2 la sa {end_c}
C3 lc sc {tap_c}
C4 lb sb {end_c}
R7 sa bn {end_substrate_r}
C5 sa bn {end_substrate_c}
R8 sc bn {tap_substrate_r}
C6 sc bn {tap_substrate_c}
R9 sb bn {end_substrate_r}
C7 sb bn {end_substrate_c}
.ends inductor3
