# Drawing helpers shared by the drawn cells' scripts, coordinates in um.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
# a 0.2 um cut with 0.3 um pads on the metals below and above
proc via {cut lower upper x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
proc via3 {x y} { via via3 m3 m4 $x $y }
proc via4 {x y} { via via4 m4 m5 $x $y }
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
# a port label at a point on a metal of the top cell
proc pin {name index layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}
# Tap diffusion 0.5 wide, so its thick-oxide band reaches TGO.f's 0.86 um.
proc widen {type x1 y1 x2 y2} {
    foreach side {-1 1} {
        set inner [expr {0.15 * $side}]
        set outer [expr {0.25 * $side}]
        rect $type [expr {$x1 - 0.25}] [expr {$y1 + $inner}] [expr {$x2 + 0.25}] [expr {$y1 + $outer}]
        rect $type [expr {$x1 - 0.25}] [expr {$y2 + $inner}] [expr {$x2 + 0.25}] [expr {$y2 + $outer}]
        rect $type [expr {$x1 + $inner}] [expr {$y1 - 0.25}] [expr {$x1 + $outer}] [expr {$y2 + 0.25}]
        rect $type [expr {$x2 + $inner}] [expr {$y1 - 0.25}] [expr {$x2 + $outer}] [expr {$y2 + 0.25}]
    }
}
# One kit device in a cell of its own: the script's device_base settings,
# then the device's own.
proc device {name kind params} {
    global device_base
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $device_base $params]
}
