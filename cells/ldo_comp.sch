v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {continuous-time window comparator with a DVDD output} -400 -620 0 0 0.4 0.4 {}
T {bias, 2 uA from ldo_bias} -400 -540 0 0 0.3 0.3 {}
T {input pair and loads with positive feedback} 300 -540 0 0 0.3 0.3 {}
T {second stage, differential to single-ended} 1100 -540 0 0 0.3 0.3 {}
T {open-drain output to the DVDD domain} 1620 -540 0 0 0.3 0.3 {}
T {OUT = not X, held low when TM_EN is low} 2200 -480 0 0 0.3 0.3 {}
T {2 uA diode} 450 250 0 0 0.15 0.15 {}
T {2 uA tail} 630 248 0 0 0.15 0.15 {}
T {holds the bias at VSS
with TM_EN low} 60 300 0 0 0.15 0.15 {}
T {weak inversion near 1.0 V
common mode, 176 um2, about
1 mV of trip sigma at VOUT} 0 20 0 0 0.15 0.15 {}
T {matches MINP} 850 20 0 0 0.15 0.15 {}
T {diode load, as large
as the pair} 200 -350 0 0 0.15 0.15 {}
T {cross-coupled, equal to
the diode. The hysteresis
comes from the latch
delay on a slow ramp} 420 -85 0 0 0.15 0.15 {}
T {cross-coupled, equal to
the diode. The hysteresis
comes from the latch
delay on a slow ramp} 630 -85 0 0 0.15 0.15 {}
T {diode load, as large
as the pair} 820 -360 0 0 0.15 0.15 {}
T {copies the INN side} 1230 -200 0 0 0.15 0.15 {}
T {copies the INP side} 1530 -200 0 0 0.15 0.15 {}
T {mirror diode,
long for match} 1060 190 0 0 0.15 0.15 {}
T {half of MQ. With P1 and P2 equal, as
when VIN is too low for the loads to
carry the tail, B rises and the
comparator reads out of window. Once
the latch has switched, P1 and P2 are
far apart and the ratio moves the
trip by little} 1240 200 0 0 0.15 0.15 {}
T {pulls X down
when INP is
above INN} 1735 200 0 0 0.15 0.15 {}
T {1 uA pull-up reference,
gone with the bias} 1970 200 0 0 0.15 0.15 {}
T {pull-up mirror diode} 1970 -200 0 0 0.15 0.15 {}
T {1 uA pull-up on X} 1600 -360 0 0 0.15 0.15 {}
T {weak pull-down, well
under the 1 uA pull-up
at every corner} 1740 -60 0 0 0.15 0.15 {}
T {minimum inverter} 2330 -205 0 0 0.15 0.15 {}
T {minimum inverter} 2330 200 0 0 0.15 0.15 {}
T {NOR series pair,
twice the width} 2530 -205 0 0 0.15 0.15 {}
T {NOR series pair,
twice the width} 2540 -60 0 0 0.15 0.15 {}
T {minimum} 2530 200 0 0 0.15 0.15 {}
T {minimum} 2730 200 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 2 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 0 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -400 140 0 0 {name=p4 lab=ICMP}
C {devices/ipin.sym} -400 300 0 0 {name=p5 lab=TM_EN}
C {devices/opin.sym} 2900 40 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 2900 -400 0 0 {name=p7 lab=DVDD}
C {devices/iopin.sym} -400 400 2 0 {name=p8 lab=VSS}
N -400 -400 1520 -400 {lab=VIN}
N 1720 -400 2900 -400 {lab=DVDD}
N -400 400 2720 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -250 0 1 {name=MD1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 400 -400 400 -280 {lab=VIN}
N 400 -280 400 -250 {lab=VIN}
N 400 -220 400 -30 {lab=P1}
C {devices/lab_wire.sym} 400 -60 3 0 {name=l1 sig_type=std_logic lab=P1}
N 440 -250 480 -250 {lab=P1}
N 480 -250 480 -180 {lab=P1}
N 480 -180 400 -180 {lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -250 0 1 {name=MX1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -400 540 -280 {lab=VIN}
N 540 -280 540 -250 {lab=VIN}
N 540 -220 540 -150 {lab=P1}
N 540 -150 400 -150 {lab=P1}
N 580 -250 600 -250 {lab=P2}
N 600 -250 600 -120 {lab=P2}
N 600 -120 800 -120 {lab=P2}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -250 0 0 {name=MX2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -400 680 -280 {lab=VIN}
N 680 -280 680 -250 {lab=VIN}
N 680 -220 680 -150 {lab=P2}
N 680 -150 800 -150 {lab=P2}
N 640 -250 620 -250 {lab=P1}
N 620 -250 620 -100 {lab=P1}
N 620 -100 400 -100 {lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -250 0 0 {name=MD2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 -400 800 -280 {lab=VIN}
N 800 -280 800 -250 {lab=VIN}
N 800 -220 800 -30 {lab=P2}
C {devices/lab_wire.sym} 800 -60 3 0 {name=l2 sig_type=std_logic lab=P2}
N 760 -250 720 -250 {lab=P2}
N 720 -250 720 -180 {lab=P2}
N 720 -180 800 -180 {lab=P2}
C {sg13g2_pr/cap_cpara.sym} 300 -130 0 0 {name=CWP1 model=cparasitic C=5f spiceprefix=X}
N 300 -160 300 -180 {lab=P1}
N 300 -180 400 -180 {lab=P1}
C {devices/lab_pin.sym} 300 -100 3 0 {name=l3 sig_type=std_logic lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 900 -130 0 0 {name=CWP2 model=cparasitic C=5f spiceprefix=X}
N 900 -160 900 -180 {lab=P2}
N 900 -180 800 -180 {lab=P2}
C {devices/lab_pin.sym} 900 -100 3 0 {name=l4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=MINP model=sg13_hv_nmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 0 360 0 {lab=INP}
N 400 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
N 400 30 400 100 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 1 {name=MINN model=sg13_hv_nmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 840 0 880 0 {lab=INN}
C {devices/lab_pin.sym} 880 0 2 0 {name=l6 sig_type=std_logic lab=INN}
N 800 0 720 0 {lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 800 30 800 100 {lab=TAIL}
N 400 100 800 100 {lab=TAIL}
C {devices/lab_wire.sym} 700 100 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MTAIL model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 170 620 100 {lab=TAIL}
N 620 200 620 230 {lab=VSS}
N 620 230 620 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 1 {name=MBIAS model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 200 440 230 {lab=VSS}
N 440 230 440 400 {lab=VSS}
N 480 200 580 200 {lab=ICMP}
N -400 140 530 140 {lab=ICMP}
N 530 140 530 200 {lab=ICMP}
N 440 170 440 140 {lab=ICMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 1 {name=MOFF model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 280 230 280 140 {lab=ICMP}
N 320 260 360 260 {lab=TM_B}
C {devices/lab_pin.sym} 360 260 2 0 {name=l9 sig_type=std_logic lab=TM_B}
N 280 260 280 290 {lab=VSS}
N 280 290 280 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MO1 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -400 1220 -280 {lab=VIN}
N 1220 -280 1220 -250 {lab=VIN}
N 1180 -250 1140 -250 {lab=P2}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l10 sig_type=std_logic lab=P2}
N 1220 -220 1220 120 {lab=Q}
C {devices/lab_wire.sym} 1220 -60 3 0 {name=l11 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=MO2 model=sg13_hv_pmos w=42u l=4.2u ng=1 m=1 as=1.428e-11 ad=1.428e-11 ps=8.468e-05 pd=8.468e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 -400 1520 -280 {lab=VIN}
N 1520 -280 1520 -250 {lab=VIN}
N 1480 -250 1440 -250 {lab=P1}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l12 sig_type=std_logic lab=P1}
N 1520 -220 1520 120 {lab=B}
C {devices/lab_wire.sym} 1520 -60 3 0 {name=l13 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 150 0 1 {name=MQ model=sg13_hv_nmos w=8.4u l=4.2u ng=1 m=1 as=2.856e-12 ad=2.856e-12 ps=1.748e-05 pd=1.748e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 150 1220 180 {lab=VSS}
N 1220 180 1220 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MB model=sg13_hv_nmos w=4.2u l=4.2u ng=1 m=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 150 1520 180 {lab=VSS}
N 1520 180 1520 400 {lab=VSS}
N 1260 150 1480 150 {lab=Q}
N 1220 60 1370 60 {lab=Q}
N 1370 60 1370 150 {lab=Q}
N 1520 0 1640 0 {lab=B}
N 1640 0 1640 150 {lab=B}
N 1640 150 1680 150 {lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MOD model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 150 1720 180 {lab=VSS}
N 1720 180 1720 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -250 0 1 {name=MPU model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -400 1720 -280 {lab=DVDD}
N 1720 -280 1720 -250 {lab=DVDD}
N 1720 -220 1720 120 {lab=X}
C {devices/lab_wire.sym} 1720 -60 3 0 {name=l14 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -250 0 0 {name=MPUD model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1960 -400 1960 -280 {lab=DVDD}
N 1960 -280 1960 -250 {lab=DVDD}
N 1760 -250 1920 -250 {lab=PU}
N 1960 -180 1840 -180 {lab=PU}
N 1840 -180 1840 -250 {lab=PU}
N 1960 -220 1960 120 {lab=PU}
C {devices/lab_wire.sym} 1960 -60 3 0 {name=l15 sig_type=std_logic lab=PU}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 150 0 0 {name=MPUREF model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1920 150 1880 150 {lab=ICMP}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l16 sig_type=std_logic lab=ICMP}
N 1960 150 1960 180 {lab=VSS}
N 1960 180 1960 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 60 0 1 {name=MKEEP model=sg13_hv_nmos w=0.3u l=20u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 30 1820 0 {lab=X}
N 1820 0 1720 0 {lab=X}
N 1860 60 1900 60 {lab=DVDD}
C {devices/lab_pin.sym} 1900 60 2 0 {name=l17 sig_type=std_logic lab=DVDD}
N 1820 60 1820 90 {lab=VSS}
N 1820 90 1820 400 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -100 0 0 {name=CWX model=cparasitic C=10f spiceprefix=X}
N 1620 -130 1620 -160 {lab=X}
N 1620 -160 1720 -160 {lab=X}
C {devices/lab_pin.sym} 1620 -70 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -250 0 0 {name=MTMP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -400 2320 -280 {lab=DVDD}
N 2320 -280 2320 -250 {lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MTMN model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 150 2320 180 {lab=VSS}
N 2320 180 2320 400 {lab=VSS}
N 2280 -250 2240 -250 {lab=TM_EN}
N 2240 -250 2240 150 {lab=TM_EN}
N 2240 150 2280 150 {lab=TM_EN}
N 2240 -50 2200 -50 {lab=TM_EN}
C {devices/lab_pin.sym} 2200 -50 0 0 {name=l19 sig_type=std_logic lab=TM_EN}
N 2320 -220 2320 120 {lab=TM_B}
C {devices/lab_wire.sym} 2320 -60 3 0 {name=l20 sig_type=std_logic lab=TM_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=MNORP1 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2520 -400 2520 -280 {lab=DVDD}
N 2520 -280 2520 -250 {lab=DVDD}
N 2320 -180 2440 -180 {lab=TM_B}
N 2440 -180 2440 -250 {lab=TM_B}
N 2440 -250 2480 -250 {lab=TM_B}
N 2520 -220 2520 -130 {lab=NOR}
C {devices/lab_wire.sym} 2520 -170 3 0 {name=l21 sig_type=std_logic lab=NOR}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MNORP2 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2480 -100 2440 -100 {lab=X}
C {devices/lab_pin.sym} 2440 -100 0 0 {name=l22 sig_type=std_logic lab=X}
N 2520 -100 2600 -100 {lab=DVDD}
C {devices/lab_pin.sym} 2600 -100 2 0 {name=l23 sig_type=std_logic lab=DVDD}
N 2520 -70 2520 120 {lab=OUT}
N 2520 40 2900 40 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 150 0 0 {name=MNORN1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2520 150 2520 180 {lab=VSS}
N 2520 180 2520 400 {lab=VSS}
N 2320 80 2440 80 {lab=TM_B}
N 2440 80 2440 150 {lab=TM_B}
N 2440 150 2480 150 {lab=TM_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MNORN2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 120 2720 40 {lab=OUT}
N 2680 150 2640 150 {lab=X}
C {devices/lab_pin.sym} 2640 150 0 0 {name=l24 sig_type=std_logic lab=X}
N 2720 150 2720 180 {lab=VSS}
N 2720 180 2720 400 {lab=VSS}
T {MPL1 and MPL2 hold P1 and P2 at VIN
while the bias is off, so no node of the
latch floats with TM_EN low. 0.5/160,
about 0.2 uA each at 3.3 V and tt
against the 1 uA of each load when the
comparator runs, the same on both sides} 3000 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -250 0 0 {name=MPL1 model=sg13_hv_pmos w=0.5u l=160u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3120 -280 3120 -320 {lab=VIN}
C {devices/lab_pin.sym} 3120 -320 1 0 {name=lpl1a sig_type=std_logic lab=VIN}
N 3120 -250 3160 -250 {lab=VIN}
C {devices/lab_pin.sym} 3160 -250 2 0 {name=lpl1b sig_type=std_logic lab=VIN}
N 3120 -220 3120 -180 {lab=P1}
C {devices/lab_pin.sym} 3120 -180 3 0 {name=lpl1c sig_type=std_logic lab=P1}
N 3080 -250 3040 -250 {lab=VSS}
C {devices/lab_pin.sym} 3040 -250 0 0 {name=lpl1d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -250 0 0 {name=MPL2 model=sg13_hv_pmos w=0.5u l=160u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 -280 3320 -320 {lab=VIN}
C {devices/lab_pin.sym} 3320 -320 1 0 {name=lpl2a sig_type=std_logic lab=VIN}
N 3320 -250 3360 -250 {lab=VIN}
C {devices/lab_pin.sym} 3360 -250 2 0 {name=lpl2b sig_type=std_logic lab=VIN}
N 3320 -220 3320 -180 {lab=P2}
C {devices/lab_pin.sym} 3320 -180 3 0 {name=lpl2c sig_type=std_logic lab=P2}
N 3280 -250 3240 -250 {lab=VSS}
C {devices/lab_pin.sym} 3240 -250 0 0 {name=lpl2d sig_type=std_logic lab=VSS}
