# The kit's settings, this folder for array16x16.sym and the cell's folder for cell6t.sym.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. cell6t xschem]]
set lvs_netlist 1
