model ea_dc: FB and VOUT of the regulator's core at DC, over the input at each load
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}}
vvref vref 0 dc 1.0
xea vin vref fb gate nb 0 0 ldo_ea
* pass device with its well on VIN, the loop closed through the divider
xpass vin gate vout vin 0 ldo_pass
xdiv vout fb tap_hi tap_lo tap_lim 0 ldo_divider
iload vout 0 dc {{ILOAD}}

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1
save {{SAVED}}
{{SWEEPS}}
.endc
.end
