v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_comp.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INP}
N -400 40 -360 40 {lab=INP}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=INP}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INN}
N -400 80 -360 80 {lab=INN}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=INN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ICMP}
N -400 120 -360 120 {lab=ICMP}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=ICMP}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TM_EN}
N -400 160 -360 160 {lab=TM_EN}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=TM_EN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUT}
N -400 200 -360 200 {lab=OUT}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=DVDD}
N -400 240 -360 240 {lab=DVDD}
C {devices/lab_pin.sym} -360 240 2 0 {name=l_p7 sig_type=std_logic lab=DVDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
N -400 280 -360 280 {lab=VSS}
C {devices/lab_pin.sym} -360 280 2 0 {name=l_p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBIAS model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 60 -30 {lab=ICMP}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=ICMP}
N -20 0 -60 0 {lab=ICMP}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=ICMP}
N 20 30 60 30 {lab=VSS}
C {devices/lab_pin.sym} 60 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {2 uA diode} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MTAIL model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 -30 480 -30 {lab=TAIL}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
N 400 0 360 0 {lab=ICMP}
C {devices/lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=ICMP}
N 440 30 480 30 {lab=VSS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2 uA tail} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MOFF model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 900 -30 {lab=ICMP}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=ICMP}
N 820 0 780 0 {lab=TM_B}
C {devices/lab_pin.sym} 780 0 2 0 {name=l10 sig_type=std_logic lab=TM_B}
N 860 30 900 30 {lab=VSS}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 860 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {holds the bias at VSS with TM_EN low} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MINP model=sg13_hv_nmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -30 1320 -30 {lab=P1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l13 sig_type=std_logic lab=P1}
N 1240 0 1200 0 {lab=INP}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l14 sig_type=std_logic lab=INP}
N 1280 30 1320 30 {lab=TAIL}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
N 1280 0 1320 0 {lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {weak inversion near 1.0 V common mode, 176 um2, about 1 mV of trip sigma at VOUT} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MINN model=sg13_hv_nmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=P2}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 sig_type=std_logic lab=P2}
N 1660 0 1620 0 {lab=INN}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l18 sig_type=std_logic lab=INN}
N 1700 30 1740 30 {lab=TAIL}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MINP} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MD1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 30 2160 30 {lab=P1}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l21 sig_type=std_logic lab=P1}
N 2080 0 2040 0 {lab=P1}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l22 sig_type=std_logic lab=P1}
N 2120 -30 2160 -30 {lab=VIN}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l23 sig_type=std_logic lab=VIN}
N 2120 0 2160 0 {lab=VIN}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {diode load, as large as the pair} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MD2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 330 60 330 {lab=P2}
C {devices/lab_pin.sym} 60 330 0 0 {name=l25 sig_type=std_logic lab=P2}
N -20 300 -60 300 {lab=P2}
C {devices/lab_pin.sym} -60 300 2 0 {name=l26 sig_type=std_logic lab=P2}
N 20 270 60 270 {lab=VIN}
C {devices/lab_pin.sym} 60 270 0 0 {name=l27 sig_type=std_logic lab=VIN}
N 20 300 60 300 {lab=VIN}
C {devices/lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=VIN}
T {diode load, as large as the pair} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MX1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 330 480 330 {lab=P1}
C {devices/lab_pin.sym} 480 330 0 0 {name=l29 sig_type=std_logic lab=P1}
N 400 300 360 300 {lab=P2}
C {devices/lab_pin.sym} 360 300 2 0 {name=l30 sig_type=std_logic lab=P2}
N 440 270 480 270 {lab=VIN}
C {devices/lab_pin.sym} 480 270 0 0 {name=l31 sig_type=std_logic lab=VIN}
N 440 300 480 300 {lab=VIN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l32 sig_type=std_logic lab=VIN}
T {cross-coupled, equal to the diode; the hysteresis comes from the latch delay on a slow ramp} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=MX2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 330 900 330 {lab=P2}
C {devices/lab_pin.sym} 900 330 0 0 {name=l33 sig_type=std_logic lab=P2}
N 820 300 780 300 {lab=P1}
C {devices/lab_pin.sym} 780 300 2 0 {name=l34 sig_type=std_logic lab=P1}
N 860 270 900 270 {lab=VIN}
C {devices/lab_pin.sym} 900 270 0 0 {name=l35 sig_type=std_logic lab=VIN}
N 860 300 900 300 {lab=VIN}
C {devices/lab_pin.sym} 900 300 0 0 {name=l36 sig_type=std_logic lab=VIN}
T {cross-coupled, equal to the diode; the hysteresis comes from the latch delay on a slow ramp} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MO1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 330 1320 330 {lab=Q}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l37 sig_type=std_logic lab=Q}
N 1240 300 1200 300 {lab=P2}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l38 sig_type=std_logic lab=P2}
N 1280 270 1320 270 {lab=VIN}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l39 sig_type=std_logic lab=VIN}
N 1280 300 1320 300 {lab=VIN}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l40 sig_type=std_logic lab=VIN}
T {copies the INN side} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MO2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 330 1740 330 {lab=B}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l41 sig_type=std_logic lab=B}
N 1660 300 1620 300 {lab=P1}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l42 sig_type=std_logic lab=P1}
N 1700 270 1740 270 {lab=VIN}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l43 sig_type=std_logic lab=VIN}
N 1700 300 1740 300 {lab=VIN}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l44 sig_type=std_logic lab=VIN}
T {copies the INP side} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MQ model=sg13_hv_nmos w=8.4u l=4.2u ng=1 m=1 as=2.856e-12 ad=2.856e-12 ps=1.748e-05 pd=1.748e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 270 2160 270 {lab=Q}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l45 sig_type=std_logic lab=Q}
N 2080 300 2040 300 {lab=Q}
C {devices/lab_pin.sym} 2040 300 2 0 {name=l46 sig_type=std_logic lab=Q}
N 2120 330 2160 330 {lab=VSS}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 2120 300 2160 300 {lab=VSS}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {mirror diode, long for match} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB model=sg13_hv_nmos w=4.2u l=4.2u ng=1 m=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 60 570 {lab=B}
C {devices/lab_pin.sym} 60 570 0 0 {name=l49 sig_type=std_logic lab=B}
N -20 600 -60 600 {lab=Q}
C {devices/lab_pin.sym} -60 600 2 0 {name=l50 sig_type=std_logic lab=Q}
N 20 630 60 630 {lab=VSS}
C {devices/lab_pin.sym} 60 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {half of MQ, so equal inputs read out of window} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MOD model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 570 480 570 {lab=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l53 sig_type=std_logic lab=X}
N 400 600 360 600 {lab=B}
C {devices/lab_pin.sym} 360 600 2 0 {name=l54 sig_type=std_logic lab=B}
N 440 630 480 630 {lab=VSS}
C {devices/lab_pin.sym} 480 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 440 600 480 600 {lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {pulls X down when INP is above INN} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MPUREF model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 570 900 570 {lab=PU}
C {devices/lab_pin.sym} 900 570 0 0 {name=l57 sig_type=std_logic lab=PU}
N 820 600 780 600 {lab=ICMP}
C {devices/lab_pin.sym} 780 600 2 0 {name=l58 sig_type=std_logic lab=ICMP}
N 860 630 900 630 {lab=VSS}
C {devices/lab_pin.sym} 900 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 860 600 900 600 {lab=VSS}
C {devices/lab_pin.sym} 900 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 uA pull-up reference, gone with the bias} 800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MPUD model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 630 1320 630 {lab=PU}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l61 sig_type=std_logic lab=PU}
N 1240 600 1200 600 {lab=PU}
C {devices/lab_pin.sym} 1200 600 2 0 {name=l62 sig_type=std_logic lab=PU}
N 1280 570 1320 570 {lab=DVDD}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l63 sig_type=std_logic lab=DVDD}
N 1280 600 1320 600 {lab=DVDD}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l64 sig_type=std_logic lab=DVDD}
T {pull-up mirror diode} 1220 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPU model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 630 1740 630 {lab=X}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l65 sig_type=std_logic lab=X}
N 1660 600 1620 600 {lab=PU}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l66 sig_type=std_logic lab=PU}
N 1700 570 1740 570 {lab=DVDD}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l67 sig_type=std_logic lab=DVDD}
N 1700 600 1740 600 {lab=DVDD}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l68 sig_type=std_logic lab=DVDD}
T {1 uA pull-up on X} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MKEEP model=sg13_hv_nmos w=0.3u l=20u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 570 2160 570 {lab=X}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l69 sig_type=std_logic lab=X}
N 2080 600 2040 600 {lab=DVDD}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l70 sig_type=std_logic lab=DVDD}
N 2120 630 2160 630 {lab=VSS}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 2120 600 2160 600 {lab=VSS}
C {devices/lab_pin.sym} 2160 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {weak pull-down, well under the 1 uA pull-up at every corner} 2060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MTMP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 930 60 930 {lab=TM_B}
C {devices/lab_pin.sym} 60 930 0 0 {name=l73 sig_type=std_logic lab=TM_B}
N -20 900 -60 900 {lab=TM_EN}
C {devices/lab_pin.sym} -60 900 2 0 {name=l74 sig_type=std_logic lab=TM_EN}
N 20 870 60 870 {lab=DVDD}
C {devices/lab_pin.sym} 60 870 0 0 {name=l75 sig_type=std_logic lab=DVDD}
N 20 900 60 900 {lab=DVDD}
C {devices/lab_pin.sym} 60 900 0 0 {name=l76 sig_type=std_logic lab=DVDD}
T {minimum inverter} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MTMN model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 870 480 870 {lab=TM_B}
C {devices/lab_pin.sym} 480 870 0 0 {name=l77 sig_type=std_logic lab=TM_B}
N 400 900 360 900 {lab=TM_EN}
C {devices/lab_pin.sym} 360 900 2 0 {name=l78 sig_type=std_logic lab=TM_EN}
N 440 930 480 930 {lab=VSS}
C {devices/lab_pin.sym} 480 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 440 900 480 900 {lab=VSS}
C {devices/lab_pin.sym} 480 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum inverter} 380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MNORP1 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 930 900 930 {lab=NOR}
C {devices/lab_pin.sym} 900 930 0 0 {name=l81 sig_type=std_logic lab=NOR}
N 820 900 780 900 {lab=TM_B}
C {devices/lab_pin.sym} 780 900 2 0 {name=l82 sig_type=std_logic lab=TM_B}
N 860 870 900 870 {lab=DVDD}
C {devices/lab_pin.sym} 900 870 0 0 {name=l83 sig_type=std_logic lab=DVDD}
N 860 900 900 900 {lab=DVDD}
C {devices/lab_pin.sym} 900 900 0 0 {name=l84 sig_type=std_logic lab=DVDD}
T {NOR series pair, twice the width} 800 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=MNORP2 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 930 1320 930 {lab=OUT}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l85 sig_type=std_logic lab=OUT}
N 1240 900 1200 900 {lab=X}
C {devices/lab_pin.sym} 1200 900 2 0 {name=l86 sig_type=std_logic lab=X}
N 1280 870 1320 870 {lab=NOR}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l87 sig_type=std_logic lab=NOR}
N 1280 900 1320 900 {lab=DVDD}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l88 sig_type=std_logic lab=DVDD}
T {NOR series pair, twice the width} 1220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=MNORN1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 870 1740 870 {lab=OUT}
C {devices/lab_pin.sym} 1740 870 0 0 {name=l89 sig_type=std_logic lab=OUT}
N 1660 900 1620 900 {lab=TM_B}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l90 sig_type=std_logic lab=TM_B}
N 1700 930 1740 930 {lab=VSS}
C {devices/lab_pin.sym} 1740 930 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 1700 900 1740 900 {lab=VSS}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {minimum} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNORN2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 870 2160 870 {lab=OUT}
C {devices/lab_pin.sym} 2160 870 0 0 {name=l93 sig_type=std_logic lab=OUT}
N 2080 900 2040 900 {lab=X}
C {devices/lab_pin.sym} 2040 900 2 0 {name=l94 sig_type=std_logic lab=X}
N 2120 930 2160 930 {lab=VSS}
C {devices/lab_pin.sym} 2160 930 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2120 900 2160 900 {lab=VSS}
C {devices/lab_pin.sym} 2160 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum} 2060 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWP1 model=cparasitic C=5f spiceprefix=X}
N 0 1170 0 1130 {lab=P1}
C {devices/lab_pin.sym} 0 1130 3 0 {name=l97 sig_type=std_logic lab=P1}
N 0 1230 0 1270 {lab=VIN}
C {devices/lab_pin.sym} 0 1270 1 0 {name=l98 sig_type=std_logic lab=VIN}
T {wire estimate} -40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1200 0 0 {name=CWP2 model=cparasitic C=5f spiceprefix=X}
N 420 1170 420 1130 {lab=P2}
C {devices/lab_pin.sym} 420 1130 3 0 {name=l99 sig_type=std_logic lab=P2}
N 420 1230 420 1270 {lab=VIN}
C {devices/lab_pin.sym} 420 1270 1 0 {name=l100 sig_type=std_logic lab=VIN}
T {wire estimate} 380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=CWX model=cparasitic C=10f spiceprefix=X}
N 840 1170 840 1130 {lab=X}
C {devices/lab_pin.sym} 840 1130 3 0 {name=l101 sig_type=std_logic lab=X}
N 840 1230 840 1270 {lab=VSS}
C {devices/lab_pin.sym} 840 1270 1 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire estimate} 800 1290 0 0 0.2 0.2 {}
