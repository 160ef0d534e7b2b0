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

* A failed meas keeps the value it had, so each starts from a value it
* cannot return, and a figure is printed only from measures that ran.
let settled_v = -1
let peak = -1
let inrush_ma = -1e9
let forward_max = -1e9
let settle_at = -1
let band_end = 1
meas tran settled_v find v(vout) at=200u
meas tran peak max v(vout) from=0 to=200u

* input current, the in-rush of the ramp up
let input_ma = -1000 * i(vvin)
meas tran inrush_ma max input_ma from=0 to=200u

* well forward bias against the higher of VIN and VOUT, both ramps
let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(xdut.xcore.nw)
meas tran forward_max max forward from=0 to=320u

* start-up time from the ramp's start until VOUT stays within 2 % of 1.20 V
let band = abs(v(vout) - 1.2) - 0.024
meas tran settle_at when band=0 cross=last from=0 to=200u
* inside the band over the last microsecond
meas tran band_end max band from=199u to=200u

if settled_v > 0 & peak > 0
  let overshoot_pct = 100 * (peak - settled_v) / settled_v
  print overshoot_pct
end
if inrush_ma > -1e9
  print inrush_ma
end
if forward_max > -1e9
  let well_forward_mv = 1000 * forward_max
  print well_forward_mv
end
if settle_at > 0 & band_end < 0
  let settle_2pct_us = 1e6 * settle_at
  print settle_2pct_us
else
  echo "startup: VOUT does not stay within 2 % before the ramp down"
end
.endc
.end
