well: pass n-well at the lowest input, with a tone and with a 1.6 to 1.8 V rise
.param iload=10m esr=0.01

* 20 mV tone at 100 kHz on 1.6 V, then a 200 mV rise in 10 us
vvin vin_base 0 pwl(0 1.6 100u 1.6 110u 1.8 160u 1.8)
vtone vin_src vin_base sin(0 0.02 100k 0 0 0)
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw)
tran 20n 160u
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran tone_forward max forward from=20u to=100u
meas tran rise_forward max forward from=100u to=160u
let tone_forward_mv = 1000 * tone_forward
let rise_forward_mv = 1000 * rise_forward
print tone_forward_mv rise_forward_mv
.endc
.end
