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
     - 73.1
     - 72.8
     - 70.9
     - 69.1
     - 72.3
     - 72.2
     - 2.00
     - ok
   * - tt
     - 1.6
     - 1
     - 69.0
     - 69.0
     - 64.7
     - 64.7
     - 61.8
     - 62.0
     - 1.51
     - ok
   * - tt
     - 1.6
     - 10
     - 65.0
     - 64.9
     - 65.9
     - 65.5
     - 49.0
     - 49.2
     - 1.17
     - ok
   * - tt
     - 2.5
     - 0.1
     - 75.7
     - 75.2
     - 69.5
     - 67.4
     - 72.5
     - 72.1
     - 2.07
     - ok
   * - tt
     - 2.5
     - 1
     - 73.7
     - 73.6
     - 63.2
     - 63.2
     - 61.9
     - 62.0
     - 1.42
     - ok
   * - tt
     - 2.5
     - 10
     - 72.7
     - 72.6
     - 64.0
     - 64.1
     - 48.0
     - 48.2
     - 0.51
     - ok
   * - tt
     - 3.3
     - 0.1
     - 75.1
     - 75.0
     - 67.7
     - 66.6
     - 72.1
     - 72.1
     - 1.13
     - ok
   * - tt
     - 3.3
     - 1
     - 73.5
     - 73.4
     - 63.6
     - 63.5
     - 62.0
     - 62.2
     - 1.61
     - ok
   * - tt
     - 3.3
     - 10
     - 72.7
     - 72.6
     - 63.3
     - 63.4
     - 48.4
     - 48.6
     - 0.33
     - ok
   * - slow
     - 1.6
     - 0.1
     - 74.2
     - 73.8
     - 61.5
     - 61.1
     - 66.3
     - 66.5
     - 0.60
     - ok
   * - slow
     - 1.6
     - 1
     - 72.3
     - 72.3
     - 59.2
     - 59.1
     - 56.4
     - 56.6
     - 0.35
     - ok
   * - slow
     - 1.6
     - 10
     - 67.2
     - 67.0
     - 55.0
     - 54.8
     - 44.5
     - 44.7
     - 0.36
     - ok
   * - slow
     - 2.5
     - 0.1
     - 73.8
     - 73.7
     - 65.9
     - 65.1
     - 66.0
     - 66.2
     - 0.87
     - ok
   * - slow
     - 2.5
     - 1
     - 71.9
     - 71.9
     - 65.2
     - 65.0
     - 56.8
     - 56.9
     - 0.79
     - ok
   * - slow
     - 2.5
     - 10
     - 71.0
     - 70.9
     - 65.5
     - 65.5
     - 44.4
     - 44.6
     - 0.27
     - ok
   * - slow
     - 3.3
     - 0.1
     - 73.9
     - 73.7
     - 65.3
     - 64.7
     - 65.9
     - 66.0
     - 0.76
     - ok
   * - slow
     - 3.3
     - 1
     - 71.8
     - 71.8
     - 65.7
     - 65.5
     - 56.8
     - 57.0
     - 0.77
     - ok
   * - slow
     - 3.3
     - 10
     - 70.8
     - 70.7
     - 64.8
     - 64.8
     - 44.8
     - 45.0
     - 0.32
     - ok
   * - fast
     - 1.6
     - 0.1
     - 75.0
     - 74.8
     - 73.7
     - 71.3
     - 80.2
     - 80.2
     - 2.40
     - ok
   * - fast
     - 1.6
     - 1
     - 71.7
     - 71.7
     - 62.6
     - 62.8
     - 68.4
     - 69.0
     - 1.77
     - ok
   * - fast
     - 1.6
     - 10
     - 59.8
     - 59.6
     - 59.6
     - 59.3
     - 54.7
     - 55.2
     - 0.60
     - ok
   * - fast
     - 2.5
     - 0.1
     - 75.7
     - 75.3
     - 74.2
     - 70.8
     - 81.1
     - 80.7
     - 3.45
     - ok
   * - fast
     - 2.5
     - 1
     - 73.6
     - 73.6
     - 60.5
     - 60.7
     - 68.9
     - 69.5
     - 12.32
     - ok
   * - fast
     - 2.5
     - 10
     - 68.4
     - 68.3
     - 60.8
     - 60.9
     - 53.6
     - 54.1
     - 1.66
     - ok
   * - fast
     - 3.3
     - 0.1
     - 75.4
     - 74.8
     - 73.1
     - 69.5
     - 81.7
     - 81.0
     - 3.59
     - ok
   * - fast
     - 3.3
     - 1
     - 73.8
     - 73.8
     - 60.7
     - 61.0
     - 69.1
     - 69.8
     - 14.62
     - ok
   * - fast
     - 3.3
     - 10
     - 69.8
     - 69.7
     - 60.0
     - 60.1
     - 53.9
     - 54.5
     - 1.10
     - ok

Every one of the 27 points ran.
The regulator's operating point converged by Newton at every point.

The sweep took 3 min 7 s of wall time.
