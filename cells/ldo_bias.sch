v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_bias.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=IBIAS}
N -400 40 -360 40 {lab=IBIAS}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=IBIAS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=NB}
N -400 80 -360 80 {lab=NB}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=NB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TM_EN}
N -400 120 -360 120 {lab=TM_EN}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=TM_EN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ISINK}
N -400 160 -360 160 {lab=ISINK}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=ISINK}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ICMP_HI}
N -400 200 -360 200 {lab=ICMP_HI}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=ICMP_HI}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ICMP_LO}
N -400 240 -360 240 {lab=ICMP_LO}
C {devices/lab_pin.sym} -360 240 2 0 {name=l_p7 sig_type=std_logic lab=ICMP_LO}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=IBFF}
N -400 280 -360 280 {lab=IBFF}
C {devices/lab_pin.sym} -360 280 2 0 {name=l_p8 sig_type=std_logic lab=IBFF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
N -400 320 -360 320 {lab=VSS}
C {devices/lab_pin.sym} -360 320 2 0 {name=l_p9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 60 -30 {lab=IBIAS}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
N -20 0 -60 0 {lab=NB}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=NB}
N 20 30 60 30 {lab=VSS}
C {devices/lab_pin.sym} 60 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 uA unit, NB reference for every NMOS tail} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RNB model=rppd w=0.5e-6 l=3.6e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 -30 420 -70 {lab=IBIAS}
C {devices/lab_pin.sym} 420 -70 3 0 {name=l5 sig_type=std_logic lab=IBIAS}
N 420 30 420 70 {lab=NB}
C {devices/lab_pin.sym} 420 70 1 0 {name=l6 sig_type=std_logic lab=NB}
T {2 kOhm between pin and NB, no DC current} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MFF model=sg13_hv_nmos w=4u l=2u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 900 -30 {lab=IBFF}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=IBFF}
N 820 0 780 0 {lab=NB}
C {devices/lab_pin.sym} 780 0 2 0 {name=l8 sig_type=std_logic lab=NB}
N 860 30 900 30 {lab=VSS}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 860 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {two units, 2 uA from the driver diode} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MTMC model=sg13_hv_nmos w=40u l=0.45u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -30 1320 -30 {lab=PB}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l11 sig_type=std_logic lab=PB}
N 1240 0 1200 0 {lab=TM_EN}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l12 sig_type=std_logic lab=TM_EN}
N 1280 30 1320 30 {lab=CTM}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l13 sig_type=std_logic lab=CTM}
N 1280 0 1320 0 {lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {cascode on TM_EN, keeps the leg current flat over VIN} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MTM model=sg13_hv_nmos w=8u l=2u ng=4 m=1 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=CTM}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l15 sig_type=std_logic lab=CTM}
N 1660 0 1620 0 {lab=NB}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l16 sig_type=std_logic lab=NB}
N 1700 30 1740 30 {lab=STM}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l17 sig_type=std_logic lab=STM}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {four units, 4 uA into the PMOS diode} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MTMSW model=sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -30 2160 -30 {lab=STM}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l19 sig_type=std_logic lab=STM}
N 2080 0 2040 0 {lab=TM_EN}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l20 sig_type=std_logic lab=TM_EN}
N 2120 30 2160 30 {lab=VSS}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 2120 0 2160 0 {lab=VSS}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {source switch, drop under 1 mV} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPD model=sg13_hv_pmos w=19.7u l=4u ng=2 m=1 as=6.698e-12 ad=3.743e-12 ps=4.076e-05 pd=2.046e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 330 60 330 {lab=PB}
C {devices/lab_pin.sym} 60 330 0 0 {name=l23 sig_type=std_logic lab=PB}
N -20 300 -60 300 {lab=PB}
C {devices/lab_pin.sym} -60 300 2 0 {name=l24 sig_type=std_logic lab=PB}
N 20 270 60 270 {lab=VIN}
C {devices/lab_pin.sym} 60 270 0 0 {name=l25 sig_type=std_logic lab=VIN}
N 20 300 60 300 {lab=VIN}
C {devices/lab_pin.sym} 60 300 0 0 {name=l26 sig_type=std_logic lab=VIN}
T {2 uA per finger, long for output resistance} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MPSINK model=sg13_hv_pmos w=100u l=4u ng=10 m=1 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 330 480 330 {lab=ISINK}
C {devices/lab_pin.sym} 480 330 0 0 {name=l27 sig_type=std_logic lab=ISINK}
N 400 300 360 300 {lab=PB}
C {devices/lab_pin.sym} 360 300 2 0 {name=l28 sig_type=std_logic lab=PB}
N 440 270 480 270 {lab=VIN}
C {devices/lab_pin.sym} 480 270 0 0 {name=l29 sig_type=std_logic lab=VIN}
N 440 300 480 300 {lab=VIN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=VIN}
T {20 uA into the sink reference} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=MPHI model=sg13_hv_pmos w=40u l=4u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 330 900 330 {lab=ICMP_HI}
C {devices/lab_pin.sym} 900 330 0 0 {name=l31 sig_type=std_logic lab=ICMP_HI}
N 820 300 780 300 {lab=PB}
C {devices/lab_pin.sym} 780 300 2 0 {name=l32 sig_type=std_logic lab=PB}
N 860 270 900 270 {lab=VIN}
C {devices/lab_pin.sym} 900 270 0 0 {name=l33 sig_type=std_logic lab=VIN}
N 860 300 900 300 {lab=VIN}
C {devices/lab_pin.sym} 900 300 0 0 {name=l34 sig_type=std_logic lab=VIN}
T {8 uA comparator bias, for speed on the large pair} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MPLO model=sg13_hv_pmos w=40u l=4u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 330 1320 330 {lab=ICMP_LO}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l35 sig_type=std_logic lab=ICMP_LO}
N 1240 300 1200 300 {lab=PB}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l36 sig_type=std_logic lab=PB}
N 1280 270 1320 270 {lab=VIN}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l37 sig_type=std_logic lab=VIN}
N 1280 300 1320 300 {lab=VIN}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l38 sig_type=std_logic lab=VIN}
T {8 uA comparator bias, for speed on the large pair} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 300 0 0 {name=CWNB model=cparasitic C=50f spiceprefix=X}
N 1680 270 1680 230 {lab=NB}
C {devices/lab_pin.sym} 1680 230 3 0 {name=l39 sig_type=std_logic lab=NB}
N 1680 330 1680 370 {lab=VSS}
C {devices/lab_pin.sym} 1680 370 1 0 {name=l40 sig_type=std_logic lab=VSS}
T {NB route to the amplifier and driver tails} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CWPB model=cparasitic C=10f spiceprefix=X}
N 2100 270 2100 230 {lab=PB}
C {devices/lab_pin.sym} 2100 230 3 0 {name=l41 sig_type=std_logic lab=PB}
N 2100 330 2100 370 {lab=VIN}
C {devices/lab_pin.sym} 2100 370 1 0 {name=l42 sig_type=std_logic lab=VIN}
T {wire estimate} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWSINK model=cparasitic C=30f spiceprefix=X}
N 0 570 0 530 {lab=ISINK}
C {devices/lab_pin.sym} 0 530 3 0 {name=l43 sig_type=std_logic lab=ISINK}
N 0 630 0 670 {lab=VSS}
C {devices/lab_pin.sym} 0 670 1 0 {name=l44 sig_type=std_logic lab=VSS}
T {route to the sink} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CWHI model=cparasitic C=30f spiceprefix=X}
N 420 570 420 530 {lab=ICMP_HI}
C {devices/lab_pin.sym} 420 530 3 0 {name=l45 sig_type=std_logic lab=ICMP_HI}
N 420 630 420 670 {lab=VSS}
C {devices/lab_pin.sym} 420 670 1 0 {name=l46 sig_type=std_logic lab=VSS}
T {route to the window} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CWLO model=cparasitic C=30f spiceprefix=X}
N 840 570 840 530 {lab=ICMP_LO}
C {devices/lab_pin.sym} 840 530 3 0 {name=l47 sig_type=std_logic lab=ICMP_LO}
N 840 630 840 670 {lab=VSS}
C {devices/lab_pin.sym} 840 670 1 0 {name=l48 sig_type=std_logic lab=VSS}
T {route to the window} 800 690 0 0 0.2 0.2 {}
