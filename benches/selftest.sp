selftest: whole macro with the sequencer in d_cosim, 1 MHz clock
.param iload=0 esr=0.01
vvin vin_src 0 {vdd}
.include include/selftest_rig.sp

.control
set num_threads=1
save v(vout) v(pass) v(done) v(sink_hi) v(win_hi) v(win_lo) v(dvdd)
+ @n.xdut.xcore.xsink.xmlo.nsg13_hv_nmos[ids] @n.xdut.xcore.xsink.xmhi.nsg13_hv_nmos[ids]
tran 20n 100u
let half = v(dvdd) / 2
let pass_rel = v(pass) - half

* reset released at 10 us; sink_hi is high for cycles 8 to 23
meas tran pass_rise when pass_rel=0 rise=1 td=10u
let cycles = (pass_rise - 10.01u) / 1u
meas tran pass_end find v(pass) at=99u
meas tran dvdd_end find v(dvdd) at=99u
let pass = pass_end gt (dvdd_end / 2)

* sink current in each phase
let sink = @n.xdut.xcore.xsink.xmlo.nsg13_hv_nmos[ids] + @n.xdut.xcore.xsink.xmhi.nsg13_hv_nmos[ids]
meas tran sink_lo avg sink from=42u to=49.5u
meas tran sink_hi_avg avg sink from=26u to=33.5u
let sink_lo_ma = 1000 * sink_lo
let sink_hi_ma = 1000 * sink_hi_avg
meas tran vout_min min v(vout) from=12u to=90u
meas tran vout_max max v(vout) from=12u to=90u
print pass cycles sink_lo_ma sink_hi_ma
.endc
.end
