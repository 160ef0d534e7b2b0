v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_softstart.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
N -400 40 -360 40 {lab=VREF}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=VREF}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VREF_SS}
N -400 80 -360 80 {lab=VREF_SS}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=VREF_SS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TAP_LIM}
N -400 120 -360 120 {lab=TAP_LIM}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=TAP_LIM}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=SL}
N -400 160 -360 160 {lab=SL}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=SL}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=NB}
N -400 200 -360 200 {lab=NB}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=NB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
N -400 240 -360 240 {lab=VSS}
C {devices/lab_pin.sym} -360 240 2 0 {name=l_p7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RSS model=rhigh w=0.5e-6 l=1430e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 -30 0 -70 {lab=VREF}
C {devices/lab_pin.sym} 0 -70 3 0 {name=l1 sig_type=std_logic lab=VREF}
N 0 30 0 70 {lab=VREF_SS}
C {devices/lab_pin.sym} 0 70 1 0 {name=l2 sig_type=std_logic lab=VREF_SS}
T {about 4 MOhm, carries no DC current, so VREF_SS equals VREF} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSS model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
N 420 -30 420 -70 {lab=VREF_SS}
C {devices/lab_pin.sym} 420 -70 3 0 {name=l3 sig_type=std_logic lab=VREF_SS}
N 420 30 420 70 {lab=VSS}
C {devices/lab_pin.sym} 420 70 1 0 {name=l4 sig_type=std_logic lab=VSS}
T {about 10 pF, 40 us with RSS: the loop catches the output before the limit lets go} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MRST model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 900 -30 {lab=VREF_SS}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l5 sig_type=std_logic lab=VREF_SS}
N 820 0 780 0 {lab=RSTG}
C {devices/lab_pin.sym} 780 0 2 0 {name=l6 sig_type=std_logic lab=RSTG}
N 860 30 900 30 {lab=VSS}
C {devices/lab_pin.sym} 900 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 860 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {empties CSS, long for low leakage at 125 C} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RPU model=rhigh w=0.5e-6 l=1800e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 -30 1260 -70 {lab=VIN}
C {devices/lab_pin.sym} 1260 -70 3 0 {name=l9 sig_type=std_logic lab=VIN}
N 1260 30 1260 70 {lab=RSTG}
C {devices/lab_pin.sym} 1260 70 1 0 {name=l10 sig_type=std_logic lab=RSTG}
T {about 5 MOhm pull-up, 0.7 uA at 3.3 V} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MPD model=sg13_hv_nmos w=4u l=2u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=RSTG}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l11 sig_type=std_logic lab=RSTG}
N 1660 0 1620 0 {lab=NB}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l12 sig_type=std_logic lab=NB}
N 1700 30 1740 30 {lab=VSS}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {two bias units, twice the pull-up current at every corner} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MCL model=sg13_hv_nmos w=120u l=2u ng=12 m=1 as=2.58e-11 ad=2.28e-11 ps=0.0001452 pd=0.0001246 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -30 2160 -30 {lab=SL}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l15 sig_type=std_logic lab=SL}
N 2080 0 2040 0 {lab=NB}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l16 sig_type=std_logic lab=NB}
N 2120 30 2160 30 {lab=VSS}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 2120 0 2160 0 {lab=VSS}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {sixty bias units: the only return for stage two while the output is low} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MFB model=sg13_hv_nmos w=160u l=0.5u ng=16 m=1 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 60 270 {lab=SL}
C {devices/lab_pin.sym} 60 270 0 0 {name=l19 sig_type=std_logic lab=SL}
N -20 300 -60 300 {lab=LIM}
C {devices/lab_pin.sym} -60 300 2 0 {name=l20 sig_type=std_logic lab=LIM}
N 20 330 60 330 {lab=VSS}
C {devices/lab_pin.sym} 60 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 20 300 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {bypass once VOUT passes 1.04 V; wide, so the gate still reaches 0.1 V in dropout} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MCT model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 270 480 270 {lab=CT}
C {devices/lab_pin.sym} 480 270 0 0 {name=l23 sig_type=std_logic lab=CT}
N 400 300 360 300 {lab=NB}
C {devices/lab_pin.sym} 360 300 2 0 {name=l24 sig_type=std_logic lab=NB}
N 440 330 480 330 {lab=VSS}
C {devices/lab_pin.sym} 480 330 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 440 300 480 300 {lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {1 uA tail} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MCA model=sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 270 900 270 {lab=CD}
C {devices/lab_pin.sym} 900 270 0 0 {name=l27 sig_type=std_logic lab=CD}
N 820 300 780 300 {lab=TAP_LIM}
C {devices/lab_pin.sym} 780 300 2 0 {name=l28 sig_type=std_logic lab=TAP_LIM}
N 860 330 900 330 {lab=CT}
C {devices/lab_pin.sym} 900 330 0 0 {name=l29 sig_type=std_logic lab=CT}
N 860 300 900 300 {lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {weak inversion at 0.5 uA, a few mV of offset is plenty here} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MCB model=sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 270 1320 270 {lab=LIMF}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l31 sig_type=std_logic lab=LIMF}
N 1240 300 1200 300 {lab=VREF}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l32 sig_type=std_logic lab=VREF}
N 1280 330 1320 330 {lab=CT}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l33 sig_type=std_logic lab=CT}
N 1280 300 1320 300 {lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {matches MCA, pulls LIMF down with the whole tail} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MCD model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 330 1740 330 {lab=CD}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l35 sig_type=std_logic lab=CD}
N 1660 300 1620 300 {lab=CD}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l36 sig_type=std_logic lab=CD}
N 1700 270 1740 270 {lab=VIN}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l37 sig_type=std_logic lab=VIN}
N 1700 300 1740 300 {lab=VIN}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l38 sig_type=std_logic lab=VIN}
T {mirror diode, long for low current} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MCM model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 330 2160 330 {lab=LIMF}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l39 sig_type=std_logic lab=LIMF}
N 2080 300 2040 300 {lab=CD}
C {devices/lab_pin.sym} 2040 300 2 0 {name=l40 sig_type=std_logic lab=CD}
N 2120 270 2160 270 {lab=VIN}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l41 sig_type=std_logic lab=VIN}
N 2120 300 2160 300 {lab=VIN}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l42 sig_type=std_logic lab=VIN}
T {LIMF rises once TAP_LIM is above VREF} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MCOFF model=sg13_hv_nmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 60 570 {lab=LIMF}
C {devices/lab_pin.sym} 60 570 0 0 {name=l43 sig_type=std_logic lab=LIMF}
N -20 600 -60 600 {lab=RSTG}
C {devices/lab_pin.sym} -60 600 2 0 {name=l44 sig_type=std_logic lab=RSTG}
N 20 630 60 630 {lab=VSS}
C {devices/lab_pin.sym} 60 630 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {holds the limit on while the bias is absent} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MIP model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 630 480 630 {lab=LIMB}
C {devices/lab_pin.sym} 480 630 0 0 {name=l47 sig_type=std_logic lab=LIMB}
N 400 600 360 600 {lab=LIMF}
C {devices/lab_pin.sym} 360 600 2 0 {name=l48 sig_type=std_logic lab=LIMF}
N 440 570 480 570 {lab=VIN}
C {devices/lab_pin.sym} 480 570 0 0 {name=l49 sig_type=std_logic lab=VIN}
N 440 600 480 600 {lab=VIN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l50 sig_type=std_logic lab=VIN}
T {long, so the inverter draws little while LIMF sits at the tail} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MIN model=sg13_hv_nmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 570 900 570 {lab=LIMB}
C {devices/lab_pin.sym} 900 570 0 0 {name=l51 sig_type=std_logic lab=LIMB}
N 820 600 780 600 {lab=LIMF}
C {devices/lab_pin.sym} 780 600 2 0 {name=l52 sig_type=std_logic lab=LIMF}
N 860 630 900 630 {lab=VSS}
C {devices/lab_pin.sym} 900 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 860 600 900 600 {lab=VSS}
C {devices/lab_pin.sym} 900 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {as long as MIP} 800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MLD model=sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 570 1320 570 {lab=LIM}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l55 sig_type=std_logic lab=LIM}
N 1240 600 1200 600 {lab=LIMB}
C {devices/lab_pin.sym} 1200 600 2 0 {name=l56 sig_type=std_logic lab=LIMB}
N 1280 630 1320 630 {lab=VSS}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 1280 600 1320 600 {lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {closes the bypass in well under a microsecond} 1220 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MSB model=sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 570 1740 570 {lab=PBS}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l59 sig_type=std_logic lab=PBS}
N 1660 600 1620 600 {lab=NB}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l60 sig_type=std_logic lab=NB}
N 1700 630 1740 630 {lab=VSS}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 1700 600 1740 600 {lab=VSS}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {about 60 nA, a sixteenth of a bias unit} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MSBD model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 630 2160 630 {lab=PBS}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l63 sig_type=std_logic lab=PBS}
N 2080 600 2040 600 {lab=PBS}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l64 sig_type=std_logic lab=PBS}
N 2120 570 2160 570 {lab=VIN}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l65 sig_type=std_logic lab=VIN}
N 2120 600 2160 600 {lab=VIN}
C {devices/lab_pin.sym} 2160 600 0 0 {name=l66 sig_type=std_logic lab=VIN}
T {diode for MSLOW, one to one} 2060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSLOW model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 930 60 930 {lab=LIMS}
C {devices/lab_pin.sym} 60 930 0 0 {name=l67 sig_type=std_logic lab=LIMS}
N -20 900 -60 900 {lab=PBS}
C {devices/lab_pin.sym} -60 900 2 0 {name=l68 sig_type=std_logic lab=PBS}
N 20 870 60 870 {lab=VIN}
C {devices/lab_pin.sym} 60 870 0 0 {name=l69 sig_type=std_logic lab=VIN}
N 20 900 60 900 {lab=VIN}
C {devices/lab_pin.sym} 60 900 0 0 {name=l70 sig_type=std_logic lab=VIN}
T {60 nA into CLIM: about 25 mV/us on the bypass gate} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=MSW model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 930 480 930 {lab=LIM}
C {devices/lab_pin.sym} 480 930 0 0 {name=l71 sig_type=std_logic lab=LIM}
N 400 900 360 900 {lab=LIMB}
C {devices/lab_pin.sym} 360 900 2 0 {name=l72 sig_type=std_logic lab=LIMB}
N 440 870 480 870 {lab=LIMS}
C {devices/lab_pin.sym} 480 870 0 0 {name=l73 sig_type=std_logic lab=LIMS}
N 440 900 480 900 {lab=VIN}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 sig_type=std_logic lab=VIN}
T {switch, off while the limit is on} 380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 900 0 0 {name=CLIM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
N 840 870 840 830 {lab=LIM}
C {devices/lab_pin.sym} 840 830 3 0 {name=l75 sig_type=std_logic lab=LIM}
N 840 930 840 970 {lab=VSS}
C {devices/lab_pin.sym} 840 970 1 0 {name=l76 sig_type=std_logic lab=VSS}
T {about 2 pF with the bypass gate} 800 990 0 0 0.2 0.2 {}
