* w, s and d in metres, as the kit's xschem symbol and KLayout's LVS give them
.subckt inductor2 p m bn w=5u s=2.1u d=58.68u nr_r=1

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

* the inductor2 PCell widens each turn's space by 10 nm, starts the outermost turn 30 um above the pins,
* runs the leads from 1 um below them and sets TopVia2 cuts at a 1.96 um pitch
.param step=0.01e-6
.param lead_start=31e-6
.param via_pitch=1.96
.param via_allowance=0.06

* geometry
.param turns={nr_r}
.param turn_space={s + step}
.param outer={d + 2*turns*w + 2*(turns - 1)*turn_space}
.param mean={(d + outer)/2}
.param fill={(outer - d)/(outer + d)}
.param lead={lead_start + (turns - 1)*(w + s) + w/2}
.param crossing={(floor((w*1e6/sqrt(2) + s*1e6/2)*200 + 0.001)*0.005 + floor(s*1e6*0.4143*200 + 0.001)*0.005 + 2*step*1e6)*1e-6}
.param pitch={turns <= 2 ? w + s : 2*(crossing + 1.5*w + s)}
.param lead_sheet={turns == 1 ? tm2_sheet : tm1_sheet}
.param lead_thickness={turns == 1 ? tm2_thickness : tm1_thickness}
.param lead_height={turns == 1 ? tm2_height : tm1_height}

* inductance: current sheet, its thickness term and the feed pair
.param sheet_l={mu0*turns*turns*mean*sheet_c1/2*(ln(sheet_c2/fill) + sheet_c3*fill + sheet_c4*fill*fill)}
.param thickness_l={-mu0/(2*pi)*octagon_perimeter*turns*mean*ln(1 + tm2_thickness/w)}
.param ratio={(w/pitch)*(w/pitch)}
.param distance={pitch*exp(-(ratio/distance_a1 + ratio*ratio/distance_a2 + ratio*ratio*ratio/distance_a3 + ratio*ratio*ratio*ratio/distance_a4 + ratio*ratio*ratio*ratio*ratio/distance_a5))}
.param bar={mu0/(2*pi)*lead*(ln(2*lead/(w + lead_thickness)) + bar_constant + (w + lead_thickness)/(3*lead))}
.param parallel={mu0/(2*pi)*lead*(ln(lead/distance + sqrt(1 + (lead/distance)*(lead/distance))) - sqrt(1 + (distance/lead)*(distance/lead)) + distance/lead)}
.param total_l={sheet_l + thickness_l + 2*(bar - parallel)}

* resistance, direct and at the design's f0, which the bench parameters give as inductor2_skin_frequency
.param skin_frequency={inductor2_skin_frequency}
.param omega={2*pi*skin_frequency}
.param depth={sqrt(tm2_sheet*tm2_thickness/(pi*skin_frequency*mu0))}
.param lead_depth={sqrt(lead_sheet*lead_thickness/(pi*skin_frequency*mu0))}
.param coil_r={tm2_sheet*octagon_perimeter*turns*mean/w}
.param leads_r={lead_sheet*2*lead/w}
.param cuts={floor((w*1e6 + via_allowance)/via_pitch)}
.param vias_r={turns == 1 ? 0 : 2*turns*via_resistance/(cuts*cuts)}
.param direct_r={coil_r + leads_r + vias_r}
.param skin_total={coil_r*tm2_thickness/depth/(1 - exp(-tm2_thickness/depth)) + leads_r*lead_thickness/lead_depth/(1 - exp(-lead_thickness/lead_depth)) + vias_r}
.param skin_r={2*(skin_total - direct_r)}
.param skin_l={skin_r/omega}
.param main_l={total_l - skin_r/(2*omega)}

* capacitance
.param oxide={epsilon0*oxide_permittivity}
.param gaps={octagon_perimeter*((turns - 1)*(d - turn_space) + turns*(turns - 1)*(w + turn_space))}
.param series_c={(overlap_capacitance*3*(turns - 1)*w*w + oxide*tm2_thickness*gaps/turn_space)/(turns*turns) + oxide*lead_thickness*lead/(pitch - w)}
.param oxide_c={oxide*w*(octagon_perimeter*turns*mean/tm2_height + 2*lead/lead_height)/2}

* substrate, a disk of the outer octagon's area on a half-space
.param disk={disk_ratio*outer}
.param substrate_r={substrate_resistivity/disk}
.param substrate_c={epsilon0*silicon_permittivity*disk}

R1 p a {direct_r}
L1 a b {main_l}
R2 b m {skin_r}
L2 b m {skin_l}
C1 p m {series_c}
C2 p sp {oxide_c}
C3 m sm {oxide_c}
R3 sp bn {substrate_r}
C4 sp bn {substrate_c}
R4 sm bn {substrate_r}
C5 sm bn {substrate_c}
.ends inductor2
