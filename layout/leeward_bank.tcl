# Leeward bank layout

# Peripheral device sizes, w per finger
array set size {
    XRF   {w 0.35 l 25}
    XRFN  {w 0.35 l 25}
    MCF   {w 15 l 10 nf 4}
    MCFN  {w 10 l 10 nf 6}
    MCCP  {w 24 l 2 nf 20}
    MCCN0 {w 10 l 10 nf 2}
    MCCN1 {w 20 l 10 nf 2}
    MKG   {w 1 l 0.15}
    MKC   {w 1 l 0.15}
    MKF   {w 0.42 l 1}
    MKN   {w 0.42 l 0.15}
    MKM   {w 0.42 l 0.15}
    MKNF  {w 0.42 l 0.15}
    MIP   {w 1 l 0.15}
    MIN   {w 0.42 l 0.15}
    MPR   {w 8 l 6 nf 4}
    MPCR  {w 0.8 l 1}
    MPB   {w 8 l 6 nf 2}
    MPCB  {w 10 l 0.5}
    MPS   {w 3.2 l 6}
    MPCS  {w 2 l 0.5}
    MPI   {w 0.42 l 7.5}
    MNCB  {w 5 l 0.5}
    MNB   {w 7.5 l 9}
    MNCR  {w 0.5 l 2}
    MNR   {w 7.5 l 9 nf 2}
    MNS   {w 1 l 1}
    MNI   {w 1 l 0.5}
    MNP   {w 0.42 l 0.15}
    MSU   {w 0.42 l 1}
    MBYR  {w 0.42 l 8 nf 3}
    MCBY  {w 8 l 8}
    MSTN  {w 0.42 l 0.15}
    MBIN  {w 0.42 l 2}
    MBON  {w 0.42 l 0.15}
    MBP   {w 2 l 0.15}
    MBN   {w 2 l 0.15}
    MSTP  {w 0.42 l 0.15}
    MBYS  {w 0.42 l 0.15}
    MBYD  {w 0.42 l 0.15}
    MBIP  {w 0.42 l 2}
    MBOP  {w 0.42 l 0.15}
    MBPP  {w 2 l 0.15}
    MBNP  {w 2 l 0.15}
    MDR   {w 0.42 l 10 nf 2}
    MDO   {w 0.42 l 0.5 nf 2}
    MDNAC {w 0.42 l 7 nf 2}
    MDNB  {w 1.5 l 7}
    MDND  {w 3.5 l 7}
    MDPAC {w 1 l 4 nf 2}
    MDPBD {w 1 l 6 nf 2}
    MBYP  {w 1 l 2 nf 3}
}
set filter_segments 12

# Steering cell device sizes, w per finger. Each series pair of equal size
# in a driver is drawn as one device of two fingers (MPP, MPD, MNP, MND).
array set steer_src {
    MNEN   {w 0.42 l 0.15}
    MNP1   {w 0.42 l 15}
    MNP2   {w 0.42 l 0.15}
    MND1   {w 0.42 l 15}
    MND2   {w 0.42 l 0.15}
    MPEN   {w 0.42 l 0.15}
    MPP    {w 0.42 l 1.5 nf 2}
    MPD    {w 0.42 l 1.5 nf 2}
    MCP    {w 6 l 8}
    MCD    {w 6 l 8}
    MPDUMP {w 4 l 0.5}
    MPPASS {w 8 l 1.5}
    MPWR   {w 0.42 l 20}
    MCW    {w 6 l 8}
}
array set steer_snk {
    MNEN   {w 0.42 l 0.15}
    MNP    {w 0.42 l 7 nf 2}
    MND    {w 0.42 l 7 nf 2}
    MCP    {w 6 l 10}
    MCD    {w 6 l 10}
    MNPASS {w 2 l 0.5}
    MNDUMP {w 1 l 1}
    MPEN   {w 0.42 l 0.15}
    MPP1   {w 0.42 l 2.6}
    MPP2   {w 0.42 l 0.15}
    MPD1   {w 0.42 l 2.6}
    MPD2   {w 0.42 l 0.15}
}

# Mirror banks. The slots place each output in the channel, counted from
# the ring side per half; the sinks are ordered so that no drain stub
# passes under another sink's track.
set pmos_bank {
    prefix_m mp prefix_c mpc tap n rail vdd bias vcp
    mirror_type sky130_fd_pr__pfet_01v8 mirror_w 8 mirror_l 6
    cascode_type sky130_fd_pr__pfet_01v8_lvt cascode_w 10 cascode_l 1
    order_a {D 0 1 2 3 4 5 5 4 3 2 1 0 D}
    order_b {D 0 1 2 3 4 5 5 4 3 2 1 0 D}
    pitch 14.0 join_out 0.65
    gate_plain gp gate_filtered gpf gates {gp gpf gpf gpf gpf gp}
    inner {p0 p1 p2 p3 p4 p5}
    drains {rtop dsrc0 dsrc1 dsrc2 dsrc3 vgn}
    slots_a {0 1 2 3 4 5} slots_b {0 1 2 3 4 5}
}

set nmos_bank {
    prefix_m mn prefix_c mnc tap p rail vss bias vcn
    mirror_type sky130_fd_pr__nfet_01v8 mirror_w 7.5 mirror_l 9
    cascode_type sky130_fd_pr__nfet_01v8 cascode_w 5 cascode_l 0.5
    order_a {D 0 1 2 3 4 D}
    order_b {D 4 3 2 1 0 D}
    pitch 20.0 join_out 8.0
    gate_plain vgn gate_filtered vgnf gates {vgn vgnf vgnf vgnf vgnf}
    inner {n0 n1 n2 n3 n4}
    drains {vgn dsnk0 dsnk1 dsnk2 dsnk3}
    slots_a {0 4 3 2 1} slots_b {1 3 4 2 0}
}

# Periphery rows: name, device, gate net, source and drain nets
# (fingers alternate between the two)
set row_ncap {
    MCFN nfet_01v8 vgnf {vss vss}
    MCCN0 nfet_01v8 vcn {vss vss}
}

# MCCN is drawn in two parallel parts, the second one beside the filters
set row_filter_cap {
    MCCN1 nfet_01v8 vcn {vss vss}
}
set row_nbias {
    MNCB nfet_01v8 vcn {vcp nb}
    MNB  nfet_01v8 vgn {nb vss}
    MNCR nfet_01v8 vcn {vcn nr}
    MNR  nfet_01v8 vgn {vss nr}
    MNS  nfet_01v8 sense {sense vss}
    MNI  nfet_01v8 sense {st vss}
    MNP  nfet_01v8 pd {st vss}
    MSU  nfet_01v8 st {vcp vss}
    MIN  nfet_01v8 pd {pdb vss}
    MKN  nfet_01v8 pd {vgn vss}
    MKM  nfet_01v8 pd {vcn vss}
    MKNF nfet_01v8 pd {vgnf vss}
}
set row_pbias {
    MPR  pfet_01v8 gp {vdd pr}
    MPCR pfet_01v8_lvt vcp {pr vcp}
    MPB  pfet_01v8 gp {vdd pb}
    MPCB pfet_01v8_lvt vcp {pb vcn}
    MPS  pfet_01v8 gp {vdd ps}
    MPCS pfet_01v8_lvt vcp {ps sense}
    MPI  pfet_01v8 gp {vdd st}
    MIP  pfet_01v8 pd {vdd pdb}
    MKG  pfet_01v8 pdb {vdd gp}
    MKC  pfet_01v8 pdb {vdd vcp}
    MKF  pfet_01v8_hvt pdb {vdd gpf}
}
set row_pcap {
    MCCP pfet_01v8_lvt vcp {vdd vdd}
    MCF  pfet_01v8 gpf {vdd vdd}
}

# Bypass block rows; the release stack is one three-finger device whose
# strips are hold, by1, by2 and vss in turn. Its top finger (MBYR0) has a
# gate of its own on vgn, so the release waits for the loop current. The
# detector's devices follow the bypass devices in every row, each pair of
# alike devices drawn as one device of two fingers.
set row_release {
    MBYR nfet_01v8 {vgn vbn vbn} {hold by1 by2 vss}
    MDR  nfet_01v8 {rtop rtop} {gpf_trip_b rtop_mid vss}
}
set row_nswitch {
    MSTN  nfet_01v8 st {stb vss}
    MBIN  nfet_01v8 hold {bypb vss}
    MBON  nfet_01v8 bypb {byp vss}
    MBP   nfet_01v8_lvt byp {gp gpf}
    MBN   nfet_01v8_lvt byp {vgn vgnf}
    MDO   nfet_01v8 {gpf_low vgnf_low} {gpf_trip_b vss vgnf_trip_b}
    MDNAC nfet_01v8 {vgn vgnf} {gpf_trip_b vss vgnf_trip_b}
    MDNB  nfet_01v8 vgn {gpf_low vss}
    MDND  nfet_01v8 vgnf {vgnf_low vss}
}
set row_pswitch {
    MCBY pfet_01v8 hold {vdd vdd}
    MSTP pfet_01v8 st {stb vdd}
    MBYS pfet_01v8 stb {hold vdd}
    MBYD pfet_01v8 pdb {hold vdd}
    MBIP pfet_01v8 hold {bypb vdd}
    MBOP pfet_01v8 bypb {byp vdd}
    MBPP pfet_01v8 bypb {gp gpf}
    MBNP pfet_01v8 bypb {vgn vgnf}
    MDPAC pfet_01v8 {gpf gp} {gpf_trip_b vdd vgnf_trip_b}
    MDPBD pfet_01v8 {gpf gp} {gpf_low vdd vgnf_low}
    MBYP pfet_01v8 {gpf gpf_trip_b vgnf_trip_b} {vdd hold_feed hold hold_feed}
}

# Steering cell devices. The long drivers stand upright at the pin side,
# each with its gate nets, its strip nets in row order and the way it is
# turned (cw puts the first strip at the top and the gate contacts on the
# left, ccw the first strip at the bottom and the contacts on the right).
# The capacitors are stacked beside them, lower one first. The rest sit in
# one row, NMOS then PMOS, in the format of the periphery rows, with the
# switches at the bank end of each part so that out and drain never cross.
# The source pass switch has a well of its own between the two parts, fed
# by MPWR under it and held by MCW at the end of the NMOS part.
set steer_long(src) {
    MNP1 nfet_01v8 en {gpass vss} cw
    MND1 nfet_01v8 enb {gdump vss} cw
}
set steer_long(snk) {
    MNP nfet_01v8 {enb gdump} {gpass net1 vss} cw
    MND nfet_01v8 {en gpass} {gdump net2 vss} ccw
}
set steer_caps {MCD gdump MCP gpass}
set steer_rows(src) {
    {
        MNP2 nfet_01v8 gdump {gpass vss}
        MND2 nfet_01v8 gpass {gdump vss}
        MNEN nfet_01v8 en {vss enb}
        MCW nfet_01v8 well {vss vss}
    }
    {
        MPEN pfet_01v8 en {enb vdd}
        MPP pfet_01v8 {en gdump} {vdd net1 gpass}
        MPD pfet_01v8 {enb gpass} {vdd net2 gdump}
        MPDUMP pfet_01v8_lvt gdump {drain vss}
    }
}
set steer_island(src) {
    MPPASS pfet_01v8_lvt gpass {out drain}
}
set steer_rows(snk) {
    {
        MNEN nfet_01v8 en {vss enb}
        MNPASS nfet_01v8 gpass {out drain}
        MNDUMP nfet_01v8 gdump {drain vdd}
    }
    {
        MPEN pfet_01v8 en {enb vdd}
        MPP1 pfet_01v8 enb {gpass vdd}
        MPP2 pfet_01v8 gdump {gpass vdd}
        MPD1 pfet_01v8 en {gdump vdd}
        MPD2 pfet_01v8 gpass {gdump vdd}
    }
}

# Channel tracks, bottom up; filtered gate lines sit between supply tracks
set ncap_tracks {vss vgnf vss vcn}
set nbias_gate_tracks {vcn vgn sense pd st}
set nbias_tracks {nb nr vcp vcn sense st pdb vgn vss vgnf vss}
set filter_tracks {gp vgn vss gpf vss vgnf vss vcn}
set pbias_gate_tracks {pdb pd vcp gp}
set pbias_tracks {pr pb ps vcn sense st pdb vcp gp vdd gpf}
set pcap_tracks {vdd gpf vdd vcp}
set release_tracks {vbn vgn rtop}
set nswitch_gate_tracks {hold/vgn st bypb/vgnf byp/gpf_low vgnf_low}
set nswitch_tracks {stb/gpf_trip_b bypb/vgnf_trip_b byp/gpf_low vss gp vgn vss gpf vss vgnf vss vgnf_low}
set pswitch_gate_tracks {hold/gpf_trip_b pdb stb/gpf st bypb/gp vgnf_trip_b}
set pswitch_tracks {hold stb/gpf_trip_b bypb/vgnf_trip_b byp/gpf_low vdd gp vgn vdd gpf vdd vgnf vdd vgnf_low hold_feed}

# Spine column
set spine_nets {vdd gp gpf vcp pd pdb st sense vcn vgn vgnf vss}
set spine_order {vdd gpf vdd gp vcp pdb pd st sense vcn vgn vss vgnf vss}

# Drawing rules
set track_pitch 0.7
set track_width 0.3
set output_width 0.16
set shield_pitch 0.5
set join_pitch 0.7
set device_gap 1.5
set spine_pitch 1.0
set bypass_width 58.6
set fan_pitch 1.4

source layout/common.tcl
begin_cell leeward_bank

# Record every m2 track so that the spines can find it
set tracks {}
proc track {net y x1 x2 {width 0}} {
    if {$width == 0} {set width $::track_width}
    hwire m2 $y $x1 $x2 $width
    lappend ::tracks [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# Draw a mirror bank as two halves mirrored about the cascode bias track.
# From its ring inwards, each half holds the gate channel, the mirror row
# (gates toward the ring), the channel of inner nodes and outputs, and the
# cascode row (gates toward the middle).
proc bank {spec x0 y0 spine_end} {
    dict with spec {}
    set ncol [llength $order_a]
    set nunit [llength $inner]
    set rw $::ring_width

    # Plan the rows, in distance from the ring's inner edge
    set u_gate [list 0.9 1.7 2.5 3.3]
    set u_mirror [expr {3.3 + 0.2 + 0.6 + 0.435}]
    set u_strap [expr {$u_mirror + $mirror_w / 2.0}]
    set u_channel [expr {$u_mirror + $mirror_w}]
    set u [expr {$u_channel + 1.6}]
    foreach net $inner {
        lappend u_inner_shield $u
        lappend u_inner [expr {$u + $::shield_pitch}]
        set u [expr {$u + 2 * $::shield_pitch}]
    }
    lappend u_inner_shield $u
    set u_step [expr {$u + $::shield_pitch}]
    set u [expr {$u + 2 * $::shield_pitch}]
    foreach net $drains {
        lappend u_shield $u
        lappend u_out [expr {$u + $::shield_pitch}]
        set u [expr {$u + 2 * $::shield_pitch}]
    }
    lappend u_shield $u
    set u_cascode [expr {$u + 0.75}]
    set u_bias [expr {$u_cascode + $cascode_w + 0.435 + 0.8}]
    set x2 [expr {$x0 + 2 * $rw + 4.0 + $ncol * $pitch}]
    set y2 [expr {$y0 + 2 * $rw + 2 * $u_bias}]
    set in_left [expr {$x0 + $rw}]
    for {set c 0} {$c < $ncol} {incr c} {
        lappend xc [expr {$in_left + 2.0 + $pitch * ($c + 0.5)}]
    }
    set units_left [expr {[lindex $xc 1] - $pitch / 2.0}]
    set units_right [expr {[lindex $xc end-1] + $pitch / 2.0}]
    for {set i 0} {$i < $nunit} {incr i} {
        set columns [lsearch -all $order_a $i]
        set x_link($i) [expr {[lindex $xc [lindex $columns end]] + $join_out}]
        dict set ::link_x [lindex $drains $i] $x_link($i)
        set x_inner_join($i) [expr {$units_right + $::join_pitch * (2 * ($nunit - $i))}]
    }
    set riser_offset [expr {$cascode_l + 0.29}]

    ring $tap $x0 $y0 $x2 $y2

    # Run the cascode bias track over a tap strip in the middle
    set y_mid [expr {$y0 + $rw + $u_bias}]
    track $bias $y_mid $in_left $spine_end 0.4
    tap_strip $tap [expr {$x0 + 0.2}] [expr {$x2 - 0.2}] $y_mid

    foreach half {a b} base [list [expr {$y0 + $rw}] [expr {$y2 - $rw}]] dir {1 -1} {
        set order [set order_$half]
        set y_strap [expr {$base + $dir * $u_strap}]
        set y_cc [expr {$base + $dir * ($u_cascode + $cascode_w / 2.0)}]

        # Add a tap strip beyond the mirror row to keep it in latch-up reach
        tap_strip $tap [expr {$x0 + 0.2}] [expr {$x2 - 0.2}] [expr {$base + $dir * ($u_channel + 0.7)}]

        # Lay the gate channel: plain gate, rail, filtered gate, rail
        foreach u $u_gate net [list $gate_plain $rail $gate_filtered $rail] {
            set y [expr {$base + $dir * $u}]
            set y_gate($net) $y
            if {$net eq $rail} {
                track $net $y $in_left $spine_end 0.4
                via1 [expr {$x0 + $rw / 2.0}] $y
                via1 [expr {$x2 - $rw / 2.0}] $y
            } else {
                track $net $y [lindex $xc 1] $spine_end 0.4
            }
        }

        # Shield the inner nodes from each other on the rail. An edge on
        # one output moves its own inner node by tens of millivolts, which
        # a neighbouring inner track would pass on to its own output.
        foreach u $u_inner_shield {
            set y [expr {$base + $dir * $u}]
            track $rail $y [expr {$x0 + 0.1}] [expr {$x2 - 0.1}] $::output_width
            via1 [expr {$x0 + $rw / 2.0}] $y
            via1 [expr {$x2 - $rw / 2.0}] $y
        }

        # Strap the rail over the mirror row to the ring
        hwire m2 $y_strap [expr {$x0 + 0.1}] [expr {$x2 - 0.1}] 1.0
        via1 [expr {$x0 + $rw / 2.0}] $y_strap
        via1 [expr {$x2 - $rw / 2.0}] $y_strap

        # Lay a ground shield on each side of every output, out to the
        # port ends where the outputs leave. Supply ripple would reach the
        # outputs through shields on vdd, so in the n-well the shields pass
        # over the ring and reach the vss spines instead.
        set y_shields {}
        foreach u $u_shield {
            set y [expr {$base + $dir * $u}]
            set x_start [expr {$half eq "a" ? $x0 - 3.0 : $x0 + 0.1}]
            if {$rail eq "vss"} {
                track vss $y $x_start [expr {$x2 - 0.1}]
                via1 [expr {$x0 + $rw / 2.0}] $y
                via1 [expr {$x2 - $rw / 2.0}] $y
            } else {
                track vss $y $x_start $spine_end
            }
            lappend y_shields $y
        }

        # Floor the output channel in the n-well with grounded li, leaving
        # gaps for the li risers of every unit column
        if {$rail ne "vss"} {
            set gaps {}
            for {set c 0} {$c < $ncol} {incr c} {
                if {[lindex $order $c] eq "D"} continue
                foreach offset [list -$riser_offset 0 $riser_offset] {
                    lappend gaps [expr {[lindex $xc $c] + $offset}]
                }
            }
            set left [expr {$in_left + 0.3}]
            foreach x_gap [concat [lsort -real $gaps] [expr {$x2 - $rw - 0.3 + 0.33}]] {
                set right [expr {$x_gap - 0.33}]
                rect li $left [expr {[lindex $y_shields 0] - $dir * 0.1}] \
                    $right [expr {[lindex $y_shields end] + $dir * 0.2}]
                set x_pad [expr {($left + $right) / 2.0}]
                pad {li m1} mcon $x_pad [lindex $y_shields 0] 0.15 0.085
                via1 $x_pad [lindex $y_shields 0]
                set left [expr {$x_gap + 0.33}]
            }
        }

        # Lay the inner-node and output tracks; outputs leave on the left.
        # An output spans only its own columns and link, so that the links
        # of the other outputs pass beside it rather than over it.
        for {set i 0} {$i < $nunit} {incr i} {
            set y_inner($i) [expr {$base + $dir * [lindex $u_inner $i]}]
            set y_out($i) [expr {$base + $dir * [lindex $u_out [lindex [set slots_$half] $i]]}]
            track [lindex $inner $i] $y_inner($i) $units_left [expr {$x_inner_join($i) + 0.3}]
            set columns [lsearch -all $order $i]
            set from [strip_x [lindex $xc [lindex $columns 0]] $cascode_l 2 0]
            set to [strip_x [lindex $xc [lindex $columns end]] $cascode_l 2 2]
            set from [expr {min($from, $x_link($i)) - 0.3}]
            set to [expr {max($to, $x_link($i)) + 0.3}]
            set net [lindex $drains $i]
            if {$half eq "b"} {
                track $net $y_out($i) $from $to $::output_width
            } elseif {$net eq $gate_plain} {
                # Join the diode-connected drain to its gate line inside the
                # ring, so no bank track crosses the bypass block beside it
                set x_join [expr {$x2 - $rw - 0.7}]
                track $net $y_out($i) $from [expr {$x_join + 0.2}] $::output_width
                vwire m3 $x_join $y_gate($net) $y_out($i) 0.4
                via2 $x_join $y_gate($net)
                via2 $x_join $y_out($i)
            } elseif {$net in $::spine_nets} {
                track $net $y_out($i) $from $spine_end $::output_width
            } else {
                track $net $y_out($i) [expr {$x0 - 3.0}] $to $::output_width
                lappend ::port_ends [list $net [expr {$x0 - 2.5}] $y_out($i)]
            }
        }

        for {set c 0} {$c < $ncol} {incr c} {
            set unit [lindex $order $c]
            set x [lindex $xc $c]
            set tag [expr {$unit eq "D" ? "d" : $unit}]_$half$c
            device $prefix_m$tag $mirror_type $x $y_strap w $mirror_w l $mirror_l nf 2 \
                topc [expr {$dir < 0}] botc [expr {$dir > 0}]
            device $prefix_c$tag $cascode_type $x $y_cc w $cascode_w l $cascode_l nf 2 \
                topc [expr {$dir > 0}] botc [expr {$dir < 0}]
            set y_mgate [gate_bar $x $y_strap $mirror_w $mirror_l 2 [expr {-$dir}]]
            set y_cgate [gate_bar $x $y_cc $cascode_w $cascode_l 2 $dir]
            set y_mtop [expr {$y_strap + $dir * $mirror_w / 2.0}]
            set y_cbot [expr {$y_cc - $dir * $cascode_w / 2.0}]

            # Tie every terminal of a dummy to the rail
            if {$unit eq "D"} {
                set side [expr {$c == 0 ? $x0 + 0.5 : $x2 - 0.5}]
                foreach k {0 1 2} {via1 [strip_x $x $mirror_l 2 $k] $y_strap}
                rect m1 $side [expr {$y_mgate - 0.115}] $x [expr {$y_mgate + 0.115}]
                rect m1 $side [expr {$y_cgate - 0.115}] $x [expr {$y_cgate + 0.115}]
                set y_bar [expr {$y_cbot - $dir * 0.5}]
                foreach k {0 1 2} {vwire m1 [strip_x $x $cascode_l 2 $k] $y_cbot $y_bar 0.23}
                rect m1 $side [expr {$y_bar - 0.15}] [strip_x $x $cascode_l 2 0] [expr {$y_bar + 0.15}]
                rect m1 $side [expr {$y_bar - 0.15}] [strip_x $x $cascode_l 2 2] [expr {$y_bar + 0.15}]
                continue
            }

            # Connect the mirror gate to its gate line and the sources to the strap
            set gate_net [lindex $gates $unit]
            vwire m1 $x $y_mgate $y_gate($gate_net) 0.3
            via1 $x $y_gate($gate_net)
            via1 [strip_x $x $mirror_l 2 0] $y_strap
            via1 [strip_x $x $mirror_l 2 2] $y_strap

            # Link the mirror drain to the cascode source, on m1 up to the
            # output channel and on li under a grounded m1 screen across it.
            # A bare riser under the output tracks couples each edge into
            # the other units' inner nodes, about 1 % of the current per
            # 0.15 fF at 0.6 V/ns.
            set y_step [expr {$base + $dir * $u_step}]
            set y_into [expr {$y_cbot + $dir * 0.3}]
            set y_clear [expr {$y_cbot - $dir * 0.3}]
            vwire m1 $x $y_mtop $y_step 0.3
            via1 $x $y_inner($unit)
            pad {li m1} mcon $x $y_step 0.15 0.085
            vwire li $x $y_step $y_into 0.23
            screen $x [expr {$y_step + $dir * 0.3}] $y_clear $y_shields

            # Tie the cascode drains to the unit's own output track, on li
            # under a screen where they pass the other outputs
            set y_drain $y_out($unit)
            foreach k {0 2} {
                set x_strip [strip_x $x $cascode_l 2 $k]
                vwire li $x_strip $y_drain $y_into 0.23
                pad {li m1} mcon $x_strip $y_drain 0.15 0.085
                via1 $x_strip $y_drain
                screen $x_strip [expr {$y_drain + $dir * 0.3}] $y_clear $y_shields
            }

            # Connect the cascode gate to the bias track
            vwire m1 $x $y_cgate $y_mid 0.3
            via1 $x $y_mid
        }

        # Screen the cascode drains of neighbouring columns on li and m1
        for {set c 1} {$c < $ncol - 2} {incr c} {
            set x [expr {[lindex $xc $c] + $pitch / 2.0}]
            set y_end [expr {$y_cc + $dir * $cascode_w / 2.0}]
            vwire m1 $x [lindex $y_shields 0] $y_end 0.3
            vwire li $x [expr {$y_cc - $dir * $cascode_w / 2.0}] $y_end 0.3
            pad {li m1} mcon $x [expr {$y_end - $dir * 0.15}] 0.15 0.085
            foreach y $y_shields {
                via1 $x $y
                if {$rail ne "vss"} {pad {li m1} mcon $x $y 0.15 0.085}
            }
        }
        set y_inner_$half [array get y_inner]
        set y_out_$half [array get y_out]
    }

    # Join the outputs of both halves over their own columns, and the
    # inner nodes beyond the last unit column between rail shields, where
    # no output track runs
    array set inner_a $y_inner_a
    array set inner_b $y_inner_b
    array set out_a $y_out_a
    array set out_b $y_out_b
    for {set k 0} {$k <= $nunit} {incr k} {
        set x [expr {$units_right + $::join_pitch * (2 * $k + 1)}]
        set y_a [expr {$y0 + $rw + [lindex $u_inner_shield 0]}]
        set y_b [expr {$y2 - $rw - [lindex $u_inner_shield 0]}]
        vwire m3 $x $y_a $y_b 0.3
        foreach u $u_inner_shield {
            via2 $x [expr {$y0 + $rw + $u}]
            via2 $x [expr {$y2 - $rw - $u}]
        }
    }
    for {set i 0} {$i < $nunit} {incr i} {
        set x $x_inner_join($i)
        vwire m3 $x $inner_a($i) $inner_b($i) 0.4
        via2 $x $inner_a($i)
        via2 $x $inner_b($i)
        set x $x_link($i)
        vwire m3 $x $out_a($i) $out_b($i) 0.4
        via2 $x $out_a($i)
        via2 $x $out_b($i)
    }
    return [list $x0 $y0 $x2 $y2 $y_mid]
}

# Lay a grounded m1 screen over an li riser from y1 to y2, tied to every
# output shield track that it passes
proc screen {x y1 y2 y_shields} {
    if {($y2 - $y1) * ($y2 - $y1) < 0.01} return
    vwire m1 $x $y1 $y2 0.4
    foreach y $y_shields {
        if {($y - $y1) * ($y - $y2) < 0} {via1 $x $y}
    }
}

# Place a row of MOS devices left to right with their diffusions starting
# at y_edge; facing -1 puts the gate contacts below, +1 above. Returns the
# gate terminals and the strip terminals, each as {net x y}. Two strip nets
# alternate over the fingers; a longer list names every strip. A list of
# gate nets gives every finger a gate bar of its own. Sizes come from the
# named table, and the prefix keeps instance names apart.
proc mos_row {devices x_start y_edge facing {gap 0} {table size} {prefix ""}} {
    upvar #0 $table sizes
    if {$gap == 0} {set gap $::device_gap}
    set gates {}
    set strips {}
    set x $x_start
    set top $y_edge
    foreach {name type gate nets} $devices {
        set params $sizes($name)
        set w [dict get $params w]
        set l [dict get $params l]
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        set half [expr {$nf / 2.0 * ($l + 0.29) + 0.145}]
        set xc [expr {$x + $half}]
        set yc [expr {$y_edge + $w / 2.0}]
        device [string tolower $prefix$name] sky130_fd_pr__$type $xc $yc {*}$params \
            topc [expr {$facing > 0}] botc [expr {$facing < 0}]
        if {[llength $gate] > 1} {
            for {set k 0} {$k < $nf} {incr k} {
                set xg [strip_x $xc $l $nf [expr {$k + 0.5}]]
                lappend gates [list [lindex $gate $k] $xg [gate_bar $xg $yc $w $l 1 $facing]]
            }
        } else {
            lappend gates [list $gate $xc [gate_bar $xc $yc $w $l $nf $facing]]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets [expr {[llength $nets] > 2 ? $k : $k % 2}]]
            lappend strips [list $net [strip_x $xc $l $nf $k] \
                [expr {$yc - $facing * $w / 2.0}]]
        }
        set x [expr {$xc + $half + $gap}]
        set top [expr {max($top, $y_edge + $w)}]
    }
    set ::row_end $x
    set ::row_top $top
    return [list $gates $strips]
}

# Place a filter string of resistors in series; both ends come out below
proc resistor_string {prefix x_start y_bottom first last} {
    set count $::filter_segments
    set w [dict get $::size($prefix) w]
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    for {set k 0} {$k < $count} {incr k} {
        set x($k) [expr {$x_start + $k * ($w + 1.65)}]
        set name [string tolower $prefix]$k
        set core [device $name $type $x($k) 0 {*}$::size($prefix)]
        set height [expr {[lindex $core 3] - [lindex $core 1]}]
        select cell $name
        move n [grid [expr {$y_bottom + $height / 2.0}]]um
        select clear
    }

    # Join neighbours at the top and bottom heads in turn
    set y_low [expr {$y_bottom + 1.08}]
    set y_high [expr {$y_bottom + $height - 1.08}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 ? $y_low : $y_high}]
        hwire m1 $y [expr {$x($k) - 0.125}] [expr {$x([expr {$k + 1}]) + 0.125}] 0.5
    }
    set end [expr {$count - 1}]
    set ::row_end [expr {$x($end) + 2.0}]
    set ::row_top [expr {$y_bottom + $height}]
    return [list [list $first $x(0) $y_low] [list $last $x($end) $y_low]]
}

# Bring a periphery track to the spines on m4, clear of the bank tracks
# that enter the spine column on m2 from the other side
set feeders {}
proc feeder {net y} {
    set x [expr {$::spine_right + 0.7}]
    via2 [expr {$x + 0.5}] $y
    hwire m3 $y $x [expr {$x + 0.5}] 0.38
    via3 $x $y
    lappend ::feeders [list $net $y]
}

proc channel_height {lower upper} {
    set n [expr {[llength $lower] + [llength $upper]}]
    set gap [expr {[llength $lower] && [llength $upper] ? 1.0 : 0.0}]
    return [expr {1.5 + $::track_pitch * ($n - 1) + $gap}]
}

# Draw a channel of m2 tracks. Terminals from the row below land on the
# lower tracks, terminals from the row above on the upper ones, so their
# m1 stubs never cross. The region's rail spans the whole region. Spine
# nets reach the spines on m4 from a region on the right and on m2 from
# one on the left; local nets of a left region run to their riser. Two
# nets may share a track position (written a/b) when their spans do not
# meet, as a net local to the left end and a net of the detector does.
proc slot_of {group net} {
    set k 0
    foreach entry $group {
        if {$net in [split $entry /]} {return $k}
        incr k
    }
    return -1
}

proc channel {y_bottom lower upper below above region} {
    dict with region {}
    set slots [concat $lower $upper]
    set n [llength $slots]
    set split [llength $lower]
    for {set k 0} {$k < $n} {incr k} {
        set y_of($k) [expr {$y_bottom + 0.75 + $::track_pitch * $k + ($k >= $split && $split ? 1.0 : 0.0)}]
    }

    # Add a tap strip between the groups to keep both rows in latch-up reach
    if {$split && [llength $upper]} {
        tap_strip $tap [expr {$left + 0.2}] [expr {$right - 0.2}] [expr {$y_of($split) - 0.85}]
    }

    # Drop a stub from every terminal to its track
    foreach group {lower upper} terms [list $below $above] offset [list 0 $split] {
        foreach term $terms {
            lassign $term net x y
            set k [slot_of [set $group] $net]
            if {$k < 0} {error "no $group track for $net"}
            set k [expr {$offset + $k}]
            vwire m1 $x $y $y_of($k) 0.23
            via1 $x $y_of($k)
            if {![info exists span($k,$net)]} {set span($k,$net) [list $x $x]}
            set span($k,$net) [list [expr {min([lindex $span($k,$net) 0], $x)}] \
                [expr {max([lindex $span($k,$net) 1], $x)}]]
        }
    }

    # Draw the tracks
    for {set k 0} {$k < $n} {incr k} {
        set y $y_of($k)
        set taken {}
        foreach net [split [lindex $slots $k] /] {
            if {$net eq $rail} {
                via1 [expr {$left + 0.5}] $y
                via1 [expr {$right - 0.5}] $y
                set a [expr {$left + 0.1}]
                set b [expr {$right - 0.1}]
            } elseif {[info exists span($k,$net)]} {
                lassign $span($k,$net) a b
                set a [expr {$a - 0.5}]
                set b [expr {$b + 0.5}]
            } else {
                error "track $net has no terminal"
            }
            if {$net in $::spine_nets && $side eq "right"} {
                feeder $net $y
                set a [expr {$::spine_right + 1.2}]
            } elseif {$net in $::spine_nets} {
                set b [expr {[dict get $::spine_x $net] + 0.5}]
            } elseif {[dict exists $::riser_x $net]} {
                set a [expr {min($a, [dict get $::riser_x $net] - 0.3)}]
                set b [expr {max($b, [dict get $::riser_x $net] + 0.3)}]
            }
            foreach other $taken {
                lassign $other other_net c d
                if {$a < $d + 0.5 && $c < $b + 0.5} {error "tracks $other_net and $net meet at y $y"}
            }
            lappend taken [list $net $a $b]
            track $net $y $a $b
        }
    }
}

# Join every track of a local net that covers x with an m3 riser
proc riser {net x} {
    set ys {}
    foreach entry $::tracks {
        lassign $entry track_net y a b
        if {$track_net eq $net && $a <= $x && $x <= $b} {
            via2 $x $y
            lappend ys $y
        }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# Run strips straight into a ring band
proc to_ring {terms y_ring} {
    foreach term $terms {
        lassign $term net x y
        vwire m1 $x $y $y_ring 0.23
    }
}

# Place the banks. The bypass block fills the gap that the narrower NMOS
# bank leaves under the PMOS bank, and the spines move right if it needs more.
set pmos_right [expr {2 * $ring_width + 4.0 + [llength [dict get $pmos_bank order_a]] * [dict get $pmos_bank pitch]}]
set nmos_right [expr {2 * $ring_width + 4.0 + [llength [dict get $nmos_bank order_a]] * [dict get $nmos_bank pitch]}]
set spine_left [expr {max($pmos_right + 2.0, $nmos_right + 1.0 + $bypass_width + 0.2)}]
set spine_right [expr {$spine_left + [llength $spine_order] * $spine_pitch + 0.5}]

# Find the first spine of every net
set spine_x [dict create]
set k 0
foreach net $spine_order {
    if {![dict exists $spine_x $net]} {
        dict set spine_x $net [expr {$spine_left + 0.5 + $spine_pitch * $k}]
    }
    incr k
}
set riser_x [dict create]
set link_x [dict create]
set port_ends {}

puts "placing the NMOS bank"
set nbox [bank $nmos_bank 0 0 $spine_right]
if {[lindex $nbox 2] != $nmos_right} {error "NMOS bank ends at [lindex $nbox 2], not $nmos_right"}
puts "placing the PMOS bank"
set pbox [bank $pmos_bank 0 [expr {[lindex $nbox 3] + 3.0}] $spine_right]

# Place the bypass block in the gap between the NMOS bank and the spines,
# NMOS rows below the bank's cascode bias track and PMOS rows above it
puts "placing the bypass block"
set x_block [expr {[lindex $nbox 2] + 1.0}]
set x_block_right [expr {$spine_left - 0.2}]
set x_row [expr {$x_block + $ring_width + 0.8}]
set y_bias [lindex $nbox 4]

# Start the release stack clear of the bank's gate tracks overhead. Its
# hold strip and the detector's drain leave on pads for their risers; by1,
# by2 and rtop_mid stay in the diffusion.
lassign [mos_row $row_release $x_row 4.8 1] release_gates release_strips
if {$row_end - $device_gap > $x_block_right - $ring_width - 0.8} {error "release row reaches its ring"}
foreach term $release_strips {
    lassign $term net x y
    if {$net eq "vss"} {
        to_ring [list $term] 0.5
    } elseif {$net in {hold gpf_trip_b}} {
        set y_pad [expr {$y + 0.21}]
        via1 $x $y_pad
        track $net $y_pad [expr {$x - 0.2}] [expr {$x + 0.2}]
        dict set riser_x $net $x
    }
}

# Keep the control risers at the left end, away from the filtered tracks
# that start at the switches on the right. The detector's risers stand at
# the right end, and rtop comes down from the PMOS bank on the link of its
# reference unit, which the bank records in link_x.
foreach net {stb bypb byp} offset {0.8 1.6 2.4} {
    dict set riser_x $net [expr {[dict get $riser_x hold] + $offset}]
}
foreach net {vgnf_trip_b gpf_low vgnf_low} offset {2.0 2.8 3.6} {
    dict set riser_x $net [expr {$x_block_right - $ring_width - $offset}]
}
dict set riser_x rtop [dict get $link_x rtop]
set y_channel1 [expr {$row_top + 0.435}]

# Place the switch row over the shared gate channel
set y_row [expr {$y_channel1 + [channel_height $release_tracks $nswitch_gate_tracks] + 0.435}]
lassign [mos_row $row_nswitch $x_row $y_row -1] nswitch_gates nswitch_strips
if {$row_end - $device_gap > $x_block_right - $ring_width - 0.8} {error "switch row reaches its ring"}
set y_channel2 $row_top
set n_block_top [expr {$y_channel2 + [channel_height $nswitch_tracks {}] + $ring_width}]
if {$n_block_top > $y_bias - 0.5} {error "bypass NMOS rows reach the bias track"}

# Ring the NMOS half and wire its channels
set nb_region [dict create left $x_block right $x_block_right rail vss tap p side left]
ring p $x_block 0 $x_block_right $n_block_top
channel $y_channel1 $release_tracks $nswitch_gate_tracks $release_gates $nswitch_gates $nb_region
channel $y_channel2 $nswitch_tracks {} $nswitch_strips {} $nb_region

# Stack the PMOS half of the block above the bias track. Its bottom ring
# may run under the track; its own m2 starts above it. The row is packed
# tighter than elsewhere to fit MCBY.
set y_pb [expr {max($n_block_top + 1.2, $y_bias - $ring_width)}]
set y_row [expr {$y_pb + $ring_width + [channel_height {} $pswitch_gate_tracks] + 0.435}]
lassign [mos_row $row_pswitch $x_row $y_row -1 1.0] pswitch_gates pswitch_strips
if {$row_end - 1.0 > $x_block_right - $ring_width - 0.8} {error "bypass PMOS row reaches its ring"}
set y_channel2 $row_top
set p_block_top [expr {$y_channel2 + [channel_height $pswitch_tracks {}] + $ring_width}]
if {$p_block_top > [lindex $nbox 3] - 4.5} {error "bypass PMOS rows reach the bank's gate tracks"}

# Ring the PMOS half and wire its channels
set pb_region [dict create left $x_block right $x_block_right rail vdd tap n side left]
ring n $x_block $y_pb $x_block_right $p_block_top
channel [expr {$y_pb + $ring_width}] {} $pswitch_gate_tracks {} $pswitch_gates $pb_region
channel $y_channel2 $pswitch_tracks {} $pswitch_strips {} $pb_region

# Join the local control nets of both halves
dict for {net x} $riser_x {
    riser $net $x
}
set vbn_port [list [lindex [lsearch -index 0 -inline $release_gates vbn] 1] [expr {$y_channel1 + 0.75}]]

# Place the NMOS periphery: decoupling, bias and start-up, filters
puts "placing the NMOS periphery"
set x_periphery [expr {$spine_right + 2.0}]
set x_devices [expr {$x_periphery + $ring_width + 2.0}]

lassign [mos_row $row_ncap $x_devices 2.0 1] ncap_gates ncap_strips
to_ring $ncap_strips 0.5
set n_right $row_end
set y_channel1 [expr {$row_top + 0.435}]

set y_row [expr {$y_channel1 + [channel_height $ncap_tracks $nbias_gate_tracks] + 0.435}]
lassign [mos_row $row_nbias $x_devices $y_row -1] nbias_gates nbias_strips
set n_right [expr {max($n_right, $row_end)}]
set y_channel2 $row_top

set y_res [expr {$y_channel2 + [channel_height $nbias_tracks $filter_tracks] + 0.3}]
set filter_ends [resistor_string XRF $x_devices $y_res gp gpf]
set res_top $row_top
lappend filter_ends {*}[resistor_string XRFN [expr {$row_end + 1.0}] $y_res vgn vgnf]
set res_top [expr {max($res_top, $row_top)}]

# Place the second MCCN part beside the strings
set x_filter_cap $row_end
lassign [mos_row $row_filter_cap $x_filter_cap [expr {$y_res + 0.135}] -1] filter_cap_gates filter_cap_strips
lappend filter_ends {*}$filter_cap_gates
set y_filter_cap_tap [expr {$row_top + 0.7}]
set res_top [expr {max($res_top, $row_top)}]
set n_right [expr {max($n_right, $row_end)}]

set n_top [expr {$res_top + 1.0 + $ring_width}]
to_ring $filter_cap_strips [expr {$n_top - 0.5}]
set n_region [dict create left $x_periphery right [expr {$n_right + $ring_width + 1.0}] \
    rail vss tap p side right]
ring p $x_periphery 0 [dict get $n_region right] $n_top

# Add a tap strip over the tall capacitor to keep it in latch-up reach
tap_strip p [expr {$x_filter_cap - 0.3}] [expr {[dict get $n_region right] - 0.2}] $y_filter_cap_tap
channel $y_channel1 $ncap_tracks $nbias_gate_tracks $ncap_gates $nbias_gates $n_region
channel $y_channel2 $nbias_tracks $filter_tracks $nbias_strips $filter_ends $n_region

# Place the PMOS periphery: bias, start-up and power-down, decoupling
puts "placing the PMOS periphery"
set y_p [expr {$n_top + 2.0}]
set y_row [expr {$y_p + $ring_width + [channel_height {} $pbias_gate_tracks] + 0.435}]
lassign [mos_row $row_pbias $x_devices $y_row -1] pbias_gates pbias_strips
set p_right $row_end
set y_channel2 $row_top

set y_cap [expr {$y_channel2 + [channel_height $pbias_tracks $pcap_tracks] + 0.435}]
lassign [mos_row $row_pcap $x_devices $y_cap -1] pcap_gates pcap_strips
set p_right [expr {max($p_right, $row_end)}]
set p_top [expr {$row_top + 1.0 + $ring_width}]
to_ring $pcap_strips [expr {$p_top - 0.5}]

set p_region [dict create left $x_periphery right [expr {$p_right + $ring_width + 1.0}] \
    rail vdd tap n side right]
ring n $x_periphery $y_p [dict get $p_region right] $p_top
channel [expr {$y_p + $ring_width}] {} $pbias_gate_tracks {} $pbias_gates $p_region
channel $y_channel2 $pbias_tracks $pcap_tracks $pbias_strips $pcap_gates $p_region

# Join every track to the spines of its net. The supply spines run the
# full height to shield the filtered gate spines beside them.
puts "drawing the spines"
set y_min 1e9
set y_max -1e9
foreach entry [concat $tracks $feeders] {
    set y_min [expr {min($y_min, [lindex $entry 1])}]
    set y_max [expr {max($y_max, [lindex $entry 1])}]
}
set k 0
foreach net $spine_order {
    set x [expr {$spine_left + 0.5 + $spine_pitch * $k}]
    set ys {}
    foreach entry $tracks {
        lassign $entry track_net y a b
        if {$track_net eq $net && $a <= $x && $x <= $b} {
            via2 $x $y
            lappend ys $y
        }
    }
    foreach entry $feeders {
        lassign $entry feeder_net y
        if {$feeder_net eq $net} {
            hwire m4 $y $x [expr {$spine_right + 0.7}] 0.3
            via3 $x $y
            lappend ys $y
        }
    }
    set top [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    if {$net in {vdd vss}} {
        vwire m3 $x $y_min $y_max 0.4
    } else {
        vwire m3 $x [tcl::mathfunc::min {*}$ys] $top 0.4
        set spine_label($net) [list $x [expr {$top - 0.3}]]
    }
    incr k
}

# Place the steering cells in a column left of the banks, where the outputs
# leave. Every cell is a slice of the column: from the bottom, its gate
# channel with the enable pair between vss shields, its row, its strip
# channel and the drain and output between vss shields. The NMOS of all
# cells share the substrate on the pin side, tapped under every output
# band, and the PMOS share one n-well on the bank side with a tap rail at
# its edge, except the source pass switches, which sit in islands of their
# own. No full-swing line of one cell faces another cell's output, and
# none comes near the filtered gate or cascode lines.
puts "placing the steering cells"
set steer_gate_slots {vss 0 en 1 enb 2 gdump 4 gpass 5}
set steer_strip_slots {enb 1 gdump 2 gpass 3}
set steer_row_gap 0.8
set long_pitch 1.5
set cap_gap 1.2

proc steer_size {kind name key} {
    set params [set ::steer_${kind}($name)]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    return 1
}

# Measure a row of devices as mos_row places them
proc row_width {devices table gap} {
    upvar #0 $table sizes
    set width [expr {-$gap}]
    foreach {name type gate nets} $devices {
        set params $sizes($name)
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        set width [expr {$width + $nf * ([dict get $params l] + 0.29) + 0.29 + $gap}]
    }
    return $width
}

proc row_height {devices table} {
    upvar #0 $table sizes
    set height 0
    foreach {name type gate nets} $devices {
        set height [expr {max($height, [dict get $sizes($name) w])}]
    }
    return $height
}

proc cap_stack {kind} {
    lassign $::steer_caps lower lower_net upper upper_net
    return [expr {[steer_size $kind $lower w] + $::cap_gap + [steer_size $kind $upper w]}]
}

# Height of a cell: its channels and band around the row, or its long
# drivers and capacitor stack, which may reach under the shields on either
# side but not under the drain or output
proc steer_pitch {kind} {
    lassign $::steer_rows($kind) nrow prow
    set row [expr {max([row_height $nrow steer_$kind], [row_height $prow steer_$kind])}]
    if {[info exists ::steer_island($kind)]} {
        set row [expr {max($row, [row_height $::steer_island($kind) steer_$kind])}]
    }
    set pitch [expr {9 * $::track_pitch + 4 * $::shield_pitch + 2 * 0.75 + 0.435 + $row}]
    foreach {name type gates nets orient} $::steer_long($kind) {
        set span [expr {[steer_size $kind $name nf] * ([steer_size $kind $name l] + 0.29) + 0.29}]
        set pitch [expr {max($pitch, $span + 1.94)}]
    }
    set pitch [expr {max($pitch, [cap_stack $kind] + 1.94)}]
    return [grid $pitch]
}

# Plan a cell across: drivers, capacitors, NMOS row and the island from the
# pin edge, PMOS row from the tap rail. The island holds its switch and an
# n-tap on the left, clear of the NMOS row and of the n-well on vdd by the
# well spacing.
set island_tap 0.55
set island_margin 0.98
set well_spacing 1.3
proc steer_plan {kind x_edge x_rail} {
    lassign $::steer_rows($kind) nrow prow
    set x [expr {$x_edge + 1.2}]
    set long {}
    foreach {name type gates nets orient} $::steer_long($kind) {
        lappend long $x
        set x [expr {$x + $::long_pitch}]
    }
    set cap_length 0
    foreach {name net} $::steer_caps {
        set cap_length [expr {max($cap_length, [steer_size $kind $name l] + 0.58)}]
    }
    set cap_left [expr {$x - $::long_pitch + 1.3}]
    set nrow_x [expr {$cap_left + $cap_length + 0.8}]
    set nrow_end [expr {$nrow_x + [row_width $nrow steer_$kind $::steer_row_gap]}]
    set well [expr {$nrow_end + 0.6}]
    set prow_width [row_width $prow steer_$kind $::steer_row_gap]
    set plan [dict create long $long caps [expr {$cap_left + $cap_length / 2.0}] cap_left $cap_left \
        nrow $nrow_x nrow_end $nrow_end]
    if {[info exists ::steer_island($kind)]} {
        set island_left [expr {$nrow_end + 0.4}]
        set island [expr {$island_left + $::island_margin}]
        set island_right [expr {$island + [row_width $::steer_island($kind) steer_$kind 0] + 0.18}]
        set well [expr {$island_right + $::well_spacing}]
        dict set plan island $island
        dict set plan island_left $island_left
        dict set plan island_right $island_right
    }
    dict set plan well $well
    dict set plan prow [expr {$x_rail - 1.3 - $prow_width}]
    dict set plan width [expr {$well + 0.6 + $prow_width + 1.3 - $x_edge}]
    return $plan
}

# Place a kit device turned upright with the centre of its contacts at x, y.
# The gate contacts are drawn below it and so end up on its left (cw) or
# its right (ccw).
proc upright {name type x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args topc 0 botc 1 guard 0
    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select area ndiffc,pdiffc
    lassign [select bbox] c1 d1 c2 d2
    popstack
    set u [expr {($c1 + $c2) / 2.0 - $x1}]
    set v [expr {($d1 + $d2) / 2.0 - $y1}]
    select cell $name
    if {$orient eq "cw"} {
        clockwise 90
        set du $v
        set dv [expr {$x2 - $x1 - $u}]
    } else {
        clockwise 270
        set du [expr {$y2 - $y1 - $v}]
        set dv $u
    }
    move to [grid [expr {$x - $du}]]um [grid [expr {$y - $dv}]]um
    select clear
}

# Draw a vertical n-tap rail with its metal
proc tap_rail {x y1 y2} {
    foreach {layer half} {nsd 0.5 li 0.33 nsc 0.25 mcon 0.15 m1 0.4} {
        set inset [expr {0.5 - $half}]
        rect $layer [expr {$x - $half}] [expr {$y1 + $inset}] [expr {$x + $half}] [expr {$y2 - $inset}]
    }
}

# Split the strip terminals of a net at the island, if the cell has one
proc strip_groups {plan xs} {
    if {![dict exists $plan island]} {return [list $xs]}
    set left {}
    set right {}
    foreach x $xs {
        if {$x < [dict get $plan island_left]} {lappend left $x} else {lappend right $x}
    }
    return [list $left $right]
}

# Draw the island of a source cell and its feed. MPWR lies under the
# island in a tongue of the n-well on vdd, its drain under MCW and its
# source at the tap rail. The well net runs on m1 from MPWR and along the
# gate bar of MCW to the island's tap, and no vdd metal comes near the
# island.
proc pass_island {kind tag plan base y_edge y_vss well_gate} {
    set table steer_$kind
    set x_rail $::steer_rail
    set well [dict get $plan well]
    set island [dict get $plan island]
    set island_left [dict get $plan island_left]
    set y_top [expr {$y_edge + [row_height $::steer_island($kind) $table]}]
    rect nwell $island_left [expr {$y_edge - 0.5}] [dict get $plan island_right] [expr {$y_top + 0.31}]

    # Tap the island on its left
    set x_tap [expr {$island - $::island_tap}]
    lassign $well_gate x_gate y_bar
    rect nsd [expr {$x_tap - 0.25}] [expr {$y_edge + 0.2}] [expr {$x_tap + 0.25}] [expr {$y_edge + 1.4}]
    rect nsc [expr {$x_tap - 0.085}] [expr {$y_edge + 0.45}] [expr {$x_tap + 0.085}] [expr {$y_edge + 1.15}]
    rect li [expr {$x_tap - 0.165}] $y_bar [expr {$x_tap + 0.165}] [expr {$y_edge + 1.3}]
    pad {li m1} mcon $x_tap $y_bar 0.15 0.085

    # Place MPWR with its n-well clear of the island's. The kit's wells reach
    # 0.5 um past the diffusion on the gate contact side and 0.31 um on the
    # other.
    set l [steer_size $kind MPWR l]
    set w [steer_size $kind MPWR w]
    set x_source [expr {$x_rail - 1.2}]
    set x_drain [expr {$x_source - $l - 0.29}]
    set y_wr [expr {$y_edge - 0.5 - $::well_spacing - 0.31 - $w / 2.0}]
    device [string tolower ${tag}_MPWR] sky130_fd_pr__pfet_01v8 [expr {($x_source + $x_drain) / 2.0}] $y_wr \
        {*}[set ::${table}(MPWR)] topc 0 botc 1 viagate 0
    hwire m1 $y_wr $x_source $x_rail 0.3
    vwire m1 $x_drain $y_wr $y_bar 0.23
    hwire m1 $y_bar [expr {min($x_drain, $x_gate)}] $x_tap 0.23

    # Tie its gate to the vss shield under it
    set x_tie [expr {$x_drain + 1.5}]
    set y_gate [expr {$y_wr - $w / 2.0 - 0.32}]
    pad {li m1} mcon $x_tie $y_gate 0.15 0.085
    vwire m1 $x_tie $y_gate $y_vss 0.23
    via1 $x_tie $y_vss

    # Tap the tongue under MPWR, away from the island. The tongue reaches
    # down to the cell's base to merge with the n-well of a sink cell below.
    set y_tap [expr {$y_wr - $w / 2.0 - 0.85}]
    tap_strip n [expr {$well + 0.3}] [expr {$x_rail - 0.2}] $y_tap
    rect nwell [expr {$x_drain - 0.5}] $base [expr {$well + 0.1}] [expr {$y_wr + $w / 2.0 + 0.31}]
}

# Draw one cell with its bottom track at base. The drain leaves on the
# right to its fan-out riser at x_fan, the output and the enable on the
# left to the pin edge. A cell with the corridor carries rtop above its
# band, out to the riser at x_rtop.
proc steer_cell {kind tag base x_fan {corridor 0}} {
    set plan $::cell_plan($kind)
    set table steer_$kind
    set tp $::track_pitch
    set sp $::shield_pitch
    set x_edge $::steer_edge
    set x_rail $::steer_rail
    set pitch [steer_pitch $kind]

    # Plan the tracks
    for {set k 0} {$k < 6} {incr k} {
        set g($k) [expr {$base + $tp * $k}]
    }
    set b(0) [expr {$base + $pitch - 4 * $sp}]
    for {set k 1} {$k < 7} {incr k} {
        set b($k) [expr {$b(0) + $sp * $k}]
    }
    for {set k 0} {$k < 4} {incr k} {
        set s($k) [expr {$b(0) - $tp * (4 - $k)}]
    }
    set y_edge [expr {$g(5) + 0.75 + 0.435}]
    set y_mid [expr {($base + $b(0)) / 2.0}]
    set crossings [list en $g(1) enb $g(2) gdump $g(4) gpass $g(5) enb $s(1) gdump $s(2) gpass $s(3)]

    # Stand the long drivers up, their gates tied where a track of their
    # net crosses and their ends run to the nearest track of their net
    foreach {name type gates nets orient} $::steer_long($kind) x [dict get $plan long] {
        set l [steer_size $kind $name l]
        set nf [steer_size $kind $name nf]
        set step [expr {$l + 0.29}]
        set dir [expr {$orient eq "cw" ? 1 : -1}]
        upright [string tolower ${tag}_$name] sky130_fd_pr__$type $x $y_mid $orient {*}[set ::${table}($name)]
        set x_gate [expr {$x - $dir * 0.52}]
        for {set j 0} {$j < $nf} {incr j} {
            set net [lindex $gates [expr {[llength $gates] > 1 ? $j : 0}]]
            set y_finger [expr {$y_mid + $dir * ($nf / 2.0 - $j - 0.5) * $step}]
            set reach [expr {$step / 2.0 - 0.17}]
            foreach {track_net y} $crossings {
                if {$track_net eq $net && abs($y - $y_finger) <= $reach} {
                    via1 $x_gate $y
                    lappend xs($net,[expr {$y < $y_edge ? "g" : "s"}]) $x_gate
                }
            }
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            set y_end [expr {$y_mid + $dir * ($nf / 2.0 - $k) * $step}]
            if {$net eq "vss"} {
                set y [expr {$y_end < $y_mid ? $g(0) : $b(0)}]
            } elseif {[dict exists $::steer_strip_slots $net]} {
                set y_low $g([dict get $::steer_gate_slots $net])
                set y_high $s([dict get $::steer_strip_slots $net])
                set y [expr {abs($y_end - $y_low) < abs($y_end - $y_high) ? $y_low : $y_high}]
                lappend xs($net,[expr {$y < $y_edge ? "g" : "s"}]) $x
            } else {
                continue
            }
            vwire m1 $x $y_end $y 0.23
            via1 $x $y
        }
    }

    # Stack the capacitors with their gates facing: the lower one reaches
    # down to the gate channel and its vss shields, the upper one up to the
    # strip channel and the output band
    set xc [dict get $plan caps]
    lassign $::steer_caps lower lower_net upper upper_net
    set y_low [expr {$y_mid - [cap_stack $kind] / 2.0}]
    set w [steer_size $kind $lower w]
    set l [steer_size $kind $lower l]
    set yc [expr {$y_low + $w / 2.0}]
    device [string tolower ${tag}_$lower] sky130_fd_pr__nfet_01v8 $xc $yc {*}[set ::${table}($lower)] topc 1 botc 0
    set y_bar [gate_bar $xc $yc $w $l 1 1]
    set y_gate $g([dict get $::steer_gate_slots $lower_net])
    vwire m1 $xc $y_bar $y_gate 0.23
    via1 $xc $y_gate
    lappend xs($lower_net,g) $xc
    foreach k {0 1} {
        set x [strip_x $xc $l 1 $k]
        vwire m1 $x $yc $g(0) 0.23
        via1 $x $g(0)
        via1 $x $g(3)
    }
    set w [steer_size $kind $upper w]
    set l [steer_size $kind $upper l]
    set yc [expr {$y_low + [cap_stack $kind] - $w / 2.0}]
    device [string tolower ${tag}_$upper] sky130_fd_pr__nfet_01v8 $xc $yc {*}[set ::${table}($upper)] topc 0 botc 1
    set y_bar [gate_bar $xc $yc $w $l 1 -1]
    set y_strip $s([dict get $::steer_strip_slots $upper_net])
    vwire m1 $xc $y_bar $y_strip 0.23
    via1 $xc $y_strip
    lappend xs($upper_net,s) $xc
    foreach k {0 1} {
        set x [strip_x $xc $l 1 $k]
        vwire m1 $x $yc $b(0) 0.23
        via1 $x $s(0)
        via1 $x $b(0)
    }

    # Join the driver nets of both channels with risers over the capacitors
    foreach net {enb gdump gpass} offset {-3.0 -2.0 -1.0} {
        set x [expr {$xc + $offset}]
        set y_gate $g([dict get $::steer_gate_slots $net])
        set y_strip $s([dict get $::steer_strip_slots $net])
        vwire m3 $x $y_gate $y_strip 0.4
        via2 $x $y_gate
        via2 $x $y_strip
        lappend xs($net,g) $x
        lappend xs($net,s) $x
    }

    # Place the row and drop its gates onto the gate channel
    lassign $::steer_rows($kind) nrow prow
    lassign [mos_row $nrow [dict get $plan nrow] $y_edge -1 $::steer_row_gap $table ${tag}_] ngates nstrips
    lassign [mos_row $prow [dict get $plan prow] $y_edge -1 $::steer_row_gap $table ${tag}_] pgates pstrips
    set igates {}
    set istrips {}
    if {[dict exists $plan island]} {
        lassign [mos_row $::steer_island($kind) [dict get $plan island] $y_edge -1 $::steer_row_gap $table ${tag}_] igates istrips
    }
    foreach term [concat $ngates $pgates $igates] {
        lassign $term net x y
        if {$net eq "well"} {
            set well_gate [list $x $y]
            continue
        }
        set k [dict get $::steer_gate_slots $net]
        vwire m1 $x $y $g($k) 0.23
        via1 $x $g($k)
        lappend xs($net,g) $x
    }

    # The vdd rail starts at the first vdd strip, which in the sink cell is
    # the dump switch's in the NMOS row; vss strips beyond the vss rail go
    # to the lowest shield of the band instead
    set vdd_start $x_rail
    foreach term [concat $nstrips $pstrips] {
        lassign $term net x y
        if {$net eq "vdd"} {set vdd_start [expr {min($vdd_start, $x - 0.5)}]}
    }
    set nmos_end [dict get $plan well]
    if {[dict exists $plan island]} {set nmos_end [dict get $plan island_left]}
    set vss_end [expr {min($nmos_end - 0.1, $vdd_start - 0.5)}]

    # Lift the strips onto the strip channel and the band
    foreach term [concat $nstrips $pstrips $istrips] {
        lassign $term net x y
        switch -- $net {
            vdd {set y_track $s(0)}
            vss {set y_track [expr {$x < $vss_end - 0.3 ? $s(0) : $b(0)}]}
            enb - gpass - gdump {set y_track $s([dict get $::steer_strip_slots $net])}
            drain {set y_track $b(1)}
            out {set y_track $b(3)}
            default continue
        }
        vwire m1 $x $y $y_track 0.23
        via1 $x $y_track
        if {$net eq "vdd" && $x > [dict get $plan well]} {pad {li m1} mcon $x $y_track 0.15 0.085}
        lappend xs($net,s) $x
    }

    # Tap the n-well under the vdd rail, so that no PMOS is far from a tap
    tap_strip n [expr {[dict get $plan well] + 0.5}] [expr {$x_rail - 0.5}] $s(0)

    # Lay the rails, vdd tied to the tap rail
    track vss $s(0) [expr {[dict get $plan cap_left] - 0.3}] $vss_end
    track vdd $s(0) $vdd_start [expr {$x_rail + 0.3}]
    via1 $x_rail $s(0)

    # Over an island, the strip tracks stop short of it on both sides, and
    # the PMOS part reaches the gate channel on risers of its own
    if {[dict exists $plan island]} {
        foreach net {enb gdump gpass} {
            set x [lindex [lsort -real [lindex [strip_groups $plan $xs($net,s)] 1]] 0]
            set y_gate $g([dict get $::steer_gate_slots $net])
            set y_strip $s([dict get $::steer_strip_slots $net])
            vwire m3 $x $y_gate $y_strip 0.4
            via2 $x $y_gate
            via2 $x $y_strip
            lappend xs($net,g) $x
        }
        pass_island $kind $tag $plan $base $y_edge $g(3) $well_gate
    }

    # Lay the driver tracks over the span of their terminals
    foreach net {gdump gpass} {
        track $tag/$net $g([dict get $::steer_gate_slots $net]) \
            [expr {[tcl::mathfunc::min {*}$xs($net,g)] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs($net,g)] + 0.5}]
    }
    foreach net {enb gdump gpass} {
        foreach group [strip_groups $plan $xs($net,s)] {
            track $tag/$net $s([dict get $::steer_strip_slots $net]) \
                [expr {[tcl::mathfunc::min {*}$group] - 0.5}] [expr {[tcl::mathfunc::max {*}$group] + 0.5}]
        }
    }

    # Run en and enb side by side over the same span, between vss shields
    set pair_end [expr {[tcl::mathfunc::max {*}$xs(en,g) {*}$xs(enb,g)] + 0.5}]
    track $tag/en $g(1) $x_edge $pair_end
    track $tag/enb $g(2) $x_edge $pair_end
    track vss $g(3) $x_edge [expr {$pair_end + 0.5}]

    # Shield the drain and the output on vss, out to the fan-out, where the
    # riser shields pick the shields up
    set x_shield [expr {$x_fan + 1.0}]
    set shields {}
    foreach k {0 2 4} {
        set x_end [expr {$corridor && $k == 4 ? $::x_rtop + 1.0 : $x_shield}]
        track vss $b($k) $x_edge $x_end
        lappend shields [list $b($k) $x_edge $x_end]
    }
    track $tag/drain $b(1) [expr {[tcl::mathfunc::min {*}$xs(drain,s)] - 0.3}] $x_fan $::output_width
    track $tag/out $b(3) $x_edge [expr {[tcl::mathfunc::max {*}$xs(out,s)] + 0.3}] $::output_width
    set y_top $b(4)
    if {$corridor} {
        track rtop $b(5) $x_edge $::x_rtop $::output_width
        track vss $b(6) $x_edge [expr {$::x_rtop + 1.0}]
        lappend shields [list $b(6) $x_edge [expr {$::x_rtop + 1.0}]]
        set y_top $b(6)
    }

    # Floor the band with grounded li, tapped to the substrate on the NMOS side
    rect li [expr {$x_edge + 0.3}] [expr {$b(1) - 0.25}] [expr {$x_rail - 1.0}] [expr {$y_top - 0.25}]
    tap_strip p [expr {$x_edge + 0.3}] [expr {[dict get $plan well] - 0.6}] $b(2)
    foreach x [list [expr {$xc - 2.5}] [expr {$xc + 2.5}] [expr {[dict get $plan prow] + 1.0}]] {
        pad {li m1} mcon $x $b(2) 0.15 0.085
        via1 $x $b(2)
    }
    rect nwell [dict get $plan well] $base [expr {$x_rail + 0.7}] $y_top

    return [dict create top $y_top drain $b(1) out $b(3) en $g(1) rtop $b(5) \
        shields $shields strap [expr {$y_edge + 3.0}]]
}

# Plan the column. The risers of each group stand between m3 vss shields,
# the farthest cell's nearest the bank, so that no drain crosses another;
# rtop has a riser of its own beyond the sources'.
set fan_left [expr {[lindex $nbox 0] - 3.5 - 5 * $fan_pitch}]
set x_rtop [expr {$fan_left + 4.5 * $fan_pitch}]
set steer_rail [expr {$fan_left - 1.3}]
set steer_edge [expr {$steer_rail - max([dict get [steer_plan src 0 0] width], [dict get [steer_plan snk 0 0] width])}]
foreach kind {src snk} {
    set cell_plan($kind) [steer_plan $kind $steer_edge $steer_rail]
}
set exits [dict create]
foreach end $port_ends {
    lassign $end net x y
    dict set exits $net $y
}
set y_rtop [dict get $exits rtop]

# Stack the sinks from the bottom and the sources above them, each group in
# the order of its exits. rtop leaves on a corridor between the groups. The
# substrate tap under the first cell sets the base.
set steer_base 1.1
set base $steer_base
set pins {}
set straps {}
foreach kind {snk src} {
    set order [lsort -real -index 1 [lmap net [dict keys $exits d$kind*] {list $net [dict get $exits $net]}]]
    set vss_segments {}
    set ys {}
    set slots 4
    if {$kind eq "src"} {
        set slots 5
        set ys [list $y_corridor $y_rtop]
        lappend vss_segments {*}$corridor_shields
    }
    set k 0
    foreach exit $order {
        lassign $exit net y_exit
        set index [string index $net end]
        set x_fan [expr {$fan_left + ($k + 0.5) * $fan_pitch}]
        set corridor [expr {$kind eq "snk" && $k == 3}]
        set cell [steer_cell $kind s$kind$index $base $x_fan $corridor]
        lappend pins [list $kind$index [dict get $cell out]] [list en_$kind$index [dict get $cell en]]
        lappend vss_segments {*}[dict get $cell shields]
        lappend straps [dict get $cell strap]

        # Bring the drain from its exit to the cell
        track $net $y_exit $x_fan [expr {[lindex $nbox 0] - 2.9}] $output_width
        vwire m3 $x_fan $y_exit [dict get $cell drain] 0.3
        via2 $x_fan $y_exit
        via2 $x_fan [dict get $cell drain]
        lappend ys $y_exit [dict get $cell drain]

        # Carry the exit's shields out past its riser
        foreach y [list [expr {$y_exit - $shield_pitch}] [expr {$y_exit + $shield_pitch}]] {
            set x_start [expr {$x_fan - 1.0}]
            track vss $y $x_start [expr {[lindex $nbox 0] - 2.9}]
            lappend vss_segments [list $y $x_start [expr {[lindex $nbox 0] - 2.9}]]
        }
        if {$corridor} {
            set y_corridor [dict get $cell rtop]
            set corridor_shields [lrange [dict get $cell shields] end-1 end]
        }
        set base [dict get $cell top]
        incr k
    }

    # Shield the risers on m3, tied to every vss track that they cross
    set y_low [expr {[tcl::mathfunc::min {*}$ys] - $shield_pitch}]
    set y_high [expr {[tcl::mathfunc::max {*}$ys] + $shield_pitch}]
    for {set k 0} {$k <= $slots} {incr k} {
        set x [expr {$fan_left + $k * $fan_pitch}]
        vwire m3 $x $y_low $y_high 0.3
        foreach segment $vss_segments {
            lassign $segment y a b
            if {$a <= $x - 0.2 && $x + 0.2 <= $b && $y_low <= $y && $y <= $y_high} {via2 $x $y}
        }
    }
}
set steer_top $base

# Take rtop from its exit down to the corridor, between the exit's shields
track rtop $y_rtop $x_rtop [expr {[lindex $nbox 0] - 2.9}] $output_width
vwire m3 $x_rtop $y_corridor $y_rtop 0.3
via2 $x_rtop $y_corridor
via2 $x_rtop $y_rtop
lappend pins [list rtop $y_corridor]
foreach y [list [expr {$y_rtop - $shield_pitch}] [expr {$y_rtop + $shield_pitch}]] {
    track vss $y [expr {$x_rtop - 1.0}] [expr {[lindex $nbox 0] - 2.9}]
    foreach x [list [expr {$x_rtop - 0.5 * $fan_pitch}] [expr {$x_rtop + 0.5 * $fan_pitch}]] {via2 $x $y}
}

# Tap the n-well along its bank side and tie the rail to the PMOS bank's
# ring in every source cell
tap_rail $steer_rail [expr {$steer_base + 0.5}] [expr {$steer_top - 0.3}]
foreach y $straps {
    if {$y > [lindex $pbox 1] + 2.0 && $y < [lindex $pbox 3] - 2.0} {
        hwire m1 $y [expr {$steer_rail - 0.3}] [expr {[lindex $pbox 0] + $ring_width - 0.1}] 0.8
    }
}

# Tap the substrate under the first cell and tie it to the NMOS bank's ring
set y_floor [expr {$steer_base - 0.75}]
tap_strip p [expr {$steer_edge + 0.3}] [expr {[dict get $cell_plan(snk) well] - 0.6}] $y_floor
hwire mcon $y_floor [expr {$steer_edge + 0.6}] [expr {[dict get $cell_plan(snk) well] - 0.9}] 0.17
hwire m1 $y_floor [expr {$steer_edge + 0.3}] [expr {[lindex $nbox 0] + $ring_width - 0.1}] 0.6
track vss $steer_base $steer_edge [expr {$steer_rail - 1.0}]
set xc [dict get $cell_plan(snk) caps]
foreach x [list [expr {$xc - 2.5}] [expr {$xc + 2.5}]] {
    vwire m1 $x $y_floor $steer_base 0.23
    via1 $x $steer_base
}

# Label the ports and the bias nets
foreach pin $pins {
    lassign $pin net y
    label_net $net m2 [expr {$steer_edge + 0.5}] $y
}
foreach net {gp pd gpf vgn vgnf vcp vcn st sense pdb} {
    label_net $net m3 {*}$spine_label($net)
}
label_net vbn m2 {*}$vbn_port
label_net vdd m1 [expr {[lindex $pbox 0] + 0.5}] [expr {([lindex $pbox 1] + [lindex $pbox 3]) / 2.0}]
label_net vss m1 [expr {[lindex $nbox 0] + 0.5}] [expr {([lindex $nbox 1] + [lindex $nbox 3]) / 2.0}]

finish_cell leeward_bank
quit -noprompt
