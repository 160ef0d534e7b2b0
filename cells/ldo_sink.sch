v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_sink.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
N -400 0 -360 0 {lab=VOUT}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VOUT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ISINK}
N -400 40 -360 40 {lab=ISINK}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=ISINK}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TM_EN}
N -400 80 -360 80 {lab=TM_EN}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=TM_EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SINK_HI}
N -400 120 -360 120 {lab=SINK_HI}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=SINK_HI}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=DVDD}
N -400 160 -360 160 {lab=DVDD}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=DVDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
N -400 200 -360 200 {lab=VSS}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF model=sg13_hv_nmos w=5u l=2u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 60 -30 {lab=ISINK}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=ISINK}
N -20 0 -60 0 {lab=ISINK}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=ISINK}
N 20 30 60 30 {lab=SREF}
C {devices/lab_pin.sym} 60 30 0 0 {name=l3 sig_type=std_logic lab=SREF}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {20 uA per 5/2 finger, long for a flat copy at VOUT} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MREFSW model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 -30 480 -30 {lab=SREF}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=SREF}
N 400 0 360 0 {lab=TM_EN}
C {devices/lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=TM_EN}
N 440 30 480 30 {lab=VSS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {copies the leg switch drop} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MLO model=sg13_hv_nmos w=25u l=2u ng=5 m=1 as=5.5e-12 ad=5.5e-12 ps=3.22e-05 pd=3.22e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 900 -30 {lab=VOUT}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=VOUT}
N 820 0 780 0 {lab=ISINK}
C {devices/lab_pin.sym} 780 0 2 0 {name=l10 sig_type=std_logic lab=ISINK}
N 860 30 900 30 {lab=SLO}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=SLO}
N 860 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5 fingers, 0.1 mA} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MLOSW model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -30 1320 -30 {lab=SLO}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l13 sig_type=std_logic lab=SLO}
N 1240 0 1200 0 {lab=TM_EN}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l14 sig_type=std_logic lab=TM_EN}
N 1280 30 1320 30 {lab=VSS}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1280 0 1320 0 {lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {1 um of switch per finger} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MHI model=sg13_hv_nmos w=1225u l=2u ng=245 m=1 as=2.335e-10 ad=2.335e-10 ps=0.001323 pd=0.001323 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=VOUT}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 sig_type=std_logic lab=VOUT}
N 1660 0 1620 0 {lab=ISINK}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l18 sig_type=std_logic lab=ISINK}
N 1700 30 1740 30 {lab=SHI}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 sig_type=std_logic lab=SHI}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {245 fingers, 4.9 mA} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MHISW model=sg13_lv_nmos w=245u l=0.13u ng=25 m=1 as=4.802e-11 ad=4.802e-11 ps=0.0002646 pd=0.0002646 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -30 2160 -30 {lab=SHI}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 sig_type=std_logic lab=SHI}
N 2080 0 2040 0 {lab=HI_EN}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l22 sig_type=std_logic lab=HI_EN}
N 2120 30 2160 30 {lab=VSS}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 2120 0 2160 0 {lab=VSS}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1 um of switch per finger, 15 mV at 4.9 mA} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MOFF model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 60 270 {lab=ISINK}
C {devices/lab_pin.sym} 60 270 0 0 {name=l25 sig_type=std_logic lab=ISINK}
N -20 300 -60 300 {lab=TM_B}
C {devices/lab_pin.sym} -60 300 2 0 {name=l26 sig_type=std_logic lab=TM_B}
N 20 330 60 330 {lab=VSS}
C {devices/lab_pin.sym} 60 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 300 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {holds the leg gates at VSS} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MTMP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 330 480 330 {lab=TM_B}
C {devices/lab_pin.sym} 480 330 0 0 {name=l29 sig_type=std_logic lab=TM_B}
N 400 300 360 300 {lab=TM_EN}
C {devices/lab_pin.sym} 360 300 2 0 {name=l30 sig_type=std_logic lab=TM_EN}
N 440 270 480 270 {lab=DVDD}
C {devices/lab_pin.sym} 480 270 0 0 {name=l31 sig_type=std_logic lab=DVDD}
N 440 300 480 300 {lab=DVDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l32 sig_type=std_logic lab=DVDD}
T {minimum inverter} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MTMN model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 270 900 270 {lab=TM_B}
C {devices/lab_pin.sym} 900 270 0 0 {name=l33 sig_type=std_logic lab=TM_B}
N 820 300 780 300 {lab=TM_EN}
C {devices/lab_pin.sym} 780 300 2 0 {name=l34 sig_type=std_logic lab=TM_EN}
N 860 330 900 330 {lab=VSS}
C {devices/lab_pin.sym} 900 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 860 300 900 300 {lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {minimum inverter} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MBUF1P model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 330 1320 330 {lab=HI_B}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l37 sig_type=std_logic lab=HI_B}
N 1240 300 1200 300 {lab=SINK_HI}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l38 sig_type=std_logic lab=SINK_HI}
N 1280 270 1320 270 {lab=DVDD}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l39 sig_type=std_logic lab=DVDD}
N 1280 300 1320 300 {lab=DVDD}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l40 sig_type=std_logic lab=DVDD}
T {first buffer stage, fan-out 8} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MBUF1N model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 270 1740 270 {lab=HI_B}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l41 sig_type=std_logic lab=HI_B}
N 1660 300 1620 300 {lab=SINK_HI}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l42 sig_type=std_logic lab=SINK_HI}
N 1700 330 1740 330 {lab=VSS}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1700 300 1740 300 {lab=VSS}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {half the PMOS} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MBUF2P model=sg13_lv_pmos w=16u l=0.13u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 330 2160 330 {lab=HI_EN}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l45 sig_type=std_logic lab=HI_EN}
N 2080 300 2040 300 {lab=HI_B}
C {devices/lab_pin.sym} 2040 300 2 0 {name=l46 sig_type=std_logic lab=HI_B}
N 2120 270 2160 270 {lab=DVDD}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l47 sig_type=std_logic lab=DVDD}
N 2120 300 2160 300 {lab=DVDD}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l48 sig_type=std_logic lab=DVDD}
T {drives 0.5 pF of switch gate in a few ns} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBUF2N model=sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 60 570 {lab=HI_EN}
C {devices/lab_pin.sym} 60 570 0 0 {name=l49 sig_type=std_logic lab=HI_EN}
N -20 600 -60 600 {lab=HI_B}
C {devices/lab_pin.sym} -60 600 2 0 {name=l50 sig_type=std_logic lab=HI_B}
N 20 630 60 630 {lab=VSS}
C {devices/lab_pin.sym} 60 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {half the PMOS} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CWREF model=cparasitic C=100f spiceprefix=X}
N 420 570 420 530 {lab=ISINK}
C {devices/lab_pin.sym} 420 530 3 0 {name=l53 sig_type=std_logic lab=ISINK}
N 420 630 420 670 {lab=VSS}
C {devices/lab_pin.sym} 420 670 1 0 {name=l54 sig_type=std_logic lab=VSS}
T {gate line along the leg array} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CWHI model=cparasitic C=100f spiceprefix=X}
N 840 570 840 530 {lab=SHI}
C {devices/lab_pin.sym} 840 530 3 0 {name=l55 sig_type=std_logic lab=SHI}
N 840 630 840 670 {lab=VSS}
C {devices/lab_pin.sym} 840 670 1 0 {name=l56 sig_type=std_logic lab=VSS}
T {source rail of the large leg} 800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=CWEN model=cparasitic C=50f spiceprefix=X}
N 1260 570 1260 530 {lab=HI_EN}
C {devices/lab_pin.sym} 1260 530 3 0 {name=l57 sig_type=std_logic lab=HI_EN}
N 1260 630 1260 670 {lab=VSS}
C {devices/lab_pin.sym} 1260 670 1 0 {name=l58 sig_type=std_logic lab=VSS}
T {switch gate line} 1220 690 0 0 0.2 0.2 {}
