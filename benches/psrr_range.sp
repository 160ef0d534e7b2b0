psrr_range: small-signal rejection at 100 kHz over 1.6 to 3.3 V input and 0.1 to 10 mA load
.param iload=10m esr=0.01
vvin vin_src 0 dc {vdd} ac 1
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout)

* Each point's figure is kept in a shell variable, because every ac run
* opens a new plot and the vectors of the last one go out of reach.
set worst_db = 1000
set worst_vin = 0
set worst_load = 0
set points = 0
foreach vin 1.6 2.5 3.3
  foreach load 1e-4 1e-3 1e-2
    alterparam vdd = $vin
    alterparam iload = $load
    reset
    op
    let vout_dc = v(vout)
    set vout_dc = "$&vout_dc"
    ac dec 10 10k 1meg
    let rejection = -db(v(vout)/v(vin))
    let point_100k_db = -1000
    meas ac point_100k_db find rejection at=100k
    * only a point that regulates, read from this run
    if point_100k_db > -1000 & $vout_dc > 1.15 & $vout_dc < 1.25
      let counted = $points + 1
      set points = "$&counted"
      echo "point vin=$vin iload=$load psrr_100k_db=$&point_100k_db"
      if point_100k_db < $worst_db
        set worst_db = "$&point_100k_db"
        set worst_vin = $vin
        set worst_load = $load
      end
    else
      echo "point vin=$vin iload=$load failed"
    end
  end
end

* every one of the nine points, or nothing
if $points = 9
  let worst_100k_db = $worst_db
  let worst_vin_v = $worst_vin
  let worst_iload_ma = 1000 * $worst_load
  print worst_100k_db worst_vin_v worst_iload_ma
else
  echo "psrr_range: $points of 9 points ran"
end
.endc
.end
