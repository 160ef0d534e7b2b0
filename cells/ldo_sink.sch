v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test load sink from VOUT, 0.1 mA or 5 mA} -400 -560 0 0 0.4 0.4 {}
T {SINK_HI buffer} -100 -420 0 0 0.3 0.3 {}
T {gate pull-down when test mode is off} 400 -420 0 0 0.3 0.3 {}
T {reference, 20 uA per 5/2 finger} 900 -500 0 0 0.3 0.3 {}
T {legs, gates held at the reference in test mode} 1300 -500 0 0 0.3 0.3 {}
T {first buffer
stage, fan-out 8} 30 -100 0 0 0.15 0.15 {}
T {half the PMOS} 30 100 0 0 0.15 0.15 {}
T {drives 0.5 pF of
switch gate in a
few ns} 270 -100 0 0 0.15 0.15 {}
T {half the
PMOS} 270 140 0 0 0.15 0.15 {}
T {switch gate line} 360 300 0 0 0.15 0.15 {}
T {minimum inverter} 530 -100 0 0 0.15 0.15 {}
T {minimum inverter} 530 100 0 0 0.15 0.15 {}
T {holds the leg gates at VSS} 730 150 0 0 0.15 0.15 {}
T {gate line along
the leg array} 920 -190 0 0 0.15 0.15 {}
T {20 uA per 5/2 finger,
long for a flat copy
at VOUT} 1130 -60 0 0 0.15 0.15 {}
T {copies the leg
switch drop} 1130 140 0 0 0.15 0.15 {}
T {5 fingers, 0.1 mA} 1330 -40 0 0 0.15 0.15 {}
T {1 um of switch
per finger} 1330 150 0 0 0.15 0.15 {}
T {245 fingers, 4.9 mA} 1630 -220 0 0 0.15 0.15 {}
T {1 um of switch
per finger, 15 mV
at 4.9 mA} 1630 150 0 0 0.15 0.15 {}
T {source rail of
the large leg} 1780 90 0 0 0.15 0.15 {}
C {devices/iopin.sym} 1840 -400 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} 600 -330 0 0 {name=p2 lab=ISINK}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=TM_EN}
C {devices/ipin.sym} -400 -50 0 0 {name=p4 lab=SINK_HI}
C {devices/iopin.sym} -400 -250 2 0 {name=p5 lab=DVDD}
C {devices/iopin.sym} -400 400 2 0 {name=p6 lab=VSS}
N -400 -250 520 -250 {lab=DVDD}
N -400 400 1760 400 {lab=VSS}
N 1320 -400 1840 -400 {lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MBUF1P model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -250 20 -180 {lab=DVDD}
N 20 -180 20 -150 {lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MBUF1N model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 50 20 80 {lab=VSS}
N 20 80 20 400 {lab=VSS}
N -20 -150 -60 -150 {lab=SINK_HI}
N -60 -150 -60 50 {lab=SINK_HI}
N -60 50 -20 50 {lab=SINK_HI}
N -400 -50 -60 -50 {lab=SINK_HI}
N 20 -120 20 20 {lab=HI_B}
N 20 -50 180 -50 {lab=HI_B}
C {devices/lab_wire.sym} 100 -50 0 0 {name=l1 sig_type=std_logic lab=HI_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 0 0 {name=MBUF2P model=sg13_lv_pmos w=16u l=0.13u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -250 260 -180 {lab=DVDD}
N 260 -180 260 -150 {lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=MBUF2N model=sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 50 260 80 {lab=VSS}
N 260 80 260 400 {lab=VSS}
N 220 -150 180 -150 {lab=HI_B}
N 180 -150 180 50 {lab=HI_B}
N 180 50 220 50 {lab=HI_B}
N 260 -120 260 20 {lab=HI_EN}
N 260 -50 340 -50 {lab=HI_EN}
N 340 -50 340 220 {lab=HI_EN}
C {devices/lab_wire.sym} 340 80 3 0 {name=l2 sig_type=std_logic lab=HI_EN}
C {sg13g2_pr/cap_cpara.sym} 340 250 0 0 {name=CWEN model=cparasitic C=50f spiceprefix=X}
N 340 280 340 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MTMP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -250 520 -180 {lab=DVDD}
N 520 -180 520 -150 {lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MTMN model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 50 520 80 {lab=VSS}
N 520 80 520 400 {lab=VSS}
N 480 -150 440 -150 {lab=TM_EN}
N 440 -150 440 50 {lab=TM_EN}
N 440 50 480 50 {lab=TM_EN}
N 440 -50 400 -50 {lab=TM_EN}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l3 sig_type=std_logic lab=TM_EN}
N 520 -120 520 20 {lab=TM_B}
N 520 -50 640 -50 {lab=TM_B}
N 640 -50 640 100 {lab=TM_B}
N 640 100 680 100 {lab=TM_B}
C {devices/lab_wire.sym} 580 -50 0 0 {name=l4 sig_type=std_logic lab=TM_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MOFF model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 100 720 130 {lab=VSS}
N 720 130 720 400 {lab=VSS}
N 720 70 720 -330 {lab=ISINK}
N 600 -330 1080 -330 {lab=ISINK}
C {sg13g2_pr/cap_cpara.sym} 900 -230 0 0 {name=CWREF model=cparasitic C=100f spiceprefix=X}
N 900 -260 900 -330 {lab=ISINK}
N 900 -200 900 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 1 {name=MREF model=sg13_hv_nmos w=5u l=2u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 -100 1000 -100 {lab=VSS}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 1080 -330 1080 -130 {lab=ISINK}
N 1080 -180 1200 -180 {lab=ISINK}
N 1200 -180 1200 -100 {lab=ISINK}
N 1120 -100 1280 -100 {lab=ISINK}
N 1080 -70 1080 70 {lab=SREF}
C {devices/lab_wire.sym} 1080 0 3 0 {name=l6 sig_type=std_logic lab=SREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 1 {name=MREFSW model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 100 1080 130 {lab=VSS}
N 1080 130 1080 400 {lab=VSS}
N 1120 100 1280 100 {lab=TM_EN}
C {devices/lab_wire.sym} 1200 100 0 0 {name=l7 sig_type=std_logic lab=TM_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MLO model=sg13_hv_nmos w=25u l=2u ng=5 m=1 as=5.5e-12 ad=5.5e-12 ps=3.22e-05 pd=3.22e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -400 1320 -130 {lab=VOUT}
N 1320 -100 1400 -100 {lab=VSS}
C {devices/lab_pin.sym} 1400 -100 2 0 {name=l8 sig_type=std_logic lab=VSS}
N 1320 -70 1320 70 {lab=SLO}
C {devices/lab_wire.sym} 1320 0 3 0 {name=l9 sig_type=std_logic lab=SLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MLOSW model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 100 1320 130 {lab=VSS}
N 1320 130 1320 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MHI model=sg13_hv_nmos w=1225u l=2u ng=245 m=1 as=2.335e-10 ad=2.335e-10 ps=0.001323 pd=0.001323 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1620 -400 1620 -130 {lab=VOUT}
N 1580 -100 1540 -100 {lab=ISINK}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l10 sig_type=std_logic lab=ISINK}
N 1620 -100 1700 -100 {lab=VSS}
C {devices/lab_pin.sym} 1700 -100 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 1620 -70 1620 70 {lab=SHI}
C {devices/lab_wire.sym} 1620 30 3 0 {name=l12 sig_type=std_logic lab=SHI}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MHISW model=sg13_lv_nmos w=245u l=0.13u ng=25 m=1 as=4.802e-11 ad=4.802e-11 ps=0.0002646 pd=0.0002646 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 100 1540 100 {lab=HI_EN}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l13 sig_type=std_logic lab=HI_EN}
N 1620 100 1620 130 {lab=VSS}
N 1620 130 1620 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 40 0 0 {name=CWHI model=cparasitic C=100f spiceprefix=X}
N 1620 -20 1760 -20 {lab=SHI}
N 1760 -20 1760 10 {lab=SHI}
N 1760 70 1760 400 {lab=VSS}
