inrush_vref: input current while VREF steps from 0 to 1.0 V in 1 us, input and bias present
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
rload vout 0 {1.2/iload}
.include include/fixture_base.sp
.include include/testmode_off.sp

* reference late, bias on time
vvref vref_src 0 pwl(0 0 20u 0 21u 1.0)
rvref vref_src vref 1k
cvref vref 0 2p
iibias 0 ibias 1u
ribias ibias 0 100meg

.control
set num_threads=1
save v(vout) i(vvin)
tran 50n 320u
let input_ma = -1000 * i(vvin)
meas tran peak_ma max input_ma from=20u to=320u
meas tran final_v find v(vout) at=320u
print peak_ma final_v
.endc
.end
