Corner crossings
================

The locked corners pair slow devices with the cold end and fast devices with
the hot end. Before the corners count as closed, every transistor row of the
project also runs once at the crossings below, outside CI, with ``make
crossings`` (``tools/crossings.py`` writes the configuration into
``build/crossings.toml``). Mismatch samples are left out there.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - input
     - temperature
     - passives
   * - ss_hot
     - ss
     - 1.6 V
     - 125 C
     - wcs
   * - ff_cold
     - ff
     - 3.3 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.6 V
     - 125 C
     - bcs
   * - ss_passive_low
     - ss
     - 1.6 V
     - -40 C
     - bcs
   * - ff_passive_high
     - ff
     - 3.3 V
     - 125 C
     - wcs

Results
-------

The last ``make crossings`` ran with ldo_ea, ldo_bff and ldo_pass extracted
from their layouts (``signoff run build/crossings.toml``, 235 runs), after the
window comparators were made to read out of window when starved and the
divider was refitted to 180 units. It met every row that is met at the locked
corners, and the two transistor rows that are open at the locked corners are
open here too:

* load_regulation, 11.93 mV at ff_hot_low (own limit 6 mV), the same figure
  as at fast.
* well_forward_startup, 39.9 to 276 mV, worst at ss_passive_low with 0.1 mA,
  from the ramp up as at slow.

selftest_detect_low, which failed at ss_hot and ss_passive_low in the run
before, is met at every crossing. The worst figures of the other rows there
were: output 1.1921 to 1.2070 V, dropout 128.1 mV, undershoot 12.3 mV, phase
margin 57.5 degrees, 48.2 dB of supply rejection at 100 kHz, quiescent
current 56.8 uA, the least saturation margin in the amplifier 99.8 mV, the
pass gate at 29 mV at the dropout point, peak input current 32.8 mA
(brown-out), well forward bias 44.5 mV (brown-out), 32.8 mV (bias lost on the
ramp down) and 28.0 mV (short), sink edges 287 ns, and window trip points
1.2342 to 1.2345 V and 1.1631 to 1.1637 V, within 1.7 mV of their targets.
