model ea_dc: FB against the pass current, error amplifier into the pass device, VOUT held
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}} ac 0
vvref vref 0 dc 1.0
vfb fb 0 dc 1.0 ac 0
xea vin vref fb gate nb 0 0 ldo_ea
* pass device with its well on VIN, its drain current sensed into the held VOUT
xpass vin gate drain vin 0 ldo_pass
vsense drain vout 0
vvout vout 0 dc {{VOUT}}

* the divider on its own copy of VOUT, for its ratio and current
vdivider vout_divider 0 dc {{VOUT}}
xdiv vout_divider fb_divider tap_hi tap_lo tap_lim 0 ldo_divider

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1
op
let sweep_beta = v(fb_divider) / v(vout_divider)
let sweep_divider_current = -i(vdivider)
print sweep_beta sweep_divider_current
save v(fb) i(vsense)
{{SWEEPS}}
.endc
.end
