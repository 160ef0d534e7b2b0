loop: loop gain by Tian's method at the pass gate
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo gate_ea gate_pass ldo_core
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

.control
set num_threads=1
* Where Newton fails, ngspice falls back to a transient operating point. At
* ss, -40 C, 3.3 V, 10 mA and 10 mOhm the fixture's 20 ns first steps once
* ended at NaN, where 10 ns ran through both ac runs, so this bench starts the
* fallback with 10 ns and runs an ac run that finds no point once more with
* 5 ns.
optran 1 1 1 10n 1m 0
set retry_step = 5n
.endc
.include include/tian.sp
.end
