ea_headroom: stage-one output and saturation margins of the error amplifier
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

* The regulator also has a DC solution with the soft start still holding
* VREF_SS low, so the operating point is steered to the regulating one.
.nodeset v(vout)=1.2 v(xdut.xcore.vref_ss)=1.0

* Replicas of the amplifier devices that must stay saturated (the diodes
* always are). An extracted amplifier renumbers its devices, so each one's
* vdss is read from its replica here, biased at the device's own vgs, vds and
* vbs with the source grounded. The sizes follow cells/ldo_ea.sch.
xrm1a rm1a_d rm1a_g 0 rm1a_b sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
xrm1b rm1b_d rm1b_g 0 rm1b_b sg13_hv_nmos w=80u l=2u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
xrmtail rmtail_d rmtail_g 0 rmtail_b sg13_hv_nmos w=12u l=2u ng=6 m=1 as=2.88e-12 ad=2.28e-12 ps=1.888e-05 pd=1.428e-05
xrmpa2 rmpa2_d rmpa2_g 0 rmpa2_b sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05
xrmpb2 rmpb2_d rmpb2_g 0 rmpb2_b sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05
xrmn2 rmn2_d rmn2_g 0 rmn2_b sg13_hv_nmos w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491
xrm2 rm2_d rm2_g 0 rm2_b sg13_hv_nmos w=40u l=0.5u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05
xrmca rmca_d rmca_g 0 rmca_b sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
xrmcb rmcb_d rmcb_g 0 rmcb_b sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
xrmnc rmnc_d rmnc_g 0 rmnc_b sg13_hv_nmos w=1u l=2u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xrmpk rmpk_d rmpk_g 0 rmpk_b sg13_hv_pmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xrmpf rmpf_d rmpf_g 0 rmpf_b sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
vrm1a_d rm1a_d 0 0
vrm1a_g rm1a_g 0 0
vrm1a_b rm1a_b 0 0
vrm1b_d rm1b_d 0 0
vrm1b_g rm1b_g 0 0
vrm1b_b rm1b_b 0 0
vrmtail_d rmtail_d 0 0
vrmtail_g rmtail_g 0 0
vrmtail_b rmtail_b 0 0
vrmpa2_d rmpa2_d 0 0
vrmpa2_g rmpa2_g 0 0
vrmpa2_b rmpa2_b 0 0
vrmpb2_d rmpb2_d 0 0
vrmpb2_g rmpb2_g 0 0
vrmpb2_b rmpb2_b 0 0
vrmn2_d rmn2_d 0 0
vrmn2_g rmn2_g 0 0
vrmn2_b rmn2_b 0 0
vrm2_d rm2_d 0 0
vrm2_g rm2_g 0 0
vrm2_b rm2_b 0 0
vrmca_d rmca_d 0 0
vrmca_g rmca_g 0 0
vrmca_b rmca_b 0 0
vrmcb_d rmcb_d 0 0
vrmcb_g rmcb_g 0 0
vrmcb_b rmcb_b 0 0
vrmnc_d rmnc_d 0 0
vrmnc_g rmnc_g 0 0
vrmnc_b rmnc_b 0 0
vrmpk_d rmpk_d 0 0
vrmpk_g rmpk_g 0 0
vrmpk_b rmpk_b 0 0
vrmpf_d rmpf_d 0 0
vrmpf_g rmpf_g 0 0
vrmpf_b rmpf_b 0 0

* margin is |vds| - |vdss|, the least over the twelve devices
.control
set num_threads=1
set points = ( light full )
set loads = ( 100u 10m )
foreach k 1 2
  alterparam iload = $loads[$k]
  reset

  * Every plot goes before an operating point, so one that fails leaves
  * no node to read and voids the run instead of reusing old values.
  destroy all
  op

  * terminal voltages
  let s_m1a = v(xdut.xcore.xea.tail)
  let g_m1a = v(xdut.xcore.vref_ss)
  let d_m1a = v(xdut.xcore.xea.ca)
  let b_m1a = 0
  let s_m1b = v(xdut.xcore.xea.tail)
  let g_m1b = v(xdut.xcore.fb)
  let d_m1b = v(xdut.xcore.xea.cb)
  let b_m1b = 0
  let s_mtail = 0
  let g_mtail = v(xdut.xcore.nb)
  let d_mtail = v(xdut.xcore.xea.tail)
  let b_mtail = 0
  let s_mpa2 = v(vin)
  let g_mpa2 = v(xdut.xcore.xea.da)
  let d_mpa2 = v(xdut.xcore.xea.v1)
  let b_mpa2 = v(vin)
  let s_mpb2 = v(vin)
  let g_mpb2 = v(xdut.xcore.xea.db)
  let d_mpb2 = v(xdut.xcore.xea.dn)
  let b_mpb2 = v(vin)
  let s_mn2 = 0
  let g_mn2 = v(xdut.xcore.xea.dn)
  let d_mn2 = v(xdut.xcore.xea.v1)
  let b_mn2 = 0
  let s_m2 = v(xdut.xcore.sl)
  let g_m2 = v(xdut.xcore.xea.v1)
  let d_m2 = v(xdut.gate)
  let b_m2 = 0
  let s_mca = v(xdut.xcore.xea.ca)
  let g_mca = v(xdut.xcore.xea.vcas)
  let d_mca = v(xdut.xcore.xea.da)
  let b_mca = 0
  let s_mcb = v(xdut.xcore.xea.cb)
  let g_mcb = v(xdut.xcore.xea.vcas)
  let d_mcb = v(xdut.xcore.xea.db)
  let b_mcb = 0
  let s_mnc = 0
  let g_mnc = v(xdut.xcore.nb)
  let d_mnc = v(xdut.xcore.xea.pc)
  let b_mnc = 0
  let s_mpk = v(vin)
  let g_mpk = v(xdut.xcore.xea.pc)
  let d_mpk = v(xdut.xcore.xea.vcas)
  let b_mpk = v(vin)
  let s_mpf = v(vin)
  let g_mpf = v(xdut.xcore.xea.pc)
  let d_mpf = v(xdut.gate)
  let b_mpf = v(vin)

  * replicas biased alike, second operating point
  foreach dev m1a m1b mtail mpa2 mpb2 mn2 m2 mca mcb mnc mpk mpf
    let bias = d_$dev - s_$dev
    alter vr{$dev}_d dc = $&bias
    let bias = g_$dev - s_$dev
    alter vr{$dev}_g dc = $&bias
    let bias = b_$dev - s_$dev
    alter vr{$dev}_b dc = $&bias
  end
  destroy all
  op

  let margin = 1e4
  foreach dev m1a m1b mtail mn2 m2 mca mcb mnc
    let here = 1000 * (abs(@vr{$dev}_d[dc]) - abs(@n.xr{$dev}.nsg13_hv_nmos[vdss]))
    if here < margin
      let margin = here
    end
  end
  foreach dev mpa2 mpb2 mpk mpf
    let here = 1000 * (abs(@vr{$dev}_d[dc]) - abs(@n.xr{$dev}.nsg13_hv_pmos[vdss]))
    if here < margin
      let margin = here
    end
  end
  * figures only from a regulating operating point, the same in both runs
  let vout = v(vout)
  let drift = abs(v(xdut.xcore.xea.v1) - @vrmn2_d[dc])
  if vout > 1.15 & vout < 1.25
    if drift < 1m
      let v1_{$points[$k]}_v = v(xdut.xcore.xea.v1)
      let margin_{$points[$k]}_mv = margin
      print v1_{$points[$k]}_v margin_{$points[$k]}_mv
    end
  end
end
.endc
.end
