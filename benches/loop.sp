loop: loop gain by Tian's method at the pass gate
.param iload=10m esr=0.01
vvin vin_src 0 {vdd}
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo gate_ea gate_pass ldo_core
iload vout 0 {iload}
.include include/fixture.sp
.include include/testmode_off.sp

* probe between the amplifier (driver) and the pass gate (load)
vprobe gate_pass gate_ea dc 0 ac 1
iprobe 0 gate_pass dc 0 ac 0

.save v(gate_pass) i(vprobe)
.control
set num_threads=1
* At ss, -40 C, 3.3 V and 10 mA the fixture's transient fallback stalled at
* once (timestep too small) with 1 us steps, so this bench starts it with
* 20 ns steps. The other benches keep 1 us, which is many times faster.
optran 1 1 1 20n 1m 0
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_tian.txt ac1.v(gate_pass) ac1.i(vprobe) ac2.v(gate_pass) ac2.i(vprobe)
.endc
.end
