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
source [file join [file dirname [info script]] extraction.tcl]
extract_capacitance cell6t

# CAPACITOR ORDER
sort_capacitors cell6t.spice
quit -noprompt
