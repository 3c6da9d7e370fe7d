# Leeward OTA layout

source layout/common.tcl
begin_cell leeward_ota

# The Miller capacitor is an array of 3 by 2 units of 30 by 27 um over the
# whole cell. Each device group lies wholly under one unit and the groups are
# joined on m2, because no well, diffusion, poly, li or m1 edge may cross a
# capm edge (capm.10, which neither sign-off deck checks).
set cell_w 101.0
set cell_h 63.0
set cap_x 1.5
set cap_y 3.0
set rail 1.5
set pitch 2.4

# Cross order between dummies; A is M1 or M3, B is M2 or M4
set order(1) {D A B B A D}
set order(2) {D B A A B D}

proc column {left c} {
    return [expr {$left + 3.2 + $::pitch * $c}]
}

# Tie a dummy's gate to its outer strip; side +1 is a bar above
proc tie_dummy {xc yc w l side outer} {
    set strip [expr {$xc + $outer * ($l + 0.29) / 2.0}]
    set bar [expr {$yc + $side * ($w / 2.0 + 0.435)}]
    rect m1 [expr {$strip + $outer * 0.115}] $yc [expr {$xc + $outer * 0.3}] $bar
}

# Draw the supply rails
puts "drawing the rails"
rect m1 0 0 $cell_w $rail
rect m1 0 [expr {$cell_h - $rail}] $cell_w $cell_h

# Place the input pair in a well of its own on tail, with a vss ring around
# the well to hold the substrate beside it
puts "placing the input pair"
set left 6.0
set base 41.0
set x_ring_right [expr {$left + 19.2}]
ring n [expr {$left - 1.0}] 40.0 $x_ring_right 51.3
ring p [expr {$left - 3.0}] 38.0 [expr {$x_ring_right + 2.0}] 53.3
array set pair_y {1 6.1 2 1.9}
array set gate_track {1,A 8.15 1,B 8.75 2,A 3.95 2,B 4.55}
set x_inn [expr {$left + 0.5}]
set x_inp [expr {$left + 1.2}]
set x_join_x [expr {$left + 16.9}]
set x_join_d1 [expr {$left + 17.6}]
foreach row {1 2} {
    set yc [expr {$base + $pair_y($row)}]
    set y_net(x) [expr {$yc - 0.6}]
    set y_net(tail) $yc
    set y_net(d1) [expr {$yc + 0.6}]
    for {set c 0} {$c < 6} {incr c} {
        set unit [lindex $order($row) $c]
        set xc [column $left $c]
        device xpair_$row$c sky130_fd_pr__pfet_01v8_lvt $xc $yc w 2 l 1 nf 1 topc 1 botc 0
        set y_bar [gate_bar $xc $yc 2 1 1 1]
        set source [strip_x $xc 1 1 0]
        set drain [strip_x $xc 1 1 1]
        via1 $source $y_net(tail)
        if {$unit eq "D"} {
            via1 $drain $y_net(tail)
            tie_dummy $xc $yc 2 1 1 [expr {$c == 0 ? -1 : 1}]
            continue
        }
        via1 $drain $y_net([expr {$unit eq "A" ? "d1" : "x"}])
        set y_gate [expr {$base + $gate_track($row,$unit)}]
        vwire m1 $xc $y_bar $y_gate 0.23
        via1 $xc $y_gate
    }

    # Run tail to the ring and the drains to their joins
    hwire m2 $y_net(tail) [expr {$left - 0.5}] [expr {[strip_x [column $left 5] 1 1 1] + 0.2}] 0.3
    via1 [expr {$left - 0.5}] $y_net(tail)
    hwire m2 $y_net(x) [expr {[column $left 1] - 0.85}] [expr {$x_join_x + 0.16}] 0.3
    hwire m2 $y_net(d1) [expr {[column $left 1] - 0.85}] [expr {$x_join_d1 + 0.16}] 0.3
    set y_row_x($row) $y_net(x)
    set y_row_d1($row) $y_net(d1)
}

# Join the gate tracks; inn leaves from the top channel, inp from the middle
set y_inn [expr {$base + $gate_track(1,A)}]
set y_inp [expr {$base + $gate_track(2,B)}]
set y_inp_top [expr {$base + $gate_track(1,B)}]
set y_inn_mid [expr {$base + $gate_track(2,A)}]
hwire m2 $y_inn 0 [expr {[column $left 4] + 0.16}] 0.3
hwire m2 $y_inp 0 [expr {[column $left 4] + 0.16}] 0.3
hwire m2 $y_inp_top $x_inp [expr {[column $left 3] + 0.16}] 0.3
hwire m2 $y_inn_mid $x_inn [expr {[column $left 3] + 0.16}] 0.3
vwire m1 $x_inn $y_inn_mid $y_inn 0.23
via1 $x_inn $y_inn_mid
via1 $x_inn $y_inn
vwire m1 $x_inp $y_inp $y_inp_top 0.23
via1 $x_inp $y_inp
via1 $x_inp $y_inp_top

# Join the drains of both rows
foreach x [list $x_join_x $x_join_d1] net {x d1} {
    set y1 [set y_row_${net}(2)]
    set y2 [set y_row_${net}(1)]
    vwire m1 $x $y1 $y2 0.23
    via1 $x $y1
    via1 $x $y2
}

# Shield the inputs at the left edge
puts "drawing the input pins"
foreach y [list [expr {$y_inn - 0.6}] [expr {$y_inn + 0.6}] [expr {$y_inp - 0.6}] [expr {$y_inp + 0.6}]] {
    hwire m2 $y 0 2.6 0.3
    via1 0.55 $y
}
rect m1 0.2 0 0.9 [expr {$y_inn + 0.9}]

# Place the load cross with its gates on one m1 slab
puts "placing the load pair"
set base 21.5
ring p [expr {$left - 1.0}] 20.5 $x_ring_right 28.6
array set load_y {1 3.95 2 2.05}
array set load_track {1,d1 4.9 1,x 5.5 2,d1 1.2 2,x 0.6}
foreach row {1 2} dir {1 -1} {
    set yc [expr {$base + $load_y($row)}]
    set y_ring [expr {$dir > 0 ? 28.1 : 21.0}]
    for {set c 0} {$c < 6} {incr c} {
        set unit [lindex $order($row) $c]
        set xc [column $left $c]
        device xload_$row$c sky130_fd_pr__nfet_01v8 $xc $yc w 0.5 l 1 nf 1 \
            topc [expr {$dir < 0}] botc [expr {$dir > 0}]
        set source [strip_x $xc 1 1 0]
        set drain [strip_x $xc 1 1 1]
        vwire m1 $source $yc $y_ring 0.23
        if {$unit eq "D"} {
            vwire m1 $drain $yc $y_ring 0.23
            tie_dummy $xc $yc 0.5 1 [expr {-$dir}] [expr {$c == 0 ? -1 : 1}]
            continue
        }
        set y_drain [expr {$base + $load_track($row,[expr {$unit eq "A" ? "d1" : "x"}])}]
        vwire m1 $drain $yc $y_drain 0.23
        via1 $drain $y_drain
    }
}
set y_slab1 [expr {$base + $load_y(2) + 0.455}]
set y_slab2 [expr {$base + $load_y(1) - 0.455}]
set y_slab [expr {($y_slab1 + $y_slab2) / 2.0}]
rect m1 [expr {[column $left 1] - 0.48}] $y_slab1 [expr {[column $left 4] + 0.48}] $y_slab2
foreach c {1 4} row {1 2} {
    set x [column $left $c]
    set y [expr {$base + $load_track($row,d1)}]
    vwire m2 $x $y_slab $y 0.3
    via1 $x $y_slab
    via1 $x $y
}
set y_x_up [expr {$base + $load_track(1,x)}]
set y_x [expr {$base + $load_track(2,x)}]
set y_d1_up [expr {$base + $load_track(1,d1)}]
hwire m2 $y_d1_up [expr {[column $left 1] - 0.85}] [expr {$x_join_d1 + 0.16}] 0.3
hwire m2 $y_x_up [expr {[column $left 1] - 0.85}] [expr {$x_join_x + 0.16}] 0.3
hwire m2 [expr {$base + $load_track(2,d1)}] [expr {[column $left 1] - 0.85}] [expr {[column $left 4] + 0.16}] 0.3
vwire m1 $x_join_x $y_x $y_x_up 0.23
via1 $x_join_x $y_x
via1 $x_join_x $y_x_up

# Drop d1 and x to the load
vwire m2 $x_join_x $y_x_up $y_row_x(2) 0.3
vwire m2 $x_join_d1 $y_d1_up $y_row_d1(2) 0.3

# Place the second stage and the clamp
puts "placing the second stage"
ring p 36.2 20.5 57.8 30.1
set x_m5 53.2
set y_m5 [expr {$y_x + 3.32}]
device xm5 sky130_fd_pr__nfet_01v8 $x_m5 $y_m5 w 6 l 1 nf 4 topc 0 botc 1
gate_bar $x_m5 $y_m5 6 1 4 -1
set x_bar1 [expr {$x_m5 - 2.25}]
set x_bar2 [expr {$x_m5 + 2.25}]
hwire m2 $y_x [expr {[column $left 1] - 0.85}] $x_bar1 0.3
via1 $x_bar1 $y_x
via1 $x_bar2 $y_x
set y_m5_out [expr {$y_m5 + 0.08}]
for {set k 0} {$k <= 4} {incr k} {
    set x [strip_x $x_m5 1 4 $k]
    if {$k % 2} {
        via1 $x $y_m5_out
    } else {
        vwire m1 $x $y_m5 29.6 0.3
    }
}
hwire m2 $y_m5_out [expr {[strip_x $x_m5 1 4 1] - 0.16}] [expr {[strip_x $x_m5 1 4 3] + 0.16}] 0.3

# Clamp x in power-down
set x_pd 40.5
set y_pd [expr {$y_x + 1.1}]
device xmpd sky130_fd_pr__nfet_01v8 $x_pd $y_pd w 1 l 0.15 nf 1 topc 1 botc 0
vwire m1 [strip_x $x_pd 0.15 1 0] $y_pd 21.0 0.2
vwire m1 [strip_x $x_pd 0.15 1 1] $y_pd $y_x 0.2
via1 [strip_x $x_pd 0.15 1 1] $y_x

# Take pd up the gap between capacitor columns on m1, over the rail on m2
set x_gap [expr {$cap_x + 31.73}]
set y_pd_gate [expr {$y_pd + 0.82}]
via1 $x_pd $y_pd_gate
hwire m2 $y_pd_gate $x_gap $x_pd 0.3
via1 $x_gap $y_pd_gate
set y_pd_up [expr {$cell_h - $rail - 0.6}]
vwire m1 $x_gap $y_pd_gate $y_pd_up 0.3
via1 $x_gap $y_pd_up
vwire m2 $x_gap $y_pd_up $cell_h 0.3

# Place the nulling resistor, x at its top head
puts "placing the nulling resistor"
set x_rz 75.0
set y_rz 17.08
device xrz sky130_fd_pr__res_high_po_1p41 $x_rz $y_rz l 20
set y_head_x [expr {$y_rz + 11.0}]
set y_head_z [expr {$y_rz - 11.0}]
hwire m2 $y_x $x_bar2 $x_rz 0.3
vwire m2 $x_rz $y_x $y_head_x 0.3
via1 $x_rz $y_head_x
via1 $x_rz $y_head_z

# Place the current sources as two rows of seven fingers. The two tail
# fingers sit at opposite ends, so tail and load share one centroid.
puts "placing the current sources"
ring n 36.2 46.0 63.1 58.6
set left 37.2
set base 47.0
set x_join_tail [expr {$left + 0.5}]
set x_join_out [expr {$left + 1.2}]
set x_main [expr {$left + 13.14}]
set x_dummy [list [expr {$left + 3.29}] [expr {$left + 22.99}]]
# Row centre, gate side, and the tail, out and vdd tracks
array set source_row {
    a {8.0 -1 6.8 8.0 9.2}
    b {2.6 1 2.6 1.4 3.8}
}
foreach row {a b} parity {0 1} {
    lassign $source_row($row) v facing v_tail v_out v_vdd
    set yc [expr {$base + $v}]
    foreach net {tail out vdd} u [list $v_tail $v_out $v_vdd] {set y_net($net) [expr {$base + $u}]}
    device xsource_$row sky130_fd_pr__pfet_01v8_lvt $x_main $yc w 4 l 2 nf 7 \
        topc [expr {$facing > 0}] botc [expr {$facing < 0}]
    gate_bar $x_main $yc 4 2 7 $facing
    for {set k 0} {$k <= 7} {incr k} {
        if {$k % 2 == $parity} {
            set net vdd
        } elseif {$k == 7 - 7 * $parity} {
            set net tail
        } else {
            set net out
        }
        via1 [strip_x $x_main 2 7 $k] $y_net($net)
        lappend strips($row,$net) [strip_x $x_main 2 7 $k]
    }
    foreach x_unit $x_dummy outer {-1 1} {
        device xsource_$row[expr {$outer > 0 ? "_right" : "_left"}] sky130_fd_pr__pfet_01v8_lvt $x_unit $yc w 4 l 2 nf 1 \
            topc [expr {$facing > 0}] botc [expr {$facing < 0}]
        via1 [strip_x $x_unit 2 1 0] $y_net(vdd)
        via1 [strip_x $x_unit 2 1 1] $y_net(vdd)
        tie_dummy $x_unit $yc 4 2 $facing $outer
    }
    hwire m2 $y_net(vdd) [expr {[strip_x [lindex $x_dummy 0] 2 1 0] - 0.16}] 62.6 0.3
    via1 62.6 $y_net(vdd)
    hwire m2 $y_net(out) [expr {$x_join_out - 0.16}] [expr {[lindex $strips($row,out) end] + 0.16}] 0.3
    via1 $x_join_out $y_net(out)
    set y_tail($row) $y_net(tail)
    set y_out($row) $y_net(out)
}

# Join the rows, bring in tail and take vbp out
vwire m1 $x_join_out $y_out(b) $y_out(a) 0.23
hwire m2 $y_tail(a) [expr {$x_join_tail - 0.16}] [expr {$strips(a,tail) + 0.16}] 0.3
set x_tail [expr {$x_ring_right - 0.5}]
hwire m2 $y_tail(b) $x_tail [expr {$strips(b,tail) + 0.16}] 0.3
via1 $x_tail $y_tail(b)
vwire m1 $x_join_tail $y_tail(b) $y_tail(a) 0.23
via1 $x_join_tail $y_tail(b)
via1 $x_join_tail $y_tail(a)
set y_slab1 [expr {$base + 2.6 + 2.205}]
set y_slab2 [expr {$base + 8.0 - 2.205}]
set y_vbp [expr {($y_slab1 + $y_slab2) / 2.0}]
set half [expr {3.5 * 2.29 - 0.165}]
rect m1 [expr {$x_main - $half}] $y_slab1 [expr {$x_main + $half}] $y_slab2
via1 [expr {$x_main + $half - 0.25}] $y_vbp
hwire m2 $y_vbp [expr {$x_main + $half - 0.25}] $cell_w 0.3

# Run out down to the bottom edge
vwire m2 $x_m5 0 $y_out(b) 0.3

# Link the rings to the rails
puts "drawing the supply links"
foreach x {40.0 50.0 60.0} {
    vwire m2 $x 58.1 [expr {$cell_h - $rail / 2.0}] 0.3
    via1 $x 58.1
    via1 $x [expr {$cell_h - $rail / 2.0}]
}
foreach x {10.0 18.0 38.0 47.0} {
    vwire m2 $x [expr {$rail / 2.0}] 21.0 0.3
    via1 $x 21.0
    via1 $x [expr {$rail / 2.0}]
}
vwire m2 10.0 28.1 38.5 0.3
via1 10.0 28.1
via1 10.0 38.5

# Place the Miller capacitor
puts "placing the Miller capacitor"
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 30 l 27 nx 3 ny 2
select cell xcc
move to ${cap_x}um ${cap_y}um
select clear

# Join the top plates (out) below the array and the bottom plates (z) above
# it on m4. The generator joins each column only.
set cap_top [expr {$cap_y + 57.2}]
for {set c 0} {$c < 3} {incr c} {
    set x0 [expr {$cap_x + 33.06 * $c}]
    rect m4 [expr {$x0 + 0.395}] [expr {$cap_y - 0.9}] [expr {$x0 + 30.005}] $cap_y
    rect m4 [expr {$x0 + 31.34}] $cap_top [expr {$x0 + 31.86}] [expr {$cap_top + 0.95}]
}
rect m4 [expr {$cap_x + 0.395}] [expr {$cap_y - 0.9}] [expr {$cap_x + 96.125}] [expr {$cap_y - 0.35}]
rect m4 [expr {$cap_x + 31.34}] [expr {$cap_top + 0.35}] [expr {$cap_x + 97.98}] [expr {$cap_top + 0.95}]

# Drop the top plates to out; the m3 landing keeps 1.2 um from the bottom plates
via3 $x_m5 [expr {$cap_y - 0.85}]
via2 $x_m5 [expr {$cap_y - 1.65}]
rect m3 [expr {$x_m5 - 0.19}] [expr {$cap_y - 1.84}] [expr {$x_m5 + 0.19}] [expr {$cap_y - 0.66}]

# Tie z to the bottom plates through a tab
set x_tab [expr {$cap_x + 97.98}]
rect m3 [expr {$x_tab - 0.5}] [expr {$y_head_z - 0.38}] [expr {$x_tab + 1.1}] [expr {$y_head_z + 0.38}]
via2 [expr {$x_tab + 0.7}] $y_head_z
hwire m2 $y_head_z $x_rz [expr {$x_tab + 0.7}] 0.3

# Label the ports
label_net vdd m1 [expr {$cell_w / 2.0}] [expr {$cell_h - $rail / 2.0}]
label_net vss m1 [expr {$cell_w / 2.0}] [expr {$rail / 2.0}]
label_net inp m2 0.2 $y_inp
label_net inn m2 0.2 $y_inn
label_net vbp m2 [expr {$cell_w - 0.2}] $y_vbp
label_net pd m2 $x_gap [expr {$cell_h - 0.2}]
label_net out m2 $x_m5 0.2

finish_cell leeward_ota
quit -noprompt
