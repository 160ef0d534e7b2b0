model ea: error amplifier into the pass device, loop closed at DC only, open at FB for AC
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}} ac 0
vvref vref 0 dc 1.0
vfb fb fb_divider dc 0 ac 0
xea vin vref fb gate nb 0 0 ldo_ea
* pass device with its well on VIN, its drain current sensed into VOUT
xpass vin gate drain vin 0 ldo_pass
vsense drain vout 0
iload vout 0 dc {{ILOAD}}
{{NODESET}}

* The divider closes the loop at DC, so FB is the circuit's own there. The
* 1 MF capacitors hold VOUT and the divider's tap still in every AC run.
cvout vout 0 1meg
xdiv vout fb_divider tap_hi tap_lo tap_lim 0 ldo_divider
cfb fb_divider 0 1meg

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1

* operating point at the input and load of the run
op
let gate_v = v(gate)
let v1_v = v(xea.v1)
let drain_a = i(vsense)
let ea_vout_v = v(vout)
print gate_v v1_v drain_a ea_vout_v

* stage gains from FB, supply paths from VIN
alter vfb ac = 1
ac dec 10 10 10meg
wrdata ea_ac_fb.txt v(xea.v1) v(gate)
alter vfb ac = 0
alter vvin ac = 1
ac dec 10 10 10meg
wrdata ea_ac_vin.txt v(xea.v1) v(gate)
alter vvin ac = 0

* input-referred noise, at FB; the input source needs an AC magnitude for it
alter vfb ac = 1
noise v(gate) vfb dec 10 10 100k
* the spectrum is the plot before the integrated noise
setplot previous
wrdata ea_noise.txt inoise_spectrum
.endc
.end
