model mismatch: amplifier offset and divider ratio over mismatch samples
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}}
vvref vref 0 dc 1.0
xea vin vref fb gate nb 0 0 ldo_ea
xpass vin gate vout vin 0 ldo_pass
xdiv vout fb tap_hi tap_lo tap_lim 0 ldo_divider
iload vout 0 dc {{ILOAD}}
{{NODESET}}

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1
* The draw made while the deck was read comes before setseed, so every
* sample is drawn again after it, the first one too.
setseed {{SEED}}
let sample = 0
repeat {{SAMPLES}}
  mc_source
  op
  let mc_vout = v(vout)
  let mc_fb = v(fb)
  print sample mc_vout mc_fb
  let sample = sample + 1
end
.endc
.end
