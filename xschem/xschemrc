source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# cells are netlisted as subcircuits in the LVS format, benches as plain decks
if {[info exists env(ARETE_NETLIST)] && $env(ARETE_NETLIST) eq "cell"} {
  set top_subckt 1
  set lvs_netlist 1
}
