v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {selector bias} -260 -520 0 0 0.4 0.4 {}
T {well selector} 220 -520 0 0 0.4 0.4 {}
T {well ties} 860 -520 0 0 0.4 0.4 {}
T {clamp from VIN, off until VIN is a few mV above the well} 1700 -520 0 0 0.4 0.4 {}
T {ripple transconductor} 3200 -520 0 0 0.4 0.4 {}
T {CC couples the ripple current into NW} 5600 -520 0 0 0.4 0.4 {}
T {CW couples the well to VIN on fast edges, through MCW} 6560 -600 0 0 0.4 0.4 {}
T {MCW lets go below one threshold of VIN,
so CW cannot drag the well below a VOUT held by its capacitor} 6560 -560 0 0 0.2 0.2 {}
T {0.14 uA from VOUT at 1.2 V,
alive without IBIAS} -300 -200 0 0 0.15 0.15 {}
T {diode for the selector
tails, one to one} 30 148 0 0 0.15 0.15 {}
T {comparator diode on VOUT,
long for matching, wide so
MCB slews SELG fast} 40 -202 0 0 0.15 0.15 {}
T {matches MCA. SELG falls when
VOUT passes VIN. 8 um lifts
SELG within tens of ns as
VIN passes VOUT at 2.3 V/us} 560 -380 0 0 0.15 0.15 {}
T {0.14 uA tail,
matches MNS} 330 40 0 0 0.15 0.15 {}
T {twice MNCA, so SELG
falls in time on a
sagging VOUT without
IBIAS} 350 90 0 0 0.15 0.15 {}
T {1 uA from IBIAS
beside MNCA, since
NW drags NS below
ground on a fast
fall} 196 298 0 0 0.15 0.15 {}
T {1.5 times MNBA,
so SELG rises once
VIN leads by about
15 mV, within
tens of ns} 550 300 0 0 0.15 0.15 {}
T {ties NW to VOUT when the
selector picks VOUT, against
CW on a 2.3 V/us fall. No
wider, as it fights MCL
until SELG rises} 700 -120 0 0 0.15 0.15 {}
T {ties NW to VOUT once VIN is
a threshold below it, where
the selector is too slow} 940 -202 0 0 0.15 0.15 {}
T {DC tie to VIN once VIN leads
VOUT by a threshold,
no bias needed} 1340 -202 0 0 0.15 0.15 {}
T {about 140 kOhm. Meant to let
the injection set the well above
0.4 MHz, but it cannot carry
MPX's 1.2 uA, so the clamp
conducts and holds the well} 1140 180 0 0 0.15 0.15 {}
T {pulls the well up to VIN,
and carries the pass well
current at 30 mA and 3.3 V} 1500 48 0 0 0.15 0.15 {}
T {holds the clamp off once
VOUT leads VIN, wide for
the leakage at -40 C} 1730 -390 0 0 0.15 0.15 {}
T {holds the clamp off while the
selector picks VOUT, or clamp
and selector feed VOUT from VIN
at light load. Weak, so the
rising crossing still clamps} 1855 -140 0 0 0.15 0.15 {}
T {holds CLG a threshold
below CLP, so the clamp
is at its threshold
when CLP is at VIN} 2400 -90 0 0 0.15 0.15 {}
T {1.25 times MPY, trips about
8 mV above the well. Fed
from NW so that MCL stays
off when NW is above VIN} 2340 -390 0 0 0.15 0.15 {}
T {mirror diode of the
clamp comparator} 2580 -202 0 0 0.15 0.15 {}
T {input on VIN,
long for offset} 2130 140 0 0 0.15 0.15 {}
T {input on the well,
matches MNI} 2590 140 0 0 0.15 0.15 {}
T {1 uA tail,
one bias unit} 2320 230 0 0 0.15 0.15 {}
T {second tail unit, 2 uA
in all to slew the
wider clamp gate} 2560 220 0 0 0.15 0.15 {}
T {keeps the clamp alive
without IBIAS, slowly} 2790 335 0 0 0.15 0.15 {}
T {0.3 uA at 2.5 V, none
below a threshold} 3000 -202 0 0 0.15 0.15 {}
T {diode for MNTS,
one to one} 3000 348 0 0 0.15 0.15 {}
T {diode for the 2 uA IBFF} 3340 -202 0 0 0.15 0.15 {}
T {about 3 MOhm, with CF
a 6 kHz corner} 3160 -60 0 0 0.15 0.15 {}
T {CF1 to CF9, about 8 pF in all, holds GF steady at 100 kHz.
Each unit is one ninth of CF} 3400 10 0 0 0.15 0.15 {}
T {0.8 uA, gm sets k - 1} 5540 -202 0 0 0.15 0.15 {}
T {sets DF at DC, 1/gm near
45 kOhm at 0.8 uA} 5540 298 0 0 0.15 0.15 {}
T {CC1 to CC4, about 2.4 pF in all,
each unit one quarter of CC} 5640 140 0 0 0.15 0.15 {}
T {CW1 to CW5, each one fifth
of CW, about 4.7 pF} 6600 140 0 0 0.15 0.15 {}
T {on from a threshold of VIN,
20 uA at 1 V and slow} 7840 -202 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 2 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -320 2 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} 7900 100 0 0 {name=p3 lab=NW}
C {devices/iopin.sym} 3200 -140 2 0 {name=p4 lab=IBFF}
C {devices/ipin.sym} -400 250 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} -400 400 2 0 {name=p6 lab=VSS}
N -400 -400 7820 -400 {lab=VIN}
N -400 400 5520 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MSO model=sg13_hv_pmos w=0.5u l=16u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 -320 20 -320 {lab=VOUT}
N 20 -320 20 -280 {lab=VOUT}
N -20 -250 -100 -250 {lab=VSS}
C {devices/lab_pin.sym} -100 -250 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -250 100 -250 {lab=NW}
C {devices/lab_pin.sym} 100 -250 2 0 {name=l2 sig_type=std_logic lab=NW}
N 20 -220 20 70 {lab=NS}
C {devices/lab_wire.sym} 20 -100 3 0 {name=l3 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNS model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 100 -60 100 {lab=NS}
N -60 100 -60 40 {lab=NS}
N -60 40 20 40 {lab=NS}
N 20 100 20 130 {lab=VSS}
N 20 130 20 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -250 0 1 {name=MCA model=sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 300 -280 300 -320 {lab=VOUT}
C {devices/lab_pin.sym} 300 -320 1 0 {name=l4 sig_type=std_logic lab=VOUT}
N 300 -250 220 -250 {lab=NW}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l5 sig_type=std_logic lab=NW}
N 340 -250 500 -250 {lab=CX}
N 300 -220 300 -30 {lab=CX}
N 300 -180 420 -180 {lab=CX}
N 420 -180 420 -250 {lab=CX}
C {devices/lab_wire.sym} 300 -60 3 0 {name=l6 sig_type=std_logic lab=CX}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -250 0 0 {name=MCB model=sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -280 540 -400 {lab=VIN}
N 540 -250 620 -250 {lab=NW}
C {devices/lab_pin.sym} 620 -250 2 0 {name=l7 sig_type=std_logic lab=NW}
N 540 -220 540 -30 {lab=SELG}
C {devices/lab_wire.sym} 540 -60 3 0 {name=l8 sig_type=std_logic lab=SELG}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 1 {name=MNCA model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 300 0 300 30 {lab=VSS}
N 300 30 300 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNCB model=sg13_hv_nmos w=1u l=5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 0 540 30 {lab=VSS}
N 540 30 540 400 {lab=VSS}
N 340 0 500 0 {lab=NS}
C {devices/lab_wire.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 250 0 0 {name=MNBA model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 180 220 180 -120 {lab=CX}
N 180 -120 300 -120 {lab=CX}
N 140 250 100 250 {lab=NB}
C {devices/lab_pin.sym} 100 250 0 0 {name=l10 sig_type=std_logic lab=NB}
N 180 250 180 280 {lab=VSS}
N 180 280 180 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 250 0 1 {name=MNBB model=sg13_hv_nmos w=3u l=2u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 660 220 660 -120 {lab=SELG}
N 660 -120 540 -120 {lab=SELG}
N 700 250 740 250 {lab=NB}
C {devices/lab_pin.sym} 740 250 2 0 {name=l11 sig_type=std_logic lab=NB}
N 660 250 660 280 {lab=VSS}
N 660 280 660 400 {lab=VSS}
N 540 -150 820 -150 {lab=SELG}
N 820 -150 820 -250 {lab=SELG}
N 820 -250 880 -250 {lab=SELG}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MSEL model=sg13_hv_pmos w=8u l=0.4u ng=4 m=1 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -250 920 -220 {lab=NW}
N 920 -280 920 -330 {lab=VOUT}
N 920 -220 920 -20 {lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MXB model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -250 1120 -220 {lab=NW}
N 1120 -280 1120 -330 {lab=VOUT}
N 1120 -220 1120 -20 {lab=NW}
N 1080 -250 1040 -250 {lab=VIN}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l12 sig_type=std_logic lab=VIN}
N 860 -330 1240 -330 {lab=VOUT}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l13 sig_type=std_logic lab=VOUT}
N 860 -20 1120 -20 {lab=NW}
C {devices/lab_pin.sym} 860 -20 0 0 {name=l14 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MXA model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -250 1240 -250 {lab=VOUT}
N 1240 -250 1240 -330 {lab=VOUT}
N 1320 -280 1320 -400 {lab=VIN}
N 1320 -250 1400 -250 {lab=NW}
C {devices/lab_pin.sym} 1400 -250 2 0 {name=l15 sig_type=std_logic lab=NW}
N 1320 -220 1320 170 {lab=RWT}
C {devices/lab_wire.sym} 1320 0 3 0 {name=l16 sig_type=std_logic lab=RWT}
C {sg13g2_pr/rhigh.sym} 1320 200 0 0 {name=RW model=rhigh w=0.5e-6 l=50e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1320 230 1320 300 {lab=NW}
C {devices/lab_pin.sym} 1320 300 3 0 {name=l17 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 1 {name=MCL model=sg13_hv_pmos w=20u l=0.4u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -30 1720 -400 {lab=VIN}
N 1720 0 1720 30 {lab=NW}
N 1720 30 1720 100 {lab=NW}
C {devices/lab_pin.sym} 1720 100 3 0 {name=l18 sig_type=std_logic lab=NW}
N 1760 0 2300 0 {lab=CLG}
C {devices/lab_wire.sym} 1960 0 0 0 {name=l19 sig_type=std_logic lab=CLG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -200 0 1 {name=MCU model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1840 -170 1840 0 {lab=CLG}
N 1840 -230 1840 -280 {lab=VOUT}
C {devices/lab_pin.sym} 1840 -280 1 0 {name=l20 sig_type=std_logic lab=VOUT}
N 1840 -200 1780 -200 {lab=NW}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l21 sig_type=std_logic lab=NW}
N 1880 -200 1920 -200 {lab=VIN}
C {devices/lab_pin.sym} 1920 -200 2 0 {name=l22 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=MCK model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2080 -200 2040 -200 {lab=SELG}
C {devices/lab_pin.sym} 2040 -200 0 0 {name=l23 sig_type=std_logic lab=SELG}
N 2120 -200 2120 -230 {lab=NW}
N 2120 -230 2120 -280 {lab=NW}
C {devices/lab_pin.sym} 2120 -280 1 0 {name=l24 sig_type=std_logic lab=NW}
N 2120 -170 2120 0 {lab=CLG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -250 0 1 {name=MPX model=sg13_hv_pmos w=2.5u l=1u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2300 -250 2300 -280 {lab=NW}
N 2300 -280 2300 -330 {lab=NW}
C {devices/lab_pin.sym} 2300 -330 1 0 {name=l25 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -250 0 0 {name=MPY model=sg13_hv_pmos w=2u l=1u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2540 -250 2540 -280 {lab=VIN}
N 2540 -280 2540 -400 {lab=VIN}
N 2340 -250 2500 -250 {lab=CLY}
N 2540 -180 2420 -180 {lab=CLY}
N 2420 -180 2420 -250 {lab=CLY}
N 2540 -220 2540 70 {lab=CLY}
C {devices/lab_wire.sym} 2540 -60 3 0 {name=l26 sig_type=std_logic lab=CLY}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -100 0 1 {name=MPD model=sg13_hv_pmos w=16u l=0.4u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2300 -220 2300 -130 {lab=CLP}
C {devices/lab_wire.sym} 2300 -160 3 0 {name=l27 sig_type=std_logic lab=CLP}
N 2300 -100 2220 -100 {lab=NW}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l28 sig_type=std_logic lab=NW}
N 2340 -100 2380 -100 {lab=CLG}
N 2380 -100 2380 -40 {lab=CLG}
N 2380 -40 2300 -40 {lab=CLG}
N 2300 -70 2300 70 {lab=CLG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 100 0 0 {name=MNI model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2260 100 2220 100 {lab=VIN}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l29 sig_type=std_logic lab=VIN}
N 2300 100 2370 100 {lab=VSS}
C {devices/lab_pin.sym} 2370 100 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 2300 130 2300 200 {lab=CLS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 100 0 1 {name=MNW model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2540 100 2470 100 {lab=VSS}
C {devices/lab_pin.sym} 2470 100 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 2580 100 2620 100 {lab=NW}
C {devices/lab_pin.sym} 2620 100 2 0 {name=l32 sig_type=std_logic lab=NW}
N 2540 130 2540 200 {lab=CLS}
N 2300 200 2740 200 {lab=CLS}
C {devices/lab_wire.sym} 2420 200 0 0 {name=l33 sig_type=std_logic lab=CLS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 320 0 0 {name=MNT model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2300 290 2300 200 {lab=CLS}
N 2260 320 2220 320 {lab=NB}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l34 sig_type=std_logic lab=NB}
N 2300 320 2300 350 {lab=VSS}
N 2300 350 2300 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 320 0 0 {name=MNTB model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2540 290 2540 200 {lab=CLS}
N 2500 320 2460 320 {lab=NB}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l35 sig_type=std_logic lab=NB}
N 2540 320 2540 350 {lab=VSS}
N 2540 350 2540 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 320 0 1 {name=MNTS model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2740 290 2740 200 {lab=CLS}
N 2740 320 2740 350 {lab=VSS}
N 2740 350 2740 400 {lab=VSS}
N 2780 320 2940 320 {lab=NSI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 320 0 0 {name=MNSI model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2980 260 2860 260 {lab=NSI}
N 2860 260 2860 320 {lab=NSI}
N 2980 320 2980 350 {lab=VSS}
N 2980 350 2980 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -250 0 0 {name=MSI model=sg13_hv_pmos w=0.5u l=80u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2980 -250 2980 -280 {lab=VIN}
N 2980 -280 2980 -400 {lab=VIN}
N 2940 -250 2900 -250 {lab=VSS}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 2980 -220 2980 290 {lab=NSI}
C {devices/lab_wire.sym} 2980 0 3 0 {name=l37 sig_type=std_logic lab=NSI}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -250 0 0 {name=MREF model=sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 -250 3320 -280 {lab=VIN}
N 3320 -280 3320 -400 {lab=VIN}
N 3280 -250 3240 -250 {lab=IBFF}
N 3240 -250 3240 -180 {lab=IBFF}
N 3240 -180 3320 -180 {lab=IBFF}
N 3320 -220 3320 -130 {lab=IBFF}
N 3200 -140 3320 -140 {lab=IBFF}
C {sg13g2_pr/rhigh.sym} 3320 -100 0 0 {name=RF model=rhigh w=0.5e-6 l=1000e-6 b=0 m=1 body=VSS spiceprefix=X}
N 3320 -70 3320 60 {lab=GF}
N 3320 60 5440 60 {lab=GF}
C {devices/lab_wire.sym} 3360 60 0 0 {name=l38 sig_type=std_logic lab=GF}
C {sg13g2_pr/cap_cmim.sym} 3400 120 0 0 {name=CF1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3400 90 3400 60 {lab=GF}
N 3400 150 3400 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3640 120 0 0 {name=CF2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3640 90 3640 60 {lab=GF}
N 3640 150 3640 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3880 120 0 0 {name=CF3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3880 90 3880 60 {lab=GF}
N 3880 150 3880 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4120 120 0 0 {name=CF4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 4120 90 4120 60 {lab=GF}
N 4120 150 4120 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4360 120 0 0 {name=CF5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 4360 90 4360 60 {lab=GF}
N 4360 150 4360 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4600 120 0 0 {name=CF6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 4600 90 4600 60 {lab=GF}
N 4600 150 4600 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4840 120 0 0 {name=CF7 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 4840 90 4840 60 {lab=GF}
N 4840 150 4840 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5080 120 0 0 {name=CF8 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 5080 90 5080 60 {lab=GF}
N 5080 150 5080 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5320 120 0 0 {name=CF9 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 5320 90 5320 60 {lab=GF}
N 5320 150 5320 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -250 0 0 {name=MF model=sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5520 -250 5520 -280 {lab=VIN}
N 5520 -280 5520 -400 {lab=VIN}
N 5480 -250 5440 -250 {lab=GF}
N 5440 -250 5440 60 {lab=GF}
N 5520 -220 5520 220 {lab=DF}
C {devices/lab_wire.sym} 5520 -160 3 0 {name=l39 sig_type=std_logic lab=DF}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 250 0 0 {name=MDF model=sg13_hv_nmos w=1u l=4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5480 250 5460 250 {lab=DF}
N 5460 250 5460 180 {lab=DF}
N 5460 180 5520 180 {lab=DF}
N 5520 250 5520 280 {lab=VSS}
N 5520 280 5520 400 {lab=VSS}
N 5520 -100 6360 -100 {lab=DF}
C {sg13g2_pr/cap_cmim.sym} 5640 0 0 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 5640 -30 5640 -100 {lab=DF}
N 5640 30 5640 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 5880 0 0 0 {name=CC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 5880 -30 5880 -100 {lab=DF}
N 5880 30 5880 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6120 0 0 0 {name=CC3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 6120 -30 6120 -100 {lab=DF}
N 6120 30 6120 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6360 0 0 0 {name=CC4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 6360 -30 6360 -100 {lab=DF}
N 6360 30 6360 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6600 0 0 0 {name=CW1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 6600 -30 6600 -100 {lab=CWB}
N 6600 30 6600 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6840 0 0 0 {name=CW2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 6840 -30 6840 -100 {lab=CWB}
N 6840 30 6840 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7080 0 0 0 {name=CW3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7080 -30 7080 -100 {lab=CWB}
N 7080 30 7080 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7320 0 0 0 {name=CW4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7320 -30 7320 -100 {lab=CWB}
N 7320 30 7320 100 {lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7560 0 0 0 {name=CW5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7560 -30 7560 -100 {lab=CWB}
N 7560 30 7560 100 {lab=NW}
N 5640 100 7900 100 {lab=NW}
N 6600 -100 7820 -100 {lab=CWB}
C {devices/lab_wire.sym} 7700 -100 0 0 {name=l40 sig_type=std_logic lab=CWB}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 -250 0 0 {name=MCW model=sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 7820 -250 7820 -280 {lab=VIN}
N 7820 -280 7820 -400 {lab=VIN}
N 7820 -220 7820 -100 {lab=CWB}
N 7780 -250 7740 -250 {lab=VSS}
C {devices/lab_pin.sym} 7740 -250 0 0 {name=l41 sig_type=std_logic lab=VSS}
