# CELL6T_GDS names the drawn cell, and the netlist goes to cell6t.spice in the
# current folder.
gds read $::env(CELL6T_GDS)
load cell6t
select top cell

# PORT ORDER
# The benches connect the cell by position, so a port read back from GDS in
# another order stops the script before it writes a netlist.
set index 1
foreach name {BL BLB WL VDD VSS} {
    if {[port $index name] ne $name} {
        puts "cell6t: port $index is [port $index name], not $name"
        quit -noprompt
    }
    incr index
}

# EXTRACTION
# Capacitance only, with coupling, and every capacitor kept however small.
extract path .
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o cell6t.spice

# CAPACITOR ORDER
source [file join [file dirname [info script]] capacitors.tcl]
sort_capacitors cell6t.spice
quit -noprompt
