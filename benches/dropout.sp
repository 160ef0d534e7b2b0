dropout: input-output difference where the output has fallen 24 mV, 10 mA
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.gate)
dc vvin 2.5 1.2 -0.002
let nominal = v(vout)[0]
let droop = nominal - v(vout)
meas dc vin_drop find v(vin) when droop=0.024
meas dc vout_drop find v(vout) when droop=0.024
meas dc gate_v find v(xdut.gate) when droop=0.024
let dropout_mv = 1000 * (vin_drop - vout_drop)
print dropout_mv gate_v
.endc
.end
