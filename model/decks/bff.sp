model bff: well injection with the pass device's well as its load
.include {{HEADER}}
.include {{NETLIST}}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
vvin vin 0 dc {{VIN}} ac 1
xbff vin vout nw ibff nb 0 ldo_bff
xpass vin gate vout nw 0 ldo_pass
xnwjunction nw 0 cparasitic C=0.2p
* the gate follows VIN through the mirror
vgate gate 0 dc {{GATE}} ac 1
vvout vout 0 dc {{VOUT}}

* bias as in the regulator, test mode off
iibias 0 ibias 1u
xbias vin ibias nb 0 isink icmp_hi icmp_lo ibff 0 ldo_bias

.control
set num_threads=1
op
let nw_v = v(nw)
print nw_v
ac dec 10 10 10meg
wrdata bff_ac.txt v(nw)
alter vgate ac = 0
noise v(nw) vvin dec 10 10 100k
* the spectrum is the plot before the integrated noise
setplot previous
wrdata bff_noise.txt onoise_spectrum
.endc
.end
