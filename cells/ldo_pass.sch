v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schgen.py from cells/src/ldo_pass.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -360 0 {lab=VIN}
C {devices/lab_pin.sym} -360 0 2 0 {name=l_p1 sig_type=std_logic lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=GATE}
N -400 40 -360 40 {lab=GATE}
C {devices/lab_pin.sym} -360 40 2 0 {name=l_p2 sig_type=std_logic lab=GATE}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VOUT}
N -400 80 -360 80 {lab=VOUT}
C {devices/lab_pin.sym} -360 80 2 0 {name=l_p3 sig_type=std_logic lab=VOUT}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=NW}
N -400 120 -360 120 {lab=NW}
C {devices/lab_pin.sym} -360 120 2 0 {name=l_p4 sig_type=std_logic lab=NW}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
N -400 160 -360 160 {lab=VSS}
C {devices/lab_pin.sym} -360 160 2 0 {name=l_p5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPASS model=sg13_hv_pmos w=1500u l=0.4u ng=150 m=1 as=2.88e-10 ad=2.85e-10 ps=0.001578 pd=0.001557 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 30 60 30 {lab=VOUT}
C {devices/lab_pin.sym} 60 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
N -20 0 -60 0 {lab=GATE}
C {devices/lab_pin.sym} -60 0 2 0 {name=l2 sig_type=std_logic lab=GATE}
N 20 -30 60 -30 {lab=VIN}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 60 0 {lab=NW}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=NW}
T {1.5 mm: under 25 Ohm at VIN 1.43 V, gate 0.1 V, ss; own well NW} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MMIR model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 30 480 30 {lab=GATE}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=GATE}
N 400 0 360 0 {lab=GATE}
C {devices/lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=GATE}
N 440 -30 480 -30 {lab=VIN}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=VIN}
N 440 0 480 0 {lab=VIN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {1:500 diode: gate pole above 2 fc at slow; well tied to VIN so feedforward moves MPASS alone} 380 90 0 0 0.2 0.2 {}
