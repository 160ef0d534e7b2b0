selftest_detect: the self-test must fail a regulator pushed out of its window
.param iload=0 esr=0.01

* input sags to 1.0 V for 12 us in the second high step, so VOUT falls below -3 %
vvin vin_src 0 pwl(0 {vdd} 60u {vdd} 60.5u 1.0 72u 1.0 72.5u {vdd})
.include include/selftest_rig.sp

* 5 mA pushed into VOUT for 12 us in the second low step, so VOUT rises above +3 %
iinject 0 vout pwl(0 0 36u 0 36.1u 5m 48u 5m 48.1u 0)

.control
set num_threads=1
save v(pass) v(done) v(win_hi) v(win_lo) v(dvdd) v(vout)
tran 20n 100u
meas tran dvdd_end find v(dvdd) at=99u
meas tran hi_peak max v(win_hi) from=36u to=55u
meas tran lo_peak max v(win_lo) from=60u to=80u
meas tran done_end find v(done) at=99u
meas tran pass_end find v(pass) at=99u
let win_hi_seen = hi_peak gt (dvdd_end / 2)
let win_lo_seen = lo_peak gt (dvdd_end / 2)
let done = done_end gt (dvdd_end / 2)
let pass = pass_end gt (dvdd_end / 2)
print win_hi_seen win_lo_seen done pass
.endc
.end
