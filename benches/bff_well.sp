bff_well: pass n-well against the higher of VIN and VOUT, tone, 1 V input steps, then a brown-out below VOUT
.options method=gear reltol=1e-4

* 20 mV tone at 100 kHz on the corner's input until 60 us, then down to 1.6 V,
* 1.6 to 2.6 V and back with 1 us edges, up to 2.3 V in 20 us, 2.3 to 3.3 V and back,
* then a brown-out below VOUT, 2.3 to 1.0 V and back up to 3.3 V with 1 us edges
vvin vin_base 0 pwl(0 {vdd} 60u {vdd} 80u 1.6 100u 1.6 101u 2.6 130u 2.6 131u 1.6
+ 160u 1.6 180u 2.3 200u 2.3 201u 3.3 230u 3.3 231u 2.3 270u 2.3 271u 1.0 300u 1.0
+ 301u 3.3 330u 3.3)
* the tone ends on a zero crossing
btone vin_src vin_base v = time < 60u ? 0.02 * sin(2 * pi * 100k * time) : 0
rvin vin_src vin 0.05

xdut vin vout nw ibff nb 0 ldo_bff

* pass device as the well's load, gate from a 1:500 diode at 10 mA
xpass vout gate vin nw sg13_hv_pmos w=1500u l=0.4u ng=150 m=1 as=2.88e-10 ad=2.85e-10 ps=1.578e-3 pd=1.557e-3
xmir gate gate vin vin sg13_hv_pmos w=3u l=0.4u ng=1 m=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6
igate gate 0 20u

* output held near 1.2 V, 1 uF with its ESR and a 10 mA load
vvout vout_src 0 1.2
rvout vout_src vout 2
cout vout cesr 1u
resr cesr 0 0.01
iload vout 0 10m

* bias from the 1 uA input: 2/2 NMOS diode, two units into IBFF
iibias 0 nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
xff ibff nb 0 0 sg13_hv_nmos w=4u l=2u ng=2 m=1 as=1.36e-12 ad=7.6e-13 ps=9.36e-6 pd=4.76e-6

.control
set num_threads=1
save v(vin) v(vout) v(nw)
tran 10n 330u

let higher = (v(vin) + v(vout) + abs(v(vin) - v(vout))) / 2
let forward = higher - v(nw)
meas tran tone_max max forward from=20u to=60u
meas tran steps_max max forward from=60u to=260u
meas tran brownout_max max forward from=260u to=330u
meas tran forward_max max forward from=20u to=330u
let tone_forward_mv = 1000 * tone_max
let steps_forward_mv = 1000 * steps_max
let brownout_forward_mv = 1000 * brownout_max
let well_forward_mv = 1000 * forward_max
print tone_forward_mv steps_forward_mv brownout_forward_mv well_forward_mv
.endc
.end
