model regulator: supply rejection of the whole regulator at the model's point
.include {{HEADER}}
.include {{NETLIST}}
.param iload={{ILOAD}} esr={{ESR}}
vvin vin_src 0 dc {{VIN}} ac 1
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
iload vout 0 {iload}
{{NODESET}}
.include {{ROOT}}/benches/include/fixture.sp
.include {{ROOT}}/benches/include/testmode_off.sp

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xcore.nw) v(xdut.gate) v(xdut.xcore.fb)
op
let reg_vout_v = v(vout)
let reg_gate_v = v(xdut.gate)
let reg_nw_v = v(xdut.xcore.nw)
print reg_vout_v reg_gate_v reg_nw_v
ac dec 10 10 10meg
wrdata regulator_ac.txt v(vin) v(vout) v(xdut.xcore.nw)
.endc
.end
