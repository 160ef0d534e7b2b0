Permanent 1.4 MOhm tie from the well to VIN
===========================================

A 1.4 MOhm rhigh tie from NW to VIN was kept beside the comparator-switched
140 kOhm tie, so that the well follows VIN on the ramp up while VIN is still
under one PMOS threshold and no switch conducts.

Run: ``signoff sim signoff/ldo.toml startup startup_nobias`` on the
schematic, at tt and slow.

Figures: 56.8 mV at tt and 51.7 mV at slow on the ramp up (limit 50). With
IBIAS cut as the ramp down begins the same tie pulled the well towards the
falling VIN while the 1 uF held VOUT up: 112 mV at tt and 332 mV at slow on
``startup_nobias``.

Why it falls short: a tie to VIN strong enough for the ramp up is strong
enough to drag the well below VOUT on the ramp down. A 1.0 MOhm tie gave
52.5 mV up and 79.4 mV down at tt and 10 mA, a 700 kOhm tie 48.6 and
112.8 mV, so the tie trades one ramp against the other and no value meets
both.
