* a QAF whose capacitors carry signal, beside a unit whose bypass takes a branch
.subckt qaf inp inn ip in qp qn vss
XC1 ip inp cap_cmim w=14.09u l=14.09u m=1
.ends qaf
.subckt vga_unit inp inn outp outn vcc sel_pos sel_neg sel_dump tail_bias vss
XC1 sel_pos vss cap_cmim w=17.2u l=17.2u m=1
.ends vga_unit
