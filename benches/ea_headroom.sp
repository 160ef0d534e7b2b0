ea_headroom: stage-one output and saturation margins of the error amplifier
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

* margin is |vds| - vdss of every stage-one and stage-two device that must
* stay saturated (the diodes always are)
.control
set num_threads=1

* light load
alterparam iload=100u
reset
op
let v1_light_v = v(xdut.xcore.xea.v1)
let margin_light_mv = 1e4
let here = 1000 * (abs(@n.xdut.xcore.xea.xm1a.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm1a.nsg13_hv_nmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xm1b.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm1b.nsg13_hv_nmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmtail.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xmtail.nsg13_hv_nmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmpa2.nsg13_hv_pmos[vds]) - @n.xdut.xcore.xea.xmpa2.nsg13_hv_pmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmpb2.nsg13_hv_pmos[vds]) - @n.xdut.xcore.xea.xmpb2.nsg13_hv_pmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmn2.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xmn2.nsg13_hv_nmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xm2.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm2.nsg13_hv_nmos[vdss])
if here < margin_light_mv
  let margin_light_mv = here
end
print v1_light_v margin_light_mv

* full load
alterparam iload=10m
reset
op
let v1_full_v = v(xdut.xcore.xea.v1)
let margin_full_mv = 1e4
let here = 1000 * (abs(@n.xdut.xcore.xea.xm1a.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm1a.nsg13_hv_nmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xm1b.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm1b.nsg13_hv_nmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmtail.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xmtail.nsg13_hv_nmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmpa2.nsg13_hv_pmos[vds]) - @n.xdut.xcore.xea.xmpa2.nsg13_hv_pmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmpb2.nsg13_hv_pmos[vds]) - @n.xdut.xcore.xea.xmpb2.nsg13_hv_pmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xmn2.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xmn2.nsg13_hv_nmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
let here = 1000 * (abs(@n.xdut.xcore.xea.xm2.nsg13_hv_nmos[vds]) - @n.xdut.xcore.xea.xm2.nsg13_hv_nmos[vdss])
if here < margin_full_mv
  let margin_full_mv = here
end
print v1_full_v margin_full_mv
.endc
.end
