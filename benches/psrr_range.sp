psrr_range: small-signal rejection at 100 kHz over 1.6 to 3.3 V input and 0.1 to 10 mA load
.param iload=10m esr=0.01
vvin vin_src 0 dc {vdd} ac 1
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(vin_src)
* The nine points are walked in a chain, the load and the input each moved by
* a DC sweep to the next point, and each point's output is read at the end of
* its walk (the first from one operating point), so that a point counts only
* if it regulates. ngspice still finds each ac run's operating point from a
* cold start; where Newton fails there the transient fallback takes over,
* with 20 ns first steps (the fixture's), since 1 us steps stopped at once at
* ss, -40 C, 3.3 V and 10 mA. Plain Newton comes first here; the fixture
* skips it.
optran 0 1 1 20n 1m 0

* Each point's figure is kept in a shell variable, because every ac run
* opens a new plot and the vectors of the last one go out of reach.
set worst_db = 1000
set worst_vin = 0
set worst_load = 0
set points = 0
set walked = 0
set here = 1.6
set load_here = 1e-4
alter vvin dc = 1.6
alter iload dc = 1e-4
* the output at each point comes from the walk that ends there, or from this
* operating point for the first, so the ac run's own operating point is the
* only one found at a point
op
let vout_here = v(vout)
set vout_dc = "$&vout_here"
foreach step 1.6:1e-4 1.6:1e-3 1.6:1e-2 2.5:1e-2 2.5:1e-3 2.5:1e-4 3.3:1e-4 3.3:1e-3 3.3:1e-2
  strslice vin $step 0 3
  strslice load $step 4 4
  if $vin > $here
    * walk the input up at the present load, 25 mV a step
    dc vvin $here $vin 0.025
    let walk_end = v(vin_src)[length(v(vin_src)) - 1]
    if walk_end > $vin - 0.001
      let counted_walks = $walked + 1
      set walked = "$&counted_walks"
      let vout_here = v(vout)[length(v(vout)) - 1]
      set vout_dc = "$&vout_here"
    else
      echo "walk from $here to $vin V stopped at $&walk_end V"
    end
    set here = $vin
  end
  if $load <> $load_here
    * walk the load at the present input, in ten steps
    let load_step = ($load - $load_here) / 10
    dc iload $load_here $load $&load_step
    if length(v(vout)) = 11
      let counted_walks = $walked + 1
      set walked = "$&counted_walks"
      let vout_here = v(vout)[length(v(vout)) - 1]
      set vout_dc = "$&vout_here"
    else
      echo "walk from $load_here to $load A stopped early"
    end
    set load_here = $load
  end
  alter vvin dc = $vin
  alter iload dc = $load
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

* every one of the nine points, reached by all eight walks, or nothing
if $points = 9 & $walked = 8
  let worst_100k_db = $worst_db
  let worst_vin_v = $worst_vin
  let worst_iload_ma = 1000 * $worst_load
  print worst_100k_db worst_vin_v worst_iload_ma
else
  echo "psrr_range: $points of 9 points and $walked of 8 walks ran"
end
.endc
.end
