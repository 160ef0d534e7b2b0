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
* Each ac run finds its own operating point. Where Newton fails, ngspice
* falls back to a transient operating point. At ss, -40 C, 3.3 V, 10 mA and
* 10 mOhm the fixture's 20 ns first steps once ended at NaN, where 10 ns ran
* through both ac runs, so this bench starts the fallback with 10 ns, and an
* ac run that leaves no plot runs once more with 5 ns first steps. A run that
* fails twice leaves no figure.
optran 1 1 1 10n 1m 0
ac dec 20 1 100meg
strcmp missing $curplot const
if $missing = 0
  echo "first ac run found no operating point, again with 5 ns first steps"
  optran 1 1 1 5n 1m 0
  ac dec 20 1 100meg
end
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
strcmp missing $curplot ac1
if $missing = 0
  echo "second ac run found no operating point, again with 5 ns first steps"
  optran 1 1 1 5n 1m 0
  ac dec 20 1 100meg
end
wrdata loop_tian.txt ac1.v(gate_pass) ac1.i(vprobe) ac2.v(gate_pass) ac2.i(vprobe)
.endc
.end
