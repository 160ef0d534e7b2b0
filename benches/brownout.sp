brownout: input drops from 3.3 to 1.0 V and back with 1 us edges at 10 mA
.param iload=10m esr=0.01
vvin vin_src 0 pwl(0 3.3 20u 3.3 21u 1.0 41u 1.0 42u 3.3 160u 3.3)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw) i(vvin)
tran 20n 160u

* input current once the input is back
let input_ma = -1000 * i(vvin)
meas tran peak_ma max input_ma from=42u to=160u
meas tran final_v find v(vout) at=160u

* well forward bias against the higher of VIN and VOUT
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=0 to=160u
let well_forward_mv = 1000 * forward_max
print peak_ma final_v well_forward_mv
.endc
.end
