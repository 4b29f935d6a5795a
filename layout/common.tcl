# Coordinates are in um, snapped to the 5 nm grid
set grid 0.005

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc at {x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Wire of a given width between two points on one axis
proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# CONTACTS AND VIAS, CENTRED ON A POINT
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square li $x $y 0.25
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}

proc via1 {x y} {
    square via1 $x $y 0.26
    square m1 $x $y 0.36
    square m2 $x $y 0.36
}

proc via2 {x y} {
    square via2 $x $y 0.28
    square m2 $x $y 0.38
    square m3 $x $y 0.38
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    square m4 $x $y 0.42
}

# Via 1 onto a gate contact. The metal 1 stays as narrow as the rules
# allow, because the source and drain strips pass close to it.
proc gate_via {x y params {axis y}} {
    set length [expr {max([gate_pad $params], 0.32)}]
    if {$axis eq "y"} {
        vwire m1 $x [expr {$y - $length / 2}] [expr {$y + $length / 2}] 0.26
    } else {
        hwire m1 [expr {$x - $length / 2}] [expr {$x + $length / 2}] $y 0.26
    }
    square via1 $x $y 0.26
    square m2 $x $y 0.36
}

# Tap strip along x, with its contacts up to metal 1
proc tapstrip {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}

# Substrate ring on local interconnect only, given by the centre lines of its sides
proc guardring {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.205}] [expr {$y0 - 0.205}] [expr {$x1 + 0.205}] [expr {$y0 + 0.205}]
    rect psd [expr {$x0 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y1 + 0.205}]
    rect psd [expr {$x0 - 0.205}] [expr {$y0 - 0.205}] [expr {$x0 + 0.205}] [expr {$y1 + 0.205}]
    rect psd [expr {$x1 - 0.205}] [expr {$y0 - 0.205}] [expr {$x1 + 0.205}] [expr {$y1 + 0.205}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect psc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
    rect psc [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    rect psc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
    rect psc [expr {$x1 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
}

# DEVICES
# Every device is drawn by the kit's generator in a cell of its own. The
# gate (or MIM plate) centre becomes the reference point for placement,
# because the generator centres its bounding box and not the gate.
proc device {cell generator marker params} {
    global device_centre device_box grid
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    select clear
    box values -200000 -200000 200000 200000
    select area $marker
    lassign [select bbox] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    set device_centre($cell) [list $cx $cy]
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set device_box($cell) [list [expr {($bx0 - $cx) * $grid}] [expr {($by0 - $cy) * $grid}] \
                               [expr {($bx1 - $cx) * $grid}] [expr {($by1 - $cy) * $grid}]]
    select clear
}

proc place {cell instance x y {orient 0}} {
    global device_centre
    lassign $device_centre($cell) cx cy
    box values 0 0 0 0
    getcell $cell $orient child $cx $cy parent [snapped $x]um [snapped $y]um
    identify $instance
}

# Port label on a metal rectangle of the top cell
proc pin {name layer x0 y0 x1 y1 {index 0}} {
    rect $layer $x0 $y0 $x1 $y1
    at $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Label of an inner net, so that it keeps its name after extraction
proc netlabel {name layer x y} {
    at $x $y $x $y
    label $name c $layer
}

# MOS GEOMETRY FOR ONE FINGER, RELATIVE TO THE GATE CENTRE
# Source and drain contacts sit this far from the gate centre along the length
proc sd_offset {params} {
    return [expr {[dict get $params l] / 2.0 + 0.145}]
}

# Half the diffusion length along the channel
proc diff_half {params} {
    return [expr {[dict get $params l] / 2.0 + 0.29}]
}

# Finger pitch of a multi-finger row
proc finger_pitch {params} {
    return [expr {max([dict get $params l], 0.185) + 0.29}]
}

# Gate contact centre from the gate centre across the width
proc gate_offset {params kind} {
    set spacing [expr {$kind eq "p" ? 0.32 : 0.275}]
    return [expr {[dict get $params w] / 2.0 + $spacing}]
}

# Length of the metal 1 on a gate contact, along the gate length
proc gate_pad {params} {
    return [expr {max([dict get $params l] - 0.16, 0.17) + 0.12}]
}

proc finish {cell} {
    load $cell
    select top cell
    expand
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
