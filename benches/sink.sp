* test sink steps, ldo_bias + ldo_sink
.options method=gear reltol=1e-4

* supplies and inputs through source impedance
vvin vin_src 0 {vdd}
rvin vin_src vin 1
cvin vin 0 100p
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 10
cdvdd dvdd 0 10p
iibias 0 ibias pwl(0 0 0.5u 0 0.6u 1u)
ribias ibias 0 100meg
cibias ibias 0 1p

* VOUT held by 1 uF from 1.2 V, sink current read in vsense
vvout vout_src 0 1.2
rvout vout_src vcap 1
ccap vcap 0 1u
vsense vcap vout 0

* test mode on from 5 to 55 us
vtm tm_src 0 pwl(0 0 5u 0 5.1u {dvdd} 55u {dvdd} 55.1u 0)
rtm tm_src tm_en 1k

* SINK_HI steps at 15, 25, 35 and 45 us, high again from 50 us into the off section
vhi hi_src 0 pwl(0 0 15u 0 15.1u {dvdd} 25u {dvdd} 25.1u 0 35u 0 35.1u {dvdd} 45u {dvdd} 45.1u 0
+ 50u 0 50.1u {dvdd})
rhi hi_src sink_hi 1k

xbias vin ibias nb tm_en isink icmp_hi icmp_lo ibff 0 ldo_bias
xsink vout isink tm_en sink_hi dvdd 0 ldo_sink

* next stages: amplifier and driver tails, driver diode, comparator bias diodes
xeatail vin nb 0 0 sg13_hv_nmos w=12u l=2u ng=6
xfftail vin nb 0 0 sg13_hv_nmos w=8u l=2u ng=4
xffdiode ibff ibff vin vin sg13_hv_pmos w=10u l=2u ng=1
xcmphi icmp_hi icmp_hi 0 0 sg13_hv_nmos w=2u l=2u ng=1
xcmplo icmp_lo icmp_lo 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
set num_threads=1
save i(vsense) v(nb)
tran 5n 65u
let isink = i(vsense)

* levels
meas tran i_lo avg isink from=12u to=14.9u
meas tran i_hi avg isink from=22u to=24.9u
meas tran i_lo2 avg isink from=32u to=34.9u
meas tran i_hi2 avg isink from=42u to=44.9u
meas tran off_start avg isink from=3u to=4.9u
meas tran off_end avg isink from=60u to=64.9u
let i_lo_ma = 1000 * min(i_lo, i_lo2)
let i_hi_ma = 1000 * min(i_hi, i_hi2)
let i_lo_max_ma = 1000 * max(i_lo, i_lo2)
let i_hi_max_ma = 1000 * max(i_hi, i_hi2)
let off_ua = 1e6 * max(abs(off_start), abs(off_end))

* 10-90 % edges of every step
let step = i_hi - i_lo
let low10 = i_lo + 0.1 * step
let high90 = i_lo + 0.9 * step
meas tran up1_a when isink=low10 rise=1 td=14.9u
meas tran up1_b when isink=high90 rise=1 td=14.9u
meas tran dn1_a when isink=high90 fall=1 td=24.9u
meas tran dn1_b when isink=low10 fall=1 td=24.9u
meas tran up2_a when isink=low10 rise=1 td=34.9u
meas tran up2_b when isink=high90 rise=1 td=34.9u
meas tran dn2_a when isink=high90 fall=1 td=44.9u
meas tran dn2_b when isink=low10 fall=1 td=44.9u
let edge_ns = 1e9 * max(max(up1_b - up1_a, dn1_b - dn1_a), max(up2_b - up2_a, dn2_b - dn2_a))

* settling into 10 % of the final value, from the SINK_HI edge
let band_hi = abs(isink - i_hi) - 0.1 * i_hi
let band_lo = abs(isink - i_lo) - 0.1 * i_lo
meas tran set_up1 when band_hi=0 cross=last from=15u to=24.9u
meas tran set_dn1 when band_lo=0 cross=last from=25u to=34.9u
meas tran set_up2 when band_hi=0 cross=last from=35u to=44.9u
meas tran set_dn2 when band_lo=0 cross=last from=45u to=49.9u
let settle_us = 1e6 * max(max(set_up1 - 15u, set_dn1 - 25u), max(set_up2 - 35u, set_dn2 - 45u))

* NB dip while the sink steps
meas tran nb_ref avg v(nb) from=12u to=14.9u
meas tran nb_min min v(nb) from=14.9u to=50u
let bias_dip_pct = 100 * (nb_ref - nb_min) / nb_ref

echo "i_lo_ma = $&i_lo_ma"
echo "i_hi_ma = $&i_hi_ma"
echo "i_lo_max_ma = $&i_lo_max_ma"
echo "i_hi_max_ma = $&i_hi_max_ma"
echo "off_ua = $&off_ua"
echo "edge_ns = $&edge_ns"
echo "settle_us = $&settle_us"
echo "bias_dip_pct = $&bias_dip_pct"
.endc
.end
