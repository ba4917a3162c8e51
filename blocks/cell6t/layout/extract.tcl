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
# ext2spice writes the coupling capacitors in an order that changes from run to
# run, and the order alone moved a transient DRV at fs by 9 mV. So each pair of
# nodes is put in order and the capacitors are sorted.
set file [open cell6t.spice]
set lines [split [read $file] "\n"]
close $file
set kept {}
set capacitors {}
foreach line $lines {
    if {[string match {C*} $line]} {
        lassign $line name first second value
        lappend capacitors [concat [lsort [list $first $second]] $value]
    } elseif {$line ne "" && $line ne ".ends"} {
        lappend kept $line
    }
}
set file [open cell6t.spice w]
puts $file [join $kept "\n"]
set index 0
foreach capacitor [lsort $capacitors] {
    puts $file "C$index $capacitor"
    incr index
}
puts $file ".ends"
close $file
quit -noprompt
