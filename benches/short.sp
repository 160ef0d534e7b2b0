short: output shorted to VSS through 1 Ohm for 40 us, then released, 10 mA load
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture.sp
.include include/testmode_off.sp

* the short, a switch of 1 Ohm on and 1 GOhm off, with 100 ns edges
vshort short_ctl 0 pwl(0 0 20u 0 20.1u 1 60u 1 60.1u 0)
bshort vout 0 i = v(vout) * (1e-9 + v(short_ctl) * 1)

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw) i(vvin)
tran 20n 200u
let input_ma = -1000 * i(vvin)

* held current once the limit has taken over, and the peak after release
meas tran held_ma avg input_ma from=50u to=60u
meas tran release_peak_ma max input_ma from=60.1u to=200u
meas tran final_v find v(vout) at=200u

* well forward bias against the higher of VIN and VOUT
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=0 to=200u
let well_forward_mv = 1000 * forward_max
print held_ma release_peak_ma final_v well_forward_mv
.endc
.end
