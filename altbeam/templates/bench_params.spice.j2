* bench parameters of design {{ design }}, written by altbeam size from sizes.json
.param f0={{ f0_hz }}
.param inductor2_skin_frequency={{ f0_hz }}
.param inductor3_skin_frequency={{ f0_hz }}
.param port_ohm={{ port_ohm }}
.param select_on_drop={{ '%.6g' % (supply.vcc_v - supply.select_on_v) }}
.param select_off={{ supply.select_off_v }}
.param unit_collector_current={{ unit.collector_current_a }}
.param unit_tail_current={{ unit.tail_current_a }}
.param bias_rppd_width={{ bias.resistor.width_um | um }}
.param bias_rppd_length={{ bias.resistor.length_um | um }}
.param bias_rppd_ohm={{ bias.rppd_ohm.typical }}
.param unit_tail_vds={{ unit.tail.vds_v }}
.param unit_emitter_fingers={{ unit.emitter_fingers }}
.param unit_tail_width={{ unit.tail.width_um | um }}
.param unit_tail_length={{ unit.tail.length_um | um }}
.param unit_tail_fingers={{ unit.tail.fingers }}
.param driver_ohm={{ stability.driver_ohm }}
.param bypass_branch_l={{ stability.bypass_branch_ph }}p
.param damper_branch_l={{ stability.damper_branch_ph }}p
.param tail_branch_l={{ stability.tail_branch_ph }}p
