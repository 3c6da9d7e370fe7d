# Leeward divider layout

# Unit shapes, as in xschem/divider_string.py
set short_w 0.69
set short_l 0.51
set long_w 1.41
set long_l 63.64
set column_units 13

# Columns from left to right: D dummy, U upper leg, L lower leg. The order
# is mirrored about the middle, so both legs share the array's centroid.
set order {D U L U U L U L U U L L U U L U L U U L U D}

# Drawing rules. Magic reports the extracted l of a res_high_po as its
# drawn body plus 0.16 um, and each contact head is 2.16 um long.
set column_gap 0.48
set stack_gap 0.52
set head 2.16
set margin 1.2
set track_pitch 0.7

# The tap implant reaches this far beyond the ring, and the pins reach it too
set implant 0.125

source layout/common.tcl
begin_cell leeward_divider

proc unit_height {l} {
    return [expr {$l - 0.16 + 2 * $::head}]
}

# Place a dummy unit and cover it with vss metal
proc dummy {name w x y} {
    device $name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $x $y w $w l $::short_l
    set half [expr {[unit_height $::short_l] / 2.0}]
    rect m1 [expr {$x - $w / 2.0}] [expr {$y - $half}] [expr {$x + $w / 2.0}] [expr {$y + $half}]
}

# Plan the rows, bottom up
set short_h [unit_height $short_l]
set long_h [unit_height $long_l]
set stack_pitch [expr {$short_h + $stack_gap}]
set column_h [expr {$column_units * $stack_pitch - $stack_gap}]
set overhang [expr {($long_h - $column_h) / 2.0}]

set y_dummy_low [expr {$ring_width + $margin + $short_h / 2.0}]
set y_bottom [expr {$y_dummy_low + $short_h / 2.0 + $overhang + $stack_gap}]
set y_top [expr {$y_bottom + $column_h}]
set y_middle [expr {($y_bottom + $y_top) / 2.0}]

# Plan the join tracks. The upper leg joins on the short heads and the lower
# leg on the long heads beyond them, and vhalf runs above between vss shields.
set y_upper_low [expr {$y_bottom + 0.9}]
set y_lower_low [expr {$y_bottom - 0.1}]
set y_upper_high [expr {$y_top - 0.9}]
set y_lower_high [expr {$y_top + 0.1}]
set y_shield_low [expr {$y_top + 0.8}]
set y_vhalf [expr {$y_shield_low + $track_pitch}]
set y_shield_high [expr {$y_vhalf + $track_pitch}]

set y_dummy_high [expr {$y_vhalf + 0.5 + $short_h / 2.0}]
set top [expr {$y_dummy_high + $short_h / 2.0 + $margin + $ring_width}]

# Plan the columns
set x [expr {$ring_width + $margin}]
set position 0
foreach kind $order {
    set w [expr {$kind eq "L" ? $long_w : $short_w}]
    set column_x($position) [expr {$x + $w / 2.0}]
    set column_w($position) $w
    lappend columns($kind) $position
    set x [expr {$x + $w + $column_gap}]
    incr position
}
set last [expr {$position - 1}]
set right [expr {$x - $column_gap + $margin + $ring_width}]

# Place the upper leg, each column a stack of short units joined head to head
puts "placing the upper leg"
foreach position $columns(U) {
    set xc $column_x($position)
    for {set k 0} {$k < $column_units} {incr k} {
        set y($k) [expr {$y_bottom + $short_h / 2.0 + $k * $stack_pitch}]
        device ru${position}_$k sky130_fd_pr__res_high_po_0p69 $xc $y($k) w $short_w l $short_l
    }
    for {set k 0} {$k < $column_units - 1} {incr k} {
        rect m1 [expr {$xc - 0.295}] [expr {$y($k) + $short_h / 2.0 - 0.3}] \
            [expr {$xc + 0.295}] [expr {$y([expr {$k + 1}]) - $short_h / 2.0 + 0.3}]
    }
}

# Place the lower leg, one long unit to a column
puts "placing the lower leg"
foreach position $columns(L) {
    device rl$position sky130_fd_pr__res_high_po_1p41 $column_x($position) $y_middle w $long_w l $long_l
}

# Place the dummies: a row above and below, and a column at each end
puts "placing the dummies"
for {set position 0} {$position <= $last} {incr position} {
    dummy rdl$position $column_w($position) $column_x($position) $y_dummy_low
    dummy rdh$position $column_w($position) $column_x($position) $y_dummy_high
}
foreach position $columns(D) {
    for {set k 0} {$k < $column_units} {incr k} {
        dummy rd${position}_$k $short_w $column_x($position) \
            [expr {$y_bottom + $short_h / 2.0 + $k * $stack_pitch}]
    }
}

# Join the columns of each leg in turn, at the bottom and top heads alternately
puts "drawing the joins"
proc join_leg {positions y_low y_high} {
    set count [llength $positions]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 $::column_x([lindex $positions $k])
        set x2 $::column_x([lindex $positions [expr {$k + 1}]])
        set y [expr {$k % 2 ? $y_high : $y_low}]
        via1 $x1 $y
        via1 $x2 $y
        hwire m2 $y $x1 $x2 0.3
    }
}
join_leg $columns(U) $y_upper_low $y_upper_high
join_leg $columns(L) $y_lower_low $y_lower_high

# Tie both dummy rows and end columns to the ring
puts "drawing the guard ring and pins"
set inner_left [expr {$ring_width - 0.1}]
set inner_right [expr {$right - $ring_width + 0.1}]
set inner_top [expr {$top - $ring_width + 0.1}]
rect m1 $inner_left $inner_left $inner_right [expr {$y_dummy_low + $short_h / 2.0}]
rect m1 $inner_left [expr {$y_dummy_high - $short_h / 2.0}] $inner_right $inner_top
rect m1 $inner_left $inner_left [expr {$column_x(0) + $short_w / 2.0}] $inner_top
rect m1 [expr {$column_x($last) - $short_w / 2.0}] $inner_left $inner_right $inner_top
ring p 0 0 $right $top

# Bring vref up from the first upper column to the top edge
set first [lindex $columns(U) 0]
via1 $column_x($first) $y_upper_high
vwire m2 $column_x($first) $y_upper_high [expr {$top + $implant}] 0.3
label_net vref m2 $column_x($first) [expr {$top - 0.2}]

# Run vhalf to the right edge between vss shields. The lower leg starts and
# the upper leg ends on vhalf; the lower leg ends on the low shield.
set lower_first [lindex $columns(L) 0]
set lower_last [lindex $columns(L) end]
set upper_last [lindex $columns(U) end]
set x_start [expr {$column_x($lower_first) - 0.5}]
foreach y_track [list $y_shield_low $y_vhalf $y_shield_high] {
    hwire m2 $y_track $x_start [expr {$right + $implant}] 0.3
}
foreach {position y_track} [list $lower_first $y_vhalf $upper_last $y_vhalf $lower_last $y_shield_low] {
    set xc $column_x($position)
    vwire m1 $xc [expr {$y_top - 0.5}] [expr {$y_track + 0.16}] 0.32
    via1 $xc $y_track
}
foreach y_track [list $y_shield_low $y_shield_high] {
    via1 [expr {$right - 0.5}] $y_track
}
label_net vhalf m2 [expr {$right - 0.2}] $y_vhalf

# Widen the ring's bottom side into the vss rail
rect m1 -$implant -$implant [expr {$right + $implant}] 1.2
label_net vss m1 [expr {$right / 2.0}] 0.6

finish_cell leeward_divider
quit -noprompt
