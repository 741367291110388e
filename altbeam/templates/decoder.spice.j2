.subckt decoder_inverter input output vdd vss
XM1 output input vss vss sg13_lv_nmos w={{ vga.decoder.nmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM2 output input vdd vdd sg13_lv_pmos w={{ vga.decoder.pmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
.ends decoder_inverter

.subckt decoder_nand first second output vdd vss
XM1 output first stack vss sg13_lv_nmos w={{ vga.decoder.nmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM2 stack second vss vss sg13_lv_nmos w={{ vga.decoder.nmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM3 output first vdd vdd sg13_lv_pmos w={{ vga.decoder.pmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM4 output second vdd vdd sg13_lv_pmos w={{ vga.decoder.pmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
.ends decoder_nand

.subckt decoder_nor first second output vdd vss
XM1 output first vss vss sg13_lv_nmos w={{ vga.decoder.nmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM2 output second vss vss sg13_lv_nmos w={{ vga.decoder.nmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM3 stack first vdd vdd sg13_lv_pmos w={{ vga.decoder.pmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
XM4 output second stack vdd sg13_lv_pmos w={{ vga.decoder.pmos_width_um | um }} l={{ vga.decoder.length_um | um }} ng=1 m=1
.ends decoder_nor

* One sign of one VGA. Unit u is on while the weight's magnitude is at least u. Over the four steps of the
* leading quadrant the magnitude is 3, 3, 2 and 1, and over those of the trailing quadrant, the one before, 0, 1, 2 and 3.
.subckt decoder_sign lead lead_n trail step_nonzero step_three step_three_n code1 code1_n unit1 unit2 unit3 vdd vss
XU1 trail step_nonzero trail_unit1_n vdd vss decoder_nand
XU2 lead_n trail_unit1_n unit1 vdd vss decoder_nand
XU3 lead step_three_n lead_unit2_n vdd vss decoder_nand
XU4 trail code1 trail_unit2_n vdd vss decoder_nand
XU5 lead_unit2_n trail_unit2_n unit2 vdd vss decoder_nand
XU6 lead code1_n lead_unit3_n vdd vss decoder_nand
XU7 trail step_three trail_unit3_n vdd vss decoder_nand
XU8 lead_unit3_n trail_unit3_n unit3 vdd vss decoder_nand
.ends decoder_sign

.subckt decoder code0 code1 code2 code3
+ i_sel_pos1 i_sel_neg1 i_sel_dump1 i_sel_pos2 i_sel_neg2 i_sel_dump2 i_sel_pos3 i_sel_neg3 i_sel_dump3
+ q_sel_pos1 q_sel_neg1 q_sel_dump1 q_sel_pos2 q_sel_neg2 q_sel_dump2 q_sel_pos3 q_sel_neg3 q_sel_dump3
+ vdd vss
* code complements
{%- for bit in range(4) %}
XC{{ bit }} code{{ bit }} code{{ bit }}_n vdd vss decoder_inverter
{%- endfor %}

* quadrant lines, code[3:2]
XQ0 code3_n code2_n quadrant0_n vdd vss decoder_nand
XQ1 code3_n code2 quadrant1_n vdd vss decoder_nand
XQ2 code3 code2_n quadrant2_n vdd vss decoder_nand
XQ3 code3 code2 quadrant3_n vdd vss decoder_nand
{%- for quadrant in range(4) %}
XQ{{ quadrant + 4 }} quadrant{{ quadrant }}_n quadrant{{ quadrant }} vdd vss decoder_inverter
{%- endfor %}

* step lines, code[1:0]
XS1 code1_n code0_n step_nonzero vdd vss decoder_nand
XS2 code1 code0 step_three_n vdd vss decoder_nand
XS3 step_three_n step_three vdd vss decoder_inverter

* I weight
XIP quadrant0 quadrant0_n quadrant3 step_nonzero step_three step_three_n code1 code1_n
+ i_sel_pos1 i_sel_pos2 i_sel_pos3 vdd vss decoder_sign
XIN quadrant2 quadrant2_n quadrant1 step_nonzero step_three step_three_n code1 code1_n
+ i_sel_neg1 i_sel_neg2 i_sel_neg3 vdd vss decoder_sign

* Q weight
* The Q weight at a code is minus the I weight four codes earlier, so the Q signs take the I signs'
* quadrant lines moved up by one quadrant and exchanged.
XQP quadrant3 quadrant3_n quadrant2 step_nonzero step_three step_three_n code1 code1_n
+ q_sel_pos1 q_sel_pos2 q_sel_pos3 vdd vss decoder_sign
XQN quadrant1 quadrant1_n quadrant0 step_nonzero step_three step_three_n code1 code1_n
+ q_sel_neg1 q_sel_neg2 q_sel_neg3 vdd vss decoder_sign

* dump selects
XDI1 i_sel_pos1 i_sel_neg1 i_sel_dump1 vdd vss decoder_nor
XDI2 i_sel_pos2 i_sel_neg2 i_sel_dump2 vdd vss decoder_nor
XDI3 i_sel_pos3 i_sel_neg3 i_sel_dump3 vdd vss decoder_nor
XDQ1 q_sel_pos1 q_sel_neg1 q_sel_dump1 vdd vss decoder_nor
XDQ2 q_sel_pos2 q_sel_neg2 q_sel_dump2 vdd vss decoder_nor
XDQ3 q_sel_pos3 q_sel_neg3 q_sel_dump3 vdd vss decoder_nor
.ends decoder
