[design]
name = "k24"
f0_ghz = 24.0
port_ohm = 100.0

[supply]
vcc_v = 2.5
vdd_v = 1.2
select_on_v = 2.0
select_off_v = 1.0

[unit]
gm_ms = "19.3 mS"
ft_ratio_min = 8.0
tail_length_um = 0.3
tail_finger_um = 2.0
tail_vds_v = 0.30
tail_vds_min_v = 0.25
bypass_ohm = 15.0
