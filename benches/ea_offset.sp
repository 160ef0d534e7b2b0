ea_offset: input offset of the error amplifier at the 1 mA-load point of stage two
* SL returns stage two to VSS, as it does once the in-rush limit lets go
xdut vin vref fb gate nb 0 0 ldo_ea

* supply and reference, VREF through the impedance the regulator gives it
vvin vin 0 {vdd}
vvref vref_src 0 1.0
rvref vref_src vref 1k
cvref vref 0 2p
vfb fb 0 1.0

* pass mirror diode as the stage-two load, its current sensed at the source
vsense vin vin_diode 0
xmdiode gate gate vin_diode vin sg13_hv_pmos w=3u l=0.4u ng=1 m=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06

* tail bias as from ldo_bias, a 2/2 diode fed 1 uA
ibias vin nb 1u
xmbias nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* Stage two carries 2 uA into the 1:500 mirror at 1 mA of load. FB is swept
* across VREF and the offset read where the diode current passes 2 uA.
.control
set num_threads=1
dc vfb 0.95 1.05 0.05m
let fb_at_load = -1
let vref_at_load = -1
meas dc fb_at_load find v(fb) when i(vsense)=2u
meas dc vref_at_load find v(vref) when i(vsense)=2u
if fb_at_load > 0
  if vref_at_load > 0
    let offset_mv = 1000 * (fb_at_load - vref_at_load)
    print offset_mv
  end
end
.endc
.end
