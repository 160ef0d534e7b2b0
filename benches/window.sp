* window comparator trip points, ldo_divider + ldo_bias + ldo_window
.include ../spice/ldo_window.spice
.options method=gear reltol=1e-4

* supplies and inputs through source impedance
vvin vin_src 0 {vdd}
rvin vin_src vin 1
cvin vin 0 100p
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 10
cdvdd dvdd 0 10p
vvref vref_src 0 1.0
rvref vref_src vref 1k
cvref vref 0 1p

* IBIAS cut at 620 us to starve every bias
iibias 0 ibias pwl(0 1u 620u 1u 620.1u 0)
ribias ibias 0 100meg
cibias ibias 0 1p

* Test mode is off from 2 to 10 us with VOUT below the window. It starts on,
* because the comparators have no operating point while their bias is cut.
vtm tm_src 0 pwl(0 {dvdd} 2u {dvdd} 2.1u 0 10u 0 10.1u {dvdd})
rtm tm_src tm_en 1k

* VOUT ramp, slow near both thresholds, then back down
vvout vout_src 0 pwl(0 1.10 20u 1.10 25u 1.15 145u 1.18 150u 1.22 270u 1.25 275u 1.30
+ 285u 1.30 290u 1.25 410u 1.22 415u 1.18 535u 1.15 540u 1.10 560u 1.10 570u 1.20)
rvout vout_src vout 10

xdiv vout fb tap_hi tap_lo tap_lim 0 ldo_divider
xbias vin ibias nb tm_en isink icmp_hi icmp_lo ibff 0 ldo_bias
xwin vin tap_hi tap_lo vref icmp_hi icmp_lo tm_en win_hi win_lo dvdd 0 ldo_window

* next stages: amplifier input, tails, driver diode, sink reference, sequencer inputs
cfb fb 0 50f
ctaplim tap_lim 0 20f
xeatail vin nb 0 0 sg13_hv_nmos w=12u l=2u ng=6
xfftail vin nb 0 0 sg13_hv_nmos w=8u l=2u ng=4
xffdiode ibff ibff vin vin sg13_hv_pmos w=10u l=2u ng=1
xsinkref isink isink 0 0 sg13_hv_nmos w=5u l=1u ng=1
cwinhi win_hi 0 20f
cwinlo win_lo 0 20f

.control
set num_threads=1
save v(vout) v(win_hi) v(win_lo) v(dvdd)
tran 50n 660u
let half = v(dvdd) / 2
let hi_rel = v(win_hi) - half
let lo_rel = v(win_lo) - half

* held low while test mode is off
meas tran off_hi max v(win_hi) from=2.2u to=10u
meas tran off_lo max v(win_lo) from=2.2u to=10u
meas tran dvdd_half find half at=5u
let win_off = (off_hi gt dvdd_half) or (off_lo gt dvdd_half)

* trips on the way up
meas tran trip_hi_v find v(vout) when hi_rel=0 rise=1 td=20u
meas tran trip_lo_v find v(vout) when lo_rel=0 fall=1 td=20u

* trips on the way down
meas tran down_hi_v find v(vout) when hi_rel=0 fall=1 td=285u
meas tran down_lo_v find v(vout) when lo_rel=0 rise=1 td=285u
let hyst_hi = 1000 * (trip_hi_v - down_hi_v)
let hyst_lo = 1000 * (trip_lo_v - down_lo_v)
let hyst_mv = max(hyst_hi, hyst_lo)
let hyst_min_mv = min(hyst_hi, hyst_lo)

* inside the window at 1.20 V, then out once IBIAS is cut
meas tran in_hi avg v(win_hi) from=600u to=615u
meas tran in_lo avg v(win_lo) from=600u to=615u
meas tran dead_hi avg v(win_hi) from=650u to=660u
meas tran dead_lo avg v(win_lo) from=650u to=660u
let reads_in = (in_hi lt dvdd_half) and (in_lo lt dvdd_half)
let dead_reads_out = reads_in and (dead_hi gt dvdd_half) and (dead_lo gt dvdd_half)

echo "win_off = $&win_off"
echo "hyst_mv = $&hyst_mv"
echo "hyst_min_mv = $&hyst_min_mv"
echo "dead_reads_out = $&dead_reads_out"
.endc
.end
