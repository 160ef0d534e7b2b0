well_rest: pass n-well and clamp gate at rest, 10 mA, no ripple
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(xdut.xcore.nw) v(xdut.xcore.xbff.clg)
tran 100n 100u

* averages once the tie has settled the well
meas tran vin_avg avg v(vin) from=80u to=100u
meas tran nw_avg avg v(xdut.xcore.nw) from=80u to=100u
meas tran clg_avg avg v(xdut.xcore.xbff.clg) from=80u to=100u
let clamp_vsg_mv = 1000 * (vin_avg - clg_avg)
let well_below_mv = 1000 * (vin_avg - nw_avg)
print clamp_vsg_mv well_below_mv
.endc
.end
