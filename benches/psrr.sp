psrr: 20 mV tone at 100 kHz on the input, 10 mA load, plus the AC sweep
.param iload=10m esr=0.01
vvin vin_src 0 dc {vdd} ac 1 sin({vdd} 0.02 100k 0 0 0)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw) v(xdut.xcore.xea.v1)

* small-signal rejection
ac dec 10 100 10meg
let rejection = -db(v(vout)/v(vin))
meas ac ac_100k_db find rejection at=100k
wrdata psrr_ac.txt v(vin) v(vout)
meas ac ac_1k_db find rejection at=1k
meas ac ac_1meg_db find rejection at=1meg
let stage_one = db(v(xdut.xcore.xea.v1)/v(vin))
meas ac stage_one_100k_db find stage_one at=100k
let well_ratio = mag(v(xdut.xcore.nw)/v(vin))
meas ac well_k_100k find well_ratio at=100k

* the tone, settled for 150 us; the post takes the last five periods
tran 20n 200u
wrdata psrr_tone.txt v(vin) v(vout)

* well forward bias against the higher of VIN and VOUT
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=20u to=200u
let well_forward_mv = 1000 * forward_max
print well_forward_mv
.endc
.end
