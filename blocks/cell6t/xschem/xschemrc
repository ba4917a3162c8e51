# The kit's settings, and this folder for cell6t.sym.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# The cell netlists without the kit's diffusion estimates, as `make netlists`
# does, so that CACE, which netlists the cell through this file, simulates the
# same cell as signoff and the own runner.
set lvs_netlist 1
