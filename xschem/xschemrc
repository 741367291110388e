# the kit's rc loads its menus from PDK, which the login shell sets to sky130A
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# the design whose build folder the benches include; make names it
if {![info exists altbeam_design]} { set altbeam_design k24 }
set netlist_dir [file normalize [file dirname [info script]]/../build/$altbeam_design/benches]
