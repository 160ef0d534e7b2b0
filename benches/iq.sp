iq: input current not delivered to the load, test mode off
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
vsense vout loaded 0
iload loaded 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
save i(vvin) i(vsense)
tran 50n 60u
meas tran input_avg avg i(vvin) from=40u to=60u
meas tran load_avg avg i(vsense) from=40u to=60u
let iq_ua = 1e6 * (-input_avg - load_avg)
print iq_ua
.endc
.end
