* Regulator fixture without the reference and bias sources, for benches that
* sequence VREF or IBIAS themselves
.include ../../spice/aarripple_ldo.spice
.include ../../spice/ldo_window.spice
.options method=gear reltol=1e-4
* Without a 1 TOhm shunt on every node and 500 Newton steps, the operating
* point at ss and -40 C or with some mismatch draws falls back to a transient
* one, which settled 7 mV high in a light-load sweep.
.options rshunt=1e12 itl1=500
* Where Newton still fails, ngspice falls back to a transient operating point
* of only 10 us. The soft start and the in-rush limit's slow release need tens
* of microseconds, so that fallback runs for 1 ms, or it stops before the
* output has settled and a sweep starts from a wrong point. Its first step is
* 20 ns: with 1 us the fallback stopped at once (time step too small) from a
* cold start at ss and -40 C. The fallback is rare now that no node of the
* window comparators floats with TM_EN low (doc/failures.rst): four times in
* the line sweep's 93 runs of one sign-off, a few minutes each.
.control
optran 1 1 1 20n 1m 0
.endc

* input and logic supply
rvin vin_src vin 0.05
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 10
cdvdd dvdd 0 10p

* 1 uF output capacitor and its ESR
cout vout cesr 1u
resr cesr 0 {esr}

* window outputs into the sequencer's bridges
cwinhi win_hi 0 20f
cwinlo win_lo 0 20f
