load_step: 0.1 to 10 mA and back with 100 ns edges, and the recovery after the release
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
tran 10n 200u
meas tran before avg v(vout) from=15u to=20u
meas tran lowest min v(vout) from=20u to=60u
meas tran highest max v(vout) from=60u to=100u
meas tran loaded avg v(vout) from=55u to=60u
wrdata load_step.txt v(vout) i(vsense)
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - loaded)
print undershoot_mv overshoot_mv

* Recovery after the release at 60 us. The final value is the last 20 us,
* and it only counts if the two halves of that window agree within 0.1 mV,
* because the shaped stage one leaves a slow tail that a short run hides.
meas tran late_first avg v(vout) from=180u to=190u
meas tran late_second avg v(vout) from=190u to=200u
let drift = abs(late_second - late_first)
if drift < 1e-4
  let final = (late_first + late_second) / 2
  let error = abs(v(vout) - final)
  meas tran last_out when error=5e-4 cross=LAST
  let settle_us = 1e6 * (last_out - 60u)
  print settle_us
end
.endc
.end
