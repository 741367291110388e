* a resistive stand-in of the VGA, with the unit nodes that the states bench reads
.subckt unit inp inn outp outn vcc vss weight=1
Gsteer outn outp inp inn {weight*2m}
Rcollector_3 vcc collector_3 1k
Rcollector_4 vcc collector_4 1k
Rcollector_5 vcc collector_5 1.1k
Rcollector_6 vcc collector_6 1.1k
Rbottom_p collector_3 bottom_p {2k + 100*weight}
Rbottom_n collector_4 bottom_n 2k
Rdump_p collector_5 bottom_p 3k
Rdump_n collector_6 bottom_n 3k
Rtail_p bottom_p tail 500
Rtail_n bottom_n tail 500
Rtail tail vss 1k
.ends unit

.subckt vga inp inn outp outn vcc vss weight=1
Xu1 inp inn outp outn vcc vss unit weight={weight}
Xu2 inp inn outp outn vcc vss unit weight={weight}
Xu3 inp inn outp outn vcc vss unit weight={weight}
.ends vga
