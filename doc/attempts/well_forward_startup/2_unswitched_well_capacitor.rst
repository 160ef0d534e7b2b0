4.7 pF from the well to VIN, always connected
=============================================

CW, five 25 by 25 um cap_cmim units (about 4.7 pF), was tied from NW straight
to VIN with no switch. On the ramp up the capacitor carries the well with VIN
even while no device conducts, because the well's own capacitance to the
substrate is only about 0.2 pF.

Run: ``signoff sim signoff/ldo.toml startup`` on the driver as then drawn,
at tt and slow.

Figures: 45.6 mV at tt and 47.1 mV at slow on the ramp up, which meets the
row there. At the end of the ramp down, with VIN and VOUT both under one
threshold, the capacitor dragged the well down with VIN: 108 mV at slow.

Why it falls short: below one threshold on both rails the well is a
capacitive divider between VIN and VOUT. The ramp up (VOUT low) wants the
well on VIN, and the end of the ramp down (VIN low, VOUT held by 1 uF) wants
it on VOUT, so a fixed capacitor meets one and breaks the other.
