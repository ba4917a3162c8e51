# ARRAY16X16_GDS names the drawn array, and the netlist goes to array16x16.spice
# in the current folder.
gds read $::env(ARRAY16X16_GDS)
load array16x16

# FLAT COPY
# The array is extracted flat, so that a storage node takes the name of its
# label in the top cell, xr0c0_Q, and the capacitance between neighbouring
# cells is counted once.
flatten array16x16_flat
load array16x16_flat
select top cell

# PORT ORDER
# The benches connect the array by position.
set names {}
foreach group {WL BL BLB} {
    for {set index 0} {$index < 16} {incr index} {
        lappend names $group$index
    }
}
set index 1
foreach name [concat $names VDD VSS] {
    if {[port $index name] ne $name} {
        puts "array16x16: port $index is [port $index name], not $name"
        quit -noprompt
    }
    incr index
}

# EXTRACTION
# The same settings as the cell's.
source [file join [file dirname [info script]] .. .. cell6t layout extraction.tcl]
extract_capacitance array16x16

# CAPACITOR ORDER
sort_capacitors array16x16.spice array16x16_flat array16x16
quit -noprompt
