# Shared drawing procedures

set build build/layout
set ring_width 1.0

# Open a new top cell in microns
proc begin_cell {name} {
    file mkdir $::build
    cellname create $name
    load $name
    drc off
    units microns
    snap internal
}

# Write the GDS and count Magic's own DRC errors
proc finish_cell {name} {
    load $name
    select top cell
    puts "writing $::build/$name.gds"
    gds write $::build/$name.gds
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total] errors"
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pad {layers cut x y half cut_half} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $cut [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
}

proc via1 {x y} {pad {m1 m2} via1 $x $y 0.16 0.13}
proc via2 {x y} {pad {m2 m3} via2 $x $y 0.19 0.14}
proc via3 {x y} {pad {m3 m4} via3 $x $y 0.19 0.16}
proc via4 {x y} {pad {m4 m5} via4 $x $y 0.8 0.59}

proc label_net {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
}

# Place a kit device with the centre of its contacts at x, y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    pushstack [instance list celldef $name]
    select top cell
    set outline [box values]
    select area ndiffc,pdiffc,xpolycontact
    set core [select bbox]
    popstack
    set cx [expr {([lindex $core 0] + [lindex $core 2]) / 2.0}]
    set cy [expr {([lindex $core 1] + [lindex $core 3]) / 2.0}]
    select cell $name
    move to [grid [expr {$x - $cx + [lindex $outline 0]}]]um [grid [expr {$y - $cy + [lindex $outline 1]}]]um
    select clear
    return $core
}

# Source or drain strip k of a MOS device, counted from the left. The pitch
# holds from L = 0.19 um up; the kit's generator spreads the inner strips of
# a multi-finger L = 0.15 um device to 0.48 um.
proc strip_x {xc l nf k} {
    return [expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Join the gate contacts of a MOS device; side +1 is above, -1 below
proc gate_bar {xc yc w l nf side} {
    set half [expr {$nf / 2.0 * ($l + 0.29) - 0.165}]
    set y1 [expr {$yc + $side * ($w / 2.0 + 0.205)}]
    set y2 [expr {$yc + $side * ($w / 2.0 + 0.435)}]
    rect m1 [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Draw a tap ring from its outer corners
proc ring {kind x1 y1 x2 y2 {w ""}} {
    if {$w eq ""} {set w $::ring_width}
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    foreach {layer inset} [list $diff 0 li 0.17 $cont 0.25 mcon 0.35 m1 0.1] {
        set b [expr {$w - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $b}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $b}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $b}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $b}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Draw a tap strip with no metal, tied to its ring through the li
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    hwire $diff $y $x1 $x2 0.5
    hwire li $y $x1 $x2 0.33
    hwire $cont $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
}
