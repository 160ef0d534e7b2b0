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
T {about 450 kOhm, sets the gain above
the zero and so the V1 pole. rppd
for its flat temperature coefficient} 960 100 0 0 0.15 0.15 {}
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
N 220 -170 220 -110 {lab=DA}
N 220 -50 220 -30 {lab=CA}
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
N 480 -170 480 -110 {lab=DB}
N 480 -50 480 -30 {lab=CB}
C {devices/lab_wire.sym} 480 -150 3 0 {name=l3 sig_type=std_logic lab=DB}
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
C {sg13g2_pr/rppd.sym} 940 20 0 0 {name=R1 model=rppd w=0.5e-6 l=900e-6 b=0 m=1 body=VSS spiceprefix=X}
N 940 120 940 200 {lab=DN}
N 940 50 940 80 {lab=RZ}
N 940 80 1040 80 {lab=RZ}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MCA model=sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 220 -80 260 -80 {lab=VSS}
C {devices/lab_pin.sym} 260 -80 2 0 {name=l101 sig_type=std_logic lab=VSS}
N 180 -80 150 -80 {lab=VCAS}
C {devices/lab_pin.sym} 150 -80 0 0 {name=l102 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 220 -40 3 0 {name=l99 sig_type=std_logic lab=CA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -80 0 1 {name=MCB model=sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -80 440 -80 {lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 520 -80 550 -80 {lab=VCAS}
C {devices/lab_pin.sym} 550 -80 2 0 {name=l104 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 480 -40 3 0 {name=l98 sig_type=std_logic lab=CB}
T {20/1 cascode, holds the pair's
drain still against VIN} 40 -130 0 0 0.15 0.15 {}
T {matches MCA} 560 -130 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 80 0 0 {name=l97 sig_type=std_logic lab=RZ}
C {devices/lab_pin.sym} 1040 80 2 0 {name=l105 sig_type=std_logic lab=RZ}
C {sg13g2_pr/cap_cmim.sym} 2700 520 0 0 {name=CZ1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 2700 490 2700 460 {lab=RZ}
N 2700 550 2700 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 2820 520 0 0 {name=CZ2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 2820 490 2820 460 {lab=RZ}
N 2820 550 2820 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 2940 520 0 0 {name=CZ3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 2940 490 2940 460 {lab=RZ}
N 2940 550 2940 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3060 520 0 0 {name=CZ4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3060 490 3060 460 {lab=RZ}
N 3060 550 3060 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3180 520 0 0 {name=CZ5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3180 490 3180 460 {lab=RZ}
N 3180 550 3180 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3300 520 0 0 {name=CZ6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3300 490 3300 460 {lab=RZ}
N 3300 550 3300 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3420 520 0 0 {name=CZ7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3420 490 3420 460 {lab=RZ}
N 3420 550 3420 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3540 520 0 0 {name=CZ8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3540 490 3540 460 {lab=RZ}
N 3540 550 3540 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3660 520 0 0 {name=CZ9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3660 490 3660 460 {lab=RZ}
N 3660 550 3660 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3780 520 0 0 {name=CZ10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3780 490 3780 460 {lab=RZ}
N 3780 550 3780 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3900 520 0 0 {name=CZ11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 3900 490 3900 460 {lab=RZ}
N 3900 550 3900 580 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 4020 520 0 0 {name=CZ12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 4020 490 4020 460 {lab=RZ}
N 4020 550 4020 580 {lab=DN}
N 2700 460 4020 460 {lab=RZ}
N 2700 580 4020 580 {lab=DN}
C {devices/lab_pin.sym} 2640 460 0 0 {name=l106 sig_type=std_logic lab=RZ}
N 2640 460 2700 460 {lab=RZ}
C {devices/lab_pin.sym} 2640 580 0 0 {name=l107 sig_type=std_logic lab=DN}
N 2640 580 2700 580 {lab=DN}
T {CZ1 to CZ12, 16 pF with R1: a zero near 22 kHz. At DC
V1 sees only MN2 and MPA2, about 42 dB, and the gain falls
to R1's above the zero. Top plates on RZ, bottom plates on DN} 2700 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 200 0 0 {name=MNC model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 170 2720 140 {lab=PC}
C {devices/lab_pin.sym} 2720 140 2 0 {name=l108 sig_type=std_logic lab=PC}
N 2720 230 2720 260 {lab=VSS}
C {devices/lab_pin.sym} 2720 260 2 0 {name=l109 sig_type=std_logic lab=VSS}
N 2680 200 2650 200 {lab=NB}
C {devices/lab_pin.sym} 2650 200 0 0 {name=l110 sig_type=std_logic lab=NB}
N 2720 200 2760 200 {lab=VSS}
C {devices/lab_pin.sym} 2760 200 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -200 0 0 {name=MPC model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 -230 2720 -260 {lab=VIN}
C {devices/lab_pin.sym} 2720 -260 2 0 {name=l112 sig_type=std_logic lab=VIN}
N 2720 -170 2720 -140 {lab=PC}
C {devices/lab_pin.sym} 2720 -140 2 0 {name=l113 sig_type=std_logic lab=PC}
N 2680 -200 2650 -200 {lab=PC}
C {devices/lab_pin.sym} 2650 -200 0 0 {name=l114 sig_type=std_logic lab=PC}
N 2720 -200 2760 -200 {lab=VIN}
C {devices/lab_pin.sym} 2760 -200 2 0 {name=l115 sig_type=std_logic lab=VIN}
C {devices/lab_wire.sym} 2720 -155 3 0 {name=l96 sig_type=std_logic lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MPK model=sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 -230 3020 -260 {lab=VIN}
C {devices/lab_pin.sym} 3020 -260 2 0 {name=l116 sig_type=std_logic lab=VIN}
N 3020 -170 3020 -140 {lab=VCAS}
C {devices/lab_pin.sym} 3020 -140 2 0 {name=l117 sig_type=std_logic lab=VCAS}
N 2980 -200 2950 -200 {lab=PC}
C {devices/lab_pin.sym} 2950 -200 0 0 {name=l118 sig_type=std_logic lab=PC}
N 3020 -200 3060 -200 {lab=VIN}
C {devices/lab_pin.sym} 3060 -200 2 0 {name=l119 sig_type=std_logic lab=VIN}
C {devices/lab_wire.sym} 3020 -155 3 0 {name=l95 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MKD model=sg13_hv_nmos w=0.5u l=4u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 170 3020 140 {lab=VCAS}
C {devices/lab_pin.sym} 3020 140 2 0 {name=l120 sig_type=std_logic lab=VCAS}
N 3020 230 3020 260 {lab=TAIL}
C {devices/lab_pin.sym} 3020 260 2 0 {name=l121 sig_type=std_logic lab=TAIL}
N 2980 200 2950 200 {lab=VCAS}
C {devices/lab_pin.sym} 2950 200 0 0 {name=l122 sig_type=std_logic lab=VCAS}
N 3020 200 3060 200 {lab=VSS}
C {devices/lab_pin.sym} 3060 200 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -200 0 0 {name=MPF model=sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 -230 3320 -260 {lab=VIN}
C {devices/lab_pin.sym} 3320 -260 2 0 {name=l124 sig_type=std_logic lab=VIN}
N 3320 -170 3320 -140 {lab=GATE}
C {devices/lab_pin.sym} 3320 -140 2 0 {name=l125 sig_type=std_logic lab=GATE}
N 3280 -200 3250 -200 {lab=PC}
C {devices/lab_pin.sym} 3250 -200 0 0 {name=l126 sig_type=std_logic lab=PC}
N 3320 -200 3360 -200 {lab=VIN}
C {devices/lab_pin.sym} 3360 -200 2 0 {name=l127 sig_type=std_logic lab=VIN}
T {0.5 uA, half the 2/2
bias diode} 2580 270 0 0 0.15 0.15 {}
T {PC, one diode for the
cascode bias and the floor} 2580 -300 0 0 0.15 0.15 {}
T {VCAS one strong Vgs above TAIL, so the
pair keeps its Vds at every corner. Its
0.5 uA returns through MTAIL} 3080 270 0 0 0.15 0.15 {}
T {2 uA floor into GATE. M2 then never
runs below 2 uA and the loop stays
wide at 0.1 mA} 3380 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MQU model=sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3620 170 3620 140 {lab=RZ}
C {devices/lab_pin.sym} 3620 140 2 0 {name=l201 sig_type=std_logic lab=RZ}
N 3620 230 3620 260 {lab=DN}
C {devices/lab_pin.sym} 3620 260 2 0 {name=l202 sig_type=std_logic lab=DN}
N 3580 200 3550 200 {lab=RZ}
C {devices/lab_pin.sym} 3550 200 0 0 {name=l203 sig_type=std_logic lab=RZ}
N 3620 200 3660 200 {lab=VSS}
C {devices/lab_pin.sym} 3660 200 2 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MQD model=sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3920 170 3920 140 {lab=DN}
C {devices/lab_pin.sym} 3920 140 2 0 {name=l205 sig_type=std_logic lab=DN}
N 3920 230 3920 260 {lab=RZ}
C {devices/lab_pin.sym} 3920 260 2 0 {name=l206 sig_type=std_logic lab=RZ}
N 3880 200 3850 200 {lab=DN}
C {devices/lab_pin.sym} 3850 200 0 0 {name=l207 sig_type=std_logic lab=DN}
N 3920 200 3960 200 {lab=VSS}
C {devices/lab_pin.sym} 3960 200 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {RZ held within a thin-oxide Vgs of DN both ways.
Without it RZ follows V1 to the rail in dropout, and
the output overshot 55 mV at start-up. Thin oxide for
the low threshold. RZ stays under 1.2 V and within
0.7 V of DN in the start-up runs. Long, to leak little
at 125 C} 3560 270 0 0 0.15 0.15 {}
