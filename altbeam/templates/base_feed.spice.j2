.subckt base_feed bias inp inn vss
XC1 bias vss cap_cmim w={{ feeds.decoupling.side_um | um }} l={{ feeds.decoupling.side_um | um }} m=1
XR1 bias inp vss rppd w={{ feeds.resistor.width_um | um }} l={{ feeds.resistor.length_um | um }} b=0 m=1
XR2 bias inn vss rppd w={{ feeds.resistor.width_um | um }} l={{ feeds.resistor.length_um | um }} b=0 m=1
.ends base_feed
