The well capacitor cut off below one threshold of VIN
=====================================================

CW stays, but its VIN plate is fed through MCW, a 20/0.4 PMOS with its gate
on VSS, so that the capacitor lets go of the well once VIN falls under one
threshold. This kept the end of the ramp down clean and is the driver drawn
today.

Run: ``signoff run signoff/ldo.toml``, with ldo_ea, ldo_bff and ldo_pass
extracted, at tt, slow and fast and both loads.

Figures: 54.4 mV at fast, 193 mV at tt and 280 mV at slow on the ramp up
(limit 50). Every other well row holds (brown-out 42.6 mV, short 27.7 mV,
line steps 9.6 mV, bias cut on the ramp down 29.9 mV at worst).

Why it falls short: the switch that spares the ramp down is off on the ramp
up too, for the same reason, until VIN passes one PMOS threshold (0.3 to
0.6 V). Under that, no device from VIN to the well conducts and the well
lags VIN through the source junction alone. Lower thresholds come only from
the thin-oxide devices, which the 3.3 V input rules out.
