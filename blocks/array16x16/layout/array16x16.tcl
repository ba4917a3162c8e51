# THE CELL
# cell6t.tcl draws the cell and its pitch, and leaves the GDS and the DRC to us.
set cell6t_draw_only 1
source [file join [file dirname [file normalize [info script]]] .. .. cell6t layout cell6t.tcl]

set rows 16
set columns 16
set array_width [expr {$columns * $width}]
set array_height [expr {$rows * $height}]

# Odd columns and rows are mirrored, so that neighbours share wells, rails and
# bit-line contacts. These give a cell's point in nm in the array.
proc cell_x {column x} {
    global width
    expr {$column % 2 ? ($column + 1) * $width - $x : $column * $width + $x}
}
proc cell_y {row y} {
    global height
    expr {$row % 2 ? ($row + 1) * $height - $y : $row * $height + $y}
}
proc cell_box {row column x0 y0 x1 y1} {
    set xs [lsort -integer [list [cell_x $column $x0] [cell_x $column $x1]]]
    set ys [lsort -integer [list [cell_y $row $y0] [cell_y $row $y1]]]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
}

load array16x16 -silent
snap internal

# CELLS
# getcell puts the corner of the cell's FIXED_BBOX, its pitch, at the box.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width / 5}]
        set y [expr {$row * $height / 5}]
        box values $x $y $x $y
        set orientation [lindex {{} h v 180} [expr {$column % 2 + 2 * ($row % 2)}]]
        getcell cell6t {*}$orientation
        identify xr${row}c${column}
    }
}

# SUPPLY STRAPS
# VSS and VDD come up in metal2 at the right side, so the word lines stay open
# at the left and the bit lines at the bottom and top.
set strap_space 300
set strap_width 500
set vss_left [expr {$array_width + $strap_space}]
set vss_right [expr {$vss_left + $strap_width}]
set vdd_left [expr {$vss_right + $strap_space}]
set vdd_right [expr {$vdd_left + $strap_width}]
paint_nm metal2 $vss_left 0 $vss_right $array_height
paint_nm metal2 $vdd_left 0 $vdd_right $array_height

proc strap_via {left right bottom top} {
    global via_half via_metal_end
    set x [middle $left $right]
    set y [middle $bottom $top]
    paint_nm metal1 [expr {$x - $via_half - $via_metal_end}] [expr {$y - $via_half}] \
        [expr {$x + $via_half + $via_metal_end}] [expr {$y + $via_half}]
    paint_nm via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

for {set row 0} {$row < $rows} {incr row} {
    lassign [cell_box $row 0 0 $vss_bottom 0 $vss_top] - bottom - top
    paint_nm metal1 $array_width $bottom $vss_right $top
    strap_via $vss_left $vss_right $bottom $top
}

# Each VDD rail is shared by a row and the mirrored row above it.
for {set row 0} {$row < $rows} {incr row 2} {
    set bottom [cell_y $row $vdd_bottom]
    set top [cell_y [expr {$row + 1}] $vdd_bottom]
    paint_nm metal1 $array_width $bottom $vdd_right $top
    strap_via $vdd_left $vdd_right $bottom $top
}

# PORTS
# Each label gets a copy of the metal below it, so that it lies on paint of the
# top cell.
proc top_port {name layer index use x0 y0 x1 y1} {
    paint_nm $layer $x0 $y0 $x1 $y1
    port_mark $name $layer $x0 $y0 $x1 $y1 $index $use
}

set index 1
for {set row 0} {$row < $rows} {incr row} {
    top_port WL$row metal1 $index signal {*}[cell_box $row 0 0 $wl_metal_bottom $via_size $wl_metal_top]
    incr index
}
for {set column 0} {$column < $columns} {incr column} {
    top_port BL$column metal2 $index signal {*}[cell_box 0 $column \
        [expr {$bit_line - $via_half}] $via_half [expr {$bit_line + $via_half}] [expr {3 * $via_half}]]
    incr index
}
for {set column 0} {$column < $columns} {incr column} {
    top_port BLB$column metal2 $index signal {*}[cell_box 0 $column \
        [expr {$width - $bit_line - $via_half}] $via_half [expr {$width - $bit_line + $via_half}] [expr {3 * $via_half}]]
    incr index
}
top_port VDD metal2 $index power $vdd_left 0 $vdd_right $via_size
top_port VSS metal2 [incr index] ground $vss_left 0 $vss_right $via_size

# STORAGE NODES
# Where the layout does not match, signoff names nets only by the top cell's
# labels, and a bench's probe xdut.xr0c0.q becomes xdut.xr0c0_q. So each node
# is labelled xr0c0_Q. A label xr0c0/Q serves under an open but is lost under a
# short, where signoff keeps only labels that are plain words.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        foreach {node left right} [list Q $strip_left $strip_right QB [expr {$width - $strip_right}] [expr {$width - $strip_left}]] {
            set place [cell_box $row $column $left $node_row $right [expr {$node_row + $contact}]]
            paint_nm li {*}$place
            mark xr${row}c${column}_$node li {*}$place
        }
    }
}

# BOUNDARY
# The boundary takes in the bit-line contacts and their implant, which reach
# past the first and last rows.
set overhang [expr {$half + $diff_contact + $implant_grow}]
property FIXED_BBOX "0 [expr {-$overhang / 5}] [expr {$vdd_right / 5}] [expr {($array_height + $overhang) / 5}]"
set area [expr {$vdd_right * ($array_height + 2 * $overhang) / 1e6}]
set pitch_area [expr {$rows * $columns * $width * $height / 1e6}]
puts [format "array16x16: area %.2f um2 against 256 x cell pitch %.2f um2" $area $pitch_area]

select clear
gds write array16x16

# FULL DRC
drc style drc(full)
set margin 1000
box values [expr {-$margin / 5}] [expr {-($overhang + $margin) / 5}] \
    [expr {($vdd_right + $margin) / 5}] [expr {($array_height + $overhang + $margin) / 5}]
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "array16x16: DRC [llength $boxes] x $why"
    incr errors [llength $boxes]
}
puts "array16x16: $errors DRC errors"
quit -noprompt
