# ldo_ea: error amplifier, common-centroid input pair, drawn with the kit's device procedures

# shared helpers: rect, hwire, vwire, via1 to via4, place, pin, widen, device
source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

# A source or drain strip is 0.26 wide: run it down to a track and drop a via there.
proc strip {x ytop ybottom} {
    rect m1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] $ytop
}
proc tap {x ytop y} {
    strip $x $ytop [expr {$y - 0.15}]
    via1 $x $y
}
# The kit's gate bars carry via bumps, so a wire landing on one covers the
# whole bar to leave no notch in Metal2.
proc gatebar {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}
# A via pad alone in a stack is under the minimum area, so widen it.
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# devices, one cell each, no rings of their own and no source or drain vias
set device_base {guard 0 viasrc 0 viadrn 0 gate_ring 0 doports 0 conn_gates 1 topc 1 botc 0 viagate 100}
device ldo_ea_pair4 sg13_hv_nmos {w 10 l 2 nf 4 botc 1}
device ldo_ea_pair8 sg13_hv_nmos {w 10 l 2 nf 8 botc 1}
device ldo_ea_dummy sg13_hv_nmos {w 10 l 2 nf 1 botc 1 viagate 0}
device ldo_ea_tail sg13_hv_nmos {w 2 l 2 nf 6}
device ldo_ea_mnd sg13_hv_nmos {w 10 l 1 nf 12}
device ldo_ea_mn2 sg13_hv_nmos {w 10 l 1 nf 6}
device ldo_ea_m2 sg13_hv_nmos {w 10 l 0.5 nf 4}
device ldo_ea_helper sg13_hv_nmos {w 6 l 0.5 nf 1}
device ldo_ea_load1 sg13_hv_pmos {w 8 l 2 nf 1}
device ldo_ea_load2 sg13_hv_pmos {w 8 l 2 nf 2}
device ldo_ea_small sg13_hv_pmos {w 4 l 2 nf 1}
device ldo_ea_casc sg13_hv_nmos {w 10 l 1 nf 2}
device ldo_ea_sink sg13_hv_nmos {w 1 l 2 nf 1}
device ldo_ea_shift sg13_hv_nmos {w 0.5 l 4 nf 1}
device ldo_ea_bias sg13_hv_pmos {w 2 l 2 nf 1}
device ldo_ea_clamp sg13_lv_nmos {w 0.5 l 5 nf 1}

# R1 is 30 bars in series, joined by metal at their heads
set bar 30.0
set bars 30
load ldo_ea_r1 -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $bar nx $bars guard 0 vias 0 bar 0 doports 0]]

# one unit of CZ
load ldo_ea_cz -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30 doports 0}]

load ldo_ea_draw -silent

# row origins
set yp 15.0
set yc -1.0
set y0 -16.0
set yt [expr {$y0 - 7.925}]
set yn1 [expr {$yt - 8.525}]
set yn2 [expr {$yn1 - 13.125}]
set ys [expr {$yn2 - 13.125}]
set yr [expr {$ys - 9.31 - $bar / 2.0}]

# substrate ring edge, pin column and risers
set xring 26.0
set xpin 27.5
set xv1 -21.6
set xdn 21.6
set xsh -19.5

# PMOS loads: A side mirrored onto B side about x = 0. MPH and the dummy
# opposite it are half as wide, placed flush with the gate bar.
place ldo_ea_load1 -1.84 $yp
place ldo_ea_load1 1.84 $yp
place ldo_ea_load2 -6.71 $yp
place ldo_ea_load2 6.71 $yp
place ldo_ea_small -11.58 [expr {$yp + 2.0}]
place ldo_ea_small 11.58 [expr {$yp + 2.0}]

# floor source on the left, PC diode and the cascode bias source on the right
place ldo_ea_load1 -16.5 $yp
place ldo_ea_bias 16.0 [expr {$yp + 3.0}]
place ldo_ea_bias 20.5 [expr {$yp + 3.0}]

# cascodes, A on the left
place ldo_ea_casc -6.0 $yc
place ldo_ea_casc 6.0 $yc

# input pair A BB A with a dummy at each end
place ldo_ea_dummy -22.83 $y0
place ldo_ea_pair4 -15.58 $y0
place ldo_ea_pair8 0 $y0
place ldo_ea_pair4 15.58 $y0
place ldo_ea_dummy 22.83 $y0

# tail, turn-round mirror MN2 MND MN2 in two rows, stage two and helper
place ldo_ea_tail 0 $yt
place ldo_ea_sink -11.0 [expr {$yt + 0.5}]
place ldo_ea_shift 12.0 [expr {$yt + 0.75}]
foreach yn [list $yn1 $yn2] {
    place ldo_ea_mn2 -13.72 $yn
    place ldo_ea_mnd 0 $yn
    place ldo_ea_mn2 13.72 $yn
}
place ldo_ea_m2 0 $ys
place ldo_ea_helper -4.0 $ys
place ldo_ea_helper -6.0 $ys
place ldo_ea_r1 0 $yr

# RZ clamps, thin oxide, beside R1 and clear of the tap rows' thick oxide
set yq1 [expr {$yr + 4.0}]
set yq2 [expr {$yr - 4.0}]
place ldo_ea_clamp 19.0 $yq1
place ldo_ea_clamp 19.0 $yq2

# n-well and its VIN ring around the loads
box values -20.0um [expr {$yp - 6.6}]um 24.0um [expr {$yp + 5.3}]um
sg13g2::hvnwell_draw
widen hvnsd -20.0 [expr {$yp - 6.6}] 24.0 [expr {$yp + 5.3}]
rect nwell -20.9 [expr {$yp - 7.5}] 24.9 [expr {$yp + 6.2}]

# substrate ring around the NMOS and R1, with a tap row under each NMOS row
set ybottom [expr {$yr - $bar / 2.0 - 1.75}]
box values -${xring}um ${ybottom}um ${xring}um [expr {$yc + 6.8}]um
sg13g2::hvsubconn_guard_draw
widen hvpsd -$xring $ybottom $xring [expr {$yc + 6.8}]
foreach y [list [expr {$yc - 7.7}] [expr {$yt - 2.4}] [expr {$yn1 - 7.0}] [expr {$yn2 - 7.0}] [expr {$ys - 7.4}]] {
    box values -${xring}um [expr {$y - 0.08}]um ${xring}um [expr {$y + 0.08}]um
    sg13g2::hvsubconn_draw
    rect hvpsd -$xring [expr {$y + 0.15}] $xring [expr {$y + 0.25}]
    rect hvpsd -$xring [expr {$y - 0.25}] $xring [expr {$y - 0.15}]
}

# loads: gates of each side on one bar, sources down to the ring
gatebar -12.77 -0.65 [expr {$yp + 4.125}]
gatebar 0.65 9.09 [expr {$yp + 4.125}]
set top [expr {$yp - 4.025}]
set small_top [expr {$yp - 0.025}]
foreach x {-6.71 -3.03 3.03 6.71} {
    strip $x $top [expr {$yp - 6.68}]
}
foreach x {-10.39 10.39 12.77} {
    strip $x $small_top [expr {$yp - 6.68}]
}
rect m1 11.43 [expr {$yp + 4.1}] 11.73 [expr {$yp + 5.3}]  ;# dummy gate to the ring
foreach x {-0.65 0.65} {
    tap $x $top [expr {$yp - 4.6}]
}
foreach x {-9.09 -4.33 4.33 9.09} {
    tap $x $top [expr {$yp - 5.2}]
}
tap -12.77 $small_top [expr {$yp - 5.8}]
hwire m2 [expr {$yp - 4.6}] -2.0 -0.65
hwire m2 [expr {$yp - 4.6}] 0.65 2.0
hwire m2 [expr {$yp - 5.2}] $xv1 -4.33
hwire m2 [expr {$yp - 5.2}] 4.33 $xdn
hwire m2 [expr {$yp - 5.8}] -12.77 $xsh

# floor source MPF: drain to GATE on the left, PC gate bar
gatebar -17.69 -15.31 [expr {$yp + 4.125}]
strip -15.31 $top [expr {$yp - 6.68}]
via1 -17.69 [expr {$yp - 1.0}]
via2 -17.69 [expr {$yp - 1.0}]
pad m2 -17.69 [expr {$yp - 1.0}]

# PC diode MPC and the cascode bias source MPK on one gate bar
set bias_top [expr {$yp + 1.975}]
gatebar 14.81 21.69 [expr {$yp + 4.125}]
foreach x {17.19 21.69} {
    strip $x $bias_top [expr {$yp - 6.68}]
}
via1 14.81 [expr {$yp + 3.0}]
vwire m2 14.81 [expr {$yp + 3.0}] [expr {$yp + 4.125}]
via1 19.31 [expr {$yp + 3.0}]
via2 19.31 [expr {$yp + 3.0}]
pad m2 19.31 [expr {$yp + 3.0}]

# PC over the loads on Metal3, from MPC to MPF and down to MNC
foreach x {-16.5 16.0} {
    via2 $x [expr {$yp + 4.125}]
    vwire m3 $x [expr {$yp + 4.125}] [expr {$yp + 6.0}]
}
hwire m3 [expr {$yp + 6.0}] -16.5 16.0

# pair: three tracks across the row, DB above DA above TAIL
for {set k 0} {$k <= 8} {incr k 2} {
    via1 [expr {($k - 4) * 2.38}] [expr {$y0 + 1.2}]
}
foreach x {-20.34 -15.58 -10.82 10.82 15.58 20.34} {
    via1 $x $y0
}
foreach x {-17.96 -13.2 -7.14 -2.38 2.38 7.14 13.2 17.96} {
    via1 $x [expr {$y0 - 1.2}]
}
hwire m2 [expr {$y0 + 1.2}] -9.52 9.52
hwire m2 $y0 -20.34 20.34
hwire m2 [expr {$y0 - 1.2}] -17.96 17.96

# VREF on the outer units' top gates, FB on the centre unit's bottom gate
foreach x {-15.58 15.58} {
    gatebar [expr {$x - 4.76}] [expr {$x + 4.76}] [expr {$y0 + 5.22}]
    vwire m2 $x [expr {$y0 + 5.22}] [expr {$y0 + 6.0}]
}
hwire m2 [expr {$y0 + 6.0}] -$xpin 15.58
gatebar -9.52 9.52 [expr {$y0 - 5.22}]
vwire m2 0 [expr {$y0 - 5.22}] [expr {$y0 - 6.0}]
hwire m2 [expr {$y0 - 6.0}] 0 $xpin

# dummies: strips onto both gate contacts, then out to the ring
foreach x {-22.83 22.83} {
    rect m1 [expr {$x - 1.32}] [expr {$y0 + 4.9}] [expr {$x + 1.32}] [expr {$y0 + 5.325}]
    rect m1 [expr {$x - 1.32}] [expr {$y0 - 5.325}] [expr {$x + 1.32}] [expr {$y0 - 4.9}]
}
hwire m1 $y0 -$xring -24.02
hwire m1 $y0 24.02 $xring

# cascodes: sources on the outer strips (CA, CB), drains in the middle
# (DA, DB), VCAS on one gate bar across both
foreach x {-7.38 -4.62 4.62 7.38} {
    via1 $x [expr {$yc - 1.2}]
}
foreach x {-6.0 6.0} {
    via1 $x [expr {$yc + 1.2}]
}
hwire m2 [expr {$yc - 1.2}] -7.38 -2.0
hwire m2 [expr {$yc - 1.2}] 2.0 7.38
hwire m2 [expr {$yc + 1.2}] -6.0 -2.0
hwire m2 [expr {$yc + 1.2}] 2.0 6.0
gatebar -7.38 19.31 [expr {$yc + 5.125}]

# risers: CA and CB from the pair up to the cascodes, DA and DB on to the loads
vwire m3 -2.0 $y0 [expr {$yc - 1.2}]
vwire m3 2.0 [expr {$y0 + 1.2}] [expr {$yc - 1.2}]
vwire m3 -2.0 [expr {$yc + 1.2}] [expr {$yp + 4.125}]
vwire m3 2.0 [expr {$yc + 1.2}] [expr {$yp + 4.125}]
foreach y [list $y0 [expr {$yc - 1.2}] [expr {$yc + 1.2}] [expr {$yp - 4.6}] [expr {$yp + 4.125}]] {
    via2 -2.0 $y
}
foreach y [list [expr {$y0 + 1.2}] [expr {$yc - 1.2}] [expr {$yc + 1.2}] [expr {$yp - 4.6}] [expr {$yp + 4.125}]] {
    via2 2.0 $y
}

# VCAS down from MPK on the right
vwire m3 19.31 [expr {$yp + 3.0}] [expr {$yc + 5.125}]
via2 19.31 [expr {$yc + 5.125}]

# tail: drains up to the pair's TAIL track, sources to the tap row, gate is NB
set top [expr {$yt - 1.025}]
foreach x {-7.14 -2.38 2.38 7.14} {
    tap $x $top [expr {$yt - 1.6}]
}
foreach x {-4.76 0 4.76} {
    strip $x $top [expr {$yt - 2.4}]
}
hwire m2 [expr {$yt - 1.6}] -7.14 9.81
vwire m3 0 [expr {$yt - 1.6}] [expr {$y0 - 1.2}]
via2 0 [expr {$yt - 1.6}]
via2 0 [expr {$y0 - 1.2}]
gatebar -7.14 7.14 [expr {$yt + 1.125}]
hwire m2 [expr {$yt + 1.125}] -$xpin -7.14

# MNC: NB on its gate, PC up to the Metal3 line over the loads
gatebar -12.19 -9.81 [expr {$yt + 1.125}]
strip -12.19 [expr {$yt - 0.025}] [expr {$yt - 2.4}]
tap -9.81 [expr {$yt - 0.025}] [expr {$yt - 0.8}]
via2 -9.81 [expr {$yt - 0.8}]
pad m2 -9.81 [expr {$yt - 0.8}]
vwire m3 -9.81 [expr {$yt - 0.8}] [expr {$yp + 6.0}]

# MKD: source on TAIL, drain strapped to its gate, VCAS up to the cascodes
gatebar 9.81 14.19 [expr {$yt + 1.125}]
tap 9.81 [expr {$yt + 0.475}] [expr {$yt - 1.6}]
tap 14.19 [expr {$yt + 0.475}] [expr {$yt - 0.6}]
vwire m2 14.19 [expr {$yt - 0.6}] [expr {$yt + 1.125}]
via2 14.19 [expr {$yt + 1.125}]
vwire m3 14.19 [expr {$yt + 1.125}] [expr {$yc + 5.125}]
via2 14.19 [expr {$yc + 5.125}]

# turn-round mirror, each row: one gate bar, DN and V1 tracks below.
# Drains sit on the even strips of each device, sources on the odd ones.
foreach yn [list $yn1 $yn2] {
    gatebar -17.86 17.86 [expr {$yn + 5.125}]
    set top [expr {$yn - 5.025}]
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {($k - 6) * 1.38}]
        if {$k % 2 == 0} {
            tap $x $top [expr {$yn - 5.6}]
        } else {
            strip $x $top [expr {$yn - 7.0}]
        }
    }
    foreach side {-1 1} {
        for {set k 0} {$k <= 6} {incr k} {
            set x [expr {$side * (9.58 + $k * 1.38)}]
            if {$k % 2 == 0} {
                tap $x $top [expr {$yn - 6.2}]
            } else {
                strip $x $top [expr {$yn - 7.0}]
            }
        }
    }
    hwire m2 [expr {$yn - 5.6}] -8.28 $xdn
    hwire m2 [expr {$yn - 6.2}] $xv1 17.86
    via2 0.69 [expr {$yn + 5.125}]
    via2 0.69 [expr {$yn - 5.6}]
    via2 $xv1 [expr {$yn - 6.2}]
    via2 $xdn [expr {$yn - 5.6}]
}
vwire m3 0.69 [expr {$yn1 + 5.125}] [expr {$yn2 - 5.6}]

# stage two and helper: V1 on both gates, GATE, SH and SL tracks below
gatebar -1.76 1.76 [expr {$ys + 5.125}]
gatebar -4.44 -3.56 [expr {$ys + 3.125}]
gatebar -6.44 -5.56 [expr {$ys + 3.125}]
vwire m2 -4.0 [expr {$ys + 3.125}] [expr {$ys + 5.125}]
hwire m2 [expr {$ys + 5.125}] -4.0 -1.76
vwire m3 -1.0 [expr {$yn2 - 6.2}] [expr {$ys + 5.125}]
via2 -1.0 [expr {$yn2 - 6.2}]
via2 -1.0 [expr {$ys + 5.125}]
foreach x {-1.76 0 1.76} {
    tap $x [expr {$ys - 5.025}] [expr {$ys - 5.5}]
}
foreach x {-0.88 0.88} {
    tap $x [expr {$ys - 5.025}] [expr {$ys - 6.6}]
}
set top [expr {$ys - 3.025}]
tap -4.44 $top [expr {$ys - 5.5}]
tap -3.56 $top [expr {$ys - 6.05}]
tap -6.44 $top [expr {$ys - 6.05}]
tap -5.56 $top [expr {$ys - 6.6}]
hwire m2 [expr {$ys - 5.5}] -17.69 $xpin
vwire m3 -17.69 [expr {$yp - 1.0}] [expr {$ys - 5.5}]
via2 -17.69 [expr {$ys - 5.5}]
hwire m2 [expr {$ys - 6.05}] $xsh -3.56
hwire m2 [expr {$ys - 6.6}] -5.56 $xpin
vwire m3 -6.0 [expr {$ys + 3.125}] [expr {$ys - 6.05}]
via2 -6.0 [expr {$ys + 3.125}]
via2 -6.0 [expr {$ys - 6.05}]

# R1: bottom heads join bars 2k and 2k+1, top heads 2k+1 and 2k+2
set head [expr {$yr + $bar / 2.0 + 0.28}]
set foot [expr {$yr - $bar / 2.0 - 0.28}]
set mid [expr {($bars - 1) / 2.0}]
for {set k 0} {$k < $bars} {incr k 2} {
    set x [expr {($k - $mid) * 0.98}]
    rect m1 [expr {$x - 0.23}] [expr {$foot - 0.08}] [expr {$x + 0.98 + 0.23}] [expr {$foot + 0.08}]
}
for {set k 1} {$k < $bars - 1} {incr k 2} {
    set x [expr {($k - $mid) * 0.98}]
    rect m1 [expr {$x - 0.23}] [expr {$head - 0.08}] [expr {$x + 0.98 + 0.23}] [expr {$head + 0.08}]
}
set xend [expr {$mid * 0.98}]
set xrz 24.0
hwire m1 $head $xv1 -$xend
hwire m1 $head $xend $xrz
via1 $xv1 $head
vwire m2 $xv1 $head [expr {$head + 0.6}]
via2 $xv1 [expr {$head + 0.6}]
via1 $xrz $head
via2 $xrz $head
via3 $xrz $head
pad m2 $xrz $head
pad m3 $xrz $head

# long risers: V1 on the left, DN on the right, SH from the helper load
vwire m3 $xv1 [expr {$yp - 5.2}] [expr {$head + 0.6}]
vwire m3 $xdn [expr {$yp - 5.2}] [expr {$yq2 + 0.375}]
via2 $xv1 [expr {$yp - 5.2}]
via2 $xdn [expr {$yp - 5.2}]
vwire m3 $xsh [expr {$yp - 5.8}] [expr {$ys - 6.05}]
via2 $xsh [expr {$yp - 5.8}]
via2 $xsh [expr {$ys - 6.05}]

# CZ: twelve units over the amplifier, bottom plates on one Metal5 sheet
# (DN), top plates strapped on TopMetal1 (RZ)
set xcz {-33.0 0.0 33.0}
set ycz {10.2 -22.8 -55.8 -88.8}
foreach x $xcz {
    foreach y $ycz {
        place ldo_ea_cz $x $y
    }
}
rect m5 -48.6 -104.4 48.6 25.8
foreach y $ycz {
    foreach x {-33.0 0.0} {
        rect m6 [expr {$x + 14.6}] [expr {$y - 1.0}] [expr {$x + 18.4}] [expr {$y + 1.0}]
    }
}
foreach x $xcz {
    foreach y [lrange $ycz 0 2] {
        rect m6 [expr {$x - 1.0}] [expr {$y - 18.4}] [expr {$x + 1.0}] [expr {$y - 14.6}]
    }
}
via3 $xdn -20.0
hwire m4 -20.0 $xdn 23.5
via4 23.5 -20.0

# RZ: a TopMetal1 tab out of the array to a Metal5 island, then Metal4 up to R1
rect m6 23.0 -111.1 25.0 -103.0
rect m5 22.0 -111.5 26.0 -107.5
rect via5 23.4 -111.0 24.6 -109.8
via4 24.0 -108.1
vwire m4 $xrz -108.1 $head

# clamps: MQU from RZ to DN above, MQD from DN to RZ below, each a diode
foreach y [list $yq1 $yq2] {
    gatebar 16.31 21.69 [expr {$y + 0.375}]
    tap 21.69 [expr {$y - 0.2}] [expr {$y - 1.2}]
    vwire m2 21.69 [expr {$y - 1.2}] [expr {$y + 0.375}]
    tap 16.31 [expr {$y - 0.2}] [expr {$y - 1.8}]
}
hwire m2 [expr {$yq1 - 1.2}] 21.69 $xrz
via2 $xrz [expr {$yq1 - 1.2}]
via3 $xrz [expr {$yq1 - 1.2}]
pad m3 $xrz [expr {$yq1 - 1.2}]
hwire m2 [expr {$yq1 - 1.8}] 16.31 $xdn
via2 $xdn [expr {$yq1 - 1.8}]
via2 $xdn [expr {$yq2 + 0.375}]
hwire m2 [expr {$yq2 - 1.8}] 16.31 $xrz
via2 $xrz [expr {$yq2 - 1.8}]
via3 $xrz [expr {$yq2 - 1.8}]
pad m3 $xrz [expr {$yq2 - 1.8}]

# one flat cell, ports in schematic order
flatten ldo_ea
load ldo_ea
set xlabel [expr {$xpin - 0.1}]
pin VIN 1 m1 0 [expr {$yp + 5.3}]
pin VREF 2 m2 -$xlabel [expr {$y0 + 6.0}]
pin FB 3 m2 $xlabel [expr {$y0 - 6.0}]
pin GATE 4 m2 $xlabel [expr {$ys - 5.5}]
pin NB 5 m2 -$xlabel [expr {$yt + 1.125}]
pin SL 6 m2 $xlabel [expr {$ys - 6.6}]
pin VSS 7 m1 0 $ybottom
select top cell
puts "ldo_ea bounding box [box values]"
gds write ldo_ea.gds
quit -noprompt
