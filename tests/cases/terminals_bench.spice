** terminals test bench
Va na 0 1.2
Vb nb 0 0
Vdd vdd 0 1.2
Xdut na nb ny vdd 0 cell
.control
op
.endc
