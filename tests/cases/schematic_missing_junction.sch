v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 model=sg13_hv_nmos w=4u l=1u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 model=sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
