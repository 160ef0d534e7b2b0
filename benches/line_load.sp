line_load: output over 1.6 to 3.3 V input and 0.1 to 10 mA load
.param iload=1m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout)

* light load
alterparam iload=100u
reset
dc vvin 1.6 3.3 0.05
meas dc light_min min v(vout)
set light_min = $&light_min
meas dc light_max max v(vout)
set light_max = $&light_max
let light_16 = v(vout)[0]
set light_16 = $&light_16
let light_33 = v(vout)[length(v(vout)) - 1]
set light_33 = $&light_33
meas dc light_25 find v(vout) at=2.5
set light_25 = $&light_25

* medium load
alterparam iload=1m
reset
dc vvin 1.6 3.3 0.05
meas dc mid_min min v(vout)
set mid_min = $&mid_min
meas dc mid_max max v(vout)
set mid_max = $&mid_max

* full load
alterparam iload=10m
reset
dc vvin 1.6 3.3 0.05
meas dc full_min min v(vout)
set full_min = $&full_min
meas dc full_max max v(vout)
set full_max = $&full_max
let full_16 = v(vout)[0]
set full_16 = $&full_16
let full_33 = v(vout)[length(v(vout)) - 1]
set full_33 = $&full_33
meas dc full_25 find v(vout) at=2.5
wrdata line_full.txt v(vin) v(vout)
set full_25 = $&full_25

* figures, worst over the three loads
let vout_min_v = $light_min
if $mid_min < vout_min_v
  let vout_min_v = $mid_min
end
if $full_min < vout_min_v
  let vout_min_v = $full_min
end
let vout_max_v = $light_max
if $mid_max > vout_max_v
  let vout_max_v = $mid_max
end
if $full_max > vout_max_v
  let vout_max_v = $full_max
end
let load_reg_mv = 1000 * abs($light_25 - $full_25)
let line_reg_mv = 1000 * abs($light_33 - $light_16)
if abs($full_33 - $full_16) > abs($light_33 - $light_16)
  let line_reg_mv = 1000 * abs($full_33 - $full_16)
end
print vout_min_v vout_max_v load_reg_mv line_reg_mv
.endc
.end
