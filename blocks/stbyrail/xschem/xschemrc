# The kit's settings, and this folder for stbyrail.sym.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# The netlist without the kit's diffusion estimates, as `make netlists` does,
# so that CACE and the own runner simulate the same rail as signoff.
set lvs_netlist 1
