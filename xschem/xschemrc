# the kit's rc loads its menus from PDK, which the login shell sets to sky130A
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/benches]
