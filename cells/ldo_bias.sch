v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias distribution from the 1 uA IBIAS input} -400 -560 0 0 0.4 0.4 {}
T {reference diode, 1 uA per 2/2 unit} -400 -500 0 0 0.3 0.3 {}
T {feedforward driver, always on} 640 -500 0 0 0.3 0.3 {}
T {test-mode leg, switched in its source} 1140 -460 0 0 0.3 0.3 {}
T {PMOS mirror to the test-mode blocks} 1540 -500 0 0 0.3 0.3 {}
T {1 uA unit, NB reference
for every NMOS tail} -140 250 0 0 0.15 0.15 {}
T {2 kOhm between pin and NB,
no DC current} 220 110 0 0 0.15 0.15 {}
T {two units, 2 uA from
the driver diode} 790 250 0 0 0.15 0.15 {}
T {NB route to the
amplifier and
driver tails} 320 310 0 0 0.15 0.15 {}
T {cascode on TM_EN, keeps the
leg current flat over VIN} 1400 -10 0 0 0.15 0.15 {}
T {four units, 4 uA
into the PMOS diode} 1400 150 0 0 0.15 0.15 {}
T {source switch,
drop under 1 mV} 1350 330 0 0 0.15 0.15 {}
T {2 uA per finger, long
for output resistance} 920 -220 0 0 0.15 0.15 {}
T {20 uA into the
sink reference} 1580 -200 0 0 0.15 0.15 {}
T {8 uA comparator bias, for
speed on the large pair} 1650 -120 0 0 0.15 0.15 {}
T {8 uA comparator bias, for
speed on the large pair} 2080 -200 0 0 0.15 0.15 {}
T {route to the sink} 2200 290 0 0 0.15 0.15 {}
T {route to the window} 1960 150 0 0 0.15 0.15 {}
T {route to the window} 2260 10 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 2 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 0 0 0 {name=p2 lab=IBIAS}
C {devices/opin.sym} 2340 320 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=TM_EN}
C {devices/opin.sym} 2340 180 0 0 {name=p5 lab=ISINK}
C {devices/opin.sym} 2340 40 0 0 {name=p6 lab=ICMP_HI}
C {devices/opin.sym} 2340 -100 0 0 {name=p7 lab=ICMP_LO}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=IBFF}
C {devices/iopin.sym} -400 400 2 0 {name=p9 lab=VSS}
N -400 -400 2060 -400 {lab=VIN}
N -400 400 2180 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 1 {name=MREF model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 80 200 80 230 {lab=VSS}
N 80 230 80 400 {lab=VSS}
N -400 0 200 0 {lab=IBIAS}
N 80 0 80 170 {lab=IBIAS}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RNB model=rppd w=0.5e-6 l=3.6e-6 b=0 m=1 body=VSS spiceprefix=X}
N 200 0 200 30 {lab=IBIAS}
N 200 90 200 200 {lab=NB}
N 120 200 720 200 {lab=NB}
C {devices/lab_wire.sym} 260 200 0 0 {name=l1 sig_type=std_logic lab=NB}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=CWNB model=cparasitic C=50f spiceprefix=X}
N 300 230 300 200 {lab=NB}
N 300 290 300 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 200 0 0 {name=MFF model=sg13_hv_nmos w=4u l=2u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 760 170 760 -60 {lab=IBFF}
N -400 -60 760 -60 {lab=IBFF}
N 760 200 760 230 {lab=VSS}
N 760 230 760 400 {lab=VSS}
N -400 -150 1180 -150 {lab=TM_EN}
N 1180 -150 1180 280 {lab=TM_EN}
N 1180 -40 1280 -40 {lab=TM_EN}
N 1180 280 1280 280 {lab=TM_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -40 0 0 {name=MTMC model=sg13_hv_nmos w=40u l=0.45u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -40 1380 -40 {lab=VSS}
C {devices/lab_pin.sym} 1380 -40 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 1320 -10 1320 90 {lab=CTM}
C {devices/lab_wire.sym} 1320 40 3 0 {name=l3 sig_type=std_logic lab=CTM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 120 0 0 {name=MTM model=sg13_hv_nmos w=8u l=2u ng=4 m=1 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 120 1240 120 {lab=NB}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l4 sig_type=std_logic lab=NB}
N 1320 120 1380 120 {lab=VSS}
C {devices/lab_pin.sym} 1380 120 2 0 {name=l5 sig_type=std_logic lab=VSS}
N 1320 150 1320 250 {lab=STM}
C {devices/lab_wire.sym} 1320 200 3 0 {name=l6 sig_type=std_logic lab=STM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=MTMSW model=sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 280 1320 310 {lab=VSS}
N 1320 310 1320 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -250 0 1 {name=MPD model=sg13_hv_pmos w=19.7u l=4u ng=2 m=1 as=6.698e-12 ad=3.743e-12 ps=4.076e-05 pd=2.046e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -250 1320 -280 {lab=VIN}
N 1320 -280 1320 -400 {lab=VIN}
N 1320 -220 1320 -70 {lab=PB}
C {devices/lab_wire.sym} 1320 -120 3 0 {name=l7 sig_type=std_logic lab=PB}
N 1320 -180 1440 -180 {lab=PB}
N 1440 -180 1440 -250 {lab=PB}
N 1360 -250 1520 -250 {lab=PB}
C {sg13g2_pr/cap_cpara.sym} 1440 -330 2 0 {name=CWPB model=cparasitic C=10f spiceprefix=X}
N 1440 -300 1440 -250 {lab=PB}
N 1440 -360 1440 -400 {lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -250 0 0 {name=MPSINK model=sg13_hv_pmos w=100u l=4u ng=10 m=1 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 -250 1560 -280 {lab=VIN}
N 1560 -280 1560 -400 {lab=VIN}
N 1560 -220 1560 180 {lab=ISINK}
N 1560 180 2340 180 {lab=ISINK}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -250 0 1 {name=MPHI model=sg13_hv_pmos w=40u l=4u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 -250 1820 -280 {lab=VIN}
N 1820 -280 1820 -400 {lab=VIN}
N 1820 -220 1820 40 {lab=ICMP_HI}
N 1820 40 2340 40 {lab=ICMP_HI}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -250 0 0 {name=MPLO model=sg13_hv_pmos w=40u l=4u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2060 -250 2060 -280 {lab=VIN}
N 2060 -280 2060 -400 {lab=VIN}
N 2060 -220 2060 -100 {lab=ICMP_LO}
N 2060 -100 2340 -100 {lab=ICMP_LO}
N 1860 -250 2020 -250 {lab=PB}
C {devices/lab_wire.sym} 1940 -250 0 0 {name=l8 sig_type=std_logic lab=PB}
C {sg13g2_pr/cap_cpara.sym} 2180 240 0 0 {name=CWSINK model=cparasitic C=30f spiceprefix=X}
N 2180 210 2180 180 {lab=ISINK}
N 2180 270 2180 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 100 0 0 {name=CWHI model=cparasitic C=30f spiceprefix=X}
N 2100 70 2100 40 {lab=ICMP_HI}
C {devices/lab_pin.sym} 2100 130 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 -40 0 0 {name=CWLO model=cparasitic C=30f spiceprefix=X}
N 2240 -70 2240 -100 {lab=ICMP_LO}
C {devices/lab_pin.sym} 2240 -10 3 0 {name=l10 sig_type=std_logic lab=VSS}
