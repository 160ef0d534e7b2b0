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

The last ``make crossings`` on the schematic met every row that is met at the
locked corners. The two rows that are open at the locked corners are open here
too, and neither got a new failure mode:

* load_regulation, 11.6 mV at ff_hot_low (own limit 6 mV), the same figure as
  at fast.
* well_forward_startup, 366 mV at ss_passive_low with 10 mA, from the end of
  the ramp down as at slow. It is 48 to 70 mV elsewhere.

The worst figures of the other rows there were: output 1.1946 to 1.2095 V,
dropout 141.4 mV, undershoot 11.9 mV, phase margin 62.4 degrees, 60.3 dB of
supply rejection at 100 kHz, quiescent current 50.5 uA, the least saturation
margin in the amplifier 66 mV, the pass gate at 89 mV at the dropout point,
sink edges 287 ns, and window trip points within 2.5 mV of their targets.
