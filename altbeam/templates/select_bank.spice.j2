{%- set driver = select.driver %}
{%- set detector = select.detector %}
.subckt select_bank
+ {{ select.lines | join(' ') }}
+ {% for line in select.lines %}{{ line }}_rail{{ ' ' if not loop.last }}{% endfor %}
+ vcc vdd vss
Xrails vcc vdd vss on off select_rails

* vdd-low detector
* The capacitor pulls detect up with VCC, so the detector powers up in the hold state whatever VDD does.
XMsense detect vdd vss vss sg13_hv_nmos w={{ detector.sense_width_um | um }} l={{ detector.sense_length_um | um }} ng=1 m=1
XMhold detect ready vcc vcc sg13_hv_pmos w={{ detector.hold_width_um | um }} l={{ detector.hold_length_um | um }} ng=1 m=1
XC1 vcc detect cap_cmim w={{ detector.capacitor_side_um | um }} l={{ detector.capacitor_side_um | um }} m=1
XM1 ready detect vcc vcc sg13_hv_pmos w={{ detector.buffer_pmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1
XM2 ready detect vss vss sg13_hv_nmos w={{ detector.buffer_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1
XM3 vdd_low ready vcc vcc sg13_hv_pmos w={{ detector.buffer_pmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1
XM4 vdd_low ready vss vss sg13_hv_nmos w={{ detector.buffer_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1

* drivers
{%- for line in select.lines %}
X{{ line }} {{ line }} {{ line }}_rail on off vcc vdd vss vdd_low select_driver
{%- endfor %}
.ends select_bank
