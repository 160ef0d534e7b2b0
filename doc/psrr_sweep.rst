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
     - 75.2
     - 75.1
     - 70.5
     - 70.5
     - 72.9
     - 74.1
     - 1.23
     - ok
   * - tt
     - 1.6
     - 1
     - 73.2
     - 73.2
     - 65.3
     - 65.1
     - 62.5
     - 63.8
     - 6.42
     - ok
   * - tt
     - 1.6
     - 10
     - 67.2
     - 67.1
     - 65.7
     - 65.1
     - 49.6
     - 50.9
     - 1.32
     - ok
   * - tt
     - 2.5
     - 0.1
     - 75.6
     - 75.5
     - 69.0
     - 69.1
     - 72.8
     - 74.1
     - 1.33
     - ok
   * - tt
     - 2.5
     - 1
     - 74.5
     - 74.5
     - 64.1
     - 63.8
     - 62.5
     - 63.9
     - 5.09
     - ok
   * - tt
     - 2.5
     - 10
     - 73.4
     - 73.4
     - 64.7
     - 64.8
     - 49.6
     - 49.9
     - 0.36
     - ok
   * - tt
     - 3.3
     - 0.1
     - 75.4
     - 75.3
     - 67.8
     - 68.0
     - 72.8
     - 74.1
     - 1.37
     - ok
   * - tt
     - 3.3
     - 1
     - 74.5
     - 74.5
     - 64.1
     - 64.0
     - 63.8
     - 64.1
     - 1.83
     - ok
   * - tt
     - 3.3
     - 10
     - 74.0
     - 74.0
     - 63.8
     - 63.8
     - 50.0
     - 50.3
     - 0.31
     - ok
   * - slow
     - 1.6
     - 0.1
     - 74.0
     - 73.8
     - 62.1
     - 62.0
     - 67.9
     - 68.2
     - 0.38
     - ok
   * - slow
     - 1.6
     - 1
     - 72.4
     - 72.3
     - 59.9
     - 59.8
     - 58.1
     - 58.3
     - 0.39
     - ok
   * - slow
     - 1.6
     - 10
     - 67.2
     - 67.0
     - 55.3
     - 55.1
     - 46.2
     - 46.4
     - 0.41
     - ok
   * - slow
     - 2.5
     - 0.1
     - 74.4
     - 74.2
     - 68.8
     - 67.9
     - 67.9
     - 68.1
     - 1.11
     - ok
   * - slow
     - 2.5
     - 1
     - 73.3
     - 73.2
     - 65.6
     - 65.6
     - 58.7
     - 58.8
     - 4.16
     - ok
   * - slow
     - 2.5
     - 10
     - 72.3
     - 72.2
     - 65.6
     - 65.6
     - 46.2
     - 46.3
     - 0.84
     - ok
   * - slow
     - 3.3
     - 0.1
     - 74.4
     - 74.2
     - 67.8
     - 67.0
     - 67.7
     - 67.9
     - 0.97
     - ok
   * - slow
     - 3.3
     - 1
     - 73.4
     - 73.3
     - 66.0
     - 65.9
     - 58.7
     - 58.9
     - 3.92
     - ok
   * - slow
     - 3.3
     - 10
     - 72.7
     - 72.6
     - 64.7
     - 64.7
     - 46.5
     - 46.7
     - 0.55
     - ok
   * - fast
     - 1.6
     - 0.1
     - 75.1
     - 75.0
     - 71.3
     - 70.8
     - 81.0
     - 82.4
     - 1.77
     - ok
   * - fast
     - 1.6
     - 1
     - 72.1
     - 72.1
     - 66.1
     - 66.4
     - 69.2
     - 71.0
     - 2.57
     - ok
   * - fast
     - 1.6
     - 10
     - 59.9
     - 59.7
     - 57.2
     - 57.0
     - 55.3
     - 56.6
     - 1.68
     - ok
   * - fast
     - 2.5
     - 0.1
     - 75.5
     - 75.5
     - 70.9
     - 70.4
     - 81.6
     - 83.1
     - 1.93
     - ok
   * - fast
     - 2.5
     - 1
     - 74.1
     - 74.1
     - 63.7
     - 63.9
     - 69.8
     - 71.7
     - 3.30
     - ok
   * - fast
     - 2.5
     - 10
     - 68.8
     - 68.6
     - 64.2
     - 64.7
     - 54.3
     - 55.8
     - 6.25
     - ok
   * - fast
     - 3.3
     - 0.1
     - 75.1
     - 75.0
     - 69.4
     - 69.0
     - 81.9
     - 83.5
     - 2.05
     - ok
   * - fast
     - 3.3
     - 1
     - 74.6
     - 74.6
     - 64.1
     - 64.2
     - 70.0
     - 72.1
     - 3.11
     - ok
   * - fast
     - 3.3
     - 10
     - 70.7
     - 70.6
     - 63.2
     - 63.6
     - 54.6
     - 56.2
     - 3.82
     - ok

Every one of the 27 points ran.
The regulator's operating point converged by Newton at every point.

The sweep took 1 min 23 s of wall time.
