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
