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

* probe between the amplifier (driver) and the pass gate (load)
vprobe gate_pass gate_ea dc 0 ac 1
iprobe 0 gate_pass dc 0 ac 0

.save v(gate_pass) i(vprobe)
.control
set num_threads=1
* Each ac run finds its own operating point. Where Newton fails, the
* fixture's transient fallback takes over with 20 ns first steps; in the
* loop bench at ss, -40 C, 3.3 V and 10 mA that fallback once ended at NaN
* where 10 ns steps ran through, so an ac run that leaves no plot runs once
* more with 10 ns first steps. A run that fails twice leaves no figure.
ac dec 20 1 100meg
strcmp missing $curplot const
if $missing = 0
  echo "first ac run found no operating point, again with 10 ns first steps"
  optran 1 1 1 10n 1m 0
  ac dec 20 1 100meg
end
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
strcmp missing $curplot ac1
if $missing = 0
  echo "second ac run found no operating point, again with 10 ns first steps"
  optran 1 1 1 10n 1m 0
  ac dec 20 1 100meg
end
wrdata loop_tian.txt ac1.v(gate_pass) ac1.i(vprobe) ac2.v(gate_pass) ac2.i(vprobe)
.endc
.end
