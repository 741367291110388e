{%- set driver = select.driver %}
.subckt select_driver input output on off vcc vdd vss vdd_low
* input inverter at VDD
XM1 input_n input vss vss sg13_lv_nmos w={{ driver.logic_nmos_width_um | um }} l={{ driver.logic_length_um | um }} ng=1 m=1
XM2 input_n input vdd vdd sg13_lv_pmos w={{ driver.logic_pmos_width_um | um }} l={{ driver.logic_length_um | um }} ng=1 m=1

* level shifter to VCC
XM3 shift_n input vss vss sg13_hv_nmos w={{ driver.shift_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1
XM4 shift input_n vss vss sg13_hv_nmos w={{ driver.shift_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1
XM5 shift_n shift vcc vcc sg13_hv_pmos w={{ driver.shift_pmos_width_um | um }} l={{ driver.shift_pmos_length_um | um }} ng=1 m=1
XM6 shift shift_n vcc vcc sg13_hv_pmos w={{ driver.shift_pmos_width_um | um }} l={{ driver.shift_pmos_length_um | um }} ng=1 m=1

* power-up hold to the on rail
XM9 shift_n vdd_low vss vss sg13_hv_nmos w={{ driver.hold_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng=1 m=1

* output between the rails
XM7 output shift_n on vcc sg13_hv_pmos w={{ driver.output_pmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng={{ driver.output_fingers }} m=1
XM8 output shift_n off vss sg13_hv_nmos w={{ driver.output_nmos_width_um | um }} l={{ driver.high_voltage_length_um | um }} ng={{ driver.output_fingers }} m=1
.ends select_driver
