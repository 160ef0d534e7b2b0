loop_testmode: loop gain by Tian's method at the pass gate, test mode on, 10 mA in all
.param sink=0 esr=0.01
* The sink takes 0.1 mA with SINK_HI low and 5 mA with it high, so the
* external load makes up the rest of the 10 mA.
.param iload={0.01 - 0.0001 - sink * 0.0049}
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo gate_ea gate_pass ldo_core
iload vout 0 {iload}
.include include/fixture.sp

* test mode on through the logic drivers' impedance
vtm tm_src 0 {dvdd}
rtm tm_src tm_en 1k
vsinkhi sink_src 0 {sink * dvdd}
rsinkhi sink_src sink_hi 1k

.control
set num_threads=1
* The fixture's transient fallback starts with 20 ns steps; in the loop bench
* at ss, -40 C, 3.3 V and 10 mA it once ended at NaN where 10 ns ran through,
* so an ac run that finds no point runs once more with 10 ns.
set retry_step = 10n
.endc
.include include/tian.sp
.end
