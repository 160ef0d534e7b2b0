v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_bff.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VOUT}
N -400 40 -360 40 {lab=VOUT}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=VOUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=NW}
N -400 80 -360 80 {lab=NW}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=NW}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IBFF}
N -400 120 -360 120 {lab=IBFF}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=IBFF}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=NB}
N -400 160 -360 160 {lab=NB}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=NB}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
N -400 200 -360 200 {lab=VSS}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RW model=rhigh w=0.5e-6 l=50e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 -30 0 -70 {lab=RWT}
C {devices/lab_pin.sym} 0 -70 3 0 {name=l1 sig_type=std_logic lab=RWT}
N 0 30 0 70 {lab=NW}
C {devices/lab_pin.sym} 0 70 1 0 {name=l2 sig_type=std_logic lab=NW}
T {about 140 kOhm: RW times the well is under 0.5 us} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RW0 model=rhigh w=0.5e-6 l=500e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 -30 420 -70 {lab=VIN}
C {devices/lab_pin.sym} 420 -70 3 0 {name=l3 sig_type=std_logic lab=VIN}
N 420 30 420 70 {lab=NW}
C {devices/lab_pin.sym} 420 70 1 0 {name=l4 sig_type=std_logic lab=NW}
T {about 1.4 MOhm, ties the well while VIN is under a threshold} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MRW model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 30 900 30 {lab=RWT}
C {devices/lab_pin.sym} 900 30 0 0 {name=l5 sig_type=std_logic lab=RWT}
N 820 0 780 0 {lab=SELN}
C {devices/lab_pin.sym} 780 0 2 0 {name=l6 sig_type=std_logic lab=SELN}
N 860 -30 900 -30 {lab=VIN}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=VIN}
N 860 0 900 0 {lab=NW}
C {devices/lab_pin.sym} 900 0 0 0 {name=l8 sig_type=std_logic lab=NW}
T {opens the VIN tie once VOUT is the higher} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MIP model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 30 1320 30 {lab=SELN}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l9 sig_type=std_logic lab=SELN}
N 1240 0 1200 0 {lab=SELG}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l10 sig_type=std_logic lab=SELG}
N 1280 -30 1320 -30 {lab=NW}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l11 sig_type=std_logic lab=NW}
N 1280 0 1320 0 {lab=NW}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l12 sig_type=std_logic lab=NW}
T {inverter on the well, SELN high when VOUT leads} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MIN model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=SELN}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l13 sig_type=std_logic lab=SELN}
N 1660 0 1620 0 {lab=SELG}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l14 sig_type=std_logic lab=SELG}
N 1700 30 1740 30 {lab=VSS}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, switching current only} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MSEL model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 30 2160 30 {lab=NW}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l17 sig_type=std_logic lab=NW}
N 2080 0 2040 0 {lab=SELG}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l18 sig_type=std_logic lab=SELG}
N 2120 -30 2160 -30 {lab=VOUT}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l19 sig_type=std_logic lab=VOUT}
N 2120 0 2160 0 {lab=NW}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l20 sig_type=std_logic lab=NW}
T {ties NW to VOUT when VOUT is the higher} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MCA model=sg13_hv_pmos w=2u l=1u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 330 60 330 {lab=CX}
C {devices/lab_pin.sym} 60 330 0 0 {name=l21 sig_type=std_logic lab=CX}
N -20 300 -60 300 {lab=CX}
C {devices/lab_pin.sym} -60 300 2 0 {name=l22 sig_type=std_logic lab=CX}
N 20 270 60 270 {lab=VOUT}
C {devices/lab_pin.sym} 60 270 0 0 {name=l23 sig_type=std_logic lab=VOUT}
N 20 300 60 300 {lab=NW}
C {devices/lab_pin.sym} 60 300 0 0 {name=l24 sig_type=std_logic lab=NW}
T {comparator diode on VOUT} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MCB model=sg13_hv_pmos w=2u l=1u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 330 480 330 {lab=SELG}
C {devices/lab_pin.sym} 480 330 0 0 {name=l25 sig_type=std_logic lab=SELG}
N 400 300 360 300 {lab=CX}
C {devices/lab_pin.sym} 360 300 2 0 {name=l26 sig_type=std_logic lab=CX}
N 440 270 480 270 {lab=VIN}
C {devices/lab_pin.sym} 480 270 0 0 {name=l27 sig_type=std_logic lab=VIN}
N 440 300 480 300 {lab=NW}
C {devices/lab_pin.sym} 480 300 0 0 {name=l28 sig_type=std_logic lab=NW}
T {matches MCA; SELG low when VOUT above VIN} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MNCA model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 270 900 270 {lab=CX}
C {devices/lab_pin.sym} 900 270 0 0 {name=l29 sig_type=std_logic lab=CX}
N 820 300 780 300 {lab=NB}
C {devices/lab_pin.sym} 780 300 2 0 {name=l30 sig_type=std_logic lab=NB}
N 860 330 900 330 {lab=VSS}
C {devices/lab_pin.sym} 900 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 860 300 900 300 {lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {about 0.1 uA from the 2/2 bias diode} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MNCB model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 270 1320 270 {lab=SELG}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l33 sig_type=std_logic lab=SELG}
N 1240 300 1200 300 {lab=NB}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l34 sig_type=std_logic lab=NB}
N 1280 330 1320 330 {lab=VSS}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1280 300 1320 300 {lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches MNCA} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MREF model=sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 330 1740 330 {lab=IBFF}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l37 sig_type=std_logic lab=IBFF}
N 1660 300 1620 300 {lab=IBFF}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l38 sig_type=std_logic lab=IBFF}
N 1700 270 1740 270 {lab=VIN}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l39 sig_type=std_logic lab=VIN}
N 1700 300 1740 300 {lab=VIN}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l40 sig_type=std_logic lab=VIN}
T {diode for the 2 uA IBFF} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 300 0 0 {name=RF model=rhigh w=0.5e-6 l=1000e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 270 2100 230 {lab=IBFF}
C {devices/lab_pin.sym} 2100 230 3 0 {name=l41 sig_type=std_logic lab=IBFF}
N 2100 330 2100 370 {lab=GF}
C {devices/lab_pin.sym} 2100 370 1 0 {name=l42 sig_type=std_logic lab=GF}
T {about 3 MOhm, with CF a 6 kHz corner} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CF model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
N 0 570 0 530 {lab=GF}
C {devices/lab_pin.sym} 0 530 3 0 {name=l43 sig_type=std_logic lab=GF}
N 0 630 0 670 {lab=VSS}
C {devices/lab_pin.sym} 0 670 1 0 {name=l44 sig_type=std_logic lab=VSS}
T {about 8 pF holds GF steady at 100 kHz} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MF model=sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 630 480 630 {lab=DF}
C {devices/lab_pin.sym} 480 630 0 0 {name=l45 sig_type=std_logic lab=DF}
N 400 600 360 600 {lab=GF}
C {devices/lab_pin.sym} 360 600 2 0 {name=l46 sig_type=std_logic lab=GF}
N 440 570 480 570 {lab=VIN}
C {devices/lab_pin.sym} 480 570 0 0 {name=l47 sig_type=std_logic lab=VIN}
N 440 600 480 600 {lab=VIN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l48 sig_type=std_logic lab=VIN}
T {0.8 uA, gm sets k - 1 near 0.08, best rejection at typical} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MDF model=sg13_hv_nmos w=1u l=4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 570 900 570 {lab=DF}
C {devices/lab_pin.sym} 900 570 0 0 {name=l49 sig_type=std_logic lab=DF}
N 820 600 780 600 {lab=DF}
C {devices/lab_pin.sym} 780 600 2 0 {name=l50 sig_type=std_logic lab=DF}
N 860 630 900 630 {lab=VSS}
C {devices/lab_pin.sym} 900 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 860 600 900 600 {lab=VSS}
C {devices/lab_pin.sym} 900 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sets DF at DC, 1/gm near 45 kOhm at 0.8 uA} 800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1260 570 1260 530 {lab=DF}
C {devices/lab_pin.sym} 1260 530 3 0 {name=l53 sig_type=std_logic lab=DF}
N 1260 630 1260 670 {lab=NW}
C {devices/lab_pin.sym} 1260 670 1 0 {name=l54 sig_type=std_logic lab=NW}
T {about 2 pF couples the ripple current into NW} 1220 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=CSEL model=cparasitic C=5f spiceprefix=X}
N 1680 570 1680 530 {lab=SELG}
C {devices/lab_pin.sym} 1680 530 3 0 {name=l55 sig_type=std_logic lab=SELG}
N 1680 630 1680 670 {lab=VSS}
C {devices/lab_pin.sym} 1680 670 1 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire estimate} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CSELN model=cparasitic C=5f spiceprefix=X}
N 2100 570 2100 530 {lab=SELN}
C {devices/lab_pin.sym} 2100 530 3 0 {name=l57 sig_type=std_logic lab=SELN}
N 2100 630 2100 670 {lab=VSS}
C {devices/lab_pin.sym} 2100 670 1 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire estimate} 2060 690 0 0 0.2 0.2 {}
