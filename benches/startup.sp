startup: 100 us input ramp up, 100 us hold, 100 us ramp down
.param iload=10m esr=0.01
vvin vin_src 0 pwl(0 0 100u {vdd} 200u {vdd} 300u 0 320u 0)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw) i(vvin)
tran 50n 320u
wrdata startup.txt v(vin) v(vout) v(xdut.xcore.nw) i(vvin)
meas tran settled_v find v(vout) at=200u
meas tran peak max v(vout) from=0 to=200u
let overshoot_pct = 100 * (peak - settled_v) / settled_v

* input current, the in-rush of the ramp up
let input_ma = -1000 * i(vvin)
meas tran inrush_ma max input_ma from=0 to=200u

* well forward bias against the higher of VIN and VOUT, both ramps
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=0 to=320u
let well_forward_mv = 1000 * forward_max
print overshoot_pct inrush_ma well_forward_mv
.endc
.end
