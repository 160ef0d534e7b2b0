.. Typed out by ``make psrr-sweep`` (python3 -m model.sweep); do not edit.

PSRR over line and load
=======================

The model bench runs at each corner with the input at 1.6, 2.5 and 3.3 V and
the load at 0.1, 1 and 10 mA, 10 mOhm of ESR, and sets the model's PSRR beside
the whole regulator's AC at the same point, with ldo_ea, ldo_pass and ldo_bff
extracted. The worst difference is taken over 10 Hz to 10 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - VIN (V)
     - load (mA)
     - model 1 kHz (dB)
     - transistors 1 kHz (dB)
     - model 100 kHz (dB)
     - transistors 100 kHz (dB)
     - model 1 MHz (dB)
     - transistors 1 MHz (dB)
     - worst difference (dB)
     - status
   * - tt
     - 1.6
     - 0.1
     - 58.1
     - 58.1
     - 67.4
     - 67.6
     - 90.3
     - 90.3
     - 1.55
     - ok
   * - tt
     - 1.6
     - 1
     - 57.3
     - 57.3
     - 50.8
     - 50.8
     - 59.9
     - 60.3
     - 0.48
     - ok
   * - tt
     - 1.6
     - 10
     - 53.3
     - 53.2
     - 46.8
     - 46.7
     - 41.4
     - 41.7
     - 0.42
     - ok
   * - tt
     - 2.5
     - 0.1
     - 58.4
     - 58.2
     - 67.8
     - 68.0
     - 92.5
     - 92.4
     - 1.47
     - ok
   * - tt
     - 2.5
     - 1
     - 58.5
     - 58.4
     - 51.6
     - 51.6
     - 60.3
     - 60.8
     - 0.49
     - ok
   * - tt
     - 2.5
     - 10
     - 58.1
     - 58.1
     - 49.3
     - 49.2
     - 40.7
     - 41.0
     - 0.39
     - ok
   * - tt
     - 3.3
     - 0.1
     - 58.4
     - 58.4
     - 68.3
     - 68.7
     - 94.4
     - 94.1
     - 2.07
     - ok
   * - tt
     - 3.3
     - 1
     - 58.8
     - 58.8
     - 52.2
     - 52.2
     - 61.1
     - 61.6
     - 0.53
     - ok
   * - tt
     - 3.3
     - 10
     - 58.8
     - 58.8
     - 50.0
     - 49.9
     - 41.2
     - 41.5
     - 0.43
     - ok
   * - slow
     - 1.6
     - 0.1
     - 56.6
     - 56.5
     - 64.7
     - 64.9
     - 82.2
     - 82.6
     - 1.13
     - ok
   * - slow
     - 1.6
     - 1
     - 56.0
     - 56.0
     - 50.4
     - 50.4
     - 55.3
     - 55.6
     - 0.46
     - ok
   * - slow
     - 1.6
     - 10
     - 53.1
     - 53.1
     - 47.7
     - 47.6
     - 38.0
     - 38.3
     - 0.40
     - ok, regulator operating point by transient
   * - slow
     - 2.5
     - 0.1
     - 57.0
     - 57.0
     - 65.2
     - 65.5
     - 84.1
     - 84.8
     - 1.04
     - ok
   * - slow
     - 2.5
     - 1
     - 57.1
     - 57.1
     - 51.3
     - 51.2
     - 55.6
     - 56.0
     - 0.51
     - ok
   * - slow
     - 2.5
     - 10
     - 56.8
     - 56.7
     - 50.0
     - 49.9
     - 37.7
     - 37.9
     - 0.39
     - ok
   * - slow
     - 3.3
     - 0.1
     - 57.4
     - 57.3
     - 65.8
     - 66.2
     - 86.5
     - 87.1
     - 0.97
     - ok
   * - slow
     - 3.3
     - 1
     - 57.6
     - 57.6
     - 51.8
     - 51.8
     - 56.3
     - 56.7
     - 0.52
     - ok
   * - slow
     - 3.3
     - 10
     - 57.5
     - 57.5
     - 50.7
     - 50.6
     - 38.2
     - 38.4
     - 0.39
     - ok
   * - fast
     - 1.6
     - 0.1
     - 58.5
     - 58.4
     - 71.4
     - 71.5
     - 95.7
     - 95.0
     - 2.11
     - ok
   * - fast
     - 1.6
     - 1
     - 57.4
     - 57.3
     - 52.3
     - 52.4
     - 66.6
     - 67.2
     - 0.61
     - ok
   * - fast
     - 1.6
     - 10
     - 51.3
     - 51.2
     - 45.1
     - 44.9
     - 47.1
     - 47.6
     - 0.57
     - ok
   * - fast
     - 2.5
     - 0.1
     - 58.4
     - 58.3
     - 71.9
     - 72.1
     - 94.7
     - 94.4
     - 2.04
     - ok
   * - fast
     - 2.5
     - 1
     - 58.9
     - 58.9
     - 53.3
     - 53.3
     - 67.2
     - 67.8
     - 0.60
     - ok
   * - fast
     - 2.5
     - 10
     - 58.6
     - 58.6
     - 48.3
     - 48.2
     - 46.1
     - 46.6
     - 0.51
     - ok
   * - fast
     - 3.3
     - 0.1
     - 57.7
     - 57.5
     - 72.3
     - 72.5
     - 93.6
     - 93.5
     - 1.88
     - ok
   * - fast
     - 3.3
     - 1
     - 58.9
     - 58.9
     - 53.8
     - 53.8
     - 68.2
     - 68.8
     - 0.63
     - ok
   * - fast
     - 3.3
     - 10
     - 59.4
     - 59.3
     - 49.0
     - 48.9
     - 46.7
     - 47.1
     - 0.53
     - ok

Every one of the 27 points ran.
At 1 of them Newton did not converge on the regulator's operating point,
and the fixture's transient fallback found it, as the status column says.

The sweep took 3 min 54 s of wall time.
