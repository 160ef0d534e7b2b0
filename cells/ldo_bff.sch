v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {selector bias} -260 -520 0 0 0.4 0.4 {}
T {well selector} 220 -520 0 0 0.4 0.4 {}
T {well ties} 860 -520 0 0 0.4 0.4 {}
T {clamp from VIN, off at rest with its gate at VIN} 1700 -520 0 0 0.4 0.4 {}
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
CW on a 2.3 V/us fall, and takes
the well back from a clamp that
fired near 1 V} 700 -120 0 0 0.15 0.15 {}
T {ties NW to VOUT once VIN is
a threshold below it, where
the selector is too slow} 940 -202 0 0 0.15 0.15 {}
T {DC tie to VIN while the selector
picks VIN. Its gate is XG, SELG
inverted down to NS, so it is on at
1.6 V in the cold, where a gate on
VOUT left it in weak inversion and
the well floated onto the clamp's
trip. 1/0.4: well under RW there,
and weak once VIN nears VOUT with
the bias gone} 1340 -202 0 0 0.15 0.15 {}
T {about 220 kOhm, a third of the
well's admittance at 100 kHz. It
carries the injection's slow drift
after an input ramp within 5 mV,
so the clamp stays off at rest} 1140 180 0 0 0.15 0.15 {}
T {pulls the well up to VIN,
and carries the pass well
current at 30 mA and 3.3 V} 1500 48 0 0 0.15 0.15 {}
T {holds the clamp off once
VOUT leads VIN, wide for
the leakage at -40 C} 1730 -390 0 0 0.15 0.15 {}
T {1.125 times MPY, so CLP rests
at VIN and the comparator trips
with the well 8 to 11 mV under
VIN. Fed from VIN, so the
sensing draws nothing from NW} 2340 -390 0 0 0.15 0.15 {}
T {mirror diode of the
clamp comparator} 2580 -202 0 0 0.15 0.15 {}
T {input on VIN, 36 um2 for
3 sigma near 5 mV, W/L 1.8
for gm and headroom at 1.6 V} 2130 140 0 0 0.15 0.15 {}
T {input on the well,
matches MNI} 2590 140 0 0 0.15 0.15 {}
T {1 uA tail,
one bias unit} 2320 230 0 0 0.15 0.15 {}
T {second tail unit} 2560 220 0 0 0.15 0.15 {}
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
T {long, so its 1/gm against
MF's gm gives k - 1 near
0.3 at 2.5 V} 5540 298 0 0 0.15 0.15 {}
T {CC1 to CC6, about 3.6 pF in all,
each unit one sixth of CC} 5640 140 0 0 0.15 0.15 {}
T {CW1 to CW10, each one tenth of CW,
about 9.4 pF. It also holds NW within
50 mV when the pass gate falls 1.5 V
in 100 ns on an output short} 6600 140 0 0 0.15 0.15 {}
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
N 860 -330 1120 -330 {lab=VOUT}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l13 sig_type=std_logic lab=VOUT}
N 860 -20 1120 -20 {lab=NW}
C {devices/lab_pin.sym} 860 -20 0 0 {name=l14 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MXA model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=lxg1 sig_type=std_logic lab=XG}
N 1320 -280 1320 -400 {lab=VIN}
N 1320 -250 1400 -250 {lab=NW}
C {devices/lab_pin.sym} 1400 -250 2 0 {name=l15 sig_type=std_logic lab=NW}
N 1320 -220 1320 170 {lab=RWT}
C {devices/lab_wire.sym} 1320 0 3 0 {name=l16 sig_type=std_logic lab=RWT}
C {sg13g2_pr/rhigh.sym} 1320 200 0 0 {name=RW model=rhigh w=0.5e-6 l=80e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1320 230 1320 300 {lab=NW}
C {devices/lab_pin.sym} 1320 300 3 0 {name=l17 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 1 {name=MCL model=sg13_hv_pmos w=20u l=0.4u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -30 1720 -400 {lab=VIN}
N 1720 0 1720 30 {lab=NW}
N 1720 30 1720 100 {lab=NW}
C {devices/lab_pin.sym} 1720 100 3 0 {name=l18 sig_type=std_logic lab=NW}
N 1760 0 2000 0 {lab=CLG}
C {devices/lab_wire.sym} 1960 0 0 0 {name=l19 sig_type=std_logic lab=CLG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -200 0 1 {name=MCU model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1840 -170 1840 0 {lab=CLG}
N 1840 -230 1840 -280 {lab=VOUT}
C {devices/lab_pin.sym} 1840 -280 1 0 {name=l20 sig_type=std_logic lab=VOUT}
N 1840 -200 1780 -200 {lab=NW}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l21 sig_type=std_logic lab=NW}
N 1880 -200 1920 -200 {lab=VIN}
C {devices/lab_pin.sym} 1920 -200 2 0 {name=l22 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -250 0 1 {name=MPX model=sg13_hv_pmos w=4.5u l=1u ng=1 m=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2300 -250 2300 -280 {lab=VIN}
N 2300 -280 2300 -330 {lab=VIN}
C {devices/lab_pin.sym} 2300 -330 1 0 {name=l25 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -250 0 0 {name=MPY model=sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2540 -250 2540 -280 {lab=VIN}
N 2540 -280 2540 -400 {lab=VIN}
N 2340 -250 2500 -250 {lab=CLY}
N 2540 -180 2420 -180 {lab=CLY}
N 2420 -180 2420 -250 {lab=CLY}
N 2540 -220 2540 70 {lab=CLY}
C {devices/lab_wire.sym} 2540 -60 3 0 {name=l26 sig_type=std_logic lab=CLY}
N 2300 -220 2300 70 {lab=CLP}
C {devices/lab_wire.sym} 2300 -160 3 0 {name=l27 sig_type=std_logic lab=CLP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 100 0 0 {name=MNI model=sg13_hv_nmos w=8u l=4.5u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2260 100 2220 100 {lab=VIN}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l29 sig_type=std_logic lab=VIN}
N 2300 100 2370 100 {lab=VSS}
C {devices/lab_pin.sym} 2370 100 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 2300 130 2300 200 {lab=CLS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 100 0 1 {name=MNW model=sg13_hv_nmos w=8u l=4.5u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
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
N 5520 -250 5580 -250 {lab=VIN}
C {devices/lab_pin.sym} 5580 -250 2 0 {name=l43 sig_type=std_logic lab=VIN}
N 5520 -280 5520 -340 {lab=SF}
C {devices/lab_wire.sym} 5520 -310 3 0 {name=l44 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 5520 -340 1 0 {name=l45 sig_type=std_logic lab=SF}
N 5480 -250 5440 -250 {lab=GF}
N 5440 -250 5440 60 {lab=GF}
N 5520 -220 5520 220 {lab=DF}
C {devices/lab_wire.sym} 5520 -160 3 0 {name=l39 sig_type=std_logic lab=DF}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 250 0 0 {name=MDF model=sg13_hv_nmos w=1u l=36u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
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
T {clamp driver: CLG sits at VIN at rest and falls to VSS when the comparator trips} 8000 -520 0 0 0.4 0.4 {}
T {caps MF at twice its 0.8 uA, so
an input step or ramp cannot leave
DF far up for the tens of us GF
needs. Its Vds costs some of MF's
gain, which MDF's length restores} 5360 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -700 0 0 {name=MFC model=sg13_hv_pmos w=8u l=1u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5320 -700 5320 -730 {lab=VIN}
N 5320 -730 5320 -770 {lab=VIN}
C {devices/lab_pin.sym} 5320 -770 1 0 {name=l46 sig_type=std_logic lab=VIN}
N 5280 -700 5220 -700 {lab=IBFF}
C {devices/lab_pin.sym} 5220 -700 0 0 {name=l47 sig_type=std_logic lab=IBFF}
N 5320 -670 5320 -600 {lab=SF}
C {devices/lab_wire.sym} 5320 -640 3 0 {name=l48 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 5320 -600 3 0 {name=l49 sig_type=std_logic lab=SF}
T {small, fires once CLP
falls near CLY} 8240 -202 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8200 -250 0 0 {name=MCI model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8220 -250 8220 -280 {lab=VIN}
N 8220 -280 8220 -320 {lab=VIN}
C {devices/lab_pin.sym} 8220 -320 1 0 {name=l50 sig_type=std_logic lab=VIN}
N 8180 -250 8120 -250 {lab=CLP}
C {devices/lab_pin.sym} 8120 -250 0 0 {name=l51 sig_type=std_logic lab=CLP}
N 8220 -220 8220 -100 {lab=CLX}
C {devices/lab_wire.sym} 8220 -160 3 0 {name=l52 sig_type=std_logic lab=CLX}
N 8220 -100 8580 -100 {lab=CLX}
T {0.25 uA from IBIAS holds
CLX low at rest} 8240 48 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8200 0 0 0 {name=MNX model=sg13_hv_nmos w=0.5u l=4u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8220 -30 8220 -100 {lab=CLX}
N 8180 0 8120 0 {lab=NB}
C {devices/lab_pin.sym} 8120 0 0 0 {name=l53 sig_type=std_logic lab=NB}
N 8220 0 8220 30 {lab=VSS}
N 8220 30 8220 80 {lab=VSS}
C {devices/lab_pin.sym} 8220 80 3 0 {name=l54 sig_type=std_logic lab=VSS}
T {holds CLX low
without IBIAS} 8440 48 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 0 0 0 {name=MNXS model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8420 -30 8420 -100 {lab=CLX}
N 8380 0 8340 0 {lab=NSI}
C {devices/lab_pin.sym} 8340 0 0 0 {name=l55 sig_type=std_logic lab=NSI}
N 8420 0 8420 30 {lab=VSS}
N 8420 30 8420 80 {lab=VSS}
C {devices/lab_pin.sym} 8420 80 3 0 {name=l56 sig_type=std_logic lab=VSS}
T {pulls CLG to VSS within a few
ns. No wider, as a sharper edge
stalls the simulator's time step} 8660 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8600 0 0 0 {name=MCD model=sg13_hv_nmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8580 0 8580 -100 {lab=CLX}
N 8620 -30 8620 -70 {lab=CLG}
C {devices/lab_pin.sym} 8620 -70 1 0 {name=l57 sig_type=std_logic lab=CLG}
N 8620 0 8680 0 {lab=VSS}
C {devices/lab_pin.sym} 8680 0 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 8620 30 8620 170 {lab=CLE}
C {devices/lab_wire.sym} 8620 100 3 0 {name=l59 sig_type=std_logic lab=CLE}
T {lets the clamp fire only while the
selector picks VIN, since the comparator
has no headroom near 1 V and would tie
NW to a VIN under VOUT. It also keeps
clamp and selector from feeding VOUT
from VIN through the well at light
load. Small, as SELG must stay fast} 8660 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8600 200 0 0 {name=MCE model=sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8580 200 8520 200 {lab=SELG}
C {devices/lab_pin.sym} 8520 200 0 0 {name=l60 sig_type=std_logic lab=SELG}
N 8620 200 8620 230 {lab=VSS}
N 8620 230 8620 280 {lab=VSS}
C {devices/lab_pin.sym} 8620 280 3 0 {name=l61 sig_type=std_logic lab=VSS}
T {weak pull-up, CLG at VIN
with no current at rest} 8840 -202 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8800 -250 0 0 {name=MCR model=sg13_hv_pmos w=0.5u l=16u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8820 -250 8820 -280 {lab=VIN}
N 8820 -280 8820 -320 {lab=VIN}
C {devices/lab_pin.sym} 8820 -320 1 0 {name=l62 sig_type=std_logic lab=VIN}
N 8780 -250 8740 -250 {lab=VSS}
C {devices/lab_pin.sym} 8740 -250 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 8820 -220 8820 -150 {lab=CLG}
C {devices/lab_pin.sym} 8820 -150 3 0 {name=l64 sig_type=std_logic lab=CLG}
T {third tail unit, 0.9 uA, so the
driver adds under 1 uA in all. A
faster trip on fast edges} 8240 448 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8200 400 0 0 {name=MNT2 model=sg13_hv_nmos w=1.8u l=2u ng=1 m=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 8220 370 8220 330 {lab=CLS}
C {devices/lab_pin.sym} 8220 330 1 0 {name=l67 sig_type=std_logic lab=CLS}
N 8180 400 8120 400 {lab=NB}
C {devices/lab_pin.sym} 8120 400 0 0 {name=l68 sig_type=std_logic lab=NB}
N 8220 400 8220 430 {lab=VSS}
N 8220 430 8220 480 {lab=VSS}
C {devices/lab_pin.sym} 8220 480 3 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6600 320 0 0 {name=CW6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 6600 290 6600 250 {lab=CWB}
C {devices/lab_pin.sym} 6600 250 1 0 {name=l70 sig_type=std_logic lab=CWB}
N 6600 350 6600 390 {lab=NW}
C {devices/lab_pin.sym} 6600 390 3 0 {name=l71 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6840 320 0 0 {name=CW7 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 6840 290 6840 250 {lab=CWB}
C {devices/lab_pin.sym} 6840 250 1 0 {name=l74 sig_type=std_logic lab=CWB}
N 6840 350 6840 390 {lab=NW}
C {devices/lab_pin.sym} 6840 390 3 0 {name=l75 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7080 320 0 0 {name=CW8 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7080 290 7080 250 {lab=CWB}
C {devices/lab_pin.sym} 7080 250 1 0 {name=l78 sig_type=std_logic lab=CWB}
N 7080 350 7080 390 {lab=NW}
C {devices/lab_pin.sym} 7080 390 3 0 {name=l79 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7320 320 0 0 {name=CW9 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7320 290 7320 250 {lab=CWB}
C {devices/lab_pin.sym} 7320 250 1 0 {name=l82 sig_type=std_logic lab=CWB}
N 7320 350 7320 390 {lab=NW}
C {devices/lab_pin.sym} 7320 390 3 0 {name=l83 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 7560 320 0 0 {name=CW10 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 7560 290 7560 250 {lab=CWB}
C {devices/lab_pin.sym} 7560 250 1 0 {name=l86 sig_type=std_logic lab=CWB}
N 7560 350 7560 390 {lab=NW}
C {devices/lab_pin.sym} 7560 390 3 0 {name=l87 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 5760 320 0 0 {name=CC5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 5760 290 5760 250 {lab=DF}
C {devices/lab_pin.sym} 5760 250 1 0 {name=l90 sig_type=std_logic lab=DF}
N 5760 350 5760 390 {lab=NW}
C {devices/lab_pin.sym} 5760 390 3 0 {name=l91 sig_type=std_logic lab=NW}
C {sg13g2_pr/cap_cmim.sym} 6000 320 0 0 {name=CC6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 6000 290 6000 250 {lab=DF}
C {devices/lab_pin.sym} 6000 250 1 0 {name=l92 sig_type=std_logic lab=DF}
N 6000 350 6000 390 {lab=NW}
C {devices/lab_pin.sym} 6000 390 3 0 {name=l93 sig_type=std_logic lab=NW}
T {pulls CLG up to the well while the
selector picks VOUT, so a clamp that
fired near 1 V lets go as VIN falls
under VOUT. Small, as SELG must stay
fast} 1855 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=MCK model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2080 -200 2040 -200 {lab=SELG}
C {devices/lab_pin.sym} 2040 -200 0 0 {name=l23 sig_type=std_logic lab=SELG}
N 2120 -200 2120 -230 {lab=NW}
N 2120 -230 2120 -280 {lab=NW}
C {devices/lab_pin.sym} 2120 -280 1 0 {name=l24 sig_type=std_logic lab=NW}
N 2120 -170 2120 -120 {lab=CLG}
C {devices/lab_pin.sym} 2120 -120 3 0 {name=l42 sig_type=std_logic lab=CLG}
T {MXP 1/0.4 and MXN 1/1 invert SELG
for MXA's gate. Small, as SELG must
stay fast; no current at rest. MXP
sits in the well beside MXA, its body
on NW. MXN pulls XG down to NS, one
NMOS threshold fed from VOUT, not to
VSS: with IBIAS cut SELG falls late
at 0.6 V, and a gate at VSS kept MXA
on into the crossing (84 mV forward
on startup_nobias at tt, 40 mV now)} 1420 -880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -800 0 0 {name=MXP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MXN model=sg13_hv_nmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -830 1320 -860 {lab=VIN}
C {devices/lab_pin.sym} 1320 -860 1 0 {name=lxg2 sig_type=std_logic lab=VIN}
N 1320 -800 1360 -800 {lab=NW}
C {devices/lab_pin.sym} 1360 -800 2 0 {name=lxg3 sig_type=std_logic lab=NW}
N 1320 -770 1320 -730 {lab=XG}
N 1320 -750 1400 -750 {lab=XG}
C {devices/lab_pin.sym} 1400 -750 2 0 {name=lxg4 sig_type=std_logic lab=XG}
N 1320 -670 1320 -640 {lab=NS}
C {devices/lab_pin.sym} 1320 -640 3 0 {name=lxg5 sig_type=std_logic lab=NS}
N 1320 -700 1360 -700 {lab=VSS}
C {devices/lab_pin.sym} 1360 -700 2 0 {name=lxg6 sig_type=std_logic lab=VSS}
N 1280 -800 1240 -800 {lab=SELG}
N 1240 -800 1240 -700 {lab=SELG}
N 1240 -700 1280 -700 {lab=SELG}
N 1200 -750 1240 -750 {lab=SELG}
C {devices/lab_pin.sym} 1200 -750 0 0 {name=lxg7 sig_type=std_logic lab=SELG}
