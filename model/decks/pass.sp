model pass: pass device admittances at the operating point
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4
vvin vin 0 dc {{VIN}} ac 0
vgate gate 0 dc {{GATE}} ac 0
vwell nw 0 dc {{NW}} ac 0
vvout vout 0 dc {{VOUT}} ac 0
xpass vin gate vout nw 0 ldo_pass

.control
set num_threads=1
op
let drain_a = -i(vvout)
print drain_a

* from the gate
alter vgate ac = 1
ac dec 10 10 10meg
wrdata pass_ac_vgate.txt i(vvout) i(vgate)
alter vgate ac = 0

* from the well
alter vwell ac = 1
ac dec 10 10 10meg
wrdata pass_ac_vwell.txt i(vvout) i(vgate)
alter vwell ac = 0

* from the drain
alter vvout ac = 1
ac dec 10 10 10meg
wrdata pass_ac_vvout.txt i(vvout) i(vgate)
alter vvout ac = 0

* from the source
alter vvin ac = 1
ac dec 10 10 10meg
wrdata pass_ac_vvin.txt i(vvout) i(vgate)
alter vvin ac = 0
.endc
.end
