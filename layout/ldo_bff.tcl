# ldo_bff: well selector, clamp and ripple transconductor over a channel of M3 tracks, capacitors below and CW above,
# the clamp comparator, its driver and the injection stage in a second block on the right

# shared helpers: rect, hwire, vwire, via1 to via4, place, pin, widen, device
source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

# channel tracks on M3, one a net, quiet nets between the moving ones
set nets {VIN CLG VOUT SELG VSS CLS NB CX NW NS RWT NSI DF IBFF GF XG}
set index 0
foreach net $nets {
    set track($net) [expr {-8.0 - 1.6 * $index}]
    set reach($net) {}
    incr index
}

# local lines of the right-hand block: SF, CLP and CLY above it, CLX and CLE
# under the channel
foreach {net y} {SF 7.0 CLP 8.6 CLY 10.2 CLX -35.2 CLE -36.8} {
    set track($net) $y
    set reach($net) {}
}

# A PMOS strip leaves upward and an NMOS strip downward (dir 1 or -1): M1 out
# of the device, via1, M2, via2, then a jog on M3 (side -1 or 1, 0 for a
# middle strip, which rises instead) and M4 to its track.
proc sd {x y dir side net} {
    global track reach
    set y1 [expr {$y + 0.4 * $dir}]
    set y2 [expr {$y + 0.9 * $dir}]
    vwire m1 $x $y $y1
    via1 $x $y1
    vwire m2 $x $y1 $y2
    via2 $x $y2
    if {$side == 0} {
        set xv $x
        set yv [expr {$y + 1.4 * $dir}]
        vwire m3 $x $y2 $yv
    } else {
        set xv [expr {$x + 0.6 * $side}]
        set yv $y2
        hwire m3 $y2 $x $xv
    }
    via3 $xv $yv
    vwire m4 $xv $yv $track($net)
    via3 $xv $track($net)
    lappend reach($net) $xv
}
# a gate runs to its track on M2, and so does a ring or resistor head after a via1
proc gate {x y net} {
    global track reach
    vwire m2 $x $y $track($net)
    via2 $x $track($net)
    lappend reach($net) $x
}
proc tap {x y net} {
    via1 $x $y
    gate $x $y $net
}
# From the island the gate bar of MSO, which carries M2, is crossed on M4: M2
# down to yk, a jog on M3 to xv and M4 to the track.
proc gate4 {x y net yk xv} {
    global track reach
    vwire m2 $x $y $yk
    via2 $x $yk
    hwire m3 $yk $x $xv
    vwire m3 $xv [expr {$yk - 0.15}] [expr {$yk + 0.15}]
    via3 $xv $yk
    vwire m4 $xv $yk $track($net)
    via3 $xv $track($net)
    lappend reach($net) $xv
}
# devices, one cell each, no rings or ports of their own
set device_base {guard 0 doports 0 conn_gates 1 viasrc 0 viadrn 0}
device ldo_bff_p05l16 sg13_hv_pmos {w 0.5 l 16 nf 1 topc 0 botc 1}
device ldo_bff_p45l1 sg13_hv_pmos {w 4.5 l 1 nf 1 topc 0 botc 1}
device ldo_bff_p1 sg13_hv_pmos {w 1 l 0.4 nf 1 topc 1 botc 0}
device ldo_bff_p1b sg13_hv_pmos {w 1 l 0.4 nf 1 topc 0 botc 1}
device ldo_bff_p4x2l1 sg13_hv_pmos {w 4 l 1 nf 2 topc 0 botc 1}
device ldo_bff_p8l1 sg13_hv_pmos {w 8 l 1 nf 1 topc 0 botc 1}
device ldo_bff_p2l04 sg13_hv_pmos {w 2 l 0.4 nf 1 topc 0 botc 1}
device ldo_bff_p2x4 sg13_hv_pmos {w 2 l 0.4 nf 4 topc 0 botc 1}
device ldo_bff_p5x4 sg13_hv_pmos {w 5 l 0.4 nf 4 topc 0 botc 1}
device ldo_bff_p10x2 sg13_hv_pmos {w 10 l 0.4 nf 2 topc 0 botc 1}
device ldo_bff_p4x2 sg13_hv_pmos {w 4 l 0.4 nf 2 topc 0 botc 1}
device ldo_bff_p05l80 sg13_hv_pmos {w 0.5 l 80 nf 1 topc 0 botc 1}
device ldo_bff_p10l1 sg13_hv_pmos {w 10 l 1 nf 1 topc 0 botc 1}
device ldo_bff_p4l1 sg13_hv_pmos {w 4 l 1 nf 1 topc 0 botc 1}
device ldo_bff_n05l5 sg13_hv_nmos {w 0.5 l 5 nf 1 topc 1 botc 0}
device ldo_bff_n1l5 sg13_hv_nmos {w 1 l 5 nf 1 topc 1 botc 0}
device ldo_bff_n2l2 sg13_hv_nmos {w 2 l 2 nf 1 topc 1 botc 0}
device ldo_bff_n15l2x2 sg13_hv_nmos {w 1.5 l 2 nf 2 topc 1 botc 0}
device ldo_bff_n8l45 sg13_hv_nmos {w 8 l 4.5 nf 1 topc 1 botc 0}
device ldo_bff_n05l4 sg13_hv_nmos {w 0.5 l 4 nf 1 topc 1 botc 0}
device ldo_bff_n1l1 sg13_hv_nmos {w 1 l 1 nf 1 topc 1 botc 0}
device ldo_bff_n2l05 sg13_hv_nmos {w 2 l 0.5 nf 1 topc 1 botc 0}
device ldo_bff_n1l36 sg13_hv_nmos {w 1 l 36 nf 1 topc 1 botc 0}
device ldo_bff_n18l2 sg13_hv_nmos {w 1.8 l 2 nf 1 topc 1 botc 0}

# RF is 20 bars of 50 um in series, RW two of 40 um
load ldo_bff_rf -silent
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] {w 0.5 l 50 nx 20 guard 0 bar 0 vias 0 doports 0}]
load ldo_bff_rw -silent
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] {w 0.5 l 40 nx 2 guard 0 bar 0 vias 0 doports 0}]

# MIM units
load ldo_bff_cf -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 25 l 25 doports 0}]
load ldo_bff_cc -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 20 l 20 doports 0}]

load ldo_bff_draw -silent

# PMOS row at y = 0: well-tied devices on the left, VIN-tied on the right
place ldo_bff_p05l16 10.96 0
place ldo_bff_p8l1 22.38 0
place ldo_bff_p8l1 26.30 0
place ldo_bff_p4x2 33.63 0
place ldo_bff_p1b 37.34 0
place ldo_bff_p4x2 43.98 0
# MXP, the inverter that drives MXA's gate, in the well's last free space
place ldo_bff_p1b 47.8 0
place ldo_bff_p10l1 66.74 0
place ldo_bff_p05l80 114.08 0

# MCW above MSI, under the CW row
place ldo_bff_p10x2 92.5 7.0

# NW island above MSO: MSEL, MCL and MPX
set yi 16.7
place ldo_bff_p2x4 6.0 $yi
place ldo_bff_p5x4 11.6 $yi
place ldo_bff_p2l04 21.8 $yi

# NMOS row under the long MSI, clear of its three stubs
set yn -37.8
# MNTB, MNBA and MNBB west of the first row, under MPY, MREF and MF
place ldo_bff_n2l2 57.0 $yn
place ldo_bff_n2l2 61.3 $yn
place ldo_bff_n15l2x2 66.8 $yn
# MXN, the inverter's pull-down, in the gap before MNS
place ldo_bff_n1l1 72.8 $yn
place ldo_bff_n05l5 79.11 $yn
place ldo_bff_n05l5 86.33 $yn
place ldo_bff_n1l5 93.55 $yn
place ldo_bff_n05l5 100.77 $yn
place ldo_bff_n05l5 107.99 $yn
place ldo_bff_n2l05 118.0 $yn
place ldo_bff_n2l2 126.05 $yn

# resistors hang below the channel, heads at the top
place ldo_bff_rf 146.81 -61.84
place ldo_bff_rw 162.0 -56.84

# CF as 3 x 3 units, CC as 2 x 3
foreach x {14.1 42.1 70.1} {
    foreach y {-57.1 -85.1 -113.1} {
        place ldo_bff_cf $x $y
    }
}
foreach x {97.0 120.0} {
    foreach y {-55.6 -78.6 -101.6} {
        place ldo_bff_cc $x $y
    }
}

# CW as two rows of CF-sized units above the PMOS rows
set ycw 31.0
foreach x {36.5 64.5 92.5 120.5 148.5} {
    place ldo_bff_cf $x $ycw
    place ldo_bff_cf $x [expr {$ycw + 28.0}]
}

# n-wells and their rings: NW on the left and above MSO, VIN on the right
foreach {x1 y1 x2 y2} {0.8 -6.2 50.44 7.4 2.6 12.0 24.6 22.6 56.24 -6.2 156.24 15.4} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvnwell_draw
    widen hvnsd $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
}

# substrate ring round the NMOS row
box values 54.0um -40.8um 135.1um -35.6um
sg13g2::hvsubconn_guard_draw
widen hvpsd 54.0 -40.8 135.1 -35.6

# well and substrate taps
tap 50.0 -6.2 NW
via1 18.2 12.0
gate4 18.2 12.0 NW 10.6 18.2
tap 155.0 -6.2 VIN
tap 75.5 -35.6 VSS

# MSO, MCA, MCB
sd 2.77 0.275 1 -1 VOUT
sd 19.15 0.275 1 1 NS
gate 10.96 -0.375 VSS
sd 21.69 4.025 1 -1 VOUT
sd 23.07 4.025 1 1 CX
gate 22.38 -4.125 CX
sd 25.61 4.025 1 -1 VIN
sd 26.99 4.025 1 1 SELG
gate 26.30 -4.125 CX

# MXB, MXA (gate on XG, SELG inverted)
sd 32.85 2.025 1 -1 VOUT
sd 34.41 2.025 1 1 VOUT
sd 33.63 2.025 1 0 NW
gate 34.02 -2.125 VIN
sd 36.95 0.525 1 -1 VIN
sd 37.73 0.525 1 1 RWT
gate 37.34 -0.625 XG

# MXP: VIN to XG, gate on SELG
sd 47.41 0.525 1 -1 VIN
sd 48.19 0.525 1 1 XG
gate 47.8 -0.625 SELG

# MCU
sd 43.20 2.025 1 -1 VOUT
sd 44.76 2.025 1 1 VOUT
sd 43.98 2.025 1 0 CLG
gate 44.37 -2.125 VIN

# MREF, MSI
sd 66.05 5.025 1 -1 VIN
sd 67.43 5.025 1 1 IBFF
gate 66.74 -5.125 IBFF
sd 73.89 0.275 1 -1 VIN
sd 154.27 0.275 1 1 NSI
gate 114.08 -0.375 VSS

# MSEL and MCL on the island. A four-finger PMOS has five strips 0.78
# apart: the outer net on both ends and the middle, the inner net between.
proc fingers4 {x y outer inner} {
    sd $x $y 1 -1 $outer
    foreach k {1 2 3} net [list $inner $outer $inner] {
        sd [expr {$x + 0.78 * $k}] $y 1 0 $net
    }
    sd [expr {$x + 3.12}] $y 1 1 $outer
}
fingers4 4.44 [expr {$yi + 1.025}] VOUT NW
gate4 6.39 [expr {$yi - 1.125}] SELG 10.6 8.8
fingers4 10.04 [expr {$yi + 2.525}] VIN NW
gate4 11.99 [expr {$yi - 2.625}] CLG 10.0 14.33

# MCK: source up to the island ring, drain down on M3 onto the CLG riser of MCL,
# gate over from MCB's drain on M2
set y [expr {$yi + 1.025}]
vwire m1 21.41 $y 22.6
vwire m1 22.19 $y [expr {$y + 0.4}]
via1 22.19 [expr {$y + 0.4}]
vwire m2 22.19 [expr {$y + 0.25}] [expr {$y + 0.55}]
via2 22.19 [expr {$y + 0.4}]
vwire m3 22.19 9.4 [expr {$y + 0.4}]
hwire m3 9.4 14.33 22.19
vwire m3 14.33 9.4 10.0
vwire m2 26.99 4.425 15.5
hwire m2 15.5 21.8 26.99
vwire m2 21.8 15.5 [expr {$yi - 1.125}]


# MCW: its middle strip climbs straight to TopMetal1 and the CW top plates
sd 91.72 12.025 1 -1 VIN
sd 93.28 12.025 1 1 VIN
gate 92.89 1.875 VSS
vwire m1 92.5 12.025 12.425
via1 92.5 12.425
vwire m2 92.5 12.425 12.925
via2 92.5 12.925
vwire m3 92.5 12.925 13.425
via3 92.5 13.425
via4 92.5 13.425
rect m4 92.2 13.125 92.8 13.725
rect m5 90.5 12.6 94.5 16.4
rect via5 91.9 14.6 93.1 15.8
rect m6 91.5 14.2 93.5 19.5

# NMOS: source on the left strip, drain on the right
foreach {x drain g} {79.11 NS NS 86.33 CX NS 100.77 NSI NSI 107.99 CLS NSI} {
    sd [expr {$x - 2.69}] [expr {$yn - 0.275}] -1 -1 VSS
    sd [expr {$x + 2.69}] [expr {$yn - 0.275}] -1 1 $drain
    gate $x [expr {$yn + 0.375}] $g
}

# MNTB, MNBA and MNBB
set yw [expr {$yn - 1.025}]
set yg [expr {$yn + 1.125}]
sd 55.81 $yw -1 -1 VSS
sd 58.19 $yw -1 1 CLS
gate 57.00 $yg NB
sd 60.11 $yw -1 1 VSS
sd 62.49 $yw -1 -1 CX
gate 61.30 $yg NB
set yw [expr {$yn - 0.775}]
sd 64.42 $yw -1 1 VSS
sd 66.80 $yw -1 0 SELG
sd 69.18 $yw -1 1 VSS
gate 67.99 [expr {$yn + 0.875}] NB

set ysd [expr {$yn - 0.525}]
sd 90.86 $ysd -1 -1 VSS
sd 96.24 $ysd -1 1 SELG
gate 93.55 [expr {$yn + 0.625}] NS
sd 117.56 [expr {$yn - 1.025}] -1 -1 CLE
sd 118.44 [expr {$yn - 1.025}] -1 1 VSS
gate 118.0 [expr {$yn + 1.125}] SELG
# MXN: XG to NS, gate on SELG
sd 72.11 [expr {$yn - 0.525}] -1 -1 NS
sd 73.49 [expr {$yn - 0.525}] -1 1 XG
gate 72.8 [expr {$yn + 0.625}] SELG
sd 124.86 [expr {$yn - 1.025}] -1 -1 VSS
sd 127.24 [expr {$yn - 1.025}] -1 1 CLS
gate 126.05 [expr {$yn + 1.125}] NB

# RF: bottom heads join bars 2k and 2k+1, top heads 2k+1 and 2k+2
set top [expr {-61.84 + 25.24}]
set bottom [expr {-61.84 - 25.24}]
for {set k 0} {$k < 20} {incr k 2} {
    set x [expr {146.81 + ($k - 9.5) * 0.98}]
    rect m1 [expr {$x - 0.23}] [expr {$bottom - 0.1}] [expr {$x + 0.98 + 0.23}] [expr {$bottom + 0.1}]
}
for {set k 1} {$k < 19} {incr k 2} {
    set x [expr {146.81 + ($k - 9.5) * 0.98}]
    rect m1 [expr {$x - 0.23}] [expr {$top - 0.1}] [expr {$x + 0.98 + 0.23}] [expr {$top + 0.1}]
}
tap 137.5 $top IBFF
tap 156.12 $top GF

# RW: bottom heads joined, RWT and NW at the top, level with RF's
rect m1 161.28 -77.18 162.72 -76.98
tap 161.51 $top RWT
tap 162.49 $top NW

# CF: bottom plates on one M5 sheet (VSS), top plates strapped on TopMetal1 (GF)
rect m5 1.0 -126.2 83.2 -44.0
foreach y {-57.1 -85.1 -113.1} {
    rect m6 26.4 [expr {$y - 1.0}] 29.8 [expr {$y + 1.0}]
    rect m6 54.4 [expr {$y - 1.0}] 57.8 [expr {$y + 1.0}]
}
rect m6 41.1 -72.8 43.1 -69.4
rect m6 41.1 -100.8 43.1 -97.4
via4 50.0 -44.4
vwire m4 50.0 -44.4 $track(VSS)
via3 50.0 $track(VSS)
lappend reach(VSS) 50.0
rect m6 46.0 -44.8 48.0 -39.4
rect m5 45.0 -42.8 49.0 -39.0
rect via5 46.4 -42.4 47.6 -41.2
via4 47.0 -39.6
vwire m4 47.0 -39.6 $track(GF)
via3 47.0 $track(GF)
lappend reach(GF) 47.0

# CC: bottom plates on one M5 sheet (NW), top plates strapped on TopMetal1 (DF)
rect m5 86.4 -112.2 130.6 -45.0
foreach y {-55.6 -78.6 -101.6} {
    rect m6 106.8 [expr {$y - 1.0}] 110.2 [expr {$y + 1.0}]
}
rect m6 96.0 -68.8 98.0 -65.4
rect m6 96.0 -91.8 98.0 -88.4
via4 88.0 -45.4
vwire m4 88.0 -45.4 $track(NW)
via3 88.0 $track(NW)
lappend reach(NW) 88.0
rect m6 99.0 -45.8 101.0 -39.4
rect m5 98.0 -42.8 102.0 -39.0
rect via5 99.4 -42.4 100.6 -41.2
via4 100.0 -39.6
vwire m4 100.0 -39.6 $track(DF)
via3 100.0 $track(DF)
lappend reach(DF) 100.0

# CW: bottom plates on one M5 sheet (NW), top plates strapped on TopMetal1 (CWB)
rect m5 23.4 17.9 161.6 72.1
foreach x {48.8 76.8 104.8 132.8} {
    foreach y [list $ycw [expr {$ycw + 28.0}]] {
        rect m6 $x [expr {$y - 1.0}] [expr {$x + 3.4}] [expr {$y + 1.0}]
    }
}
rect m6 35.5 43.3 37.5 46.7
via4 134.5 25.0
vwire m4 134.5 25.0 $track(NW)
via3 134.5 $track(NW)
lappend reach(NW) 134.5

# Right-hand block. PMOS on VIN: MCR, MFC, MF, MCI and the comparator's mirror
# MPX and MPY, with the input pair in p-substrate beside them, so that CLP and
# CLY stay short lines above the devices and off the channel.
place ldo_bff_p05l16 178.5 0
place ldo_bff_p4x2l1 191.0 0
place ldo_bff_p4l1 195.5 0
place ldo_bff_p1 199.5 0
place ldo_bff_p45l1 203.0 0
place ldo_bff_p4l1 206.5 0
sd 170.31 0.275 1 -1 VIN
sd 186.69 0.275 1 1 CLG
gate 178.5 -0.375 VSS
sd 189.62 2.025 1 -1 VIN
sd 191.0 2.025 1 0 SF
sd 192.38 2.025 1 1 VIN
gate 191.69 -2.125 IBFF
sd 194.81 2.025 1 -1 SF
sd 196.19 2.025 1 1 DF
gate 195.5 -2.125 GF
sd 199.11 -0.525 -1 -1 VIN
sd 199.89 -0.525 -1 1 CLX
gate 199.5 0.625 CLP
sd 202.31 2.275 1 -1 VIN
sd 203.69 2.275 1 1 CLP
gate 203.0 -2.375 CLY
sd 205.81 2.025 1 -1 VIN
sd 207.19 2.025 1 1 CLY
gate 206.5 -2.125 CLY
box values 168.0um -6.2um 209.2um 7.4um
sg13g2::hvnwell_draw
widen hvnsd 168.0 -6.2 209.2 7.4
rect nwell 167.1 -7.1 210.1 8.3
tap 168.8 -6.2 VIN

# input pair MNI and MNW
place ldo_bff_n8l45 216.1 0
place ldo_bff_n8l45 223.0 0
sd 213.66 -4.025 -1 -1 CLS
sd 218.54 -4.025 -1 1 CLP
gate 216.1 4.125 VIN
sd 220.56 -4.025 -1 -1 CLS
sd 225.44 -4.025 -1 1 CLY
gate 223.0 4.125 NW
box values 211.6um -6.6um 228.1um 5.4um
sg13g2::hvsubconn_guard_draw
widen hvpsd 211.6 -6.6 228.1 5.4
tap 220.0 -6.6 VSS

# NMOS under the channel: MNT2, MNX, MNXS, MCD and MDF
set ya -44.0
place ldo_bff_n18l2 232.0 $ya
place ldo_bff_n05l4 238.0 $ya
place ldo_bff_n05l5 245.0 $ya
place ldo_bff_n1l1 251.0 $ya
place ldo_bff_n1l36 272.0 $ya
foreach {x w net g drain source} {
    232.0 1.8 CLS NB 1.19 VSS
    238.0 0.5 CLX NB 2.19 VSS
    245.0 0.5 CLX NSI 2.69 VSS
    251.0 1 CLG CLX 0.69 CLE
    272.0 1 DF DF 18.19 VSS
} {
    set ys [expr {$ya - $w / 2.0 - 0.025}]
    sd [expr {$x - $drain}] $ys -1 -1 $source
    sd [expr {$x + $drain}] $ys -1 1 $net
    gate $x [expr {$ya + $w / 2.0 + 0.125}] $g
}
box values 228.8um -47.5um 292.0um -41.2um
sg13g2::hvsubconn_guard_draw
widen hvpsd 228.8 -47.5 292.0 -41.2
tap 236.5 -41.2 VSS


# local lines
foreach net {SF CLP CLY CLX CLE} {
    set xs [lsort -real $reach($net)]
    hwire m3 $track($net) [lindex $xs 0] [lindex $xs end]
}

# each track runs from its first stub to its last, ports out to the left edge
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set x1 [lindex $xs 0]
    if {$net in {VIN VOUT NW IBFF NB VSS}} {
        set x1 0
    }
    hwire m3 $track($net) $x1 [lindex $xs end]
}

# one flat cell, ports in schematic order
flatten ldo_bff
load ldo_bff
pin VIN 1 m3 0.2 $track(VIN)
pin VOUT 2 m3 0.2 $track(VOUT)
pin NW 3 m3 0.2 $track(NW)
pin IBFF 4 m3 0.2 $track(IBFF)
pin NB 5 m3 0.2 $track(NB)
pin VSS 6 m3 0.2 $track(VSS)
select top cell
puts "ldo_bff bounding box [box values]"
gds write ldo_bff.gds
quit -noprompt
