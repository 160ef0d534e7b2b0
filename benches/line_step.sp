line_step: input steps between 1.6 and 3.3 V with 1 us edges at 10 mA
.param iload=10m esr=0.01
vvin vin_src 0 pwl(0 1.6 20u 1.6 21u 3.3 70u 3.3 71u 1.6 120u 1.6)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw)
tran 20n 120u
wrdata line_step.txt v(vin) v(vout) v(xdut.xcore.nw)

* output excursion from its value before the first step
meas tran before_v find v(vout) at=19u
meas tran high_v max v(vout) from=20u to=120u
meas tran low_v min v(vout) from=20u to=120u
let vout_excursion_mv = 1000 * max(high_v - before_v, before_v - low_v)

* well forward bias against the higher of VIN and VOUT
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=0 to=120u
let well_forward_mv = 1000 * forward_max
print vout_excursion_mv well_forward_mv
.endc
.end
