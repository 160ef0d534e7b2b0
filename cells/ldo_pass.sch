v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device and its 1:500 mirror} -80 -260 0 0 0.3 0.3 {}
T {1:500 diode, gate pole above 2 fc at slow.
Well on VIN, so feedforward moves MPASS alone} -60 120 0 0 0.15 0.15 {}
T {1.5 mm: under 25 Ohm at VIN 1.43 V,
gate 0.1 V, ss. Own well NW} 360 -120 0 0 0.15 0.15 {}
C {devices/iopin.sym} -80 -160 2 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -80 80 0 0 {name=p2 lab=GATE}
C {devices/opin.sym} 600 100 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} 600 0 0 0 {name=p4 lab=NW}
C {devices/iopin.sym} -80 200 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 1 {name=MMIR model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPASS model=sg13_hv_pmos w=1500u l=0.4u ng=150 m=1 as=2.88e-10 ad=2.85e-10 ps=0.001578 pd=0.001557 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -80 -160 320 -160 {lab=VIN}
N 80 -160 80 -30 {lab=VIN}
N 80 -30 80 0 {lab=VIN}
N 320 -160 320 -30 {lab=VIN}
N 120 0 280 0 {lab=GATE}
N 80 30 80 80 {lab=GATE}
N -80 80 200 80 {lab=GATE}
N 200 80 200 0 {lab=GATE}
N 320 30 320 100 {lab=VOUT}
N 320 100 600 100 {lab=VOUT}
N 320 0 600 0 {lab=NW}
