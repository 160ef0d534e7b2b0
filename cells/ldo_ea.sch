v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage one} -240 -440 0 0 0.4 0.4 {}
T {stage two and helper, returned through the in-rush limit on SL} 1680 -440 0 0 0.4 0.4 {}
T {6 uA, six times
the 2/2 bias diode} 370 260 0 0 0.15 0.15 {}
T {80/2 pair, weak inversion at 3 uA,
so the loads and the turn-round
refer less offset to the input} -60 24 0 0 0.15 0.15 {}
T {matches M1A} 540 24 0 0 0.15 0.15 {}
T {load diode, the unit finger of the mirror.
W/L of 4 keeps DA high enough that
the pair still steers in dropout} 240 -310 0 0 0.15 0.15 {}
T {load diode, matches MPA} 540 -300 0 0 0.15 0.15 {}
T {B = 2 into the turn-round} 840 -300 0 0 0.15 0.15 {}
T {B = 2 into V1, two units} 1540 -300 0 0 0.15 0.15 {}
T {turn-round diode at 6 uA, the density
of M2 at 2 uA (the 1 mA point), so V1
balances at M2's Vgs there} 860 240 0 0 0.15 0.15 {}
T {1:1 with MND. With the pair
it sets most of the offset,
so it is wide} 1540 264 0 0 0.15 0.15 {}
T {about 600 kOhm. With the wider
pair it keeps the stage gain and
lifts the V1 pole. rppd for its
flat temperature coefficient} 960 80 0 0 0.15 0.15 {}
T {0.2 to 20 uA into the 1:500
pass mirror, near weak
inversion at light load} 1740 150 0 0 0.15 0.15 {}
T {pull-down helper, on only
when V1 leaves its range.
Small to keep V1 light} 2040 150 0 0 0.15 0.15 {}
T {1.5 uA, half of side A,
holds SH up} 2340 -300 0 0 0.15 0.15 {}
T {lifts the helper source a Vgs} 2340 280 0 0 0.15 0.15 {}
C {devices/iopin.sym} -240 -340 2 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -240 0 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -240 80 0 0 {name=p3 lab=FB}
C {devices/opin.sym} 2140 -60 0 0 {name=p4 lab=GATE}
C {devices/ipin.sym} -240 200 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} 2500 260 0 0 {name=p6 lab=SL}
C {devices/iopin.sym} -240 340 2 0 {name=p7 lab=VSS}
N -240 -340 2320 -340 {lab=VIN}
N -240 340 1520 340 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPA model=sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 220 -340 220 -230 {lab=VIN}
N 220 -230 220 -200 {lab=VIN}
N 220 -170 220 -30 {lab=DA}
N 180 -200 120 -200 {lab=DA}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l1 sig_type=std_logic lab=DA}
N 120 -200 120 -120 {lab=DA}
N 120 -120 220 -120 {lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1A model=sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -240 0 180 0 {lab=VREF}
N 220 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 220 30 220 100 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 1 {name=MPB model=sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -340 480 -230 {lab=VIN}
N 480 -230 480 -200 {lab=VIN}
N 480 -170 480 -30 {lab=DB}
C {devices/lab_wire.sym} 480 -70 3 0 {name=l3 sig_type=std_logic lab=DB}
N 520 -200 780 -200 {lab=DB}
N 480 -120 600 -120 {lab=DB}
N 600 -120 600 -200 {lab=DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 1 {name=M1B model=sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 0 400 0 {lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 520 0 560 0 {lab=FB}
C {devices/lab_pin.sym} 560 0 2 0 {name=l5 sig_type=std_logic lab=FB}
N 480 30 480 100 {lab=TAIL}
N 220 100 480 100 {lab=TAIL}
C {devices/lab_wire.sym} 300 100 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 200 0 0 {name=MTAIL model=sg13_hv_nmos w=12u l=2u ng=6 m=1 as=2.88e-12 ad=2.28e-12 ps=1.888e-05 pd=1.428e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 170 350 100 {lab=TAIL}
N -240 200 310 200 {lab=NB}
N 350 200 350 230 {lab=VSS}
N 350 230 350 340 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPB2 model=sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 820 -340 820 -230 {lab=VIN}
N 820 -230 820 -200 {lab=VIN}
N 820 -170 820 170 {lab=DN}
C {devices/lab_wire.sym} 820 -70 3 0 {name=l7 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 1 {name=MND model=sg13_hv_nmos w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 820 200 820 230 {lab=VSS}
N 820 230 820 340 {lab=VSS}
N 860 200 1480 200 {lab=DN}
N 820 120 940 120 {lab=DN}
C {sg13g2_pr/rppd.sym} 940 20 0 0 {name=R1 model=rppd w=0.5e-6 l=1200e-6 b=0 m=1 body=VSS spiceprefix=X}
N 940 50 940 200 {lab=DN}
N 940 -10 940 -60 {lab=V1}
N 940 -60 1520 -60 {lab=V1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN2 model=sg13_hv_nmos w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 200 1520 230 {lab=VSS}
N 1520 230 1520 340 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MPA2 model=sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 -340 1520 -230 {lab=VIN}
N 1520 -230 1520 -200 {lab=VIN}
N 1520 -170 1520 170 {lab=V1}
C {devices/lab_wire.sym} 1520 -110 3 0 {name=l8 sig_type=std_logic lab=V1}
N 1480 -200 1440 -200 {lab=DA}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l9 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 60 0 0 {name=M2 model=sg13_hv_nmos w=40u l=0.5u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 60 1680 60 {lab=V1}
N 1720 60 1800 60 {lab=VSS}
C {devices/lab_pin.sym} 1800 60 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 1720 30 1720 -60 {lab=GATE}
N 1720 -60 2140 -60 {lab=GATE}
N 1720 90 1720 260 {lab=SL}
N 1720 260 2500 260 {lab=SL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 60 0 0 {name=MH model=sg13_hv_nmos w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2020 30 2020 -60 {lab=GATE}
N 1980 60 1940 60 {lab=V1}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l11 sig_type=std_logic lab=V1}
N 2020 60 2100 60 {lab=VSS}
C {devices/lab_pin.sym} 2100 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 2020 90 2020 120 {lab=SH}
N 2020 120 2320 120 {lab=SH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MPH model=sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -340 2320 -230 {lab=VIN}
N 2320 -230 2320 -200 {lab=VIN}
N 2320 -170 2320 170 {lab=SH}
C {devices/lab_wire.sym} 2320 -70 3 0 {name=l13 sig_type=std_logic lab=SH}
N 2280 -200 2240 -200 {lab=DA}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l14 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MSH model=sg13_hv_nmos w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2280 200 2260 200 {lab=SH}
N 2260 200 2260 150 {lab=SH}
N 2260 150 2320 150 {lab=SH}
N 2320 200 2400 200 {lab=VSS}
C {devices/lab_pin.sym} 2400 200 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 2320 230 2320 260 {lab=SL}
