v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limit comparator, TAP_LIM against VREF} -400 -520 0 0 0.4 0.4 {}
T {slow release of the bypass} 820 -520 0 0 0.4 0.4 {}
T {stage-two current limit, 60 uA into the 1:500 mirror, about 30 mA} 1340 -600 0 0 0.4 0.4 {}
T {reset while the bias is absent, reference filter} 1880 -520 0 0 0.4 0.4 {}
T {The bypass closes at once but opens over tens of microseconds, so the loop,
which is still saturated when VOUT passes 1.04 V, brings VOUT into regulation
on the limited current before the limit goes.} 820 -490 0 0 0.2 0.2 {}
T {about 4 MOhm, no DC current,
so VREF_SS equals VREF} 2010 -60 0 0 0.15 0.15 {}
T {CSS1 to CSS8, about 10 pF together,
40 us with RSS, so the loop catches
the output before the limit lets go.
Eight 29 um squares, because one
cap_cmim stops at 8 pF and our
layouts keep it under 30 um a side} 2240 430 0 0 0.15 0.15 {}
T {empties CSS1 to CSS8, long for
low leakage at 125 C} 2010 130 0 0 0.15 0.15 {}
T {about 5 MOhm pull-up,
0.7 uA at 3.3 V} 1780 -260 0 0 0.15 0.15 {}
T {two bias units, twice the
pull-up current at every
corner} 1990 248 0 0 0.15 0.15 {}
T {sixty bias units, the only
return for stage two while
the output is low} 1610 248 0 0 0.15 0.15 {}
T {bypass once VOUT passes
1.04 V. Wide, so the gate
still reaches 0.1 V in
dropout} 1410 248 0 0 0.15 0.15 {}
T {1 uA tail} 220 328 0 0 0.15 0.15 {}
T {weak inversion at 0.5 uA,
a few mV of offset is
plenty here} -200 130 0 0 0.15 0.15 {}
T {matches MCA, pulls LIMF
down with the whole tail} 425 132 0 0 0.15 0.15 {}
T {mirror diode, long
for low current} -60 -152 0 0 0.15 0.15 {}
T {LIMF rises once TAP_LIM
is above VREF} 410 -152 0 0 0.15 0.15 {}
T {holds the limit on while
the bias is absent} 590 248 0 0 0.15 0.15 {}
T {long, so the inverter
draws little while LIMF
sits at the tail} 530 -110 0 0 0.15 0.15 {}
T {as long as MIP} 610 110 0 0 0.15 0.15 {}
T {closes the bypass in well
under a microsecond} 1080 150 0 0 0.15 0.15 {}
T {about 60 nA, a sixteenth
of a bias unit} 1210 -12 0 0 0.15 0.15 {}
T {diode for MSLOW, one to one} 1210 -212 0 0 0.15 0.15 {}
T {60 nA into CLIM, about
25 mV/us on the bypass gate} 800 -360 0 0 0.15 0.15 {}
T {switch, off while
the limit is on} 990 -40 0 0 0.15 0.15 {}
T {about 2 pF with
the bypass gate} 1150 290 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 2 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} 2680 40 0 0 {name=p3 lab=VREF_SS}
C {devices/ipin.sym} -400 100 0 0 {name=p4 lab=TAP_LIM}
C {devices/iopin.sym} 1740 60 0 0 {name=p5 lab=SL}
C {devices/ipin.sym} -400 280 0 0 {name=p6 lab=NB}
C {devices/iopin.sym} -400 400 2 0 {name=p7 lab=VSS}
N -400 -400 1980 -400 {lab=VIN}
N -400 400 2380 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MCA model=sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 100 80 100 {lab=TAP_LIM}
N 120 100 200 100 {lab=VSS}
C {devices/lab_pin.sym} 200 100 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 120 130 120 180 {lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 1 {name=MCB model=sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 380 100 300 100 {lab=VSS}
C {devices/lab_pin.sym} 300 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 420 100 460 100 {lab=VREF}
C {devices/lab_pin.sym} 460 100 2 0 {name=l3 sig_type=std_logic lab=VREF}
N 380 130 380 180 {lab=CT}
N 120 180 380 180 {lab=CT}
C {devices/lab_wire.sym} 160 180 0 0 {name=l4 sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 190 280 0 0 {name=MCT model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 210 250 210 180 {lab=CT}
N -400 280 170 280 {lab=NB}
N 210 280 210 310 {lab=VSS}
N 210 310 210 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 1 {name=MCD model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 120 -400 120 -230 {lab=VIN}
N 120 -230 120 -200 {lab=VIN}
N 120 -170 120 70 {lab=CD}
C {devices/lab_wire.sym} 120 -40 3 0 {name=l5 sig_type=std_logic lab=CD}
N 160 -200 340 -200 {lab=CD}
N 120 -120 210 -120 {lab=CD}
N 210 -120 210 -200 {lab=CD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=MCM model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 380 -400 380 -230 {lab=VIN}
N 380 -230 380 -200 {lab=VIN}
N 380 -170 380 70 {lab=LIMF}
C {devices/lab_wire.sym} 380 -40 3 0 {name=l6 sig_type=std_logic lab=LIMF}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MCOFF model=sg13_hv_nmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 170 580 0 {lab=LIMF}
N 380 0 700 0 {lab=LIMF}
N 540 200 500 200 {lab=RSTG}
C {devices/lab_pin.sym} 500 200 0 0 {name=l7 sig_type=std_logic lab=RSTG}
N 580 200 580 230 {lab=VSS}
N 580 230 580 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -100 0 0 {name=MIP model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 -400 780 -130 {lab=VIN}
N 780 -100 780 -130 {lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 100 0 0 {name=MIN model=sg13_hv_nmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 100 780 130 {lab=VSS}
N 780 130 780 400 {lab=VSS}
N 740 -100 700 -100 {lab=LIMF}
N 700 -100 700 100 {lab=LIMF}
N 700 100 740 100 {lab=LIMF}
N 780 -70 780 70 {lab=LIMB}
C {devices/lab_wire.sym} 780 40 3 0 {name=l8 sig_type=std_logic lab=LIMB}
N 780 0 900 0 {lab=LIMB}
N 900 -100 900 200 {lab=LIMB}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=MSW model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -100 940 -100 {lab=LIMB}
N 980 -100 1040 -100 {lab=VIN}
C {devices/lab_pin.sym} 1040 -100 2 0 {name=l9 sig_type=std_logic lab=VIN}
N 980 -230 980 -130 {lab=LIMS}
C {devices/lab_wire.sym} 980 -170 3 0 {name=l10 sig_type=std_logic lab=LIMS}
N 980 -70 980 170 {lab=LIM}
C {devices/lab_wire.sym} 980 40 3 0 {name=l11 sig_type=std_logic lab=LIM}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MLD model=sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 200 940 200 {lab=LIMB}
N 980 200 980 230 {lab=VSS}
N 980 230 980 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 1 {name=MSLOW model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 980 -400 980 -290 {lab=VIN}
N 980 -290 980 -260 {lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -260 0 0 {name=MSBD model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1200 -400 1200 -290 {lab=VIN}
N 1200 -290 1200 -260 {lab=VIN}
N 1020 -260 1160 -260 {lab=PBS}
N 1200 -230 1200 -90 {lab=PBS}
C {devices/lab_wire.sym} 1200 -130 3 0 {name=l12 sig_type=std_logic lab=PBS}
N 1200 -180 1090 -180 {lab=PBS}
N 1090 -180 1090 -260 {lab=PBS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -60 0 0 {name=MSB model=sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1160 -60 1120 -60 {lab=NB}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l13 sig_type=std_logic lab=NB}
N 1200 -60 1200 -30 {lab=VSS}
N 1200 -30 1200 10 {lab=VSS}
C {devices/lab_pin.sym} 1200 10 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 980 120 1320 120 {lab=LIM}
C {sg13g2_pr/cap_cmim.sym} 1060 300 0 0 {name=CLIM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
N 1060 270 1060 120 {lab=LIM}
N 1060 330 1060 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 200 0 0 {name=MFB model=sg13_hv_nmos w=160u l=0.5u ng=16 m=1 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 120 1320 200 {lab=LIM}
N 1320 200 1360 200 {lab=LIM}
N 1400 200 1400 230 {lab=VSS}
N 1400 230 1400 400 {lab=VSS}
N 1400 170 1400 60 {lab=SL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 200 0 0 {name=MCL model=sg13_hv_nmos w=120u l=2u ng=12 m=1 as=2.58e-11 ad=2.28e-11 ps=0.0001452 pd=0.0001246 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 200 1520 200 {lab=NB}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l15 sig_type=std_logic lab=NB}
N 1600 200 1600 230 {lab=VSS}
N 1600 230 1600 400 {lab=VSS}
N 1600 170 1600 60 {lab=SL}
N 1400 60 1740 60 {lab=SL}
C {sg13g2_pr/rhigh.sym} 1980 -250 0 0 {name=RPU model=rhigh w=0.5e-6 l=1800e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1980 -400 1980 -280 {lab=VIN}
N 1980 -220 1980 170 {lab=RSTG}
C {devices/lab_wire.sym} 1980 -100 3 0 {name=l16 sig_type=std_logic lab=RSTG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 200 0 0 {name=MPD model=sg13_hv_nmos w=4u l=2u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 200 1900 200 {lab=NB}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l17 sig_type=std_logic lab=NB}
N 1980 200 1980 230 {lab=VSS}
N 1980 230 1980 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 100 0 0 {name=MRST model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1980 100 2160 100 {lab=RSTG}
N 2200 100 2200 130 {lab=VSS}
N 2200 130 2200 400 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 2200 -40 0 0 {name=RSS model=rhigh w=0.5e-6 l=1430e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2200 -70 2200 -120 {lab=VREF}
C {devices/lab_pin.sym} 2200 -120 1 0 {name=l18 sig_type=std_logic lab=VREF}
N 2200 -10 2200 70 {lab=VREF_SS}
N 2200 40 2680 40 {lab=VREF_SS}
C {sg13g2_pr/cap_cmim.sym} 2240 150 0 0 {name=CSS1 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2240 120 2240 40 {lab=VREF_SS}
N 2240 180 2240 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2300 150 0 0 {name=CSS2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2300 120 2300 40 {lab=VREF_SS}
N 2300 180 2300 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2360 150 0 0 {name=CSS3 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2360 120 2360 40 {lab=VREF_SS}
N 2360 180 2360 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2420 150 0 0 {name=CSS4 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2420 120 2420 40 {lab=VREF_SS}
N 2420 180 2420 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2480 150 0 0 {name=CSS5 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2480 120 2480 40 {lab=VREF_SS}
N 2480 180 2480 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2540 150 0 0 {name=CSS6 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2540 120 2540 40 {lab=VREF_SS}
N 2540 180 2540 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 150 0 0 {name=CSS7 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2600 120 2600 40 {lab=VREF_SS}
N 2600 180 2600 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2660 150 0 0 {name=CSS8 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N 2660 120 2660 40 {lab=VREF_SS}
N 2660 180 2660 400 {lab=VSS}
N 2380 400 2660 400 {lab=VSS}
