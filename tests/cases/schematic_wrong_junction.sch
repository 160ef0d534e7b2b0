v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 model=sg13_hv_nmos w=4u l=1u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 model=sg13_hv_pmos w=6u l=1u ng=3 m=1 as=2.04e-12 ad=1.44e-12 ps=9.44e-06 pd=9.44e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
