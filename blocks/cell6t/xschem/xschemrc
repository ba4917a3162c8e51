# The kit's settings, and this folder for cell6t.sym, so that the testbenches
# under ../cace/templates open in xschem as they netlist in `make decks`.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
