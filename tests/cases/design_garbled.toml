[design]
name = "k24"
f0_ghz = 24.0 GHz
port_ohm = 100.0
