model reference: soft start into the amplifier's reference input, VIN to VREF_SS and its noise
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}} ac 1
vvref vref_src 0 dc 1.0 ac 0
rvref vref_src vref 1k
cvref vref 0 2p
xss vin vref vref_ss tap_lim sl nb 0 ldo_softstart

* the amplifier into the pass device, the loop closed through the divider at
* DC only, with VOUT and FB held for AC by 1 MF each
xea vin vref_ss fb gate nb sl 0 ldo_ea
xpass vin gate vout vin 0 ldo_pass
iload vout 0 dc {{ILOAD}}
{{NODESET}}
cvout vout 0 1meg
xdiv vout fb tap_hi tap_lo tap_lim 0 ldo_divider
cfb fb 0 1meg

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo vin 0 ldo_bias

.control
set num_threads=1
op
let vref_ss_v = v(vref_ss)
let sl_v = v(sl)
let reference_vout_v = v(vout)
print vref_ss_v sl_v reference_vout_v
ac dec 10 10 10meg
wrdata reference_ac.txt v(vref_ss)

* noise at VREF_SS, from the reference's own source
alter vvin ac = 0
alter vvref ac = 1
noise v(vref_ss) vvref dec 10 10 100k
* the spectrum is the plot before the integrated noise
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
.end
