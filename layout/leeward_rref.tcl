# Leeward reference ladder layout

source layout/common.tcl
begin_cell leeward_rref

# Unit array, bottom row first, over columns 0 to 16: F the fixed part, 4 to
# 0 the trim bits, X a spare. Every row also has a dummy beyond each end.
set plan {
    FFFFFFFFFFFFFFFFF
    FFFF4444F4444FFFF
    X333322101223333X
    FFFF4444F4444FFFF
    FFFFFFFFFFFFFFFFF
}

# Series order from rtop to vss. A run {row first last head} walks along one
# row and enters its first unit at the named head. Runs that follow each
# other directly are joined head to head; a node named between runs is
# carried on the tracks below.
set ladder {
    rtop {0 0 16 bot} {1 16 13 bot} fa1 {1 8 8 bot} fa2 {1 3 0 top} fmid
    {3 0 3 bot} fb1 {3 8 8 bot} fb2 {3 13 16 top} {4 16 0 bot} s5
    {3 12 9 bot} b4a {3 7 4 bot} b4mid {1 4 7 top} b4b {1 9 12 top} s4
    {2 12 15 top} b3mid {2 1 4 top} s3
    {2 5 6 bot} b2mid {2 10 11 bot} s2
    {2 9 9 bot} b1mid {2 7 7 top} s1
    {2 8 8 bot} vss
}
set segment_of {rtop F s5 4 s4 3 s3 2 s2 1 s1 0}

# m2 tracks over the heads: node, then {row head slot from to} for each
# track. Slots count up from the bottom of a head; L runs to the left edge
# and R to the node's riser beside the switches.
set tracks {
    rtop  {{0 bot 1 L 0}}
    vss   {{0 bot 0 L 0} {0 bot 2 L 0} {2 top 2 -1 8}}
    fa1   {{1 bot 1 8 13}}
    fa2   {{1 top 1 3 8}}
    fmid  {{1 top 2 0 0} {3 bot 2 0 0}}
    fb1   {{3 bot 1 3 8}}
    fb2   {{3 top 1 8 13}}
    s5    {{3 bot 1 12 R} {4 top 1 0 R}}
    b4a   {{3 bot 0 7 9}}
    b4mid {{3 bot 0 -1 4} {1 top 0 -1 4}}
    b4b   {{1 top 0 7 9}}
    s4    {{1 top 1 12 R} {2 top 2 12 R}}
    b3mid {{2 top 0 1 15}}
    s3    {{2 top 1 4 R} {2 bot 0 5 R}}
    b2mid {{2 bot 1 6 10}}
    s2    {{2 bot 3 9 R}}
    b1mid {{2 top 3 7 9}}
    s1    {{2 bot 2 7 R}}
}

# The two nodes that cross the bit row climb on m3 over a spare or a dummy
set elevators {fmid 0 b4mid -1}

# Bypass switches, one beside each row: bit, then the segment's lower and upper node
set switches {0 vss s1 1 s1 s2 2 s2 s3 3 s3 s4 4 s4 s5}
set riser_nets {s5 s4 s3 s2 s1}

# Unit geometry of the kit's 1.41 um res_high_po array
set unit_w 1.41
set unit_h 6.96
set pitch_x 1.89
set pitch_y 7.48
set rows 5
set columns 17

# Drawing rules
set ring_w 1.4
set ring_gap 1.0
set slot_pitch 0.5
set riser_pitch 0.8
set switch_pitch 0.48

# The ring's tap implant reaches past its diffusion, so the pins run out to
# the implant's edge, which is the cell's outline
set implant 0.125

proc unit_x {col} {
    return [expr {($col + 1) * $::pitch_x + $::unit_w / 2.0}]
}

# m1 extent of a contact head
proc head_span {row side} {
    set y0 [expr {$row * $::pitch_y}]
    if {$side eq "bot"} {return [list [expr {$y0 + 0.03}] [expr {$y0 + 2.135}]]}
    return [list [expr {$y0 + 4.825}] [expr {$y0 + 6.93}]]
}

proc slot_y {row side slot} {
    set base [expr {$side eq "bot" ? 0.33 : 5.13}]
    return [expr {$row * $::pitch_y + $base + $slot * $::slot_pitch}]
}

proc other {side} {
    return [expr {$side eq "bot" ? "top" : "bot"}]
}

# Walk the ladder: name the heads that carry a node, list the head pairs
# joined directly, and check every unit against the plan
proc walk {} {
    set prev ""
    set pending ""
    set segment ""
    set joins {}
    foreach item $::ladder {
        if {[llength $item] == 1} {
            if {$prev ne ""} {set ::head($prev) $item}
            if {[dict exists $::segment_of $item]} {set segment [dict get $::segment_of $item]}
            set pending $item
            set prev ""
            continue
        }
        lassign $item row first last side
        set step [expr {$last >= $first ? 1 : -1}]
        for {set col $first} {$col != $last + $step} {incr col $step} {
            set kind [string index [lindex $::plan $row] $col]
            if {$kind ne $segment} {error "unit $row $col is $kind, walked as $segment"}
            if {[info exists used($row,$col)]} {error "unit $row $col walked twice"}
            set used($row,$col) 1
            set entry [list $row $col $side]
            if {$pending ne ""} {
                set ::head($entry) $pending
            } else {
                lappend joins [list $prev $entry]
            }
            set pending ""
            set side [other $side]
            set prev [list $row $col $side]
        }
    }
    for {set row 0} {$row < $::rows} {incr row} {
        for {set col 0} {$col < $::columns} {incr col} {
            set kind [string index [lindex $::plan $row] $col]
            if {$kind ne "X" && ![info exists used($row,$col)]} {error "unit $row $col not walked"}
        }
    }
    return $joins
}

# Join two heads with m1, side by side in a row or facing across a row gap
proc join_heads {a b} {
    lassign $a row_a col_a side_a
    lassign $b row_b col_b side_b
    if {$row_a == $row_b && $side_a eq $side_b && abs($col_a - $col_b) == 1} {
        lassign [head_span $row_a $side_a] y1 y2
        rect m1 [expr {[unit_x $col_a] - 0.2}] $y1 [expr {[unit_x $col_b] + 0.2}] $y2
    } elseif {$col_a == $col_b && abs($row_a - $row_b) == 1} {
        set lower [expr {min($row_a, $row_b)}]
        set x [unit_x $col_a]
        rect m1 [expr {$x - 0.6}] [lindex [head_span $lower top] 1] \
            [expr {$x + 0.6}] [lindex [head_span [expr {$lower + 1}] bot] 0]
    } else {
        error "heads $a and $b do not meet"
    }
}

puts "placing the unit array"
set array_w [expr {($columns + 2) * $pitch_x - ($pitch_x - $unit_w)}]
set array_h [expr {$rows * $pitch_y - ($pitch_y - $unit_h)}]
device ladder sky130_fd_pr__res_high_po_1p41 [expr {$array_w / 2.0}] [expr {$array_h / 2.0}] \
    w $unit_w l 2.8 nx [expr {$columns + 2}] m $rows

# Set out the cell from left to right: ring, array, vss strap, risers,
# switches, trim lines, ring
set left [expr {-$ring_gap - $ring_w}]
set bottom $left
set top [expr {$array_h + $ring_gap + $ring_w}]
set x_strap [expr {$array_w + 0.7}]
set k 0
foreach net $riser_nets {
    set riser_x($net) [expr {$array_w + 1.8 + $k * $riser_pitch}]
    incr k
}
set x_switch [expr {$riser_x(s1) + 2.0}]
for {set bit 0} {$bit < 5} {incr bit} {
    set trim_x($bit) [expr {$x_switch + 2.4 + $bit * $riser_pitch}]
}
set right [expr {$trim_x(4) + 1.0 + $ring_w}]

puts "drawing the ladder joins"
foreach pair [walk] {join_heads {*}$pair}

# Tie the dummies to the ring on the left and to the strap on the right
for {set row 0} {$row < $rows} {incr row} {
    foreach side {bot top} {
        lassign [head_span $row $side] y1 y2
        rect m1 [expr {$left + $ring_w - 0.2}] $y1 [unit_x -1] $y2
        rect m1 [unit_x $columns] $y1 [expr {$x_strap + 0.25}] $y2
        set head([list $row -1 $side]) vss
        set head([list $row $columns $side]) vss
        foreach col {0 16} dummy {-1 17} {
            if {[string index [lindex $plan $row] $col] eq "X"} {
                join_heads [list $row $dummy $side] [list $row $col $side]
                set head([list $row $col $side]) vss
            }
        }
    }
}
vwire m1 $x_strap [expr {$bottom + 0.2}] [expr {$top - 0.2}] 0.5

puts "drawing the tracks"
set spans {}
foreach {net specs} $tracks {
    foreach spec $specs {
        lassign $spec row side slot from to
        set y [slot_y $row $side $slot]
        set ends {}
        foreach end [list $from $to] {
            switch $end {
                L {lappend ends [expr {$left - $implant}]}
                R {lappend ends [expr {$riser_x($net) + 0.19}]; via2 $riser_x($net) $y}
                default {lappend ends [unit_x $end]}
            }
        }
        lassign $ends x1 x2
        if {$from ne "L"} {set x1 [expr {$x1 - 0.16}]}
        if {$to ne "R"} {set x2 [expr {$x2 + 0.16}]}
        hwire m2 $y $x1 $x2 0.3
        lappend spans $net $y

        # Drop a via to every head of the node under the track
        foreach {key name} [array get head] {
            lassign $key head_row col head_side
            set x [unit_x $col]
            if {$name eq $net && $head_row == $row && $head_side eq $side && $x >= $x1 && $x <= $x2} {
                via1 $x $y
                set reached($key) 1
            }
        }
    }
}
# Check that no head of a node was left off its tracks
foreach {key name} [array get head] {
    if {![info exists reached($key)] && $name ne "vss"} {error "head $key of $name has no track"}
}

# Lift each crossing node over the bit row
foreach {net col} $elevators {
    set ys {}
    foreach {name y} $spans {if {$name eq $net} {lappend ys $y; via2 [unit_x $col] $y}}
    vwire m3 [unit_x $col] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

puts "placing the bypass switches"
foreach {bit lower upper} $switches {
    set yc [expr {$bit * $pitch_y + $unit_h / 2.0}]
    device ms$bit sky130_fd_pr__nfet_01v8 $x_switch $yc w 5 l 0.15 nf 4

    # Join the gate contacts, which alternate between the two ends at this length
    set y_low [expr {$yc - 2.775}]
    set y_high [expr {$yc + 2.775}]
    hwire m1 $y_low [expr {$x_switch - 0.865}] [expr {$x_switch + 1.6}] 0.23
    hwire m1 $y_high [expr {$x_switch - 0.385}] [expr {$trim_x($bit) + 0.16}] 0.23
    vwire m1 [expr {$x_switch + 1.475}] $y_low $y_high 0.25
    via1 $trim_x($bit) $y_high
    via2 $trim_x($bit) $y_high
    vwire m3 $trim_x($bit) $y_high [expr {$top + $implant}] 0.3
    label_net trim$bit m3 $trim_x($bit) [expr {$top - 0.2}]

    # Strap the outer strips to the lower node and the inner ones to the upper
    foreach net [list $lower $upper] y [list [expr {$yc - 0.5}] [expr {$yc + 0.5}]] strips {{0 2 4} {1 3}} {
        foreach k $strips {via1 [expr {$x_switch + ($k - 2) * $switch_pitch}] $y}
        set x_last [expr {$x_switch + ([lindex $strips end] - 2) * $switch_pitch + 0.16}]
        if {$net eq "vss"} {
            hwire m2 $y [expr {$x_switch - 2 * $switch_pitch - 0.16}] [expr {$right - 0.5}] 0.3
            via1 [expr {$right - $ring_w / 2.0}] $y
        } else {
            hwire m2 $y [expr {$riser_x($net) - 0.19}] $x_last 0.3
            via2 $riser_x($net) $y
            lappend spans $net $y
        }
    }
}

puts "drawing the risers"
foreach net $riser_nets {
    set ys {}
    foreach {name y} $spans {if {$name eq $net} {lappend ys $y}}
    vwire m3 $riser_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

puts "drawing the guard ring and pins"
ring p $left $bottom $right $top $ring_w
label_net rtop m2 [expr {$left - 0.1}] [slot_y 0 bot 1]
label_net vss m1 [expr {($left + $right) / 2.0}] [expr {$bottom + $ring_w / 2.0}]

finish_cell leeward_rref
quit -noprompt
