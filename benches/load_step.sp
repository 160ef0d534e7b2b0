load_step: 0.1 to 10 mA with 100 ns edges
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
vsense vout loaded 0
iload loaded 0 pwl(0 100u 20u 100u 20.1u {iload} 60u {iload} 60.1u 100u)
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vout) i(vsense)
tran 10n 100u
meas tran before avg v(vout) from=15u to=20u
meas tran lowest min v(vout) from=20u to=60u
meas tran highest max v(vout) from=60u to=100u
meas tran loaded avg v(vout) from=55u to=60u
wrdata load_step.txt v(vout) i(vsense)
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - loaded)
print undershoot_mv overshoot_mv
.endc
.end
