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
     - 73.2
     - 73.1
     - 74.7
     - 74.1
     - 72.2
     - 72.4
     - 5.45
     - ok
   * - tt
     - 1.6
     - 1
     - 69.5
     - 69.4
     - 62.4
     - 62.7
     - 61.8
     - 62.0
     - 1.01
     - ok
   * - tt
     - 1.6
     - 10
     - 65.3
     - 65.1
     - 59.8
     - 59.6
     - 48.8
     - 49.1
     - 0.49
     - ok
   * - tt
     - 2.5
     - 0.1
     - 75.6
     - 75.5
     - 68.4
     - 67.3
     - 72.1
     - 72.2
     - 1.04
     - ok
   * - tt
     - 2.5
     - 1
     - 74.5
     - 74.5
     - 64.0
     - 64.0
     - 61.8
     - 62.0
     - 1.91
     - ok
   * - tt
     - 2.5
     - 10
     - 73.4
     - 73.3
     - 65.0
     - 65.1
     - 47.9
     - 48.1
     - 1.16
     - ok
   * - tt
     - 3.3
     - 0.1
     - 75.4
     - 75.3
     - 67.3
     - 66.5
     - 72.1
     - 72.2
     - 0.92
     - ok
   * - tt
     - 3.3
     - 1
     - 74.5
     - 74.5
     - 64.3
     - 64.3
     - 62.0
     - 62.2
     - 2.17
     - ok
   * - tt
     - 3.3
     - 10
     - 74.0
     - 74.0
     - 64.1
     - 64.2
     - 48.3
     - 48.5
     - 1.53
     - ok
   * - slow
     - 1.6
     - 0.1
     - 74.0
     - 73.8
     - 61.2
     - 61.1
     - 66.2
     - 66.5
     - 0.39
     - ok
   * - slow
     - 1.6
     - 1
     - 72.4
     - 72.3
     - 59.2
     - 59.1
     - 56.4
     - 56.6
     - 0.38
     - ok
   * - slow
     - 1.6
     - 10
     - 67.2
     - 67.0
     - 55.1
     - 54.8
     - 44.5
     - 44.7
     - 0.39
     - ok
   * - slow
     - 2.5
     - 0.1
     - 74.4
     - 74.2
     - 66.5
     - 65.8
     - 66.0
     - 66.2
     - 0.86
     - ok
   * - slow
     - 2.5
     - 1
     - 73.3
     - 73.2
     - 66.2
     - 66.1
     - 56.8
     - 56.9
     - 0.83
     - ok
   * - slow
     - 2.5
     - 10
     - 72.3
     - 72.2
     - 66.4
     - 66.5
     - 44.4
     - 44.5
     - 0.28
     - ok
   * - slow
     - 3.3
     - 0.1
     - 74.4
     - 74.2
     - 65.9
     - 65.2
     - 65.9
     - 66.1
     - 0.78
     - ok
   * - slow
     - 3.3
     - 1
     - 73.4
     - 73.3
     - 66.6
     - 66.5
     - 56.8
     - 57.0
     - 0.90
     - ok
   * - slow
     - 3.3
     - 10
     - 72.7
     - 72.6
     - 65.5
     - 65.6
     - 44.7
     - 44.9
     - 0.28
     - ok
   * - fast
     - 1.6
     - 0.1
     - 75.2
     - 75.1
     - 72.9
     - 71.4
     - 80.2
     - 80.5
     - 1.48
     - ok
   * - fast
     - 1.6
     - 1
     - 72.3
     - 72.2
     - 64.7
     - 64.8
     - 68.4
     - 69.0
     - 1.10
     - ok
   * - fast
     - 1.6
     - 10
     - 60.0
     - 59.8
     - 58.3
     - 57.9
     - 54.5
     - 55.1
     - 0.64
     - ok
   * - fast
     - 2.5
     - 0.1
     - 75.5
     - 75.5
     - 70.4
     - 69.2
     - 80.8
     - 81.0
     - 1.37
     - ok
   * - fast
     - 2.5
     - 1
     - 74.1
     - 74.1
     - 63.6
     - 63.6
     - 68.9
     - 69.5
     - 6.24
     - ok
   * - fast
     - 2.5
     - 10
     - 68.8
     - 68.6
     - 63.8
     - 64.1
     - 53.5
     - 54.0
     - 2.23
     - ok
   * - fast
     - 3.3
     - 0.1
     - 75.1
     - 75.0
     - 69.0
     - 68.0
     - 81.1
     - 81.3
     - 1.27
     - ok
   * - fast
     - 3.3
     - 1
     - 74.6
     - 74.6
     - 63.9
     - 63.9
     - 69.2
     - 69.9
     - 5.40
     - ok
   * - fast
     - 3.3
     - 10
     - 70.7
     - 70.6
     - 63.0
     - 63.2
     - 53.9
     - 54.4
     - 0.86
     - ok

Every one of the 27 points ran.
The regulator's operating point converged by Newton at every point.

The sweep took 3 min 35 s of wall time.
