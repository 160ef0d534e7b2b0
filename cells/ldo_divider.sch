v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_divider.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
N -400 0 -360 0 {lab=VOUT}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VOUT}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=FB}
N -400 40 -360 40 {lab=FB}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=FB}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=TAP_HI}
N -400 80 -360 80 {lab=TAP_HI}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=TAP_HI}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=TAP_LO}
N -400 120 -360 120 {lab=TAP_LO}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=TAP_LO}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=TAP_LIM}
N -400 160 -360 160 {lab=TAP_LIM}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=TAP_LIM}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
N -400 200 -360 200 {lab=VSS}
C {devices/lab_pin.sym} -360 200 2 0 {name=l_p6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDB model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 -30 0 -70 {lab=VSS}
C {devices/lab_pin.sym} 0 -70 3 0 {name=l1 sig_type=std_logic lab=VSS}
N 0 30 0 70 {lab=VSS}
C {devices/lab_pin.sym} 0 70 1 0 {name=l2 sig_type=std_logic lab=VSS}
T {end dummy} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 -30 420 -70 {lab=n1}
C {devices/lab_pin.sym} 420 -70 3 0 {name=l3 sig_type=std_logic lab=n1}
N 420 30 420 70 {lab=VSS}
C {devices/lab_pin.sym} 420 70 1 0 {name=l4 sig_type=std_logic lab=VSS}
T {2 kOhm unit, 120 in series give 5 uA at 1.2 V} 380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R2 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 -30 840 -70 {lab=n2}
C {devices/lab_pin.sym} 840 -70 3 0 {name=l5 sig_type=std_logic lab=n2}
N 840 30 840 70 {lab=n1}
C {devices/lab_pin.sym} 840 70 1 0 {name=l6 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R3 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 -30 1260 -70 {lab=n3}
C {devices/lab_pin.sym} 1260 -70 3 0 {name=l7 sig_type=std_logic lab=n3}
N 1260 30 1260 70 {lab=n2}
C {devices/lab_pin.sym} 1260 70 1 0 {name=l8 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R4 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 -30 1680 -70 {lab=n4}
C {devices/lab_pin.sym} 1680 -70 3 0 {name=l9 sig_type=std_logic lab=n4}
N 1680 30 1680 70 {lab=n3}
C {devices/lab_pin.sym} 1680 70 1 0 {name=l10 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R5 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 -30 2100 -70 {lab=n5}
C {devices/lab_pin.sym} 2100 -70 3 0 {name=l11 sig_type=std_logic lab=n5}
N 2100 30 2100 70 {lab=n4}
C {devices/lab_pin.sym} 2100 70 1 0 {name=l12 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 270 0 230 {lab=n6}
C {devices/lab_pin.sym} 0 230 3 0 {name=l13 sig_type=std_logic lab=n6}
N 0 330 0 370 {lab=n5}
C {devices/lab_pin.sym} 0 370 1 0 {name=l14 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R7 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 270 420 230 {lab=n7}
C {devices/lab_pin.sym} 420 230 3 0 {name=l15 sig_type=std_logic lab=n7}
N 420 330 420 370 {lab=n6}
C {devices/lab_pin.sym} 420 370 1 0 {name=l16 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R8 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 270 840 230 {lab=n8}
C {devices/lab_pin.sym} 840 230 3 0 {name=l17 sig_type=std_logic lab=n8}
N 840 330 840 370 {lab=n7}
C {devices/lab_pin.sym} 840 370 1 0 {name=l18 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=R9 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 270 1260 230 {lab=n9}
C {devices/lab_pin.sym} 1260 230 3 0 {name=l19 sig_type=std_logic lab=n9}
N 1260 330 1260 370 {lab=n8}
C {devices/lab_pin.sym} 1260 370 1 0 {name=l20 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=R10 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 270 1680 230 {lab=n10}
C {devices/lab_pin.sym} 1680 230 3 0 {name=l21 sig_type=std_logic lab=n10}
N 1680 330 1680 370 {lab=n9}
C {devices/lab_pin.sym} 1680 370 1 0 {name=l22 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R11 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 270 2100 230 {lab=n11}
C {devices/lab_pin.sym} 2100 230 3 0 {name=l23 sig_type=std_logic lab=n11}
N 2100 330 2100 370 {lab=n10}
C {devices/lab_pin.sym} 2100 370 1 0 {name=l24 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R12 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 570 0 530 {lab=n12}
C {devices/lab_pin.sym} 0 530 3 0 {name=l25 sig_type=std_logic lab=n12}
N 0 630 0 670 {lab=n11}
C {devices/lab_pin.sym} 0 670 1 0 {name=l26 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R13 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 570 420 530 {lab=n13}
C {devices/lab_pin.sym} 420 530 3 0 {name=l27 sig_type=std_logic lab=n13}
N 420 630 420 670 {lab=n12}
C {devices/lab_pin.sym} 420 670 1 0 {name=l28 sig_type=std_logic lab=n12}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=R14 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 570 840 530 {lab=n14}
C {devices/lab_pin.sym} 840 530 3 0 {name=l29 sig_type=std_logic lab=n14}
N 840 630 840 670 {lab=n13}
C {devices/lab_pin.sym} 840 670 1 0 {name=l30 sig_type=std_logic lab=n13}
C {sg13g2_pr/rppd.sym} 1260 600 0 0 {name=R15 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 570 1260 530 {lab=n15}
C {devices/lab_pin.sym} 1260 530 3 0 {name=l31 sig_type=std_logic lab=n15}
N 1260 630 1260 670 {lab=n14}
C {devices/lab_pin.sym} 1260 670 1 0 {name=l32 sig_type=std_logic lab=n14}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=R16 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 570 1680 530 {lab=n16}
C {devices/lab_pin.sym} 1680 530 3 0 {name=l33 sig_type=std_logic lab=n16}
N 1680 630 1680 670 {lab=n15}
C {devices/lab_pin.sym} 1680 670 1 0 {name=l34 sig_type=std_logic lab=n15}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R17 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 570 2100 530 {lab=n17}
C {devices/lab_pin.sym} 2100 530 3 0 {name=l35 sig_type=std_logic lab=n17}
N 2100 630 2100 670 {lab=n16}
C {devices/lab_pin.sym} 2100 670 1 0 {name=l36 sig_type=std_logic lab=n16}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R18 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 870 0 830 {lab=n18}
C {devices/lab_pin.sym} 0 830 3 0 {name=l37 sig_type=std_logic lab=n18}
N 0 930 0 970 {lab=n17}
C {devices/lab_pin.sym} 0 970 1 0 {name=l38 sig_type=std_logic lab=n17}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=R19 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 870 420 830 {lab=n19}
C {devices/lab_pin.sym} 420 830 3 0 {name=l39 sig_type=std_logic lab=n19}
N 420 930 420 970 {lab=n18}
C {devices/lab_pin.sym} 420 970 1 0 {name=l40 sig_type=std_logic lab=n18}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R20 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 870 840 830 {lab=n20}
C {devices/lab_pin.sym} 840 830 3 0 {name=l41 sig_type=std_logic lab=n20}
N 840 930 840 970 {lab=n19}
C {devices/lab_pin.sym} 840 970 1 0 {name=l42 sig_type=std_logic lab=n19}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=R21 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 870 1260 830 {lab=n21}
C {devices/lab_pin.sym} 1260 830 3 0 {name=l43 sig_type=std_logic lab=n21}
N 1260 930 1260 970 {lab=n20}
C {devices/lab_pin.sym} 1260 970 1 0 {name=l44 sig_type=std_logic lab=n20}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=R22 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 870 1680 830 {lab=n22}
C {devices/lab_pin.sym} 1680 830 3 0 {name=l45 sig_type=std_logic lab=n22}
N 1680 930 1680 970 {lab=n21}
C {devices/lab_pin.sym} 1680 970 1 0 {name=l46 sig_type=std_logic lab=n21}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=R23 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 870 2100 830 {lab=n23}
C {devices/lab_pin.sym} 2100 830 3 0 {name=l47 sig_type=std_logic lab=n23}
N 2100 930 2100 970 {lab=n22}
C {devices/lab_pin.sym} 2100 970 1 0 {name=l48 sig_type=std_logic lab=n22}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R24 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 1170 0 1130 {lab=n24}
C {devices/lab_pin.sym} 0 1130 3 0 {name=l49 sig_type=std_logic lab=n24}
N 0 1230 0 1270 {lab=n23}
C {devices/lab_pin.sym} 0 1270 1 0 {name=l50 sig_type=std_logic lab=n23}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=R25 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 1170 420 1130 {lab=n25}
C {devices/lab_pin.sym} 420 1130 3 0 {name=l51 sig_type=std_logic lab=n25}
N 420 1230 420 1270 {lab=n24}
C {devices/lab_pin.sym} 420 1270 1 0 {name=l52 sig_type=std_logic lab=n24}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=R26 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 1170 840 1130 {lab=n26}
C {devices/lab_pin.sym} 840 1130 3 0 {name=l53 sig_type=std_logic lab=n26}
N 840 1230 840 1270 {lab=n25}
C {devices/lab_pin.sym} 840 1270 1 0 {name=l54 sig_type=std_logic lab=n25}
C {sg13g2_pr/rppd.sym} 1260 1200 0 0 {name=R27 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 1170 1260 1130 {lab=n27}
C {devices/lab_pin.sym} 1260 1130 3 0 {name=l55 sig_type=std_logic lab=n27}
N 1260 1230 1260 1270 {lab=n26}
C {devices/lab_pin.sym} 1260 1270 1 0 {name=l56 sig_type=std_logic lab=n26}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R28 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 1170 1680 1130 {lab=n28}
C {devices/lab_pin.sym} 1680 1130 3 0 {name=l57 sig_type=std_logic lab=n28}
N 1680 1230 1680 1270 {lab=n27}
C {devices/lab_pin.sym} 1680 1270 1 0 {name=l58 sig_type=std_logic lab=n27}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=R29 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 1170 2100 1130 {lab=n29}
C {devices/lab_pin.sym} 2100 1130 3 0 {name=l59 sig_type=std_logic lab=n29}
N 2100 1230 2100 1270 {lab=n28}
C {devices/lab_pin.sym} 2100 1270 1 0 {name=l60 sig_type=std_logic lab=n28}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R30 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 1470 0 1430 {lab=n30}
C {devices/lab_pin.sym} 0 1430 3 0 {name=l61 sig_type=std_logic lab=n30}
N 0 1530 0 1570 {lab=n29}
C {devices/lab_pin.sym} 0 1570 1 0 {name=l62 sig_type=std_logic lab=n29}
C {sg13g2_pr/rppd.sym} 420 1500 0 0 {name=R31 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 1470 420 1430 {lab=n31}
C {devices/lab_pin.sym} 420 1430 3 0 {name=l63 sig_type=std_logic lab=n31}
N 420 1530 420 1570 {lab=n30}
C {devices/lab_pin.sym} 420 1570 1 0 {name=l64 sig_type=std_logic lab=n30}
C {sg13g2_pr/rppd.sym} 840 1500 0 0 {name=R32 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 1470 840 1430 {lab=n32}
C {devices/lab_pin.sym} 840 1430 3 0 {name=l65 sig_type=std_logic lab=n32}
N 840 1530 840 1570 {lab=n31}
C {devices/lab_pin.sym} 840 1570 1 0 {name=l66 sig_type=std_logic lab=n31}
C {sg13g2_pr/rppd.sym} 1260 1500 0 0 {name=R33 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 1470 1260 1430 {lab=n33}
C {devices/lab_pin.sym} 1260 1430 3 0 {name=l67 sig_type=std_logic lab=n33}
N 1260 1530 1260 1570 {lab=n32}
C {devices/lab_pin.sym} 1260 1570 1 0 {name=l68 sig_type=std_logic lab=n32}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=R34 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 1470 1680 1430 {lab=n34}
C {devices/lab_pin.sym} 1680 1430 3 0 {name=l69 sig_type=std_logic lab=n34}
N 1680 1530 1680 1570 {lab=n33}
C {devices/lab_pin.sym} 1680 1570 1 0 {name=l70 sig_type=std_logic lab=n33}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R35 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 1470 2100 1430 {lab=n35}
C {devices/lab_pin.sym} 2100 1430 3 0 {name=l71 sig_type=std_logic lab=n35}
N 2100 1530 2100 1570 {lab=n34}
C {devices/lab_pin.sym} 2100 1570 1 0 {name=l72 sig_type=std_logic lab=n34}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R36 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 1770 0 1730 {lab=n36}
C {devices/lab_pin.sym} 0 1730 3 0 {name=l73 sig_type=std_logic lab=n36}
N 0 1830 0 1870 {lab=n35}
C {devices/lab_pin.sym} 0 1870 1 0 {name=l74 sig_type=std_logic lab=n35}
C {sg13g2_pr/rppd.sym} 420 1800 0 0 {name=R37 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 1770 420 1730 {lab=n37}
C {devices/lab_pin.sym} 420 1730 3 0 {name=l75 sig_type=std_logic lab=n37}
N 420 1830 420 1870 {lab=n36}
C {devices/lab_pin.sym} 420 1870 1 0 {name=l76 sig_type=std_logic lab=n36}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=R38 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 1770 840 1730 {lab=n38}
C {devices/lab_pin.sym} 840 1730 3 0 {name=l77 sig_type=std_logic lab=n38}
N 840 1830 840 1870 {lab=n37}
C {devices/lab_pin.sym} 840 1870 1 0 {name=l78 sig_type=std_logic lab=n37}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=R39 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 1770 1260 1730 {lab=n39}
C {devices/lab_pin.sym} 1260 1730 3 0 {name=l79 sig_type=std_logic lab=n39}
N 1260 1830 1260 1870 {lab=n38}
C {devices/lab_pin.sym} 1260 1870 1 0 {name=l80 sig_type=std_logic lab=n38}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=R40 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 1770 1680 1730 {lab=n40}
C {devices/lab_pin.sym} 1680 1730 3 0 {name=l81 sig_type=std_logic lab=n40}
N 1680 1830 1680 1870 {lab=n39}
C {devices/lab_pin.sym} 1680 1870 1 0 {name=l82 sig_type=std_logic lab=n39}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=R41 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 1770 2100 1730 {lab=n41}
C {devices/lab_pin.sym} 2100 1730 3 0 {name=l83 sig_type=std_logic lab=n41}
N 2100 1830 2100 1870 {lab=n40}
C {devices/lab_pin.sym} 2100 1870 1 0 {name=l84 sig_type=std_logic lab=n40}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R42 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 2070 0 2030 {lab=n42}
C {devices/lab_pin.sym} 0 2030 3 0 {name=l85 sig_type=std_logic lab=n42}
N 0 2130 0 2170 {lab=n41}
C {devices/lab_pin.sym} 0 2170 1 0 {name=l86 sig_type=std_logic lab=n41}
C {sg13g2_pr/rppd.sym} 420 2100 0 0 {name=R43 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 2070 420 2030 {lab=n43}
C {devices/lab_pin.sym} 420 2030 3 0 {name=l87 sig_type=std_logic lab=n43}
N 420 2130 420 2170 {lab=n42}
C {devices/lab_pin.sym} 420 2170 1 0 {name=l88 sig_type=std_logic lab=n42}
C {sg13g2_pr/rppd.sym} 840 2100 0 0 {name=R44 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 2070 840 2030 {lab=n44}
C {devices/lab_pin.sym} 840 2030 3 0 {name=l89 sig_type=std_logic lab=n44}
N 840 2130 840 2170 {lab=n43}
C {devices/lab_pin.sym} 840 2170 1 0 {name=l90 sig_type=std_logic lab=n43}
C {sg13g2_pr/rppd.sym} 1260 2100 0 0 {name=R45 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 2070 1260 2030 {lab=n45}
C {devices/lab_pin.sym} 1260 2030 3 0 {name=l91 sig_type=std_logic lab=n45}
N 1260 2130 1260 2170 {lab=n44}
C {devices/lab_pin.sym} 1260 2170 1 0 {name=l92 sig_type=std_logic lab=n44}
C {sg13g2_pr/rppd.sym} 1680 2100 0 0 {name=R46 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 2070 1680 2030 {lab=n46}
C {devices/lab_pin.sym} 1680 2030 3 0 {name=l93 sig_type=std_logic lab=n46}
N 1680 2130 1680 2170 {lab=n45}
C {devices/lab_pin.sym} 1680 2170 1 0 {name=l94 sig_type=std_logic lab=n45}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=R47 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 2070 2100 2030 {lab=n47}
C {devices/lab_pin.sym} 2100 2030 3 0 {name=l95 sig_type=std_logic lab=n47}
N 2100 2130 2100 2170 {lab=n46}
C {devices/lab_pin.sym} 2100 2170 1 0 {name=l96 sig_type=std_logic lab=n46}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R48 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 2370 0 2330 {lab=n48}
C {devices/lab_pin.sym} 0 2330 3 0 {name=l97 sig_type=std_logic lab=n48}
N 0 2430 0 2470 {lab=n47}
C {devices/lab_pin.sym} 0 2470 1 0 {name=l98 sig_type=std_logic lab=n47}
C {sg13g2_pr/rppd.sym} 420 2400 0 0 {name=R49 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 2370 420 2330 {lab=n49}
C {devices/lab_pin.sym} 420 2330 3 0 {name=l99 sig_type=std_logic lab=n49}
N 420 2430 420 2470 {lab=n48}
C {devices/lab_pin.sym} 420 2470 1 0 {name=l100 sig_type=std_logic lab=n48}
C {sg13g2_pr/rppd.sym} 840 2400 0 0 {name=R50 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 2370 840 2330 {lab=n50}
C {devices/lab_pin.sym} 840 2330 3 0 {name=l101 sig_type=std_logic lab=n50}
N 840 2430 840 2470 {lab=n49}
C {devices/lab_pin.sym} 840 2470 1 0 {name=l102 sig_type=std_logic lab=n49}
C {sg13g2_pr/rppd.sym} 1260 2400 0 0 {name=R51 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 2370 1260 2330 {lab=n51}
C {devices/lab_pin.sym} 1260 2330 3 0 {name=l103 sig_type=std_logic lab=n51}
N 1260 2430 1260 2470 {lab=n50}
C {devices/lab_pin.sym} 1260 2470 1 0 {name=l104 sig_type=std_logic lab=n50}
C {sg13g2_pr/rppd.sym} 1680 2400 0 0 {name=R52 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 2370 1680 2330 {lab=n52}
C {devices/lab_pin.sym} 1680 2330 3 0 {name=l105 sig_type=std_logic lab=n52}
N 1680 2430 1680 2470 {lab=n51}
C {devices/lab_pin.sym} 1680 2470 1 0 {name=l106 sig_type=std_logic lab=n51}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=R53 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 2370 2100 2330 {lab=n53}
C {devices/lab_pin.sym} 2100 2330 3 0 {name=l107 sig_type=std_logic lab=n53}
N 2100 2430 2100 2470 {lab=n52}
C {devices/lab_pin.sym} 2100 2470 1 0 {name=l108 sig_type=std_logic lab=n52}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R54 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 2670 0 2630 {lab=n54}
C {devices/lab_pin.sym} 0 2630 3 0 {name=l109 sig_type=std_logic lab=n54}
N 0 2730 0 2770 {lab=n53}
C {devices/lab_pin.sym} 0 2770 1 0 {name=l110 sig_type=std_logic lab=n53}
C {sg13g2_pr/rppd.sym} 420 2700 0 0 {name=R55 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 2670 420 2630 {lab=n55}
C {devices/lab_pin.sym} 420 2630 3 0 {name=l111 sig_type=std_logic lab=n55}
N 420 2730 420 2770 {lab=n54}
C {devices/lab_pin.sym} 420 2770 1 0 {name=l112 sig_type=std_logic lab=n54}
C {sg13g2_pr/rppd.sym} 840 2700 0 0 {name=R56 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 2670 840 2630 {lab=n56}
C {devices/lab_pin.sym} 840 2630 3 0 {name=l113 sig_type=std_logic lab=n56}
N 840 2730 840 2770 {lab=n55}
C {devices/lab_pin.sym} 840 2770 1 0 {name=l114 sig_type=std_logic lab=n55}
C {sg13g2_pr/rppd.sym} 1260 2700 0 0 {name=R57 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 2670 1260 2630 {lab=n57}
C {devices/lab_pin.sym} 1260 2630 3 0 {name=l115 sig_type=std_logic lab=n57}
N 1260 2730 1260 2770 {lab=n56}
C {devices/lab_pin.sym} 1260 2770 1 0 {name=l116 sig_type=std_logic lab=n56}
C {sg13g2_pr/rppd.sym} 1680 2700 0 0 {name=R58 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 2670 1680 2630 {lab=n58}
C {devices/lab_pin.sym} 1680 2630 3 0 {name=l117 sig_type=std_logic lab=n58}
N 1680 2730 1680 2770 {lab=n57}
C {devices/lab_pin.sym} 1680 2770 1 0 {name=l118 sig_type=std_logic lab=n57}
C {sg13g2_pr/rppd.sym} 2100 2700 0 0 {name=R59 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 2670 2100 2630 {lab=n59}
C {devices/lab_pin.sym} 2100 2630 3 0 {name=l119 sig_type=std_logic lab=n59}
N 2100 2730 2100 2770 {lab=n58}
C {devices/lab_pin.sym} 2100 2770 1 0 {name=l120 sig_type=std_logic lab=n58}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R60 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 2970 0 2930 {lab=n60}
C {devices/lab_pin.sym} 0 2930 3 0 {name=l121 sig_type=std_logic lab=n60}
N 0 3030 0 3070 {lab=n59}
C {devices/lab_pin.sym} 0 3070 1 0 {name=l122 sig_type=std_logic lab=n59}
C {sg13g2_pr/rppd.sym} 420 3000 0 0 {name=R61 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 2970 420 2930 {lab=n61}
C {devices/lab_pin.sym} 420 2930 3 0 {name=l123 sig_type=std_logic lab=n61}
N 420 3030 420 3070 {lab=n60}
C {devices/lab_pin.sym} 420 3070 1 0 {name=l124 sig_type=std_logic lab=n60}
C {sg13g2_pr/rppd.sym} 840 3000 0 0 {name=R62 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 2970 840 2930 {lab=n62}
C {devices/lab_pin.sym} 840 2930 3 0 {name=l125 sig_type=std_logic lab=n62}
N 840 3030 840 3070 {lab=n61}
C {devices/lab_pin.sym} 840 3070 1 0 {name=l126 sig_type=std_logic lab=n61}
C {sg13g2_pr/rppd.sym} 1260 3000 0 0 {name=R63 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 2970 1260 2930 {lab=n63}
C {devices/lab_pin.sym} 1260 2930 3 0 {name=l127 sig_type=std_logic lab=n63}
N 1260 3030 1260 3070 {lab=n62}
C {devices/lab_pin.sym} 1260 3070 1 0 {name=l128 sig_type=std_logic lab=n62}
C {sg13g2_pr/rppd.sym} 1680 3000 0 0 {name=R64 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 2970 1680 2930 {lab=n64}
C {devices/lab_pin.sym} 1680 2930 3 0 {name=l129 sig_type=std_logic lab=n64}
N 1680 3030 1680 3070 {lab=n63}
C {devices/lab_pin.sym} 1680 3070 1 0 {name=l130 sig_type=std_logic lab=n63}
C {sg13g2_pr/rppd.sym} 2100 3000 0 0 {name=R65 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 2970 2100 2930 {lab=n65}
C {devices/lab_pin.sym} 2100 2930 3 0 {name=l131 sig_type=std_logic lab=n65}
N 2100 3030 2100 3070 {lab=n64}
C {devices/lab_pin.sym} 2100 3070 1 0 {name=l132 sig_type=std_logic lab=n64}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=R66 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 3270 0 3230 {lab=n66}
C {devices/lab_pin.sym} 0 3230 3 0 {name=l133 sig_type=std_logic lab=n66}
N 0 3330 0 3370 {lab=n65}
C {devices/lab_pin.sym} 0 3370 1 0 {name=l134 sig_type=std_logic lab=n65}
C {sg13g2_pr/rppd.sym} 420 3300 0 0 {name=R67 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 3270 420 3230 {lab=n67}
C {devices/lab_pin.sym} 420 3230 3 0 {name=l135 sig_type=std_logic lab=n67}
N 420 3330 420 3370 {lab=n66}
C {devices/lab_pin.sym} 420 3370 1 0 {name=l136 sig_type=std_logic lab=n66}
C {sg13g2_pr/rppd.sym} 840 3300 0 0 {name=R68 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 3270 840 3230 {lab=n68}
C {devices/lab_pin.sym} 840 3230 3 0 {name=l137 sig_type=std_logic lab=n68}
N 840 3330 840 3370 {lab=n67}
C {devices/lab_pin.sym} 840 3370 1 0 {name=l138 sig_type=std_logic lab=n67}
C {sg13g2_pr/rppd.sym} 1260 3300 0 0 {name=R69 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 3270 1260 3230 {lab=n69}
C {devices/lab_pin.sym} 1260 3230 3 0 {name=l139 sig_type=std_logic lab=n69}
N 1260 3330 1260 3370 {lab=n68}
C {devices/lab_pin.sym} 1260 3370 1 0 {name=l140 sig_type=std_logic lab=n68}
C {sg13g2_pr/rppd.sym} 1680 3300 0 0 {name=R70 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 3270 1680 3230 {lab=n70}
C {devices/lab_pin.sym} 1680 3230 3 0 {name=l141 sig_type=std_logic lab=n70}
N 1680 3330 1680 3370 {lab=n69}
C {devices/lab_pin.sym} 1680 3370 1 0 {name=l142 sig_type=std_logic lab=n69}
C {sg13g2_pr/rppd.sym} 2100 3300 0 0 {name=R71 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 3270 2100 3230 {lab=n71}
C {devices/lab_pin.sym} 2100 3230 3 0 {name=l143 sig_type=std_logic lab=n71}
N 2100 3330 2100 3370 {lab=n70}
C {devices/lab_pin.sym} 2100 3370 1 0 {name=l144 sig_type=std_logic lab=n70}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=R72 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 3570 0 3530 {lab=n72}
C {devices/lab_pin.sym} 0 3530 3 0 {name=l145 sig_type=std_logic lab=n72}
N 0 3630 0 3670 {lab=n71}
C {devices/lab_pin.sym} 0 3670 1 0 {name=l146 sig_type=std_logic lab=n71}
C {sg13g2_pr/rppd.sym} 420 3600 0 0 {name=R73 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 3570 420 3530 {lab=n73}
C {devices/lab_pin.sym} 420 3530 3 0 {name=l147 sig_type=std_logic lab=n73}
N 420 3630 420 3670 {lab=n72}
C {devices/lab_pin.sym} 420 3670 1 0 {name=l148 sig_type=std_logic lab=n72}
C {sg13g2_pr/rppd.sym} 840 3600 0 0 {name=R74 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 3570 840 3530 {lab=n74}
C {devices/lab_pin.sym} 840 3530 3 0 {name=l149 sig_type=std_logic lab=n74}
N 840 3630 840 3670 {lab=n73}
C {devices/lab_pin.sym} 840 3670 1 0 {name=l150 sig_type=std_logic lab=n73}
C {sg13g2_pr/rppd.sym} 1260 3600 0 0 {name=R75 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 3570 1260 3530 {lab=n75}
C {devices/lab_pin.sym} 1260 3530 3 0 {name=l151 sig_type=std_logic lab=n75}
N 1260 3630 1260 3670 {lab=n74}
C {devices/lab_pin.sym} 1260 3670 1 0 {name=l152 sig_type=std_logic lab=n74}
C {sg13g2_pr/rppd.sym} 1680 3600 0 0 {name=R76 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 3570 1680 3530 {lab=n76}
C {devices/lab_pin.sym} 1680 3530 3 0 {name=l153 sig_type=std_logic lab=n76}
N 1680 3630 1680 3670 {lab=n75}
C {devices/lab_pin.sym} 1680 3670 1 0 {name=l154 sig_type=std_logic lab=n75}
C {sg13g2_pr/rppd.sym} 2100 3600 0 0 {name=R77 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 3570 2100 3530 {lab=n77}
C {devices/lab_pin.sym} 2100 3530 3 0 {name=l155 sig_type=std_logic lab=n77}
N 2100 3630 2100 3670 {lab=n76}
C {devices/lab_pin.sym} 2100 3670 1 0 {name=l156 sig_type=std_logic lab=n76}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=R78 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 3870 0 3830 {lab=n78}
C {devices/lab_pin.sym} 0 3830 3 0 {name=l157 sig_type=std_logic lab=n78}
N 0 3930 0 3970 {lab=n77}
C {devices/lab_pin.sym} 0 3970 1 0 {name=l158 sig_type=std_logic lab=n77}
C {sg13g2_pr/rppd.sym} 420 3900 0 0 {name=R79 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 3870 420 3830 {lab=n79}
C {devices/lab_pin.sym} 420 3830 3 0 {name=l159 sig_type=std_logic lab=n79}
N 420 3930 420 3970 {lab=n78}
C {devices/lab_pin.sym} 420 3970 1 0 {name=l160 sig_type=std_logic lab=n78}
C {sg13g2_pr/rppd.sym} 840 3900 0 0 {name=R80 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 3870 840 3830 {lab=n80}
C {devices/lab_pin.sym} 840 3830 3 0 {name=l161 sig_type=std_logic lab=n80}
N 840 3930 840 3970 {lab=n79}
C {devices/lab_pin.sym} 840 3970 1 0 {name=l162 sig_type=std_logic lab=n79}
C {sg13g2_pr/rppd.sym} 1260 3900 0 0 {name=R81 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 3870 1260 3830 {lab=n81}
C {devices/lab_pin.sym} 1260 3830 3 0 {name=l163 sig_type=std_logic lab=n81}
N 1260 3930 1260 3970 {lab=n80}
C {devices/lab_pin.sym} 1260 3970 1 0 {name=l164 sig_type=std_logic lab=n80}
C {sg13g2_pr/rppd.sym} 1680 3900 0 0 {name=R82 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 3870 1680 3830 {lab=n82}
C {devices/lab_pin.sym} 1680 3830 3 0 {name=l165 sig_type=std_logic lab=n82}
N 1680 3930 1680 3970 {lab=n81}
C {devices/lab_pin.sym} 1680 3970 1 0 {name=l166 sig_type=std_logic lab=n81}
C {sg13g2_pr/rppd.sym} 2100 3900 0 0 {name=R83 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 3870 2100 3830 {lab=n83}
C {devices/lab_pin.sym} 2100 3830 3 0 {name=l167 sig_type=std_logic lab=n83}
N 2100 3930 2100 3970 {lab=n82}
C {devices/lab_pin.sym} 2100 3970 1 0 {name=l168 sig_type=std_logic lab=n82}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=R84 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 4170 0 4130 {lab=n84}
C {devices/lab_pin.sym} 0 4130 3 0 {name=l169 sig_type=std_logic lab=n84}
N 0 4230 0 4270 {lab=n83}
C {devices/lab_pin.sym} 0 4270 1 0 {name=l170 sig_type=std_logic lab=n83}
C {sg13g2_pr/rppd.sym} 420 4200 0 0 {name=R85 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 4170 420 4130 {lab=n85}
C {devices/lab_pin.sym} 420 4130 3 0 {name=l171 sig_type=std_logic lab=n85}
N 420 4230 420 4270 {lab=n84}
C {devices/lab_pin.sym} 420 4270 1 0 {name=l172 sig_type=std_logic lab=n84}
C {sg13g2_pr/rppd.sym} 840 4200 0 0 {name=R86 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 4170 840 4130 {lab=n86}
C {devices/lab_pin.sym} 840 4130 3 0 {name=l173 sig_type=std_logic lab=n86}
N 840 4230 840 4270 {lab=n85}
C {devices/lab_pin.sym} 840 4270 1 0 {name=l174 sig_type=std_logic lab=n85}
C {sg13g2_pr/rppd.sym} 1260 4200 0 0 {name=R87 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 4170 1260 4130 {lab=n87}
C {devices/lab_pin.sym} 1260 4130 3 0 {name=l175 sig_type=std_logic lab=n87}
N 1260 4230 1260 4270 {lab=n86}
C {devices/lab_pin.sym} 1260 4270 1 0 {name=l176 sig_type=std_logic lab=n86}
C {sg13g2_pr/rppd.sym} 1680 4200 0 0 {name=R88 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 4170 1680 4130 {lab=n88}
C {devices/lab_pin.sym} 1680 4130 3 0 {name=l177 sig_type=std_logic lab=n88}
N 1680 4230 1680 4270 {lab=n87}
C {devices/lab_pin.sym} 1680 4270 1 0 {name=l178 sig_type=std_logic lab=n87}
C {sg13g2_pr/rppd.sym} 2100 4200 0 0 {name=R89 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 4170 2100 4130 {lab=n89}
C {devices/lab_pin.sym} 2100 4130 3 0 {name=l179 sig_type=std_logic lab=n89}
N 2100 4230 2100 4270 {lab=n88}
C {devices/lab_pin.sym} 2100 4270 1 0 {name=l180 sig_type=std_logic lab=n88}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=R90 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 4470 0 4430 {lab=n90}
C {devices/lab_pin.sym} 0 4430 3 0 {name=l181 sig_type=std_logic lab=n90}
N 0 4530 0 4570 {lab=n89}
C {devices/lab_pin.sym} 0 4570 1 0 {name=l182 sig_type=std_logic lab=n89}
C {sg13g2_pr/rppd.sym} 420 4500 0 0 {name=R91 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 4470 420 4430 {lab=n91}
C {devices/lab_pin.sym} 420 4430 3 0 {name=l183 sig_type=std_logic lab=n91}
N 420 4530 420 4570 {lab=n90}
C {devices/lab_pin.sym} 420 4570 1 0 {name=l184 sig_type=std_logic lab=n90}
C {sg13g2_pr/rppd.sym} 840 4500 0 0 {name=R92 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 4470 840 4430 {lab=n92}
C {devices/lab_pin.sym} 840 4430 3 0 {name=l185 sig_type=std_logic lab=n92}
N 840 4530 840 4570 {lab=n91}
C {devices/lab_pin.sym} 840 4570 1 0 {name=l186 sig_type=std_logic lab=n91}
C {sg13g2_pr/rppd.sym} 1260 4500 0 0 {name=R93 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 4470 1260 4430 {lab=n93}
C {devices/lab_pin.sym} 1260 4430 3 0 {name=l187 sig_type=std_logic lab=n93}
N 1260 4530 1260 4570 {lab=n92}
C {devices/lab_pin.sym} 1260 4570 1 0 {name=l188 sig_type=std_logic lab=n92}
C {sg13g2_pr/rppd.sym} 1680 4500 0 0 {name=R94 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 4470 1680 4430 {lab=n94}
C {devices/lab_pin.sym} 1680 4430 3 0 {name=l189 sig_type=std_logic lab=n94}
N 1680 4530 1680 4570 {lab=n93}
C {devices/lab_pin.sym} 1680 4570 1 0 {name=l190 sig_type=std_logic lab=n93}
C {sg13g2_pr/rppd.sym} 2100 4500 0 0 {name=R95 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 4470 2100 4430 {lab=n95}
C {devices/lab_pin.sym} 2100 4430 3 0 {name=l191 sig_type=std_logic lab=n95}
N 2100 4530 2100 4570 {lab=n94}
C {devices/lab_pin.sym} 2100 4570 1 0 {name=l192 sig_type=std_logic lab=n94}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=R96 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 4770 0 4730 {lab=n96}
C {devices/lab_pin.sym} 0 4730 3 0 {name=l193 sig_type=std_logic lab=n96}
N 0 4830 0 4870 {lab=n95}
C {devices/lab_pin.sym} 0 4870 1 0 {name=l194 sig_type=std_logic lab=n95}
C {sg13g2_pr/rppd.sym} 420 4800 0 0 {name=R97 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 4770 420 4730 {lab=TAP_HI}
C {devices/lab_pin.sym} 420 4730 3 0 {name=l195 sig_type=std_logic lab=TAP_HI}
N 420 4830 420 4870 {lab=n96}
C {devices/lab_pin.sym} 420 4870 1 0 {name=l196 sig_type=std_logic lab=n96}
C {sg13g2_pr/rppd.sym} 840 4800 0 0 {name=R98 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 4770 840 4730 {lab=n98}
C {devices/lab_pin.sym} 840 4730 3 0 {name=l197 sig_type=std_logic lab=n98}
N 840 4830 840 4870 {lab=TAP_HI}
C {devices/lab_pin.sym} 840 4870 1 0 {name=l198 sig_type=std_logic lab=TAP_HI}
C {sg13g2_pr/rppd.sym} 1260 4800 0 0 {name=R99 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 4770 1260 4730 {lab=n99}
C {devices/lab_pin.sym} 1260 4730 3 0 {name=l199 sig_type=std_logic lab=n99}
N 1260 4830 1260 4870 {lab=n98}
C {devices/lab_pin.sym} 1260 4870 1 0 {name=l200 sig_type=std_logic lab=n98}
C {sg13g2_pr/rppd.sym} 1680 4800 0 0 {name=R100 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 4770 1680 4730 {lab=FB}
C {devices/lab_pin.sym} 1680 4730 3 0 {name=l201 sig_type=std_logic lab=FB}
N 1680 4830 1680 4870 {lab=n99}
C {devices/lab_pin.sym} 1680 4870 1 0 {name=l202 sig_type=std_logic lab=n99}
C {sg13g2_pr/rppd.sym} 2100 4800 0 0 {name=R101 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 4770 2100 4730 {lab=n101}
C {devices/lab_pin.sym} 2100 4730 3 0 {name=l203 sig_type=std_logic lab=n101}
N 2100 4830 2100 4870 {lab=FB}
C {devices/lab_pin.sym} 2100 4870 1 0 {name=l204 sig_type=std_logic lab=FB}
C {sg13g2_pr/rppd.sym} 0 5100 0 0 {name=R102 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 5070 0 5030 {lab=n102}
C {devices/lab_pin.sym} 0 5030 3 0 {name=l205 sig_type=std_logic lab=n102}
N 0 5130 0 5170 {lab=n101}
C {devices/lab_pin.sym} 0 5170 1 0 {name=l206 sig_type=std_logic lab=n101}
C {sg13g2_pr/rppd.sym} 420 5100 0 0 {name=R103 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 5070 420 5030 {lab=TAP_LO}
C {devices/lab_pin.sym} 420 5030 3 0 {name=l207 sig_type=std_logic lab=TAP_LO}
N 420 5130 420 5170 {lab=n102}
C {devices/lab_pin.sym} 420 5170 1 0 {name=l208 sig_type=std_logic lab=n102}
C {sg13g2_pr/rppd.sym} 840 5100 0 0 {name=R104 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 5070 840 5030 {lab=n104}
C {devices/lab_pin.sym} 840 5030 3 0 {name=l209 sig_type=std_logic lab=n104}
N 840 5130 840 5170 {lab=TAP_LO}
C {devices/lab_pin.sym} 840 5170 1 0 {name=l210 sig_type=std_logic lab=TAP_LO}
C {sg13g2_pr/rppd.sym} 1260 5100 0 0 {name=R105 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 5070 1260 5030 {lab=n105}
C {devices/lab_pin.sym} 1260 5030 3 0 {name=l211 sig_type=std_logic lab=n105}
N 1260 5130 1260 5170 {lab=n104}
C {devices/lab_pin.sym} 1260 5170 1 0 {name=l212 sig_type=std_logic lab=n104}
C {sg13g2_pr/rppd.sym} 1680 5100 0 0 {name=R106 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 5070 1680 5030 {lab=n106}
C {devices/lab_pin.sym} 1680 5030 3 0 {name=l213 sig_type=std_logic lab=n106}
N 1680 5130 1680 5170 {lab=n105}
C {devices/lab_pin.sym} 1680 5170 1 0 {name=l214 sig_type=std_logic lab=n105}
C {sg13g2_pr/rppd.sym} 2100 5100 0 0 {name=R107 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 5070 2100 5030 {lab=n107}
C {devices/lab_pin.sym} 2100 5030 3 0 {name=l215 sig_type=std_logic lab=n107}
N 2100 5130 2100 5170 {lab=n106}
C {devices/lab_pin.sym} 2100 5170 1 0 {name=l216 sig_type=std_logic lab=n106}
C {sg13g2_pr/rppd.sym} 0 5400 0 0 {name=R108 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 5370 0 5330 {lab=n108}
C {devices/lab_pin.sym} 0 5330 3 0 {name=l217 sig_type=std_logic lab=n108}
N 0 5430 0 5470 {lab=n107}
C {devices/lab_pin.sym} 0 5470 1 0 {name=l218 sig_type=std_logic lab=n107}
C {sg13g2_pr/rppd.sym} 420 5400 0 0 {name=R109 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 5370 420 5330 {lab=n109}
C {devices/lab_pin.sym} 420 5330 3 0 {name=l219 sig_type=std_logic lab=n109}
N 420 5430 420 5470 {lab=n108}
C {devices/lab_pin.sym} 420 5470 1 0 {name=l220 sig_type=std_logic lab=n108}
C {sg13g2_pr/rppd.sym} 840 5400 0 0 {name=R110 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 5370 840 5330 {lab=n110}
C {devices/lab_pin.sym} 840 5330 3 0 {name=l221 sig_type=std_logic lab=n110}
N 840 5430 840 5470 {lab=n109}
C {devices/lab_pin.sym} 840 5470 1 0 {name=l222 sig_type=std_logic lab=n109}
C {sg13g2_pr/rppd.sym} 1260 5400 0 0 {name=R111 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 5370 1260 5330 {lab=n111}
C {devices/lab_pin.sym} 1260 5330 3 0 {name=l223 sig_type=std_logic lab=n111}
N 1260 5430 1260 5470 {lab=n110}
C {devices/lab_pin.sym} 1260 5470 1 0 {name=l224 sig_type=std_logic lab=n110}
C {sg13g2_pr/rppd.sym} 1680 5400 0 0 {name=R112 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 5370 1680 5330 {lab=n112}
C {devices/lab_pin.sym} 1680 5330 3 0 {name=l225 sig_type=std_logic lab=n112}
N 1680 5430 1680 5470 {lab=n111}
C {devices/lab_pin.sym} 1680 5470 1 0 {name=l226 sig_type=std_logic lab=n111}
C {sg13g2_pr/rppd.sym} 2100 5400 0 0 {name=R113 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 5370 2100 5330 {lab=n113}
C {devices/lab_pin.sym} 2100 5330 3 0 {name=l227 sig_type=std_logic lab=n113}
N 2100 5430 2100 5470 {lab=n112}
C {devices/lab_pin.sym} 2100 5470 1 0 {name=l228 sig_type=std_logic lab=n112}
C {sg13g2_pr/rppd.sym} 0 5700 0 0 {name=R114 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 5670 0 5630 {lab=n114}
C {devices/lab_pin.sym} 0 5630 3 0 {name=l229 sig_type=std_logic lab=n114}
N 0 5730 0 5770 {lab=n113}
C {devices/lab_pin.sym} 0 5770 1 0 {name=l230 sig_type=std_logic lab=n113}
C {sg13g2_pr/rppd.sym} 420 5700 0 0 {name=R115 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 5670 420 5630 {lab=TAP_LIM}
C {devices/lab_pin.sym} 420 5630 3 0 {name=l231 sig_type=std_logic lab=TAP_LIM}
N 420 5730 420 5770 {lab=n114}
C {devices/lab_pin.sym} 420 5770 1 0 {name=l232 sig_type=std_logic lab=n114}
C {sg13g2_pr/rppd.sym} 840 5700 0 0 {name=R116 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 840 5670 840 5630 {lab=n116}
C {devices/lab_pin.sym} 840 5630 3 0 {name=l233 sig_type=std_logic lab=n116}
N 840 5730 840 5770 {lab=TAP_LIM}
C {devices/lab_pin.sym} 840 5770 1 0 {name=l234 sig_type=std_logic lab=TAP_LIM}
C {sg13g2_pr/rppd.sym} 1260 5700 0 0 {name=R117 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1260 5670 1260 5630 {lab=n117}
C {devices/lab_pin.sym} 1260 5630 3 0 {name=l235 sig_type=std_logic lab=n117}
N 1260 5730 1260 5770 {lab=n116}
C {devices/lab_pin.sym} 1260 5770 1 0 {name=l236 sig_type=std_logic lab=n116}
C {sg13g2_pr/rppd.sym} 1680 5700 0 0 {name=R118 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 1680 5670 1680 5630 {lab=n118}
C {devices/lab_pin.sym} 1680 5630 3 0 {name=l237 sig_type=std_logic lab=n118}
N 1680 5730 1680 5770 {lab=n117}
C {devices/lab_pin.sym} 1680 5770 1 0 {name=l238 sig_type=std_logic lab=n117}
C {sg13g2_pr/rppd.sym} 2100 5700 0 0 {name=R119 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 2100 5670 2100 5630 {lab=n119}
C {devices/lab_pin.sym} 2100 5630 3 0 {name=l239 sig_type=std_logic lab=n119}
N 2100 5730 2100 5770 {lab=n118}
C {devices/lab_pin.sym} 2100 5770 1 0 {name=l240 sig_type=std_logic lab=n118}
C {sg13g2_pr/rppd.sym} 0 6000 0 0 {name=R120 model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 0 5970 0 5930 {lab=VOUT}
C {devices/lab_pin.sym} 0 5930 3 0 {name=l241 sig_type=std_logic lab=VOUT}
N 0 6030 0 6070 {lab=n119}
C {devices/lab_pin.sym} 0 6070 1 0 {name=l242 sig_type=std_logic lab=n119}
C {sg13g2_pr/rppd.sym} 420 6000 0 0 {name=RDT model=rppd w=1e-6 l=7.4e-6 b=0 m=1 body=VSS spiceprefix=X}
N 420 5970 420 5930 {lab=VOUT}
C {devices/lab_pin.sym} 420 5930 3 0 {name=l243 sig_type=std_logic lab=VOUT}
N 420 6030 420 6070 {lab=VOUT}
C {devices/lab_pin.sym} 420 6070 1 0 {name=l244 sig_type=std_logic lab=VOUT}
T {end dummy} 380 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 6000 0 0 {name=CWFB model=cparasitic C=10f spiceprefix=X}
N 840 5970 840 5930 {lab=FB}
C {devices/lab_pin.sym} 840 5930 3 0 {name=l245 sig_type=std_logic lab=FB}
N 840 6030 840 6070 {lab=VSS}
C {devices/lab_pin.sym} 840 6070 1 0 {name=l246 sig_type=std_logic lab=VSS}
T {FB route to the error amplifier} 800 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 6000 0 0 {name=CWHI model=cparasitic C=10f spiceprefix=X}
N 1260 5970 1260 5930 {lab=TAP_HI}
C {devices/lab_pin.sym} 1260 5930 3 0 {name=l247 sig_type=std_logic lab=TAP_HI}
N 1260 6030 1260 6070 {lab=VSS}
C {devices/lab_pin.sym} 1260 6070 1 0 {name=l248 sig_type=std_logic lab=VSS}
T {route to the window} 1220 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 6000 0 0 {name=CWLO model=cparasitic C=10f spiceprefix=X}
N 1680 5970 1680 5930 {lab=TAP_LO}
C {devices/lab_pin.sym} 1680 5930 3 0 {name=l249 sig_type=std_logic lab=TAP_LO}
N 1680 6030 1680 6070 {lab=VSS}
C {devices/lab_pin.sym} 1680 6070 1 0 {name=l250 sig_type=std_logic lab=VSS}
T {route to the window} 1640 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 6000 0 0 {name=CWLIM model=cparasitic C=10f spiceprefix=X}
N 2100 5970 2100 5930 {lab=TAP_LIM}
C {devices/lab_pin.sym} 2100 5930 3 0 {name=l251 sig_type=std_logic lab=TAP_LIM}
N 2100 6030 2100 6070 {lab=VSS}
C {devices/lab_pin.sym} 2100 6070 1 0 {name=l252 sig_type=std_logic lab=VSS}
T {route to the limit comparator} 2060 6090 0 0 0.2 0.2 {}
