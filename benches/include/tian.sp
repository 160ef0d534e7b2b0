* Loop gain by Tian's method at the pass gate: a voltage probe and a current
* probe between the amplifier (driver) and the pass gate (load), excited one
* after the other. A bench includes this last, after a control block of its
* own that sets retry_step, the transient fallback's first step for an ac run
* that must run once more.
vprobe gate_pass gate_ea dc 0 ac 1
iprobe 0 gate_pass dc 0 ac 0

.save v(gate_pass) i(vprobe)
.control
* Each ac run finds its own operating point. One that leaves no plot runs
* once more with the fallback's first step at retry_step; a run that fails
* twice leaves no figure.
ac dec 20 1 100meg
strcmp missing $curplot const
if $missing = 0
  echo "first ac run found no operating point, again with $retry_step first steps"
  optran 1 1 1 $retry_step 1m 0
  ac dec 20 1 100meg
end
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
strcmp missing $curplot ac1
if $missing = 0
  echo "second ac run found no operating point, again with $retry_step first steps"
  optran 1 1 1 $retry_step 1m 0
  ac dec 20 1 100meg
end
wrdata loop_tian.txt ac1.v(gate_pass) ac1.i(vprobe) ac2.v(gate_pass) ac2.i(vprobe)
.endc
