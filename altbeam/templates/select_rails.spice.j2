.subckt select_rails vcc vdd vss on off
XR1 vcc on vss rppd w={{ select.rail.top.width_um | um }} l={{ select.rail.top.length_um | um }} b=0 m=1
XR2 on off vss rppd w={{ select.rail.middle.width_um | um }} l={{ select.rail.middle.length_um | um }} b=0 m=1
XR3 off vss vss rppd w={{ select.rail.bottom.width_um | um }} l={{ select.rail.bottom.length_um | um }} b=0 m=1
XC1 on vss cap_cmim w={{ select.decoupling.side_um | um }} l={{ select.decoupling.side_um | um }} m={{ select.decoupling.count }}
XC2 off vss cap_cmim w={{ select.decoupling.side_um | um }} l={{ select.decoupling.side_um | um }} m={{ select.decoupling.count }}
.ends select_rails
