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
tran 50n 460u
let input_ma = -1000 * i(vvin)
meas tran peak_ma max input_ma from=0 to=460u
meas tran final_v find v(vout) at=460u
print peak_ma final_v
.endc
.end
