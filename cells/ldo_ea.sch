v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_ea.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
N -400 40 -360 40 {lab=VREF}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=VREF}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=FB}
N -400 80 -360 80 {lab=FB}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=FB}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=GATE}
N -400 120 -360 120 {lab=GATE}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=GATE}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=NB}
N -400 160 -360 160 {lab=NB}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=NB}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=SL}
N -400 200 -360 200 {lab=SL}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=SL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
N -400 240 -360 240 {lab=VSS}
C {devices/lab_pin.sym} -360 240 2 0 {name=l_p7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTAIL model=sg13_hv_nmos w=12u l=2u ng=6 m=1 as=2.88e-12 ad=2.28e-12 ps=1.888e-05 pd=1.428e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 60 -30 {lab=TAIL}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
N -20 0 -60 0 {lab=NB}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=NB}
N 20 30 60 30 {lab=VSS}
C {devices/lab_pin.sym} 60 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {6 uA, six times the 2/2 bias diode} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M1A model=sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 -30 480 -30 {lab=DA}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=DA}
N 400 0 360 0 {lab=VREF}
C {devices/lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=VREF}
N 440 30 480 30 {lab=TAIL}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
N 440 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {80/2 pair: weak inversion at 3 uA, so the loads and the turn-round refer less offset to the input} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M1B model=sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 900 -30 {lab=DB}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=DB}
N 820 0 780 0 {lab=FB}
C {devices/lab_pin.sym} 780 0 2 0 {name=l10 sig_type=std_logic lab=FB}
N 860 30 900 30 {lab=TAIL}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
N 860 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches M1A} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPA model=sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 30 1320 30 {lab=DA}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l13 sig_type=std_logic lab=DA}
N 1240 0 1200 0 {lab=DA}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l14 sig_type=std_logic lab=DA}
N 1280 -30 1320 -30 {lab=VIN}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l15 sig_type=std_logic lab=VIN}
N 1280 0 1320 0 {lab=VIN}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=VIN}
T {load diode, the unit finger of the mirror; W/L of 4 keeps DA high enough that the pair still steers in dropout} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPA2 model=sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 30 1740 30 {lab=V1}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l17 sig_type=std_logic lab=V1}
N 1660 0 1620 0 {lab=DA}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l18 sig_type=std_logic lab=DA}
N 1700 -30 1740 -30 {lab=VIN}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l19 sig_type=std_logic lab=VIN}
N 1700 0 1740 0 {lab=VIN}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 sig_type=std_logic lab=VIN}
T {B = 2 into V1, two units} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPB model=sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 30 2160 30 {lab=DB}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l21 sig_type=std_logic lab=DB}
N 2080 0 2040 0 {lab=DB}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l22 sig_type=std_logic lab=DB}
N 2120 -30 2160 -30 {lab=VIN}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l23 sig_type=std_logic lab=VIN}
N 2120 0 2160 0 {lab=VIN}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {load diode, matches MPA} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPB2 model=sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 330 60 330 {lab=DN}
C {devices/lab_pin.sym} 60 330 0 0 {name=l25 sig_type=std_logic lab=DN}
N -20 300 -60 300 {lab=DB}
C {devices/lab_pin.sym} -60 300 2 0 {name=l26 sig_type=std_logic lab=DB}
N 20 270 60 270 {lab=VIN}
C {devices/lab_pin.sym} 60 270 0 0 {name=l27 sig_type=std_logic lab=VIN}
N 20 300 60 300 {lab=VIN}
C {devices/lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=VIN}
T {B = 2 into the turn-round} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MND model=sg13_hv_nmos w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 270 480 270 {lab=DN}
C {devices/lab_pin.sym} 480 270 0 0 {name=l29 sig_type=std_logic lab=DN}
N 400 300 360 300 {lab=DN}
C {devices/lab_pin.sym} 360 300 2 0 {name=l30 sig_type=std_logic lab=DN}
N 440 330 480 330 {lab=VSS}
C {devices/lab_pin.sym} 480 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 440 300 480 300 {lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {turn-round diode at 6 uA, the density of M2 at 2 uA (the 1 mA point), so V1 balances at M2's Vgs there} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MN2 model=sg13_hv_nmos w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 270 900 270 {lab=V1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l33 sig_type=std_logic lab=V1}
N 820 300 780 300 {lab=DN}
C {devices/lab_pin.sym} 780 300 2 0 {name=l34 sig_type=std_logic lab=DN}
N 860 330 900 330 {lab=VSS}
C {devices/lab_pin.sym} 900 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 860 300 900 300 {lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1:1 with MND; with the pair it sets most of the offset, so it is wide} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=R1 model=rppd w=0.5e-6 l=1200e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 270 1260 230 {lab=V1}
C {devices/lab_pin.sym} 1260 230 3 0 {name=l37 sig_type=std_logic lab=V1}
N 1260 330 1260 370 {lab=DN}
C {devices/lab_pin.sym} 1260 370 1 0 {name=l38 sig_type=std_logic lab=DN}
T {about 600 kOhm: with the wider pair it keeps the stage gain and lifts the V1 pole; rppd for its flat temperature coefficient} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=M2 model=sg13_hv_nmos w=40u l=0.5u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 270 1740 270 {lab=GATE}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l39 sig_type=std_logic lab=GATE}
N 1660 300 1620 300 {lab=V1}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l40 sig_type=std_logic lab=V1}
N 1700 330 1740 330 {lab=SL}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l41 sig_type=std_logic lab=SL}
N 1700 300 1740 300 {lab=VSS}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.2 to 20 uA into the 1:500 pass mirror, near weak inversion at light load} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MPH model=sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 330 2160 330 {lab=SH}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l43 sig_type=std_logic lab=SH}
N 2080 300 2040 300 {lab=DA}
C {devices/lab_pin.sym} 2040 300 2 0 {name=l44 sig_type=std_logic lab=DA}
N 2120 270 2160 270 {lab=VIN}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l45 sig_type=std_logic lab=VIN}
N 2120 300 2160 300 {lab=VIN}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l46 sig_type=std_logic lab=VIN}
T {1.5 uA, half of side A, holds SH up} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSH model=sg13_hv_nmos w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 60 570 {lab=SH}
C {devices/lab_pin.sym} 60 570 0 0 {name=l47 sig_type=std_logic lab=SH}
N -20 600 -60 600 {lab=SH}
C {devices/lab_pin.sym} -60 600 2 0 {name=l48 sig_type=std_logic lab=SH}
N 20 630 60 630 {lab=SL}
C {devices/lab_pin.sym} 60 630 0 0 {name=l49 sig_type=std_logic lab=SL}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {lifts the helper source a Vgs} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MH model=sg13_hv_nmos w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 570 480 570 {lab=GATE}
C {devices/lab_pin.sym} 480 570 0 0 {name=l51 sig_type=std_logic lab=GATE}
N 400 600 360 600 {lab=V1}
C {devices/lab_pin.sym} 360 600 2 0 {name=l52 sig_type=std_logic lab=V1}
N 440 630 480 630 {lab=SH}
C {devices/lab_pin.sym} 480 630 0 0 {name=l53 sig_type=std_logic lab=SH}
N 440 600 480 600 {lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {pull-down helper, on only when V1 leaves its range; small to keep V1 light} 380 690 0 0 0.2 0.2 {}
