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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSO model=sg13_hv_pmos w=0.5u l=16u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 30 60 30 {lab=NS}
C {devices/lab_pin.sym} 60 30 0 0 {name=l1 sig_type=std_logic lab=NS}
N -20 0 -60 0 {lab=VSS}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 60 -30 {lab=VOUT}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l3 sig_type=std_logic lab=VOUT}
N 20 0 60 0 {lab=NW}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=NW}
T {0.14 uA from VOUT at 1.2 V, alive without IBIAS} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNS model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 -30 480 -30 {lab=NS}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=NS}
N 400 0 360 0 {lab=NS}
C {devices/lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=NS}
N 440 30 480 30 {lab=VSS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 440 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {diode for the selector tails, one to one} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MCA model=sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 30 900 30 {lab=CX}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=CX}
N 820 0 780 0 {lab=CX}
C {devices/lab_pin.sym} 780 0 2 0 {name=l10 sig_type=std_logic lab=CX}
N 860 -30 900 -30 {lab=VOUT}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=VOUT}
N 860 0 900 0 {lab=NW}
C {devices/lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=NW}
T {comparator diode on VOUT, long for matching, wide so MCB slews SELG fast} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MCB model=sg13_hv_pmos w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 30 1320 30 {lab=SELG}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l13 sig_type=std_logic lab=SELG}
N 1240 0 1200 0 {lab=CX}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l14 sig_type=std_logic lab=CX}
N 1280 -30 1320 -30 {lab=VIN}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l15 sig_type=std_logic lab=VIN}
N 1280 0 1320 0 {lab=NW}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=NW}
T {matches MCA, SELG falls when VOUT passes VIN; 8 um lifts SELG within tens of ns as VIN passes VOUT at 2.3 V/us} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNCA model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 -30 1740 -30 {lab=CX}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 sig_type=std_logic lab=CX}
N 1660 0 1620 0 {lab=NS}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l18 sig_type=std_logic lab=NS}
N 1700 30 1740 30 {lab=VSS}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.14 uA tail, matches MNS} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNCB model=sg13_hv_nmos w=1u l=5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -30 2160 -30 {lab=SELG}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 sig_type=std_logic lab=SELG}
N 2080 0 2040 0 {lab=NS}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l22 sig_type=std_logic lab=NS}
N 2120 30 2160 30 {lab=VSS}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 2120 0 2160 0 {lab=VSS}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {twice MNCA, so SELG falls in time on a sagging VOUT without IBIAS} 2060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNBA model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 60 270 {lab=CX}
C {devices/lab_pin.sym} 60 270 0 0 {name=l25 sig_type=std_logic lab=CX}
N -20 300 -60 300 {lab=NB}
C {devices/lab_pin.sym} -60 300 2 0 {name=l26 sig_type=std_logic lab=NB}
N 20 330 60 330 {lab=VSS}
C {devices/lab_pin.sym} 60 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 300 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 uA from IBIAS beside MNCA, since NW drags NS below ground on a fast fall} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MNBB model=sg13_hv_nmos w=3u l=2u ng=2 m=1 as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 270 480 270 {lab=SELG}
C {devices/lab_pin.sym} 480 270 0 0 {name=l29 sig_type=std_logic lab=SELG}
N 400 300 360 300 {lab=NB}
C {devices/lab_pin.sym} 360 300 2 0 {name=l30 sig_type=std_logic lab=NB}
N 440 330 480 330 {lab=VSS}
C {devices/lab_pin.sym} 480 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 440 300 480 300 {lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1.5 times MNBA, so SELG rises once VIN leads by about 15 mV, within tens of ns} 380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=MSEL model=sg13_hv_pmos w=8u l=0.4u ng=4 m=1 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 330 900 330 {lab=NW}
C {devices/lab_pin.sym} 900 330 0 0 {name=l33 sig_type=std_logic lab=NW}
N 820 300 780 300 {lab=SELG}
C {devices/lab_pin.sym} 780 300 2 0 {name=l34 sig_type=std_logic lab=SELG}
N 860 270 900 270 {lab=VOUT}
C {devices/lab_pin.sym} 900 270 0 0 {name=l35 sig_type=std_logic lab=VOUT}
N 860 300 900 300 {lab=NW}
C {devices/lab_pin.sym} 900 300 0 0 {name=l36 sig_type=std_logic lab=NW}
T {ties NW to VOUT when the selector picks VOUT, against CW on a 2.3 V/us fall; no wider, as it fights MCL until SELG rises} 800 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MXB model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 330 1320 330 {lab=NW}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l37 sig_type=std_logic lab=NW}
N 1240 300 1200 300 {lab=VIN}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l38 sig_type=std_logic lab=VIN}
N 1280 270 1320 270 {lab=VOUT}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l39 sig_type=std_logic lab=VOUT}
N 1280 300 1320 300 {lab=NW}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l40 sig_type=std_logic lab=NW}
T {ties NW to VOUT once VIN is a threshold below it, where the selector is too slow} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MXA model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 330 1740 330 {lab=RWT}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l41 sig_type=std_logic lab=RWT}
N 1660 300 1620 300 {lab=VOUT}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l42 sig_type=std_logic lab=VOUT}
N 1700 270 1740 270 {lab=VIN}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l43 sig_type=std_logic lab=VIN}
N 1700 300 1740 300 {lab=NW}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l44 sig_type=std_logic lab=NW}
T {DC tie to VIN once VIN leads VOUT by a threshold, no bias needed} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 300 0 0 {name=RW model=rhigh w=0.5e-6 l=50e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 270 2100 230 {lab=RWT}
C {devices/lab_pin.sym} 2100 230 3 0 {name=l45 sig_type=std_logic lab=RWT}
N 2100 330 2100 370 {lab=NW}
C {devices/lab_pin.sym} 2100 370 1 0 {name=l46 sig_type=std_logic lab=NW}
T {about 140 kOhm, so the injection sets the well above 0.4 MHz} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MCL model=sg13_hv_pmos w=20u l=0.4u ng=4 m=1 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 630 60 630 {lab=NW}
C {devices/lab_pin.sym} 60 630 0 0 {name=l47 sig_type=std_logic lab=NW}
N -20 600 -60 600 {lab=CLG}
C {devices/lab_pin.sym} -60 600 2 0 {name=l48 sig_type=std_logic lab=CLG}
N 20 570 60 570 {lab=VIN}
C {devices/lab_pin.sym} 60 570 0 0 {name=l49 sig_type=std_logic lab=VIN}
N 20 600 60 600 {lab=NW}
C {devices/lab_pin.sym} 60 600 0 0 {name=l50 sig_type=std_logic lab=NW}
T {pulls the well up to VIN, and carries the pass well current at 30 mA and 3.3 V} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MCU model=sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 630 480 630 {lab=CLG}
C {devices/lab_pin.sym} 480 630 0 0 {name=l51 sig_type=std_logic lab=CLG}
N 400 600 360 600 {lab=VIN}
C {devices/lab_pin.sym} 360 600 2 0 {name=l52 sig_type=std_logic lab=VIN}
N 440 570 480 570 {lab=VOUT}
C {devices/lab_pin.sym} 480 570 0 0 {name=l53 sig_type=std_logic lab=VOUT}
N 440 600 480 600 {lab=NW}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=NW}
T {holds the clamp off once VOUT leads VIN, wide for the leakage at -40 C} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MCK model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 630 900 630 {lab=CLG}
C {devices/lab_pin.sym} 900 630 0 0 {name=l55 sig_type=std_logic lab=CLG}
N 820 600 780 600 {lab=SELG}
C {devices/lab_pin.sym} 780 600 2 0 {name=l56 sig_type=std_logic lab=SELG}
N 860 570 900 570 {lab=NW}
C {devices/lab_pin.sym} 900 570 0 0 {name=l57 sig_type=std_logic lab=NW}
N 860 600 900 600 {lab=NW}
C {devices/lab_pin.sym} 900 600 0 0 {name=l58 sig_type=std_logic lab=NW}
T {holds the clamp off while the selector picks VOUT, or clamp and selector feed VOUT from VIN at light load; weak, so the rising crossing still clamps} 800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MPD model=sg13_hv_pmos w=16u l=0.4u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 630 1320 630 {lab=CLG}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l59 sig_type=std_logic lab=CLG}
N 1240 600 1200 600 {lab=CLG}
C {devices/lab_pin.sym} 1200 600 2 0 {name=l60 sig_type=std_logic lab=CLG}
N 1280 570 1320 570 {lab=CLP}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l61 sig_type=std_logic lab=CLP}
N 1280 600 1320 600 {lab=NW}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l62 sig_type=std_logic lab=NW}
T {holds CLG a threshold below CLP, the clamp just off} 1220 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MPX model=sg13_hv_pmos w=2.5u l=1u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 630 1740 630 {lab=CLP}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l63 sig_type=std_logic lab=CLP}
N 1660 600 1620 600 {lab=CLY}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l64 sig_type=std_logic lab=CLY}
N 1700 570 1740 570 {lab=NW}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l65 sig_type=std_logic lab=NW}
N 1700 600 1740 600 {lab=NW}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l66 sig_type=std_logic lab=NW}
T {1.25 times MPY, trips about 8 mV above the well; fed from NW so that MCL stays off when NW is above VIN} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPY model=sg13_hv_pmos w=2u l=1u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 630 2160 630 {lab=CLY}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l67 sig_type=std_logic lab=CLY}
N 2080 600 2040 600 {lab=CLY}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l68 sig_type=std_logic lab=CLY}
N 2120 570 2160 570 {lab=VIN}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l69 sig_type=std_logic lab=VIN}
N 2120 600 2160 600 {lab=VIN}
C {devices/lab_pin.sym} 2160 600 0 0 {name=l70 sig_type=std_logic lab=VIN}
T {mirror diode of the clamp comparator} 2060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNI model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 870 60 870 {lab=CLG}
C {devices/lab_pin.sym} 60 870 0 0 {name=l71 sig_type=std_logic lab=CLG}
N -20 900 -60 900 {lab=VIN}
C {devices/lab_pin.sym} -60 900 2 0 {name=l72 sig_type=std_logic lab=VIN}
N 20 930 60 930 {lab=CLS}
C {devices/lab_pin.sym} 60 930 0 0 {name=l73 sig_type=std_logic lab=CLS}
N 20 900 60 900 {lab=VSS}
C {devices/lab_pin.sym} 60 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {input on VIN, long for offset} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MNW model=sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 870 480 870 {lab=CLY}
C {devices/lab_pin.sym} 480 870 0 0 {name=l75 sig_type=std_logic lab=CLY}
N 400 900 360 900 {lab=NW}
C {devices/lab_pin.sym} 360 900 2 0 {name=l76 sig_type=std_logic lab=NW}
N 440 930 480 930 {lab=CLS}
C {devices/lab_pin.sym} 480 930 0 0 {name=l77 sig_type=std_logic lab=CLS}
N 440 900 480 900 {lab=VSS}
C {devices/lab_pin.sym} 480 900 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {input on the well, matches MNI} 380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MNT model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 870 900 870 {lab=CLS}
C {devices/lab_pin.sym} 900 870 0 0 {name=l79 sig_type=std_logic lab=CLS}
N 820 900 780 900 {lab=NB}
C {devices/lab_pin.sym} 780 900 2 0 {name=l80 sig_type=std_logic lab=NB}
N 860 930 900 930 {lab=VSS}
C {devices/lab_pin.sym} 900 930 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 860 900 900 900 {lab=VSS}
C {devices/lab_pin.sym} 900 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {1 uA tail, one bias unit} 800 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=MNTB model=sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 870 1320 870 {lab=CLS}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l83 sig_type=std_logic lab=CLS}
N 1240 900 1200 900 {lab=NB}
C {devices/lab_pin.sym} 1200 900 2 0 {name=l84 sig_type=std_logic lab=NB}
N 1280 930 1320 930 {lab=VSS}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 1280 900 1320 900 {lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {second tail unit, 2 uA in all to slew the wider clamp gate} 1220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MNTS model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 870 1740 870 {lab=CLS}
C {devices/lab_pin.sym} 1740 870 0 0 {name=l87 sig_type=std_logic lab=CLS}
N 1660 900 1620 900 {lab=NSI}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l88 sig_type=std_logic lab=NSI}
N 1700 930 1740 930 {lab=VSS}
C {devices/lab_pin.sym} 1740 930 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 1700 900 1740 900 {lab=VSS}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {keeps the clamp alive without IBIAS, slowly} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MSI model=sg13_hv_pmos w=0.5u l=80u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 930 2160 930 {lab=NSI}
C {devices/lab_pin.sym} 2160 930 0 0 {name=l91 sig_type=std_logic lab=NSI}
N 2080 900 2040 900 {lab=VSS}
C {devices/lab_pin.sym} 2040 900 2 0 {name=l92 sig_type=std_logic lab=VSS}
N 2120 870 2160 870 {lab=VIN}
C {devices/lab_pin.sym} 2160 870 0 0 {name=l93 sig_type=std_logic lab=VIN}
N 2120 900 2160 900 {lab=VIN}
C {devices/lab_pin.sym} 2160 900 0 0 {name=l94 sig_type=std_logic lab=VIN}
T {0.3 uA at 2.5 V, none below a threshold} 2060 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNSI model=sg13_hv_nmos w=0.5u l=5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1170 60 1170 {lab=NSI}
C {devices/lab_pin.sym} 60 1170 0 0 {name=l95 sig_type=std_logic lab=NSI}
N -20 1200 -60 1200 {lab=NSI}
C {devices/lab_pin.sym} -60 1200 2 0 {name=l96 sig_type=std_logic lab=NSI}
N 20 1230 60 1230 {lab=VSS}
C {devices/lab_pin.sym} 60 1230 0 0 {name=l97 sig_type=std_logic lab=VSS}
N 20 1200 60 1200 {lab=VSS}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {diode for MNTS, one to one} -40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MCW model=sg13_hv_pmos w=20u l=0.4u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1230 480 1230 {lab=CWB}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l99 sig_type=std_logic lab=CWB}
N 400 1200 360 1200 {lab=VSS}
C {devices/lab_pin.sym} 360 1200 2 0 {name=l100 sig_type=std_logic lab=VSS}
N 440 1170 480 1170 {lab=VIN}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l101 sig_type=std_logic lab=VIN}
N 440 1200 480 1200 {lab=VIN}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 sig_type=std_logic lab=VIN}
T {on from a threshold of VIN, 20 uA at 1 V and slow} 380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CW1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 840 1170 840 1130 {lab=CWB}
C {devices/lab_pin.sym} 840 1130 3 0 {name=l103 sig_type=std_logic lab=CWB}
N 840 1230 840 1270 {lab=NW}
C {devices/lab_pin.sym} 840 1270 1 0 {name=l104 sig_type=std_logic lab=NW}
T {one fifth of CW, about 4.7 pF} 800 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CW2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1260 1170 1260 1130 {lab=CWB}
C {devices/lab_pin.sym} 1260 1130 3 0 {name=l105 sig_type=std_logic lab=CWB}
N 1260 1230 1260 1270 {lab=NW}
C {devices/lab_pin.sym} 1260 1270 1 0 {name=l106 sig_type=std_logic lab=NW}
T {one fifth of CW, about 4.7 pF} 1220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=CW3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1680 1170 1680 1130 {lab=CWB}
C {devices/lab_pin.sym} 1680 1130 3 0 {name=l107 sig_type=std_logic lab=CWB}
N 1680 1230 1680 1270 {lab=NW}
C {devices/lab_pin.sym} 1680 1270 1 0 {name=l108 sig_type=std_logic lab=NW}
T {one fifth of CW, about 4.7 pF} 1640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CW4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2100 1170 2100 1130 {lab=CWB}
C {devices/lab_pin.sym} 2100 1130 3 0 {name=l109 sig_type=std_logic lab=CWB}
N 2100 1230 2100 1270 {lab=NW}
C {devices/lab_pin.sym} 2100 1270 1 0 {name=l110 sig_type=std_logic lab=NW}
T {one fifth of CW, about 4.7 pF} 2060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CW5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 0 1470 0 1430 {lab=CWB}
C {devices/lab_pin.sym} 0 1430 3 0 {name=l111 sig_type=std_logic lab=CWB}
N 0 1530 0 1570 {lab=NW}
C {devices/lab_pin.sym} 0 1570 1 0 {name=l112 sig_type=std_logic lab=NW}
T {one fifth of CW, about 4.7 pF} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1500 0 0 {name=MREF model=sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1530 480 1530 {lab=IBFF}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l113 sig_type=std_logic lab=IBFF}
N 400 1500 360 1500 {lab=IBFF}
C {devices/lab_pin.sym} 360 1500 2 0 {name=l114 sig_type=std_logic lab=IBFF}
N 440 1470 480 1470 {lab=VIN}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l115 sig_type=std_logic lab=VIN}
N 440 1500 480 1500 {lab=VIN}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l116 sig_type=std_logic lab=VIN}
T {diode for the 2 uA IBFF} 380 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1500 0 0 {name=RF model=rhigh w=0.5e-6 l=1000e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 1470 840 1430 {lab=IBFF}
C {devices/lab_pin.sym} 840 1430 3 0 {name=l117 sig_type=std_logic lab=IBFF}
N 840 1530 840 1570 {lab=GF}
C {devices/lab_pin.sym} 840 1570 1 0 {name=l118 sig_type=std_logic lab=GF}
T {about 3 MOhm, with CF a 6 kHz corner} 800 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1500 0 0 {name=CF1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1260 1470 1260 1430 {lab=GF}
C {devices/lab_pin.sym} 1260 1430 3 0 {name=l119 sig_type=std_logic lab=GF}
N 1260 1530 1260 1570 {lab=VSS}
C {devices/lab_pin.sym} 1260 1570 1 0 {name=l120 sig_type=std_logic lab=VSS}
T {one ninth of CF} 1220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1500 0 0 {name=CF2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1680 1470 1680 1430 {lab=GF}
C {devices/lab_pin.sym} 1680 1430 3 0 {name=l121 sig_type=std_logic lab=GF}
N 1680 1530 1680 1570 {lab=VSS}
C {devices/lab_pin.sym} 1680 1570 1 0 {name=l122 sig_type=std_logic lab=VSS}
T {one ninth of CF} 1640 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CF3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2100 1470 2100 1430 {lab=GF}
C {devices/lab_pin.sym} 2100 1430 3 0 {name=l123 sig_type=std_logic lab=GF}
N 2100 1530 2100 1570 {lab=VSS}
C {devices/lab_pin.sym} 2100 1570 1 0 {name=l124 sig_type=std_logic lab=VSS}
T {one ninth of CF} 2060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CF4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 0 1770 0 1730 {lab=GF}
C {devices/lab_pin.sym} 0 1730 3 0 {name=l125 sig_type=std_logic lab=GF}
N 0 1830 0 1870 {lab=VSS}
C {devices/lab_pin.sym} 0 1870 1 0 {name=l126 sig_type=std_logic lab=VSS}
T {one ninth of CF} -40 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=CF5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 420 1770 420 1730 {lab=GF}
C {devices/lab_pin.sym} 420 1730 3 0 {name=l127 sig_type=std_logic lab=GF}
N 420 1830 420 1870 {lab=VSS}
C {devices/lab_pin.sym} 420 1870 1 0 {name=l128 sig_type=std_logic lab=VSS}
T {one ninth of CF} 380 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1800 0 0 {name=CF6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 840 1770 840 1730 {lab=GF}
C {devices/lab_pin.sym} 840 1730 3 0 {name=l129 sig_type=std_logic lab=GF}
N 840 1830 840 1870 {lab=VSS}
C {devices/lab_pin.sym} 840 1870 1 0 {name=l130 sig_type=std_logic lab=VSS}
T {one ninth of CF} 800 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1800 0 0 {name=CF7 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1260 1770 1260 1730 {lab=GF}
C {devices/lab_pin.sym} 1260 1730 3 0 {name=l131 sig_type=std_logic lab=GF}
N 1260 1830 1260 1870 {lab=VSS}
C {devices/lab_pin.sym} 1260 1870 1 0 {name=l132 sig_type=std_logic lab=VSS}
T {one ninth of CF} 1220 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1800 0 0 {name=CF8 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1680 1770 1680 1730 {lab=GF}
C {devices/lab_pin.sym} 1680 1730 3 0 {name=l133 sig_type=std_logic lab=GF}
N 1680 1830 1680 1870 {lab=VSS}
C {devices/lab_pin.sym} 1680 1870 1 0 {name=l134 sig_type=std_logic lab=VSS}
T {one ninth of CF} 1640 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CF9 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2100 1770 2100 1730 {lab=GF}
C {devices/lab_pin.sym} 2100 1730 3 0 {name=l135 sig_type=std_logic lab=GF}
N 2100 1830 2100 1870 {lab=VSS}
C {devices/lab_pin.sym} 2100 1870 1 0 {name=l136 sig_type=std_logic lab=VSS}
T {one ninth of CF} 2060 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MF model=sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 2130 60 2130 {lab=DF}
C {devices/lab_pin.sym} 60 2130 0 0 {name=l137 sig_type=std_logic lab=DF}
N -20 2100 -60 2100 {lab=GF}
C {devices/lab_pin.sym} -60 2100 2 0 {name=l138 sig_type=std_logic lab=GF}
N 20 2070 60 2070 {lab=VIN}
C {devices/lab_pin.sym} 60 2070 0 0 {name=l139 sig_type=std_logic lab=VIN}
N 20 2100 60 2100 {lab=VIN}
C {devices/lab_pin.sym} 60 2100 0 0 {name=l140 sig_type=std_logic lab=VIN}
T {0.8 uA, gm sets k - 1} -40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2100 0 0 {name=MDF model=sg13_hv_nmos w=1u l=4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 2070 480 2070 {lab=DF}
C {devices/lab_pin.sym} 480 2070 0 0 {name=l141 sig_type=std_logic lab=DF}
N 400 2100 360 2100 {lab=DF}
C {devices/lab_pin.sym} 360 2100 2 0 {name=l142 sig_type=std_logic lab=DF}
N 440 2130 480 2130 {lab=VSS}
C {devices/lab_pin.sym} 480 2130 0 0 {name=l143 sig_type=std_logic lab=VSS}
N 440 2100 480 2100 {lab=VSS}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {sets DF at DC, 1/gm near 45 kOhm at 0.8 uA} 380 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2100 0 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 840 2070 840 2030 {lab=DF}
C {devices/lab_pin.sym} 840 2030 3 0 {name=l145 sig_type=std_logic lab=DF}
N 840 2130 840 2170 {lab=NW}
C {devices/lab_pin.sym} 840 2170 1 0 {name=l146 sig_type=std_logic lab=NW}
T {one quarter of CC} 800 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2100 0 0 {name=CC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 1260 2070 1260 2030 {lab=DF}
C {devices/lab_pin.sym} 1260 2030 3 0 {name=l147 sig_type=std_logic lab=DF}
N 1260 2130 1260 2170 {lab=NW}
C {devices/lab_pin.sym} 1260 2170 1 0 {name=l148 sig_type=std_logic lab=NW}
T {one quarter of CC} 1220 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2100 0 0 {name=CC3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 1680 2070 1680 2030 {lab=DF}
C {devices/lab_pin.sym} 1680 2030 3 0 {name=l149 sig_type=std_logic lab=DF}
N 1680 2130 1680 2170 {lab=NW}
C {devices/lab_pin.sym} 1680 2170 1 0 {name=l150 sig_type=std_logic lab=NW}
T {one quarter of CC} 1640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2100 0 0 {name=CC4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 2100 2070 2100 2030 {lab=DF}
C {devices/lab_pin.sym} 2100 2030 3 0 {name=l151 sig_type=std_logic lab=DF}
N 2100 2130 2100 2170 {lab=NW}
C {devices/lab_pin.sym} 2100 2170 1 0 {name=l152 sig_type=std_logic lab=NW}
T {one quarter of CC} 2060 2190 0 0 0.2 0.2 {}
