line_load: output over 1.6 to 3.3 V input and 0.1 to 10 mA load
.param iload=1m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(vin_src)

* One sweep of the input a load, 25 mV a step. With 50 mV steps Newton lost
* one step near 3.2 V in a slow, -40 C mismatch sample and the sweep stopped
* there, so every sweep must now reach 3.3 V. One that stops short is run
* again once with 10 mV steps; one that stops short again gives no figures.
set complete = 0
foreach load 100u 1m 10m
  alter iload dc = $load
  dc vvin 1.6 3.3 0.025
  let sweep_end = v(vin_src)[length(v(vin_src)) - 1]
  if sweep_end < 3.299
    echo "line_load: sweep at $load stopped at $&sweep_end V, again with 10 mV steps"
    reset
    alter iload dc = $load
    dc vvin 1.6 3.3 0.01
    let sweep_end = v(vin_src)[length(v(vin_src)) - 1]
  end
  if sweep_end > 3.299
    let counted = $complete + 1
    set complete = "$&counted"
  else
    echo "line_load: sweep at $load stopped at $&sweep_end V"
  end
  meas dc sweep_min min v(vout)
  meas dc sweep_max max v(vout)
  meas dc sweep_25 find v(vout) at=2.5
  let sweep_16 = v(vout)[0]
  let sweep_33 = v(vout)[length(v(vout)) - 1]
  set min_$load = "$&sweep_min"
  set max_$load = "$&sweep_max"
  set at25_$load = "$&sweep_25"
  set at16_$load = "$&sweep_16"
  set at33_$load = "$&sweep_33"
  if $load = 10m
    wrdata line_full.txt v(vin) v(vout)
  end
end

* figures, worst over the three loads, from three whole sweeps or none
if $complete = 3
  let vout_min_v = $min_100u
  if $min_1m < vout_min_v
    let vout_min_v = $min_1m
  end
  if $min_10m < vout_min_v
    let vout_min_v = $min_10m
  end
  let vout_max_v = $max_100u
  if $max_1m > vout_max_v
    let vout_max_v = $max_1m
  end
  if $max_10m > vout_max_v
    let vout_max_v = $max_10m
  end
  let load_reg_mv = 1000 * abs($at25_100u - $at25_10m)
  let line_reg_mv = 1000 * abs($at33_100u - $at16_100u)
  if abs($at33_10m - $at16_10m) > abs($at33_100u - $at16_100u)
    let line_reg_mv = 1000 * abs($at33_10m - $at16_10m)
  end
  print vout_min_v vout_max_v load_reg_mv line_reg_mv
else
  echo "line_load: $complete of 3 sweeps reached 3.3 V"
end
.endc
.end
