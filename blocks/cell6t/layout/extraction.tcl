# Capacitance only, with coupling, and every capacitor kept however small, into
# NAME.spice in the current folder.
proc extract_capacitance {name} {
    extract path .
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $name.spice
}

# ext2spice writes the coupling capacitors in an order that changes from run to
# run, and the order alone moved a transient DRV at fs by 9 mV. So each pair of
# nodes is put in order and the capacitors are sorted. NAME, when given, renames
# the subcircuit that ext2spice wrote as FROM.
proc sort_capacitors {path {from ""} {name ""}} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set kept {}
    set capacitors {}
    foreach line $lines {
        if {[string match {C*} $line]} {
            lassign $line label first second value
            lappend capacitors [concat [lsort [list $first $second]] $value]
        } elseif {$line ne "" && $line ne ".ends"} {
            if {$name ne "" && [string match ".subckt $from *" $line]} {
                set line ".subckt $name [string range $line [string length ".subckt $from "] end]"
            }
            lappend kept $line
        }
    }
    set file [open $path w]
    puts $file [join $kept "\n"]
    set index 0
    foreach capacitor [lsort $capacitors] {
        puts $file "C$index $capacitor"
        incr index
    }
    puts $file ".ends"
    close $file
}
