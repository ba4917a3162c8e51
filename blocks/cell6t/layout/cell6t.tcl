# CELL6T_PARAMS names another params.tcl, such as one point of ligret size.
set here [file dirname [file normalize [info script]]]
set params_file [file join $here .. params.tcl]
if {[info exists ::env(CELL6T_PARAMS)]} { set params_file $::env(CELL6T_PARAMS) }
source $params_file

# DEVICE SIZES
set pd0_w $pd_w
set pd1_w $pd_w

# Lengths below are in nm. Magic's internal unit is 5 nm.
proc nm {um} { return [expr {round($um * 1000)}] }
foreach name {pd0_w pd1_w pd_l pg_w pg_l pu_w pu_l} {
    set size($name) [nm [set $name]]
}

# DESIGN RULES, LOGIC SET
set contact 170
set contact_gate 55
set diff_contact 40
set diff_contact_end 60
set drain_min 250
set diff_space 270
set poly_end 130
set poly_space 210
set poly_diff 75
set pc_poly 50
set pc_poly_end 80
set pc_diff 190
set pc_pdiff 235
set npc_grow 100
set npc_space 270
set li_space 170
set li_end 80
set mcon_metal 30
set via_size 260
set via_metal_end 30
set tap_butt 290
set tap_contact_butt 60
set tap_contact_end 120
set tap_gate 300
set nwell_ndiff 340
set nwell_pdiff 180
set nwell_ptap 130
set nwell_width 840
set implant_grow 125
set implant_width 380

# Implants need 380 nm to the mirrored neighbour's, so diffusion keeps 315 nm from
# an edge unless it is shared across that edge.
set edge_clear [expr {$implant_grow + $implant_width / 2}]

# The source contact, the tap contact and the storage node strip need a column of 700 nm.
set column_min 700

proc round_up {value step} { return [expr {(($value + $step - 1) / $step) * $step}] }

# Middles round down to the grid, because an odd multiple of 5 nm has its middle between grid points.
proc middle {low high} { return [expr {($low + $high) / 10 * 5}] }

proc paint_nm {layer x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5} { error "$layer at ($x0 $y0 $x1 $y1) is off the 5 nm grid" }
    }
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    paint $layer
}

# The right column is the left one mirrored about the centre line.
proc side {right layer x0 y0 x1 y1} {
    global width
    if {$right} {
        paint_nm $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
    } else {
        paint_nm $layer $x0 $y0 $x1 $y1
    }
}

proc both {layer x0 y0 x1 y1} {
    side 0 $layer $x0 $y0 $x1 $y1
    side 1 $layer $x0 $y0 $x1 $y1
}

set half [expr {$contact / 2}]

# COLUMNS
set pd_widest [expr {max($size(pd0_w), $size(pd1_w))}]
set pd_narrowest [expr {min($size(pd0_w), $size(pd1_w))}]
if {$size(pg_w) > $pd_narrowest} {
    error "the access device ($pg_w um) is wider than a pull-down ([expr {$pd_narrowest / 1000.0}] um), which this layout does not draw"
}
set inner [expr {$edge_clear + max($pd_widest, $column_min)}]
set spine [expr {$inner + $poly_diff}]
set spine_right [expr {$spine + $size(pu_l)}]
set strip_right [expr {$inner - $diff_contact}]
set strip_left [expr {$strip_right - $contact}]
set source_left [expr {$edge_clear + $diff_contact_end}]
set ptap_left [expr {$strip_left - $li_space - $contact}]
set node_pdc_right [expr {$spine - $contact_gate}]
set node_pdc_left [expr {$node_pdc_right - $contact}]
set pdiff_left [expr {$node_pdc_left - $diff_contact}]
set gate_pc_left [expr {$inner + $pc_diff}]
set gate_pc_right [expr {$gate_pc_left + $contact}]
set bit_line [middle [expr {$inner - $size(pg_w)}] $inner]

set gap [expr {max($gate_pc_right + $pc_poly + $poly_space - $inner + $poly_diff + $size(pu_l), \
    2 * ($poly_diff + $size(pu_l) + $contact_gate) + $contact, \
    2 * $pc_diff + $contact)}]
set gap [round_up $gap 10]
set width [expr {2 * $inner + $gap}]
set centre [expr {$width / 2}]

# ROWS
set wl_bottom [expr {$half + $contact_gate}]
set wl_top [expr {$wl_bottom + $size(pg_l)}]
set node_row [expr {$wl_top + $contact_gate}]

# The nitride cut grows around a poly contact and needs 270 nm to the mirrored
# neighbour's, so the word line contact stays 235 nm above the bit line edge.
set wl_pc_bottom [expr {max([middle $wl_bottom $wl_top] - $half, $npc_space / 2 + $npc_grow)}]
set wl_pc_top [expr {$wl_pc_bottom + $contact}]
set wl_mcon_top [expr {$wl_pc_top + $contact}]

set between [expr {$contact + 2 * $contact_gate}]
if {$pd_widest > $size(pg_w)} { set between [expr {max($between, $poly_diff + $drain_min)}] }
set pd_bottom [expr {max($wl_top + $between, $wl_pc_top + $pc_poly + $poly_space)}]
set pd_top [expr {$pd_bottom + $size(pd_l)}]

# A pull-down narrower than the column has its source widened beside the gate,
# which lifts the source contact by the poly clearance. Under the tap the widened
# part keeps 255 nm of height, so that its N implant, which grows only downwards
# there, is 380 nm wide.
set source_floor $pd_top
if {$inner - $pd_narrowest > $edge_clear} {
    set source_row [expr {$pd_top + $poly_diff + $diff_contact}]
    set source_floor [expr {$pd_top + $poly_diff + $implant_width - $implant_grow}]
} else {
    set source_row [expr {$pd_top + $contact_gate}]
}

# The low gate contact clears the word line contact in li and, under a long
# access device, the word line poly.
set cross_low [expr {max($wl_mcon_top + $li_space + $li_end, $wl_top + $poly_space + $pc_poly_end) + $half}]

# The low gate contact sits beside the tap and keeps 235 nm to it, diagonally.
set beside [expr {$gate_pc_left - $inner}]
set below [round_up [expr {int(ceil(sqrt($pc_pdiff * $pc_pdiff - $beside * $beside)))}] 5]
set ndiff_top [expr {max($source_row + $contact + $diff_contact, $pd_top + $tap_gate, $source_floor, $cross_low + $half + $below)}]

# TAP CONTACT
# The tap contact keeps the contact spacing from the source contact, rising where they overlap.
set offset [expr {$ptap_left - ($source_left + $contact)}]
if {$offset >= $contact} {
    set rise 0
} elseif {$offset <= 0} {
    set rise $contact
} else {
    set rise [round_up [expr {int(ceil(sqrt($contact * $contact - $offset * $offset)))}] 5]
}
set ptap_row [expr {max($ndiff_top + $tap_contact_butt, $source_row + $contact + $rise)}]
set ptap_top [expr {max($ptap_row + $contact + $diff_contact, $ndiff_top + $tap_butt)}]

set cross_room [expr {$contact + $li_end + $li_space + $half + $pc_pdiff}]
set nwell_bottom [expr {max($ndiff_top + $nwell_ndiff, $ptap_top + $nwell_ptap, $cross_low + $cross_room - $nwell_pdiff)}]
set pdiff_bottom [expr {$nwell_bottom + $nwell_pdiff}]
set pdiff_top [expr {$pdiff_bottom + $size(pu_w)}]
set pdiff_middle [middle $pdiff_bottom $pdiff_top]
set cross_high [expr {$pdiff_bottom - $pc_pdiff - $half}]
set ntap_height [expr {max($size(pu_w), $contact + 2 * $tap_contact_end)}]
set height [expr {max($pdiff_top + $edge_clear, $pdiff_top + $poly_end + $poly_space / 2, \
    $nwell_bottom + $nwell_width, $pdiff_bottom + $ntap_height + $edge_clear)}]
set height [round_up $height 10]

load cell6t -silent
snap internal

proc inverter {right pd_width own_row branch_row} {
    global size half contact diff_contact contact_gate poly_end pc_poly pc_poly_end li_end poly_diff via_size via_metal_end
    global inner spine spine_right width edge_clear strip_left strip_right source_left ptap_left
    global node_pdc_left node_pdc_right gate_pc_left gate_pc_right bit_line
    global wl_top pd_bottom pd_top node_row source_row ndiff_top ptap_row ptap_top pdiff_top pdiff_middle

    # ACCESS AND PULL-DOWN DIFFUSION
    side $right ndiff [expr {$inner - $size(pg_w)}] [expr {-$half - $diff_contact}] $inner $pd_bottom
    if {$pd_width > $size(pg_w)} {
        side $right ndiff [expr {$inner - $pd_width}] [expr {$wl_top + $poly_diff}] $inner $pd_bottom
    }
    side $right ndiff [expr {$inner - $pd_width}] $pd_bottom $inner $ndiff_top
    side $right ndiff $edge_clear [expr {$pd_top + $poly_diff}] $inner $ndiff_top

    # GATE OF THE OTHER NODE
    side $right poly [expr {$inner - $pd_width - $poly_end}] $pd_bottom $spine_right $pd_top
    side $right poly $spine $pd_bottom $spine_right [expr {$pdiff_top + $poly_end}]
    side $right poly [expr {$gate_pc_left - $pc_poly}] [expr {$own_row - $half - $pc_poly_end}] \
        [expr {$gate_pc_right + $pc_poly}] [expr {$own_row + $half + $pc_poly_end}]
    side $right pc $gate_pc_left [expr {$own_row - $half}] $gate_pc_right [expr {$own_row + $half}]
    side $right li $gate_pc_left [expr {$own_row - $half - $li_end}] $gate_pc_right [expr {$own_row + $half + $li_end}]

    # BIT LINE CONTACT
    set via_half [expr {$via_size / 2}]
    side $right ndc [expr {$bit_line - $half}] -$half [expr {$bit_line + $half}] $half
    side $right li [expr {$bit_line - $half - $li_end}] -$half [expr {$bit_line + $half + $li_end}] $half
    side $right mcon [expr {$bit_line - $half}] -$half [expr {$bit_line + $half}] $half
    side $right metal1 [expr {$bit_line - $via_half - $via_metal_end}] -$via_half \
        [expr {$bit_line + $via_half + $via_metal_end}] $via_half
    side $right via1 [expr {$bit_line - $via_half}] -$via_half [expr {$bit_line + $via_half}] $via_half

    # STORAGE NODE
    side $right ndc $strip_left $node_row $strip_right [expr {$node_row + $contact}]
    side $right pdc $node_pdc_left [expr {$pdiff_middle - $half}] $node_pdc_right [expr {$pdiff_middle + $half}]
    side $right li $strip_left [expr {$node_row - $li_end}] $strip_right [expr {$pdiff_middle + $half + $li_end}]
    side $right li $strip_left [expr {$pdiff_middle - $half - $li_end}] $node_pdc_right [expr {$pdiff_middle + $half + $li_end}]
    side $right li $strip_right [expr {$branch_row - $half}] [expr {$width - $gate_pc_left}] [expr {$branch_row + $half}]

    # SOURCE CONTACT
    side $right ndc $source_left $source_row [expr {$source_left + $contact}] [expr {$source_row + $contact}]
    side $right li $source_left [expr {$source_row - $li_end}] [expr {$ptap_left + $contact}] [expr {$ptap_row + $contact + $li_end}]
    side $right mcon $ptap_left $ptap_row [expr {$ptap_left + $contact}] [expr {$ptap_row + $contact}]

    # The substrate tap goes on the left only. On the right the high gate contact
    # would come within 235 nm of it.
    if {!$right} {
        paint_nm psubdiff $edge_clear $ndiff_top $inner $ptap_top
        paint_nm psc $ptap_left $ptap_row [expr {$ptap_left + $contact}] [expr {$ptap_row + $contact}]
    }
}

# WORD LINE
paint_nm poly 0 $wl_bottom $width $wl_top
paint_nm poly [expr {$centre - $half - $pc_poly_end}] [expr {$wl_pc_bottom - $pc_poly}] \
    [expr {$centre + $half + $pc_poly_end}] [expr {$wl_pc_top + $pc_poly}]
paint_nm pc [expr {$centre - $half}] $wl_pc_bottom [expr {$centre + $half}] $wl_pc_top
paint_nm li [expr {$centre - $half - $li_end}] $wl_pc_bottom [expr {$centre + $half + $li_end}] $wl_pc_top
paint_nm li [expr {$centre - $half}] $wl_pc_top [expr {$centre + $half}] $wl_mcon_top
paint_nm mcon [expr {$centre - $half}] $wl_pc_top [expr {$centre + $half}] $wl_mcon_top
set wl_metal_bottom [expr {$wl_pc_top - $mcon_metal}]
set wl_metal_top [expr {$wl_mcon_top + $mcon_metal}]
paint_nm metal1 0 $wl_metal_bottom $width $wl_metal_top

# CROSS-COUPLED INVERTERS
inverter 0 $size(pd0_w) $cross_low $cross_high
inverter 1 $size(pd1_w) $cross_high $cross_low

# PULL-UP DIFFUSION AND SUPPLY CONTACT
both pdiff $pdiff_left $pdiff_bottom $centre $pdiff_top
paint_nm pdc [expr {$centre - $half}] [expr {$pdiff_middle - $half}] [expr {$centre + $half}] [expr {$pdiff_middle + $half}]
paint_nm li [expr {$centre - $half}] [expr {$pdiff_middle - $half - $li_end}] [expr {$centre + $half}] [expr {$pdiff_middle + $half + $li_end}]
paint_nm mcon [expr {$centre - $half}] [expr {$pdiff_middle - $half}] [expr {$centre + $half}] [expr {$pdiff_middle + $half}]

# WELL TAPS
set ntap_right [expr {$pdiff_left - $diff_space}]
set ntap_top [expr {$height - $edge_clear}]
set ntap_x [expr {($edge_clear + $ntap_right) / 10 * 5}]
set ntap_y [expr {($pdiff_bottom + $ntap_top) / 10 * 5}]
both nsubdiff $edge_clear $pdiff_bottom $ntap_right $ntap_top
both nsc [expr {$ntap_x - $half}] [expr {$ntap_y - $half}] [expr {$ntap_x + $half}] [expr {$ntap_y + $half}]
both li [expr {$ntap_x - $half}] [expr {$ntap_y - $half - $li_end}] [expr {$ntap_x + $half}] [expr {$ntap_y + $half + $li_end}]
both mcon [expr {$ntap_x - $half}] [expr {$ntap_y - $half}] [expr {$ntap_x + $half}] [expr {$ntap_y + $half}]
paint_nm nwell 0 $nwell_bottom $width $height

# RAILS AND BIT LINES
set vss_bottom [expr {$ptap_row - $mcon_metal}]
set vss_top [expr {$ptap_row + $contact + $mcon_metal}]
paint_nm metal1 0 $vss_bottom $width $vss_top
set vdd_bottom [expr {min($pdiff_middle, $ntap_y) - $half - $mcon_metal}]
paint_nm metal1 0 $vdd_bottom $width $height
set via_half [expr {$via_size / 2}]
both metal2 [expr {$bit_line - $via_half}] [expr {-$via_half - $via_metal_end}] [expr {$bit_line + $via_half}] $height

# LABELS
proc mark {name layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    label $name c $layer
}
proc port_mark {name layer x0 y0 x1 y1 index use} {
    mark $name $layer $x0 $y0 $x1 $y1
    port make $index
    port use $use
    port class inout
}
port_mark BL metal2 [expr {$bit_line - $via_half}] $via_half [expr {$bit_line + $via_half}] [expr {3 * $via_half}] 1 signal
port_mark BLB metal2 [expr {$width - $bit_line - $via_half}] $via_half [expr {$width - $bit_line + $via_half}] [expr {3 * $via_half}] 2 signal
port_mark WL metal1 0 $wl_metal_bottom $via_size $wl_metal_top 3 signal
port_mark VDD metal1 0 $vdd_bottom $via_size $height 4 power
port_mark VSS metal1 0 $vss_bottom $via_size $vss_top 5 ground
mark Q li $strip_left $node_row $strip_right [expr {$node_row + $contact}]
mark QB li [expr {$width - $strip_right}] $node_row [expr {$width - $strip_left}] [expr {$node_row + $contact}]

# BOUNDARY AT THE ARRAY PITCH
property FIXED_BBOX "0 0 [expr {$width / 5}] [expr {$height / 5}]"
puts "cell6t: pitch [expr {$width / 1000.0}] um x [expr {$height / 1000.0}] um"

# The array's script sets cell6t_draw_only, since it writes the GDS and runs
# the full DRC on the whole array.
if {[info exists cell6t_draw_only]} { return }

select clear
gds write cell6t

# FULL DRC
# The box reaches 1 um past the pitch, because the bit-line contacts and the
# implants lie below it and Magic checks only under the box.
drc style drc(full)
set margin 1000
box values [expr {-$margin / 5}] [expr {-$margin / 5}] [expr {($width + $margin) / 5}] [expr {($height + $margin) / 5}]
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "cell6t: DRC [llength $boxes] x $why"
    incr errors [llength $boxes]
}
puts "cell6t: $errors DRC errors"
quit -noprompt
