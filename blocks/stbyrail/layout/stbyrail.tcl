# STBYRAIL_PARAMS and STBYRAIL_NETLIST name other inputs, such as a fault's.
set here [file dirname [file normalize [info script]]]
set params_file [file join $here .. params.tcl]
if {[info exists ::env(STBYRAIL_PARAMS)]} { set params_file $::env(STBYRAIL_PARAMS) }
set netlist_file [file join $here .. netlist stbyrail.spice]
if {[info exists ::env(STBYRAIL_NETLIST)]} { set netlist_file $::env(STBYRAIL_NETLIST) }
source $params_file

# Lengths below are in nm. Magic's internal unit is 5 nm.
proc nm {um} { return [expr {round($um * 1000)}] }

# A dry run places nothing and only returns positions.
set dry 0
proc rect {layer x0 y0 x1 y1} {
    global dry
    if {$dry} { return }
    set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
    foreach value [list $xa $ya $xb $yb] {
        if {$value % 5} { error "$layer at ($x0 $y0 $x1 $y1) is off the 5 nm grid" }
    }
    box values [expr {$xa / 5}] [expr {$ya / 5}] [expr {$xb / 5}] [expr {$yb / 5}]
    paint $layer
}

# DESIGN RULES, LOGIC SET
set contact 170
set diff_contact 60
set li_end 80
set metal_side 30
set metal_end 60
set poly_end 130
set pc_diff 235
set pc_poly 80
set tap_diff 340
set via1_size 260
set via1_end 30
set track_width 320
set track_pitch 700
# The source and drain contacts keep the rule's 55 nm from a long gate, and sit
# further from a short one, so that the gate's pad and riser pass between the
# two strips with 140 nm to spare. Short diffusions leak less at 125 C.
set contact_gate_min 55
proc contact_gate {l} {
    global contact_gate_min
    set pad_half [expr {$l >= 500 ? 230 : 145}]
    set gap [expr {max($contact_gate_min, $pad_half + 140 + 30 - $l / 2)}]
    return [expr {($gap + 4) / 5 * 5}]
}

# THE NETLIST'S TRANSISTORS
# Sizes and nets come from the schematic's netlist, so both follow params.tcl.
set device [dict create]
set handle [open $netlist_file]
foreach line [split [read $handle] "\n"] {
    if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet\S*)\s+L=(\S+)\s+W=(\S+)} \
              $line -> name drain gate source bulk model length width]} { continue }
    dict set device $name [dict create drain $drain gate $gate source $source bulk $bulk model $model \
                               l [nm $length] w [nm $width]]
}
close $handle

# THE NETLIST'S RESISTORS AND CAPACITORS
# Every resistor is one strip of the field, so each must be a segment of
# params.tcl. The MIM units of one capacitor share their nets and side.
set resistors {}
set capacitors {}
set handle [open $netlist_file]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po\s+W=(\S+)\s+L=(\S+)} \
             $line -> name plus minus body width length]} {
        if {[nm $width] != [nm $seg_w] || [nm $length] != [nm $seg_l] || $body ne "VSS"} {
            error "stbyrail: X$name is not a segment of [nm $seg_w] by [nm $seg_l] nm over VSS"
        }
        lappend resistors [list $name $plus $minus]
    } elseif {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)} \
                   $line -> name top bottom width length]} {
        if {$width != $length} { error "stbyrail: X$name is not a square MIM unit" }
        set key [list $top $bottom $width]
        set index [lsearch -exact [lmap item $capacitors {lrange $item 0 2}] $key]
        if {$index < 0} {
            lappend capacitors [list $top $bottom $width 1]
        } else {
            lset capacitors $index 3 [expr {[lindex $capacitors $index 3] + 1}]
        }
    }
}
close $handle
if {[llength $resistors] == 0 || [llength $capacitors] == 0} {
    error "stbyrail: $netlist_file has no resistor segments or no MIM units"
}

# ROWS, left to right
# Matched pairs sit side by side, and the lvt follower ends its row.
set nmos_row {SW IN NC NL1 NL2 NB1 NB2 NA1 NA2 N2 N4 N1}
set pmos_row [list IP]
for {set finger 1} {$finger <= $header_fingers} {incr finger} { lappend pmos_row PH$finger }
lappend pmos_row PD PA PT PA1 PA2 PI1 PI2 PB1 PB2 SU PR
foreach name [concat $nmos_row $pmos_row] {
    if {![dict exists $device $name]} { error "stbyrail: $netlist_file has no transistor X$name" }
}
# The rows tie every nfet's body to VSS and every pfet's to VDD.
dict for {name d} $device {
    set body [expr {[string index [dict get $d model] 0] eq "n" ? "VSS" : "VDD"}]
    if {[dict get $d bulk] ne $body} { error "stbyrail: X$name has its body on [dict get $d bulk], not $body" }
}
if {[dict size $device] != [llength $nmos_row] + [llength $pmos_row]} {
    error "stbyrail: $netlist_file has [dict size $device] transistors, the rows place [expr {[llength $nmos_row] + [llength $pmos_row]}]"
}

load stbyrail -silent
snap internal

# One transistor: source column left, drain column right, gate pad towards the channel.
# SIDE is 1 where the channel lies above the row (nmos) and -1 where it lies below.
# Returns the right edge, the terminals as {net x near far width} and the diffusion's bottom and top.
proc transistor {name left base side} {
    global device contact diff_contact li_end metal_side metal_end poly_end pc_diff pc_poly
    set d [dict get $device $name]
    set w [dict get $d w]; set l [dict get $d l]; set model [dict get $d model]
    set kind [string index $model 0]
    set gate_layer [expr {$kind eq "n" ? "nfet" : "pfet"}]
    if {[string match *lvt* $model]} { set gate_layer ${gate_layer}lvt }
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diff_contact_layer [expr {$kind eq "n" ? "ndc" : "pdc"}]
    # Vertical extent: BASE is the diffusion edge that faces the channel.
    set y_near $base
    set y_far [expr {$base - $side * $w}]
    set bottom [expr {min($y_near, $y_far)}]; set top [expr {max($y_near, $y_far)}]
    set contact_gate [contact_gate $l]
    set gate_left [expr {$left + $diff_contact + $contact + $contact_gate}]
    set gate_right [expr {$gate_left + $l}]
    set right [expr {$gate_right + $contact_gate + $contact + $diff_contact}]
    rect $diff $left $bottom $gate_left $top
    rect $diff $gate_right $bottom $right $top
    rect $gate_layer $gate_left $bottom $gate_right $top
    set terminals {}
    foreach {net x0} [list [dict get $d source] [expr {$left + $diff_contact}] \
                          [dict get $d drain] [expr {$gate_right + $contact_gate}]] {
        set x1 [expr {$x0 + $contact}]
        rect li $x0 [expr {$bottom + $diff_contact - $li_end}] $x1 [expr {$top - $diff_contact + $li_end}]
        rect $diff_contact_layer $x0 [expr {$bottom + $diff_contact}] $x1 [expr {$top - $diff_contact}]
        rect mcon $x0 [expr {$bottom + $diff_contact}] $x1 [expr {$top - $diff_contact}]
        rect metal1 [expr {$x0 - $metal_side}] $bottom [expr {$x1 + $metal_side}] $top
        lappend terminals [list $net [expr {$x0 + $contact / 2}] $y_near $y_far [expr {$contact + 2 * $metal_side}]]
    }
    # Gate pad: the contact is twice as wide on a gate that can hold it.
    set centre [expr {($gate_left + $gate_right) / 10 * 5}]
    set pc_width [expr {$l >= 500 ? 2 * $contact : $contact}]
    set pc_half [expr {$pc_width / 2}]
    set pc_near [expr {$y_near + $side * $pc_diff}]
    set pc_far [expr {$pc_near + $side * $contact}]
    set pad_half [expr {max($pc_half + $pc_poly, ($l + 1) / 2)}]
    rect poly $gate_left $y_far $gate_right [expr {$y_far - $side * $poly_end}]
    rect poly $gate_left $y_near $gate_right $pc_near
    rect poly [expr {$centre - $pad_half}] [expr {$pc_near - $side * $pc_poly}] \
        [expr {$centre + $pad_half}] [expr {$pc_far + $side * $pc_poly}]
    rect li [expr {$centre - $pc_half - $li_end}] $pc_near [expr {$centre + $pc_half + $li_end}] $pc_far
    rect pc [expr {$centre - $pc_half}] $pc_near [expr {$centre + $pc_half}] $pc_far
    rect mcon [expr {$centre - $pc_half}] $pc_near [expr {$centre + $pc_half}] $pc_far
    rect metal1 [expr {$centre - $pc_half - $metal_end}] [expr {$pc_near - $side * $metal_side}] \
        [expr {$centre + $pc_half + $metal_end}] [expr {$pc_far + $side * $metal_side}]
    set pad_edge [expr {$pc_far + $side * $metal_side}]
    lappend terminals [list [dict get $d gate] $centre $pad_edge $pad_edge [expr {$pc_width + 2 * $metal_end}]]
    return [list $right $terminals $bottom $top]
}

# ROW PLACEMENT
# Tap columns stand between the transistors and at both ends, so that no
# diffusion lies far from a tap.
proc place_row {names start base side} {
    global contact tap_diff li_end
    set x $start
    set taps [list $x]
    set terminals {}
    foreach name $names {
        set placed [transistor $name [expr {$x + $contact + $tap_diff}] $base $side]
        lassign $placed right found
        set terminals [concat $terminals $found]
        set x [expr {$right + $tap_diff}]
        lappend taps $x
    }
    return [list $terminals $taps [expr {$x + $contact}]]
}

proc tap_columns {taps tap_layer base rail_middle} {
    global contact li_end
    foreach x $taps {
        set low [expr {min($base, $rail_middle - $contact / 2)}]
        set high [expr {max($base, $rail_middle + $contact / 2)}]
        rect li $x [expr {$low - $li_end}] [expr {$x + $contact}] [expr {$high + $li_end}]
        rect [dict get {psc psd nsc nsd} $tap_layer] $x [expr {$low - 120}] [expr {$x + $contact}] [expr {$high + 120}]
        rect $tap_layer $x $low [expr {$x + $contact}] $high
        rect mcon $x [expr {$rail_middle - $contact / 2}] [expr {$x + $contact}] [expr {$rail_middle + $contact / 2}]
    }
}

proc widest {names} {
    global device
    set most 0
    foreach name $names { set most [expr {max($most, [dict get $device $name w])}] }
    return $most
}

# NMOS ROW: diffusion tops at y = 0, the channel above.
set rail_height 600
set left_edge 0
set nmos_rail_middle [expr {-[widest $nmos_row] - 1000}]
lassign [place_row $nmos_row $left_edge 0 1] nmos_terminals nmos_taps nmos_right
tap_columns $nmos_taps psc 0 $nmos_rail_middle

# CHANNEL NETS
# Terminals on VSS in the nmos row and on VDD in the pmos row reach their rail
# directly; every other terminal reaches its net's track in the channel. The
# nets that go on to the resistors and capacitors take the lowest tracks.
# A net of the field is one that a capacitor or the end or tap of a resistor
# chain needs; the chains are found further down.
set transistor_nets {}
dict for {name d} $device {
    foreach key {source drain gate} { lappend transistor_nets [dict get $d $key] }
}
set field_nets {}
foreach resistor $resistors {
    foreach net [lrange $resistor 1 2] {
        if {$net in $transistor_nets && $net ni {VDD VSS} && $net ni $field_nets} { lappend field_nets $net }
    }
}
foreach capacitor $capacitors {
    foreach net [lrange $capacitor 0 1] {
        if {$net ne "VSS" && $net ni $field_nets} { lappend field_nets $net }
    }
}
set nets [lmap net $field_nets {expr {$net in $transistor_nets ? $net : [continue]}}]
foreach {names away} [list $nmos_row VSS $pmos_row VDD] {
    foreach name $names {
        foreach key {source drain gate} {
            set net [dict get $device $name $key]
            if {($key eq "gate" || $net ne $away) && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
}
set track_count [llength $nets]
set channel_bottom 1000
proc track_y {net} {
    global nets channel_bottom track_pitch
    set index [lsearch $nets $net]
    if {$index < 0} { error "stbyrail: no track for $net" }
    return [expr {$channel_bottom + $track_pitch / 2 + $index * $track_pitch}]
}
set channel_top [expr {$channel_bottom + $track_count * $track_pitch}]
set pmos_base [expr {$channel_top + 1000}]
set pmos_rail_middle [expr {$pmos_base + [widest $pmos_row] + 1000}]

# PMOS ROW OFFSET
# A riser from one row may not pass a riser of the other row within 400 nm,
# so the pmos row moves right until none does.
proc risers {terminals away} {
    set found {}
    foreach terminal $terminals {
        lassign $terminal net x near far width
        if {$net eq $away && $near != $far} { continue }
        lappend found [list $x [track_y $net] $near]
    }
    return $found
}
set nmos_risers [risers $nmos_terminals VSS]
set dry 1
lassign [place_row $pmos_row $left_edge $pmos_base -1] pmos_terminals
set dry 0
set pmos_risers [risers $pmos_terminals VDD]
set clearance [expr {$via1_size + 140}]
set offset 0
while {1} {
    set clash 0
    foreach low $nmos_risers {
        lassign $low x_low track_low
        foreach high $pmos_risers {
            lassign $high x_high track_high
            if {abs($x_high + $offset - $x_low) < $clearance && $track_high - $track_low < $track_pitch} {
                set clash 1
                break
            }
        }
        if {$clash} { break }
    }
    if {!$clash} { break }
    incr offset 50
    if {$offset > 20000} { error "stbyrail: no offset of the pmos row clears the nmos risers" }
}
lassign [place_row $pmos_row [expr {$left_edge + $offset}] $pmos_base -1] pmos_terminals pmos_taps pmos_right
tap_columns $pmos_taps nsc $pmos_base $pmos_rail_middle
puts "stbyrail: pmos row moved by $offset nm to clear the nmos risers"

# RISERS AND TRACKS
set track_ends [dict create]
proc reach {net x} {
    global track_ends
    if {[dict exists $track_ends $net]} {
        lassign [dict get $track_ends $net] low high
        dict set track_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_ends $net [list $x $x]
    }
}
proc via1_at {x y} {
    global via1_size via1_end
    set half [expr {$via1_size / 2}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - $via1_end}] [expr {$x + $half}] [expr {$y + $half + $via1_end}]
    rect metal2 [expr {$x - $half}] [expr {$y - $half - $via1_end}] [expr {$x + $half}] [expr {$y + $half + $via1_end}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc connect_row {terminals away rail_middle} {
    global track_width
    foreach terminal $terminals {
        lassign $terminal net x near far width
        if {$net eq $away && $near != $far} {
            rect metal1 [expr {$x - 115}] $far [expr {$x + 115}] $rail_middle
            continue
        }
        set y [track_y $net]
        rect metal1 [expr {$x - 115}] $near [expr {$x + 115}] $y
        via1_at $x $y
        reach $net $x
    }
}
connect_row $nmos_terminals VSS $nmos_rail_middle
connect_row $pmos_terminals VDD $pmos_rail_middle

# RAILS
set row_right [expr {max($nmos_right, $pmos_right)}]
set rail_half [expr {$rail_height / 2}]
set power_left [expr {$left_edge - 4000}]
rect metal1 $power_left [expr {$pmos_rail_middle - $rail_half}] [expr {$pmos_right + 500}] [expr {$pmos_rail_middle + $rail_half}]
rect metal1 $power_left [expr {$nmos_rail_middle - $rail_half}] [expr {$nmos_right + 500}] [expr {$nmos_rail_middle + $rail_half}]
set nwell_low [expr {$pmos_base - 180 - 600}]
rect nwell [expr {$left_edge + $offset - 180}] $nwell_low [expr {$pmos_right + 180}] [expr {$pmos_rail_middle + 85 + 120 + 180}]

# Power tracks reach their rails at the left end.
foreach {net rail_middle x} [list VDD $pmos_rail_middle [expr {$power_left + 500}] VSS $nmos_rail_middle [expr {$power_left + 1500}]] {
    if {[lsearch $nets $net] < 0} { continue }
    set y [track_y $net]
    rect metal1 [expr {$x - 115}] $y [expr {$x + 115}] $rail_middle
    via1_at $x $y
    reach $net $x
}

# RESISTOR CHAINS
# A chain runs from an end (a net with other than two resistors, or a supply)
# to the next, and a net inside it that anything else uses is a tap. Each chain
# enters at the top of its first strip, and two empty pitches part the chains.
set external [concat $transistor_nets VDD VSS VRAIL STBY]
foreach capacitor $capacitors { lappend external {*}[lrange $capacitor 0 1] }
set ends_at [dict create]
foreach resistor $resistors {
    foreach net [lrange $resistor 1 2] { dict lappend ends_at $net [lindex $resistor 0] }
}
proc chain_end {net} {
    global ends_at
    return [expr {$net in {VDD VSS} || [llength [dict get $ends_at $net]] != 2}]
}
set by_name [dict create]
foreach resistor $resistors { dict set by_name [lindex $resistor 0] $resistor }
set visited [dict create]
set field_nodes {}
set strips {}
set bridges {}
set strip_index 0
set starts [concat [lmap net [dict keys $ends_at] {expr {$net ne "VSS" ? $net : [continue]}}] VSS]
foreach start $starts {
    if {![chain_end $start]} { continue }
    foreach first [dict get $ends_at $start] {
        if {[dict exists $visited $first]} { continue }
        set net $start
        set name $first
        set count 0
        lappend field_nodes [list $net $strip_index top]
        while {1} {
            dict set visited $name 1
            lassign [dict get $by_name $name] - plus minus
            set net [expr {$plus eq $net ? $minus : $plus}]
            set end [expr {$count % 2 == 0 ? "bottom" : "top"}]
            lappend strips $strip_index
            if {[chain_end $net]} {
                lappend field_nodes [list $net $strip_index $end]
                incr strip_index 3
                break
            }
            lappend bridges [list $strip_index $end]
            if {$net in $external} { lappend field_nodes [list $net $strip_index $end] }
            set name [lindex [lmap next [dict get $ends_at $net] {expr {$next ne $name ? $next : [continue]}}] 0]
            incr count
            incr strip_index
        }
    }
}
if {[dict size $visited] != [llength $resistors]} { error "stbyrail: a resistor loop has no end" }
set bus_nets [lsort -unique [lmap node $field_nodes {lindex $node 0}]]

# RESISTOR FIELD
# Every segment is a vertical strip of res_high_po at one pitch, with matched
# orientation, and met1 bridges at alternate ends make each chain a serpentine.
set strip_pitch 830
set strip_half 175
set head_length 2160
set body_length [expr {[nm $seg_l] - 160}]
set bus_pitch 1600
set bus_top [expr {$nmos_rail_middle - $rail_half - 2000}]
set head_top [expr {$bus_top - [llength $bus_nets] * $bus_pitch - 1500}]
set body_top [expr {$head_top - $head_length}]
set body_bottom [expr {$body_top - $body_length}]
set first_strip [expr {$left_edge + 1000}]

proc strip_x {index} {
    global first_strip strip_pitch
    return [expr {$first_strip + $index * $strip_pitch}]
}
proc strip {index} {
    global strip_half head_length body_top body_bottom
    set x [strip_x $index]
    rect ppolyres [expr {$x - $strip_half}] $body_bottom [expr {$x + $strip_half}] $body_top
    foreach {end sign} [list $body_top 1 $body_bottom -1] {
        rect xpc [expr {$x - $strip_half}] $end [expr {$x + $strip_half}] [expr {$end + $sign * $head_length}]
        rect mcon [expr {$x - 95}] [expr {$end + $sign * 85}] [expr {$x + 95}] [expr {$end + $sign * ($head_length - 90)}]
        rect metal1 [expr {$x - 125}] [expr {$end + $sign * 25}] [expr {$x + 125}] [expr {$end + $sign * ($head_length - 30)}]
    }
}
proc bridge {index end} {
    global body_top body_bottom head_length
    set sign [expr {$end eq "top" ? 1 : -1}]
    set base [expr {$end eq "top" ? $body_top : $body_bottom}]
    rect metal1 [expr {[strip_x $index] - 125}] [expr {$base + $sign * 25}] \
        [expr {[strip_x [expr {$index + 1}]] + 125}] [expr {$base + $sign * ($head_length - 30)}]
}

foreach index $strips { strip $index }
foreach item $bridges { bridge {*}$item }
set field_right [expr {[strip_x [lindex $strips end]] + 1000}]

# TRUNKS
# The field's nets run down the right side on met2. A net's channel track ends
# at its trunk, so the lower tracks take the trunks further left, after VSS and
# the nets that have no track.
set trunk_nets [concat VSS [lmap net $field_nets {expr {$net ni $nets ? $net : [continue]}}] \
                    [lmap net $nets {expr {$net in $field_nets ? $net : [continue]}}]]
set trunk_left [expr {max($row_right, $field_right) + 3000}]
set trunk_pitch 1500
set trunk_half 200
proc trunk_x {net} {
    global trunk_nets trunk_left trunk_pitch
    return [expr {$trunk_left + [lsearch $trunk_nets $net] * $trunk_pitch}]
}
set trunk_low [dict create]
set trunk_high [dict create]
proc trunk_reach {net y} {
    global trunk_low trunk_high
    if {![dict exists $trunk_low $net] || $y < [dict get $trunk_low $net]} { dict set trunk_low $net $y }
    if {![dict exists $trunk_high $net] || $y > [dict get $trunk_high $net]} { dict set trunk_high $net $y }
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 185}] [expr {$y - 140}] [expr {$x + 185}] [expr {$y + 140}]
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
    rect metal3 [expr {$x - 165}] [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]
}
proc via3_at {x y} {
    rect metal3 [expr {$x - 190}] [expr {$y - 160}] [expr {$x + 190}] [expr {$y + 160}]
    rect via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect metal4 [expr {$x - 165}] [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]
}

# VSS joins its trunk at the nmos rail.
rect metal1 $nmos_right [expr {$nmos_rail_middle - $rail_half}] [expr {[trunk_x VSS] + 200}] [expr {$nmos_rail_middle + $rail_half}]
via1_at [trunk_x VSS] $nmos_rail_middle
set trunk_top [dict create VSS $nmos_rail_middle]
foreach net $nets {
    if {$net ni $field_nets} { continue }
    set y [track_y $net]
    reach $net [trunk_x $net]
    via1_at [trunk_x $net] $y
    dict set trunk_top $net $y
}

# FIELD BUS
# Each field net has a met3 line above the heads, and a met2 drop or riser to
# its node. A node at the bottom rises between its strip and the next.
proc bus_y {net} {
    global bus_nets bus_top bus_pitch
    return [expr {$bus_top - $bus_pitch / 2 - [lsearch $bus_nets $net] * $bus_pitch}]
}
set bus_ends [dict create]
foreach node $field_nodes {
    lassign $node net index end
    set x [strip_x $index]
    set y_bus [bus_y $net]
    if {$end eq "top"} {
        set y_land [expr {$body_top + $head_length - 30 - 160}]
        rect metal1 [expr {$x - 130}] [expr {$body_top + 1400}] [expr {$x + 130}] [expr {$body_top + $head_length - 30}]
    } else {
        set y_land [expr {$body_bottom - $head_length + 30 + 160}]
        rect metal1 [expr {$x - 130}] [expr {$body_bottom - $head_length + 30}] [expr {$x + 130}] [expr {$body_bottom - 1400}]
    }
    via1_at $x $y_land
    if {$end eq "bottom"} {
        set x_rise [expr {$x + $strip_pitch / 2}]
        rect metal2 [expr {$x - 130}] [expr {$y_land - 160}] [expr {$x_rise + 130}] [expr {$y_land + 160}]
        set x $x_rise
    }
    rect metal2 [expr {$x - 130}] $y_land [expr {$x + 130}] $y_bus
    via2_at $x $y_bus
    if {[dict exists $bus_ends $net]} {
        dict set bus_ends $net [expr {min([dict get $bus_ends $net], $x)}]
    } else {
        dict set bus_ends $net $x
    }
}
foreach net $bus_nets {
    set y [bus_y $net]
    set x [trunk_x $net]
    rect metal3 [expr {[dict get $bus_ends $net] - 165}] [expr {$y - 250}] [expr {$x + 165}] [expr {$y + 250}]
    via2_at $x $y
    trunk_reach $net $y
}

# CAPACITORS
# MIM units over the resistor field, each capacitor on one met3 bottom plate
# and under one met4 top plate. Top plates first in each pair of nets.
set unit_gap 1500
set plate_gap 4000
set cap_left [expr {$first_strip + 1500}]
set cap_right [expr {$field_right - 1500}]
set cap_top [expr {$body_top - 3000}]
proc capacitor {top_net bottom_net side count} {
    global unit_gap plate_gap cap_left cap_right cap_top
    set side [nm $side]
    set pitch [expr {$side + $unit_gap}]
    set columns [expr {max(1, ($cap_right - $cap_left + $unit_gap) / $pitch)}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set used_columns [expr {min($columns, $count)}]
    set x0 $cap_left
    set y1 $cap_top
    set x1 [expr {$x0 + $used_columns * $pitch - $unit_gap}]
    set y0 [expr {$y1 - $rows * $pitch + $unit_gap}]
    rect metal3 [expr {$x0 - 200}] [expr {$y0 - 200}] [expr {$x1 + 200}] [expr {$y1 + 200}]
    for {set unit 0} {$unit < $count} {incr unit} {
        set ux [expr {$x0 + ($unit % $columns) * $pitch}]
        set uy [expr {$y1 - ($unit / $columns) * $pitch}]
        rect mimcap $ux [expr {$uy - $side}] [expr {$ux + $side}] $uy
        rect mimcc [expr {$ux + 200}] [expr {$uy - $side + 200}] [expr {$ux + $side - 200}] [expr {$uy - 200}]
    }
    rect metal4 [expr {$x0 + 195}] [expr {$y0 + 195}] [expr {$x1 - 195}] [expr {$y1 - 195}]
    # Top plate out on met4 along the top row, bottom plate out on met3 along the bottom.
    set x_top [trunk_x $top_net]
    set y_top [expr {$y1 - 1195}]
    rect metal4 [expr {$x1 - 195}] [expr {$y_top - 1000}] [expr {$x_top + 165}] [expr {$y_top + 1000}]
    via3_at $x_top $y_top
    rect metal3 [expr {$x_top - 165}] [expr {$y_top - 800}] [expr {$x_top + 165}] $y_top
    via2_at $x_top [expr {$y_top - 800}]
    trunk_reach $top_net [expr {$y_top - 800}]
    set x_bottom [trunk_x $bottom_net]
    set y_bottom [expr {$y0 + 800}]
    rect metal3 $x1 [expr {$y_bottom - 600}] [expr {$x_bottom + 165}] [expr {$y_bottom + 600}]
    via2_at $x_bottom $y_bottom
    trunk_reach $bottom_net $y_bottom
    set cap_top [expr {$y0 - 200 - $plate_gap}]
}
foreach item $capacitors { capacitor {*}$item }
if {$cap_top < $body_bottom} { error "stbyrail: the capacitors reach below the resistor field" }

# TRUNKS AND TRACKS
foreach net $trunk_nets {
    set x [trunk_x $net]
    set top [expr {[dict exists $trunk_top $net] ? [dict get $trunk_top $net] : [dict get $trunk_high $net]}]
    rect metal2 [expr {$x - $trunk_half}] [dict get $trunk_low $net] [expr {$x + $trunk_half}] $top
}
foreach net $nets {
    lassign [dict get $track_ends $net] low high
    set y [track_y $net]
    set half [expr {$track_width / 2}]
    rect metal2 [expr {$low - 130}] [expr {$y - $half}] [expr {$high + 130}] [expr {$y + $half}]
}

# PORTS
proc port_mark {name layer x0 y0 x1 y1 index use class} {
    rect $layer $x0 $y0 $x1 $y1
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    label $name c $layer
    port make $index
    port use $use
    port class $class
}
port_mark VDD metal1 $power_left [expr {$pmos_rail_middle - $rail_half}] [expr {$power_left + 600}] \
    [expr {$pmos_rail_middle + $rail_half}] 1 power inout
port_mark VSS metal1 $power_left [expr {$nmos_rail_middle - $rail_half}] [expr {$power_left + 600}] \
    [expr {$nmos_rail_middle + $rail_half}] 2 ground inout
set x [trunk_x VRAIL]
port_mark VRAIL metal2 [expr {$x - $trunk_half}] [expr {[track_y VRAIL] - 400}] [expr {$x + $trunk_half}] \
    [track_y VRAIL] 3 signal output
lassign [dict get $track_ends STBY] low high
set y [track_y STBY]
port_mark STBY metal2 [expr {$low - 130}] [expr {$y - $track_width / 2}] [expr {$low + 400}] \
    [expr {$y + $track_width / 2}] 4 signal input

# Internal nets labelled in the top cell, so that benches may probe them.
foreach net [lsort -unique [concat $nets $field_nets]] {
    if {$net in {VDD VSS VRAIL STBY}} { continue }
    lassign [dict get $track_ends $net] low high
    set y [track_y $net]
    box values [expr {($low - 130) / 5}] [expr {($y - $track_width / 2) / 5}] [expr {($high + 130) / 5}] [expr {($y + $track_width / 2) / 5}]
    label $net c metal2
}

select top cell
set bounds [box values]
puts "stbyrail: [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 5 / 1000.0}] um x [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 5 / 1000.0}] um"
select clear
gds write stbyrail


# FULL DRC
drc style drc(full)
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "stbyrail: DRC [llength $boxes] x $why"
    incr errors [llength $boxes]
}
puts "stbyrail: $errors DRC errors"
quit -noprompt
