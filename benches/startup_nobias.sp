startup_nobias: 100 us ramps with IBIAS cut as the ramp down begins
.param iload=10m esr=0.01
vvin vin_src 0 pwl(0 0 100u {vdd} 200u {vdd} 300u 0 320u 0)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture_base.sp
.include include/testmode_off.sp

* reference on, bias gone before the input falls
vvref vref_src 0 1.0
rvref vref_src vref 1k
cvref vref 0 2p
iibias 0 ibias pwl(0 1u 200u 1u 200.1u 0)
ribias ibias 0 100meg

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw)
tran 50n 320u

* well forward bias against the higher of VIN and VOUT, ramp down
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=200u to=320u
let well_forward_mv = 1000 * forward_max
print well_forward_mv
.endc
.end
