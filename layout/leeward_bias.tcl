# Leeward-Bias top level layout

source layout/common.tcl
units microns

# Read the drawn leaves
set leaves {leeward_bank leeward_rref leeward_divider leeward_ota leeward_selfbias}
foreach leaf $leaves {
    if {![file exists $build/$leaf.gds]} {error "$build/$leaf.gds not found"}
    gds read $build/$leaf.gds
}

# Record each leaf's outline and port labels in its own coordinates
proc read_leaf {leaf nets} {
    load $leaf
    select top cell
    set ::outline($leaf) [select bbox]
    foreach net $nets {
        box values -9999 -9999 -9999 -9999
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        if {$x1 == -9999} {error "$leaf has no label $net"}
        set ::label($leaf,$net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select clear
}
read_leaf leeward_bank {rtop vbn src0 src1 src2 src3 snk0 snk1 snk2 snk3
    en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3}
read_leaf leeward_rref {rtop trim0 trim1 trim2 trim3 trim4}
read_leaf leeward_divider {vref vhalf}
read_leaf leeward_ota {inp inn out vbp pd}
read_leaf leeward_selfbias {vbp vbn pd}

begin_cell leeward_bias

# Place a leaf with its outline's lower left at x, y, turned upside down
# if flip is set, and remember where its labels went
proc place {leaf x y flip} {
    lassign $::outline($leaf) x1 y1 x2 y2
    box values 0 0 0 0
    getcell $leaf
    if {$flip} {upsidedown}
    move to [grid $x]um [grid $y]um
    select clear
    set ::placed($leaf) [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    set ::shift($leaf) [list $x $y $flip]
}

proc pin {leaf net} {
    lassign $::outline($leaf) x1 y1 x2 y2
    lassign $::shift($leaf) x y flip
    lassign $::label($leaf,$net) lx ly
    set px [expr {$x + $lx - $x1}]
    set py [expr {$flip ? $y + $y2 - $ly : $y + $ly - $y1}]
    return [list [grid $px] [grid $py]]
}

proc edge {leaf side} {
    lassign $::placed($leaf) x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# Stack vias from m1 up to m4, or to m5. The m3 landing is widened to the
# metal's minimum area.
proc stack4 {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}
proc stack5 {x y} {
    stack4 $x $y
    via4 $x $y
}

# Drawing rules
set track 0.3
set pitch 0.7
set ring 3.0
set ring_gap 1.0
set stack_pitch 4.0

# Place the bank as drawn and the leaves upside down in a row under it, so
# their vss rails face the bank and their digital pins face the bottom edge
puts "placing the leaves"
lassign $outline(leeward_bank) bank_left bank_bottom bank_right bank_top
place leeward_bank $bank_left $bank_bottom 0

set channel_tracks {vss pd vss gp vss vbn vss rtop vss}
set row_top [expr {$bank_bottom - 1.4 - [llength $channel_tracks] * $pitch - 1.4}]
set x [expr {$bank_left + 2.0}]
foreach {leaf gap} {leeward_rref 4.0 leeward_divider 6.0 leeward_ota 6.0 leeward_selfbias 0} {
    lassign $outline($leaf) x1 y1 x2 y2
    place $leaf $x [expr {$row_top - ($y2 - $y1)}] 1
    set x [expr {[edge $leaf right] + $gap}]
}
set row_bottom [tcl::mathfunc::min {*}[lmap leaf [lrange $leaves 1 end] {edge $leaf bottom}]]

# Plan the rings: vdd on m5 outside, vss on m4 inside. The left channel
# between the vss ring and the bank holds rtop and the enable lines.
set x_rtop [expr {$bank_left - 3.0}]
set x_enable [expr {$x_rtop - 1.8}]
set enables {en_src3 en_src2 en_src1 en_src0 en_snk0 en_snk1 en_snk2 en_snk3}
set vss_inner_left [expr {$x_enable - [llength $enables] * 0.8 - 1.2}]
set vss_left [expr {$vss_inner_left - $ring}]
set vdd_left [expr {$vss_left - $ring_gap - $ring}]
set left [expr {$vdd_left - 0.5}]
set vss_inner_right [expr {$bank_right + 1.5}]
set vdd_right [expr {$vss_inner_right + 2 * $ring + $ring_gap}]
set right [expr {$vdd_right + 0.5}]
set vss_inner_top [expr {$bank_top + 1.5}]
set vdd_top [expr {$vss_inner_top + 2 * $ring + $ring_gap}]
set top [expr {$vdd_top + 0.5}]
set vss_inner_bottom [expr {$row_bottom - 6.0}]
set vdd_bottom [expr {$vss_inner_bottom - 2 * $ring - $ring_gap}]
set bottom [expr {$vdd_bottom - 0.5}]

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

puts "drawing the rings"
frame m4 $vss_left [expr {$vss_inner_bottom - $ring}] [expr {$vss_inner_right + $ring}] \
    [expr {$vss_inner_top + $ring}] $ring
frame m5 $vdd_left $vdd_bottom $vdd_right $vdd_top $ring

# Channel tracks under the bank, counted down from the bank
proc channel_y {net {nth 0}} {
    set k -1
    foreach entry $::channel_tracks {
        incr k
        if {$entry eq $net} {
            if {$nth == 0} {return [expr {$::bank_bottom - 1.4 - $k * $::pitch}]}
            incr nth -1
        }
    }
    error "no channel track $net"
}

# Cover the channel with a vss plate on m4 from ring to ring, tied to the
# bank's vss spines below its feeders and to the leaves' vss rails by an m1
# band along the top of the row
puts "drawing the vss plate"
rect m4 $vss_inner_left [expr {$row_top - 0.2}] $vss_inner_right [expr {$bank_bottom - 0.3}]
foreach x {217.3 219.3} {
    vwire m4 $x [expr {$bank_bottom - 0.3}] 4.5 0.6
    foreach y {2.5 3.5} {via3 $x $y}
}
set band_left [expr {[edge leeward_rref left] - 0.5}]
set band_right [expr {[edge leeward_selfbias right] + 0.5}]
rect m1 $band_left [expr {$row_top - 0.45}] $band_right [expr {$row_top + 0.8}]

# Plan the columns that cross the band: rtop and vhalf between the divider
# and the OTA between vss shields, vbp and pd between the OTA and selfbias
set x_column [expr {[edge leeward_ota left] - 3.0}]
set x_vbp [expr {[edge leeward_ota right] + 1.5}]
set x_pd [expr {[edge leeward_ota right] + 4.0}]
lassign [pin leeward_ota out] x_out y_out
lassign [pin leeward_selfbias vbn] x_vbn y_vbn
set avoid [list $x_out $x_vbn $x_pd [expr {$x_column - 0.8}] $x_column [expr {$x_column + 0.8}]]
for {set x [expr {$band_left + 2.0}]} {$x < $band_right - 1.0} {set x [expr {$x + $stack_pitch}]} {
    set clear 1
    foreach other $avoid {
        if {abs($x - $other) < 1.5} {set clear 0}
    }
    if {$clear} {stack4 $x [expr {$row_top + 0.4}]}
}

# Run vss shield tracks across the channel, right of the rtop riser
puts "drawing the channel"
foreach k [lsearch -all $channel_tracks vss] {
    set y [expr {$bank_bottom - 1.4 - $k * $pitch}]
    hwire m2 $y [expr {$x_rtop + 0.6}] [expr {$vss_inner_right - 0.5}] $track
    foreach x [list [expr {$x_rtop + 1.2}] [expr {$vss_inner_right - 1.0}]] {
        via2 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via3 $x $y
    }
}

# Join a vertical m3 run to m2 tracks at both ends
proc riser {x y1 y2} {
    vwire m3 $x [expr {min($y1, $y2) - 0.19}] [expr {max($y1, $y2) + 0.19}] $::track
    via2 $x $y1
    via2 $x $y2
}

# rtop: from the bank's corridor down the left channel to the ladder, and
# along the channel to the OTA's inp
puts "drawing rtop, vhalf and gp"
lassign [pin leeward_bank rtop] x y_bank_rtop
hwire m2 $y_bank_rtop $x $x_rtop 0.16
lassign [pin leeward_rref rtop] x_ladder y_ladder
riser $x_rtop $y_bank_rtop $y_ladder
hwire m2 $y_ladder $x_rtop $x_ladder $track

# Shield the riser from the enable lines with vss on both sides, tied to the
# output shields that it crosses and to the plate
set shield_ends [list [expr {$y_bank_rtop + 1.0}] [expr {$y_ladder + 0.8}]]
foreach x [list [expr {$x_rtop - 0.8}] [expr {$x_rtop + 0.8}]] {
    vwire m3 $x {*}$shield_ends $track
    foreach net {snk0 snk1 snk2 snk3} {
        lassign [pin leeward_bank $net] x_pin y_pin
        via2 $x [expr {$y_pin - 0.5}]
    }
    rect m3 [expr {$x - 0.25}] [expr {$row_top + 0.15}] [expr {$x + 0.25}] [expr {$row_top + 0.65}]
    via3 $x [expr {$row_top + 0.4}]
}
set y [channel_y rtop]
via2 $x_rtop $y
hwire m2 $y $x_rtop $x_column $track
lassign [pin leeward_ota inp] x_inp y_inp
riser $x_column $y $y_inp
hwire m2 $y_inp $x_column $x_inp $track
label_net rtop m2 [expr {$x_column - 2.0}] $y

# vhalf: up the same column, below the rtop run, to the OTA's inn
lassign [pin leeward_divider vhalf] x_half y_half
lassign [pin leeward_ota inn] x_inn y_inn
hwire m2 $y_half $x_half $x_column $track
riser $x_column $y_half $y_inn
hwire m2 $y_inn $x_column $x_inn $track
label_net vhalf m3 $x_column [expr {($y_half + $y_inn) / 2.0}]

# Shield the column on both sides with vss, tied to the plate overhead
foreach x [list [expr {$x_column - 0.8}] [expr {$x_column + 0.8}]] {
    vwire m3 $x [expr {$y_half - 1.0}] [expr {$row_top + 0.6}] $track
    via3 $x [expr {$row_top + 0.4}]
}

# gp: from the OTA's out up to the channel and into the bank's gp spine
set y [channel_y gp]
hwire m2 $y_out $x_out $x_out $track
vwire m2 $x_out $y_out [expr {$row_top + 1.3}] $track
riser $x_out [expr {$row_top + 1.3}] $y
hwire m2 $y $x_out 209.3 $track
via2 209.3 $y
vwire m3 209.3 $y 20.6 0.4
label_net gp m2 [expr {$x_out + 2.0}] $y

# pd: the bottom pin under the selfbias feeds the selfbias, the OTA along
# a track under the row, and the bank's pd spine through the gap
puts "drawing pd, vbp and vbn"
lassign [pin leeward_ota pd] x_ota_pd y_ota_pd
lassign [pin leeward_selfbias pd] x_sb_pd y_sb_pd
set y_pd_low [expr {[edge leeward_ota bottom] - 2.5}]
vwire m2 $x_ota_pd $y_pd_low $y_ota_pd $track
hwire m2 $y_pd_low $x_ota_pd $x_sb_pd $track
vwire m3 $x_sb_pd $bottom $y_sb_pd $track
via2 $x_sb_pd $y_pd_low
set y [channel_y pd]
riser $x_pd $y_pd_low $y
hwire m2 $y $x_pd 212.3 $track
via2 212.3 $y
vwire m3 212.3 $y 19.2 0.4

# vbp: from the OTA's right edge up to the selfbias's left edge
lassign [pin leeward_ota vbp] x_ota_vbp y_ota_vbp
lassign [pin leeward_selfbias vbp] x_sb_vbp y_sb_vbp
hwire m2 $y_ota_vbp $x_ota_vbp $x_vbp $track
riser $x_vbp $y_ota_vbp $y_sb_vbp
hwire m2 $y_sb_vbp $x_vbp $x_sb_vbp $track
label_net vbp m3 $x_vbp [expr {($y_ota_vbp + $y_sb_vbp) / 2.0}]

# vbn: from the selfbias up to the channel and into the bank's release row
lassign [pin leeward_bank vbn] x_bank_vbn y_bank_vbn
set y [channel_y vbn]
vwire m3 $x_vbn $y_vbn $y $track
via2 $x_vbn $y
hwire m2 $y $x_vbn $x_bank_vbn $track
riser $x_bank_vbn $y $y_bank_vbn
label_net vbn m2 [expr {$x_bank_vbn + 2.0}] $y

# Outputs: straight out to the left edge between vss shields, which are
# tied to the vss ring. Where the rtop and enable lines cross the channel
# on m3, each output drops to m1 under a vss strip on m2 that joins its
# shields, so that an enable edge does not couple onto it.
puts "drawing the pins"
set ports {}
set x_cross_right [expr {$bank_left - 1.45}]
set x_jog [expr {$bank_left - 0.5}]
set x_cross_left [expr {$x_enable - [llength $enables] * 0.8 - 0.4}]
foreach net {src0 src1 src2 src3 snk0 snk1 snk2 snk3} {
    lassign [pin leeward_bank $net] x y
    hwire m2 $y $x_cross_right $x 0.16
    via1 $x_cross_right $y
    hwire m1 $y $x_cross_left $x_cross_right 0.16
    via1 $x_cross_left $y
    hwire m2 $y $left $x_cross_left 0.16
    rect m2 [expr {$x_cross_left + 0.4}] [expr {$y - 0.75}] [expr {$x_cross_right - 0.4}] [expr {$y + 0.6}]
    foreach side {-0.5 0.5} {
        set y_shield [expr {$y + $side}]
        hwire m2 $y_shield $left $x $track
        via2 [expr {$vss_left + 1.5}] $y_shield
        rect m3 [expr {$vss_left + 1.25}] [expr {$y_shield - 0.25}] [expr {$vss_left + 1.75}] [expr {$y_shield + 0.25}]
        via3 [expr {$vss_left + 1.5}] $y_shield
        label_net vss m2 [expr {$left + 0.5}] $y_shield
    }
    lappend ports [list $net m2 [expr {$left + 0.1}] $y output]
}

# Enables: each down its own line of the left channel to the bottom edge.
# The bank puts each enable 1.2 um above an output, so the line first steps
# up 5 um at the bank's edge, away from that output.
set k 0
foreach net $enables {
    lassign [pin leeward_bank $net] x y
    set x_line [expr {$x_enable - $k * 0.8}]
    set y_run [expr {$y + 5.0}]
    hwire m2 $y $x_jog $x $track
    riser $x_jog $y $y_run
    hwire m2 $y_run $x_line $x_jog $track
    via2 $x_line $y_run
    vwire m3 $x_line $bottom $y_run $track
    lappend ports [list $net m3 $x_line [expr {$bottom + 0.1}] input]
    incr k
}

# Trim lines and vref straight down to the bottom edge
foreach net {trim0 trim1 trim2 trim3 trim4} {
    lassign [pin leeward_rref $net] x y
    vwire m3 $x $bottom $y $track
    lappend ports [list $net m3 $x [expr {$bottom + 0.1}] input]
}
lassign [pin leeward_divider vref] x y
set y_end [expr {[edge leeward_divider bottom] - 1.0}]
vwire m2 $x $y_end $y $track
via2 $x $y_end
vwire m3 $x $bottom $y_end $track
lappend ports [list vref m3 $x [expr {$bottom + 0.1}] input]
lappend ports [list pd m3 $x_sb_pd [expr {$bottom + 0.1}] input]

# Feed the bank's vdd spines from the top ring on m5
puts "drawing the supply straps"
rect m4 205.9 105.0 208.7 147.0
foreach x {206.3 208.3} {
    for {set y 106.0} {$y < 146.5} {set y [expr {$y + 2.0}]} {via3 $x $y}
}
for {set y 106.0} {$y < 146.5} {set y [expr {$y + 3.0}]} {via4 207.3 $y}
rect m5 205.8 105.0 208.8 $vdd_top

# Feed the OTA's and the selfbias's vdd rails, now at their bottom edges,
# from m5 straps to the right side of the ring
foreach {leaf skip} [list leeward_ota $x_ota_pd leeward_selfbias $x_sb_pd] {
    set y_rail [edge $leaf bottom]
    set y [expr {$y_rail - 0.4}]
    rect m1 [edge $leaf left] [expr {$y_rail - 0.8}] [edge $leaf right] [expr {$y_rail + 0.45}]
    for {set x [expr {[edge $leaf left] + 2.0}]} {$x < [edge $leaf right] - 1.0} {set x [expr {$x + $stack_pitch}]} {
        if {abs($x - $skip) > 1.5} {stack5 $x $y}
    }
    hwire m5 $y [edge $leaf left] $vdd_right 1.6
}

# Label the ports on the boundary and the supplies on their rings
foreach entry $ports {
    lassign $entry net layer x y class
    label_net $net $layer $x $y
    port make
    port class $class
    port use signal
}
label_net vdd m5 [expr {$vdd_left + $ring / 2.0}] [expr {($bottom + $top) / 2.0}]
port make
port class inout
port use power
label_net vss m4 [expr {$vss_left + $ring / 2.0}] [expr {($bottom + $top) / 2.0}]
port make
port class inout
port use ground
puts "outline $left $bottom $right $top"

finish_cell leeward_bias

# Write the abstract for place and route
puts "writing $build/leeward_bias.lef"
lef write $build/leeward_bias.lef -hide

# Extract the top level's own wiring without the leaves, for the wire loads
# that the benches put on the leaves' netlists
puts "writing $build/leeward_wiring.spice"
cd $build
select top cell
box values {*}[select bbox]
select area m1,m2,m3,m4,m5,via1,via2,via3,via4,mcon,li,labels
select save leeward_wiring
load leeward_wiring
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o leeward_wiring.spice
quit -noprompt
