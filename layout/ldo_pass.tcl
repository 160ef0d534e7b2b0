# ldo_pass: ten 15-finger units round the mirror diode, in one n-well NW

# shared helpers: rect and the rest
source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

# unit grid
set unit_pitch_y 11.18
set column_offset 10.86
set rows 5

# devices
load ldo_pass_unit
sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] \
    {w 10 l 0.4 nf 15 guard 1 conn_gates 1 doports 0}]

load ldo_pass_mirror
sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] \
    {w 3 l 0.4 nf 1 guard 1 doports 0}]

load ldo_pass
units microns
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row - 2) * $unit_pitch_y}]
    foreach x [list -$column_offset $column_offset] {
        getcell ldo_pass_unit child 0 0 parent $x $y
    }
}
getcell ldo_pass_mirror child 0 0 parent 0 0


# pass well across the centre column, clear of the mirror island
rect nwell -3.73 5.59 3.73 28.72
rect nwell -3.73 -28.72 3.73 -5.59
foreach y {16.77 27.95 -16.77 -27.95} {
    rect m1 -4.5 [expr {$y - 0.15}] 4.5 [expr {$y + 0.15}]
}

# row straps on M3 and their via2 rows
# Strip k of a unit sits at -5.85 + 0.78 k; even strips are drains.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row - 2) * $unit_pitch_y}]
    rect m3 -16.9 [expr {$y + 0.3}] 16.9 [expr {$y + 4.73}]
    rect m3 -16.9 [expr {$y - 4.75}] 16.9 [expr {$y - 0.3}]
    rect m3 -16.9 [expr {$y + 4.98}] 16.9 [expr {$y + 5.46}]
    foreach x [list -$column_offset $column_offset] {
        for {set k 0} {$k < 16} {incr k} {
            set strip [expr {$x - 5.85 + 0.78 * $k}]
            if {$k % 2} {
                rect via2 [expr {$strip - 0.1}] [expr {$y + 0.4}] [expr {$strip + 0.1}] [expr {$y + 4.65}]
            } else {
                rect via2 [expr {$strip - 0.1}] [expr {$y - 4.65}] [expr {$strip + 0.1}] [expr {$y - 0.4}]
            }
        }
        rect via2 [expr {$x - 5.7}] [expr {$y + 5.12}] [expr {$x + 5.7}] [expr {$y + 5.32}]
    }
    foreach x {-1.3 1.3} {
        rect via2 [expr {$x - 0.15}] [expr {$y + 5.12}] [expr {$x + 0.15}] [expr {$y + 5.32}]
    }
}

# gate spines on M2 either side of the mirror, and the well lead
rect m2 -1.5 -17.38 -1.1 31.0
rect m2 1.1 -17.38 1.5 31.0
rect m2 -3.6 27.75 -3.2 31.0
rect m1 -3.65 27.7 -3.15 28.2
rect via1 -3.5 27.85 -3.3 28.05

# mirror: drain to gate, gate to spines, source and well to VIN
rect m2 -0.49 1.365 -0.29 1.865
rect m2 -1.1 1.575 1.1 1.865
rect m2 -1.1 -1.865 1.1 -1.575
rect via2 0.29 0.4 0.49 1.25
rect m1 0.52 -0.5 0.82 0.5

# M4/M5 stripes, VIN on even ones up to the top bar, VOUT on odd ones down
# Via3 and via4 never overlap: Magic cuts stacked via3/via4 on two grids that
# collide. A stripe takes via3 over its own strap and via4 over the other one.
for {set stripe 0} {$stripe < 8} {incr stripe} {
    set x1 [expr {-16.85 + 4.3 * $stripe}]
    set x2 [expr {$x1 + 3.6}]
    if {$stripe % 2 == 0} {
        set y1 -22.06
        set y2 31.0
        set own 0.4
        set other -4.65
        set rows_with_other {1 2 3 4}
    } else {
        set y1 -31.0
        set y2 22.06
        set own -4.65
        set other 0.4
        set rows_with_other {0 1 2 3}
    }
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row - 2) * $unit_pitch_y}]
        rect via3 [expr {$x1 + 0.1}] [expr {$y + $own}] [expr {$x2 - 0.1}] [expr {$y + $own + 4.25}]
        if {$row in $rows_with_other} {
            rect via4 [expr {$x1 + 0.1}] [expr {$y + $other}] [expr {$x2 - 0.1}] [expr {$y + $other + 4.25}]
        }
    }
}

# bars
# A label over a via area lands off its metal, so each bar keeps a via-free
# gap at its centre for the port.
foreach {y1 y2 via_low via_high} {23.0 31.0 27.3 30.9 -31.0 -23.0 -30.9 -27.3} {
    rect m4 -16.85 $y1 16.85 $y2
    rect m5 -16.85 $y1 16.85 $y2
    rect via4 -16.75 $via_low -0.6 $via_high
    rect via4 0.6 $via_low 16.75 $via_high
}

# substrate rings, round the mirror island and round the cell
box values -2.7um -4.1um 2.7um 4.1um
sg13g2::subconn_guard_draw
box values -19.0um -29.7um 19.0um 29.7um
sg13g2::subconn_guard_draw
rect m2 2.5 3.0 2.9 30.0
foreach y {3.3 29.7} {
    rect m1 2.5 [expr {$y - 0.3}] 2.9 [expr {$y + 0.3}]
    rect via1 2.6 [expr {$y - 0.2}] 2.8 [expr {$y + 0.2}]
}

# ports
proc pinbox {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pinbox VIN m5 -0.3 26.0 0.3 28.0 1
pinbox GATE m2 1.1 30.0 1.5 31.0 2
pinbox VOUT m5 -0.3 -28.0 0.3 -26.0 3
pinbox NW m2 -3.6 30.0 -3.2 31.0 4
pinbox VSS m1 -18.0 -29.78 18.0 -29.62 5

gds write ldo_pass.gds
quit -noprompt
