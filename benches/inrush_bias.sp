inrush_bias: input current when IBIAS arrives 150 us after the input
.param iload=10m esr=0.01
vvin vin_src 0 pwl(0 0 10u {vdd})
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture_base.sp
.include include/testmode_off.sp

* reference on time, bias late
vvref vref_src 0 1.0
rvref vref_src vref 1k
cvref vref 0 2p
iibias 0 ibias pwl(0 0 160u 0 161u 1u)
ribias ibias 0 100meg

.control
set num_threads=1
save v(vout) i(vvin)
tran 50n 960u
* A failed meas keeps the value it had, so each starts from a value it
* cannot return and is printed only if its measure ran.
let peak_ma = -1e9
let final_v = -1
let settle_at = -1
let band_end = 1
let input_ma = -1000 * i(vvin)
meas tran peak_ma max input_ma from=160u to=460u
meas tran final_v find v(vout) at=460u

* start-up time from the bias's step until VOUT stays within 2 % of 1.20 V
let band = abs(v(vout) - 1.2) - 0.024
meas tran settle_at when band=0 cross=last from=160u to=960u
* inside the band over the last microsecond
meas tran band_end max band from=959u to=960u

if peak_ma > -1e9
  print peak_ma
end
if final_v > -1
  print final_v
end
if settle_at > 160e-6 & band_end < 0
  let settle_2pct_us = 1e6 * (settle_at - 160e-6)
  print settle_2pct_us
else
  echo "inrush_bias: VOUT does not stay within 2 % by 960 us"
end
.endc
.end
