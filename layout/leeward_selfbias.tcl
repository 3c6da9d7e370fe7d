# Leeward selfbias layout

source layout/common.tcl
begin_cell leeward_selfbias

# Device sizes, w per finger
array set size {
    MNINV   {w 0.42 l 0.5}
    MNOFF   {w 0.42 l 0.5}
    MNCLAMP {w 0.42 l 0.5}
    MNSTART {w 0.42 l 16}
    MNSENSE {w 2 l 4}
    MN1     {w 2 l 4}
    MN2     {w 2 l 4 nf 4}
    MPINV   {w 0.42 l 1}
    MPOFF   {w 0.42 l 1}
    MPEN    {w 0.42 l 1}
    MPSENSE {w 0.42 l 10}
    MP1     {w 4 l 2}
    MP2     {w 4 l 2}
}

# R1 is one snake of eight segments; the segment length gives 77 um of
# extracted body with the bends counted
set r1_params {w 0.69 l 9.66 nx 8 snake 1}

# Rows: name, device, gate net, strip nets (alternating over the fingers)
set row_n {
    MNINV   nfet_01v8_lvt pd   {pd_b vss}
    MNOFF   nfet_01v8_lvt pd   {vbn vss}
    MNCLAMP nfet_01v8_lvt pd   {kick vss}
    MNSTART nfet_01v8_lvt kick {vbp vss}
    MNSENSE nfet_01v8     vbn  {kick vss}
    MN1     nfet_01v8     vbn  {vbn vss}
    MN2     nfet_01v8     vbn  {vbp res_top}
}
set row_p {
    MPINV   pfet_01v8_lvt pd   {pd_b vdd}
    MPOFF   pfet_01v8_lvt pd_b {vbp vdd}
    MPEN    pfet_01v8_lvt pd   {sense_top vdd}
    MPSENSE pfet_01v8     vbn  {kick sense_top}
    MP1     pfet_01v8_lvt vbp  {vbp vdd}
    MP2     pfet_01v8_lvt vbp  {vbn vdd}
}

# Channel tracks, bottom up
set n_gate_tracks {pd kick vbn}
set n_strip_tracks {vss pd_b vbn kick vbp res_top}
set p_strip_tracks {vdd pd_b vbp sense_top kick vbn}
set p_gate_tracks {pd pd_b vbp vbn}
set riser_nets {vbn kick pd pd_b vbp}

# Drawing rules
set track_pitch 0.7
set riser_pitch 1.0
set device_gap 1.5
set ring_gap 2.0

set tracks {}
proc track {net y x1 x2} {
    hwire m2 $y $x1 $x2 0.3
    lappend ::tracks [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# Place a row of MOS devices from x_start with their diffusions starting at
# y_edge; facing -1 puts the gate contacts below, +1 above. Returns the gate
# and strip terminals, each as {net x y}.
proc mos_row {devices x_start y_edge facing} {
    set gates {}
    set strips {}
    set x $x_start
    set top $y_edge
    foreach {name type gate nets} $devices {
        set params $::size($name)
        set w [dict get $params w]
        set l [dict get $params l]
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        set half [expr {$nf / 2.0 * ($l + 0.29) + 0.145}]
        set xc [expr {$x + $half}]
        set yc [expr {$y_edge + $w / 2.0}]
        device [string tolower $name] sky130_fd_pr__$type $xc $yc {*}$params \
            topc [expr {$facing > 0}] botc [expr {$facing < 0}]
        lappend gates [list $gate $xc [gate_bar $xc $yc $w $l $nf $facing]]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [list [lindex $nets [expr {$k % 2}]] [strip_x $xc $l $nf $k] \
                [expr {$yc - $facing * $w / 2.0}]]
        }
        set x [expr {$xc + $half + $::device_gap}]
        set top [expr {max($top, $y_edge + $w)}]
    }
    set ::row_end $x
    set ::row_top $top
    return [list $gates $strips]
}

proc channel_height {nets} {
    return [expr {1.5 + $::track_pitch * ([llength $nets] - 1)}]
}

# Draw a channel of m2 tracks and drop an m1 stub from every terminal to
# its track. The rail runs the ring's width; a net with a riser reaches it.
proc channel {y_bottom nets terms rail} {
    foreach term $terms {
        lassign $term net x y
        set k [lsearch $nets $net]
        if {$k < 0} {error "no track for $net"}
        set yt [expr {$y_bottom + 0.75 + $::track_pitch * $k}]
        vwire m1 $x $y $yt 0.23
        via1 $x $yt
        lappend xs($net) $x
    }
    set k 0
    foreach net $nets {
        set y [expr {$y_bottom + 0.75 + $::track_pitch * $k}]
        if {$net eq $rail} {
            via1 [expr {$::x_left + 0.5}] $y
            via1 [expr {$::x_right - 0.5}] $y
            track $net $y [expr {$::x_left + 0.1}] [expr {$::x_right - 0.1}]
        } else {
            set a [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.5}]
            set b [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.5}]
            if {[dict exists $::riser_x $net]} {set b [expr {[dict get $::riser_x $net] + 0.3}]}
            track $net $y $a $b
        }
        incr k
    }
}

# Join every track of a net with an m3 riser, stretched to y_extra if given
proc riser {net {y_extra ""}} {
    set x [dict get $::riser_x $net]
    set ys $y_extra
    foreach entry $::tracks {
        lassign $entry track_net y a b
        if {$track_net eq $net && $a <= $x && $x <= $b} {
            via2 $x $y
            lappend ys $y
        }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# Plan the columns: rows from the left, R1 after the NMOS row, risers last
set x_left 0.0
set x_row [expr {$x_left + $ring_width + 1.0}]

# Place the NMOS row over its gate channel
puts "placing the NMOS row"
set y_gate_n $ring_width
set y_row [expr {$y_gate_n + [channel_height $n_gate_tracks] + 0.435}]
lassign [mos_row $row_n $x_row $y_row -1] n_gates n_strips
set n_row_end $row_end
set y_strip_n [expr {$row_top + 0.435}]

# Place R1 beside the NMOS row, both heads at the bottom
puts "placing the resistor"
device r1 sky130_fd_pr__res_high_po_0p69 0 0 {*}$r1_params
select cell r1
lassign [select bbox] box_x1 box_y1 box_x2 box_y2
set r1_dx [grid [expr {$n_row_end - $box_x1}]]
set r1_dy [grid [expr {$ring_width + 0.6 - $box_y1}]]
move e ${r1_dx}um
move n ${r1_dy}um
select area xpolycontact
lassign [select bbox] r1_x1 r1_y1 r1_x2 r1_y2
select clear
set r1_top [expr {$box_y2 + $r1_dy}]
set r1_right [expr {$box_x2 + $r1_dx}]
set r1_ends [list [expr {$r1_x1 + 0.345}] [expr {$r1_x2 - 0.345}]]
foreach x $r1_ends {
    rect m1 [expr {$x - 0.3}] [expr {$r1_y1 + 0.1}] [expr {$x + 0.3}] [expr {$r1_y2 - 0.1}]
    for {set y [expr {$r1_y1 + 0.4}]} {$y < $r1_y2 - 0.3} {set y [expr {$y + 0.4}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
set n_top [expr {max($y_strip_n + [channel_height $n_strip_tracks], $r1_top + 0.6) + $ring_width}]

# Place the risers after the resistor
set riser_x [dict create]
set k 0
foreach net $riser_nets {
    dict set riser_x $net [expr {$r1_right + 1.2 + $k * $riser_pitch}]
    incr k
}
set x_right [expr {[dict get $riser_x [lindex $riser_nets end]] + 0.8 + $ring_width}]

# Wire the NMOS half; R1's left head is res_top, its right head vss
puts "drawing the NMOS channels"
ring p $x_left 0 $x_right $n_top
channel $y_gate_n $n_gate_tracks $n_gates vss
lappend n_strips [list res_top [lindex $r1_ends 0] [expr {$r1_y2 - 0.3}]]
channel $y_strip_n $n_strip_tracks $n_strips vss
vwire m1 [lindex $r1_ends 1] 0.5 [expr {$r1_y1 + 0.3}] 0.6

# Place the PMOS row under its gate channel, in the ring's n-well
puts "placing the PMOS row"
set p_bottom [expr {$n_top + $ring_gap}]
set y_strip_p [expr {$p_bottom + $ring_width}]
set y_row [expr {$y_strip_p + [channel_height $p_strip_tracks] + 0.435}]
lassign [mos_row $row_p $x_row $y_row 1] p_gates p_strips
set y_gate_p [expr {$row_top + 0.435}]
set p_top [expr {$y_gate_p + [channel_height $p_gate_tracks] + $ring_width}]

puts "drawing the PMOS channels"
ring n $x_left $p_bottom $x_right $p_top
channel $y_strip_p $p_strip_tracks $p_strips vdd
channel $y_gate_p $p_gate_tracks $p_gates vdd

# Join the channels; pd leaves at the top edge and vbn at the bottom edge
foreach net $riser_nets {
    switch $net {
        pd {riser pd $p_top}
        vbn {riser vbn 0}
        default {riser $net}
    }
}

# Take vbp out to the left edge on its gate track
foreach entry $tracks {
    lassign $entry net y a b
    if {$net eq "vbp" && $y > $y_gate_p} {
        track vbp $y $x_left $a
        set y_vbp $y
    }
}

# Label the ports
label_net vdd m1 [expr {($x_left + $x_right) / 2.0}] [expr {$p_top - 0.5}]
label_net vss m1 [expr {($x_left + $x_right) / 2.0}] 0.5
label_net pd m3 [dict get $riser_x pd] [expr {$p_top - 0.2}]
label_net vbn m3 [dict get $riser_x vbn] 0.2
label_net vbp m2 [expr {$x_left + 0.2}] $y_vbp

finish_cell leeward_selfbias
quit -noprompt
