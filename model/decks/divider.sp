model divider: feedback ratio, VIN to FB through the amplifier's input, and FB noise, VOUT held for AC
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}} ac 0
xdiv vout_divider fb tap_hi tap_lo tap_lim 0 ldo_divider
vdivider vout vout_divider 0

* The amplifier and the pass device close the loop at DC, so the divider sits
* at the circuit's own VOUT. The 1 MF capacitor holds VOUT for AC, driven
* from vvout.
vvref vref 0 dc 1.0
xea vin vref fb gate nb 0 0 ldo_ea
xpass vin gate drain vin 0 ldo_pass
vsense drain vout 0
iload vout 0 dc {{ILOAD}}
{{NODESET}}
cvout vout vout_drive 1meg
vvout vout_drive 0 dc 0 ac 0

* the window comparators on TAP_HI and TAP_LO, test mode off
.include {{ROOT}}/spice/ldo_window.spice
xwin vin tap_hi tap_lo vref icmp_hi icmp_lo 0 win_hi win_lo dvdd 0 ldo_window
vdvdd dvdd 0 dc {{DVDD}}

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1
op
let divider_beta = v(fb) / v(vout)
let divider_current = i(vdivider)
let tap_lim_v = v(tap_lim)
let drain_a = i(vsense)
let divider_vout_v = v(vout)
print divider_beta divider_current tap_lim_v drain_a divider_vout_v

* FB per volt on VOUT, then per volt on VIN
alter vvout ac = 1
ac dec 10 10 10meg
wrdata divider_ac_vout.txt v(fb) v(vout)
alter vvout ac = 0
alter vvin ac = 1
ac dec 10 10 10meg
wrdata divider_ac_vin.txt v(fb) v(vout)
alter vvin ac = 0

* noise at FB, from the divider and the amplifier's input
alter vvout ac = 1
noise v(fb) vvout dec 10 10 100k
* the spectrum is the plot before the integrated noise
setplot previous
wrdata divider_noise.txt onoise_spectrum
.endc
.end
