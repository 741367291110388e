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
.param combiner_tail_current={{ combiner.tail_current_a }}
.param combiner_emitter_fingers={{ combiner.emitter_fingers }}
.param combiner_tail_width={{ combiner.tail.width_um | um }}
.param combiner_tail_length={{ combiner.tail.length_um | um }}
.param combiner_tail_fingers={{ combiner.tail.fingers }}
.param combiner_tail_vds={{ combiner.tail.vds_v }}
.param combiner_degeneration_width={{ combiner.degeneration.width_um | um }}
.param combiner_degeneration_length={{ combiner.degeneration.length_um | um }}
.param combiner_tank_width={{ combiner.tank.spiral.width_um | um }}
.param combiner_tank_space={{ combiner.tank.spiral.space_um | um }}
.param combiner_tank_diameter={{ combiner.tank.spiral.diameter_um | um }}
.param combiner_tank_turns={{ combiner.tank.spiral.turns }}
.param driver_ohm={{ stability.driver_ohm }}
.param bypass_branch_l={{ stability.bypass_branch_ph }}p
.param damper_branch_l={{ stability.damper_branch_ph }}p
.param tail_branch_l={{ stability.tail_branch_ph }}p
.param combiner_coupling_branch_l={{ stability.combiner_coupling_branch_ph }}p
.param combiner_load_branch_l={{ stability.combiner_load_branch_ph }}p
.param combiner_vcc_feed_l={{ stability.combiner_vcc_feed_ph }}p
.param combiner_cascode_feed_l={{ stability.combiner_cascode_feed_ph }}p
.param combiner_base_feed_l={{ stability.combiner_base_feed_ph }}p
.param combiner_tail_feed_l={{ stability.combiner_tail_feed_ph }}p
.param decoupling_branch_l={{ stability.decoupling_branch_ph }}p
