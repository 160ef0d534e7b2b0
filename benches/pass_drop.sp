pass_drop: input-output difference of the pass device at 10 mA, gate at VSS
.param iload=10m rsource=0.1
vsupply vsupply 0 {vdd}
rsource vsupply vin {rsource}
xdut vin 0 vout vin 0 ldo_pass
iload vout 0 {iload}

.control
set num_threads=1
save v(vin) v(vout)
op
let drop_mv = 1000 * (v(vin) - v(vout))
print drop_mv
.endc
.end
