* Regulator fixture: every source through its own impedance, 1 uF output with ESR
* The bench defines vin_src, the load and the defaults of iload and esr.
.include fixture_base.sp

* reference and bias
vvref vref_src 0 1.0
rvref vref_src vref 1k
cvref vref 0 2p
iibias 0 ibias 1u
ribias ibias 0 100meg
