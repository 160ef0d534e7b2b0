aarripple-ldo datasheet
=======================

The regulator is a two-stage error amplifier driving a 1.5 mm sg13_hv PMOS
pass device through a 1:500 diode-connected mirror, with its feedback taken
from a 240 kOhm rppd divider at 5/6 of the output. Stage one is a current-mirror
OTA with an NMOS pair on a 6 uA tail, turned round by an NMOS mirror to VSS. Its
output is tied through a 960 kOhm rppd resistor to the turn-round diode, which
sets a stage gain of about 31 at typical (V1 moves 187 mV while FB moves 6 mV
from 0.1 to 10 mA in the ea_headroom and line_load runs). Stage two is a wide NMOS near weak inversion that loads the
mirror diode, so the pass gate follows VIN through a low impedance and the loop
crossover scales with load. In the last sign-off run the crossover was 6.4 to
16 kHz at 0.1 mA and 0.50 to 0.96 MHz at 10 mA over the three corners.

The pass device sits in its own n-well. The well is tied to VIN through
140 kOhm while VIN is the higher, and to VOUT by a comparator-driven PMOS when
VOUT is the higher. A permanent 1.4 MOhm tie to VIN holds it while the input is
below a threshold on start-up. A PMOS sensing VIN against a 6 kHz filtered copy of its
own gate pushes the ripple current into the well through a 2.4 pF capacitor,
so the well moves about 1.07 times the input ripple at 100 kHz (psrr bench,
``well_k_100k`` at tt) and the body effect cancels the channel's own ripple
current. The rejection curve from ``make plots`` shows the cancellation notch
near 300 kHz.

The test mode adds a 0.1 or 5 mA sink with its own 20 uA reference, two
continuous-time comparators on the divider taps, and the sequencer. An
unbiased comparator reads as out of window, so a dead window fails the
self-test instead of passing it.

Results
-------

Every figure below is worst case over the corners its row runs at (tt 2.5 V
27 C; slow ss 1.6 V -40 C with wcs passives; fast ff 3.3 V 125 C with bcs
passives), and comes from the schematic with estimated wire loads.

.. results begin

Typed out by tools/datasheet.py from ``signoff run signoff/ldo.toml`` (verdict OPEN). Every figure is from the schematic: no block is drawn and no model is built yet.

.. list-table::
   :header-rows: 1

   * - row
     - what
     - limit
     - worst today
     - where
     - status
   * - selftest_typical
     - self-test pass bit at the typical corner
     - at least 1
     - 1
     - tt
     - met
   * - selftest_pass
     - self-test pass bit, test mode on, 1 MHz clock
     - at least 1
     - 1
     - tt
     - met
   * - selftest_cycles
     - clock cycles from reset release to the pass bit
     - at most 100 cycles
     - 73.5 cycles
     - slow
     - met
   * - vout_low
     - lowest output over the line and load range, 1.20 V less 2%
     - at least 1.176 V
     - 1.189 V
     - tt sample 9
     - met
   * - vout_high
     - highest output over the line and load range, 1.20 V plus 2%
     - at most 1.224 V
     - 1.21 V
     - tt sample 13
     - met
   * - dropout
     - dropout at 10 mA, at both ends of the temperature range
     - at most 300 mV
     - 137.4 mV
     - slow temp=125
     - met
   * - undershoot
     - output undershoot for a 0.1 to 10 mA step, 1 uF at both ESR ends
     - at most 40 mV
     - 11.75 mV
     - fast esr=0.01
     - met
   * - phase_margin
     - regulation loop phase margin
     - at least 50 deg
     - 57.71 deg
     - slow esr=0.01 iload=0.01 vdd=3.3
     - met
   * - psrr_100k
     - supply rejection at 100 kHz from a 20 mV tone, 10 mA load
     - at least 40 dB
     - 60.34 dB
     - fast vdd=2.5
     - met
   * - well_forward_tone
     - most forward bias of the pass n-well against the higher of VIN and VOUT during the tone
     - at most 50 mV
     - 3.629 mV
     - slow vdd=2.5
     - met
   * - well_forward_startup
     - most forward bias of the pass n-well against the higher of VIN and VOUT over the input ramps up and down
     - at most 50 mV
     - 335.5 mV
     - slow iload=0.01
     - open
   * - quiescent
     - ground current with test mode off, from a transient
     - at most 60 uA
     - 49.24 uA
     - tt iload=0.01 vdd=1.6
     - met
   * - startup_overshoot
     - output overshoot above 1.20 V during start-up
     - at most 5 %
     - 0.1662 %
     - tt iload=0.01
     - met
   * - startup_settled_low
     - output 100 us after the ramp ends, 1.20 V less 2%
     - at least 1.176 V
     - 1.197 V
     - slow iload=0.01
     - met
   * - startup_settled_high
     - output 100 us after the ramp ends, 1.20 V plus 2%
     - at most 1.224 V
     - 1.21 V
     - fast iload=0.0001
     - met
   * - model_agreement
     - model PSRR at 100 kHz against the transistor-level figure
     - at most 3 dB
     - there is no [[bench]] named model yet
     - 
     - open
   * - logic_bench
     - self-checking bench failures around the analog model
     - at most 0
     - 0
     - tt
     - met
   * - logic_reset
     - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - met
   * - flow_routed
     - violations after detailed routing
     - at most 0
     - 0
     - tt
     - met
   * - flow_derate
     - timing derate applied at both corners
     - at least 5 %
     - 5 %
     - tt
     - met
   * - flow_slack_slow
     - worst setup or hold slack at the slow corner
     - at least 0 ns
     - 0.3801 ns
     - tt
     - met
   * - flow_slack_fast
     - worst setup or hold slack at the fast corner
     - at least 0 ns
     - 0.0995 ns
     - tt
     - met
   * - vout_low_corners
     - lowest output over the line and load range, nominal devices
     - at least 1.176 V
     - 1.196 V
     - fast
     - met
   * - vout_high_corners
     - highest output over the line and load range, nominal devices
     - at most 1.224 V
     - 1.21 V
     - fast
     - met
   * - load_regulation
     - output change from 0.1 to 10 mA at 2.5 V input
     - at most 6 mV
     - 11.59 mV
     - fast
     - open
   * - ea_supply_rejection
     - stage-one output against VIN at 100 kHz
     - at most -30 dB
     - -34.46 dB
     - fast vdd=2.5
     - met
   * - ea_margin_light
     - least saturation margin in the error amplifier at 0.1 mA
     - at least 50 mV
     - 67.84 mV
     - slow
     - met
   * - ea_margin_full
     - least saturation margin in the error amplifier at 10 mA
     - at least 50 mV
     - 66.03 mV
     - slow
     - met
   * - dropout_gate
     - pass gate at the 24 mV dropout point
     - at most 0.1 V
     - 0.0891 V
     - fast temp=125
     - met
   * - well_forward_low_tone
     - forward bias of the pass n-well with a 20 mV tone on 1.6 V
     - at most 50 mV
     - 3.4 mV
     - slow
     - met
   * - well_forward_low_rise
     - forward bias of the pass n-well while VIN rises from 1.6 to 1.8 V in 10 us
     - at most 50 mV
     - 8.043 mV
     - slow
     - met
   * - selftest_sink_low_min
     - sink current in a low phase of the self-test
     - at least 0.09 mA
     - 0.09678 mA
     - slow
     - met
   * - selftest_sink_low_max
     - sink current in a low phase of the self-test
     - at most 0.11 mA
     - 0.1052 mA
     - fast
     - met
   * - selftest_sink_high_min
     - sink current in a high phase of the self-test
     - at least 4.5 mA
     - 4.866 mA
     - slow
     - met
   * - selftest_sink_high_max
     - sink current in a high phase of the self-test
     - at most 5.5 mA
     - 5.177 mA
     - fast
     - met
   * - selftest_detect_high
     - WIN_HI asserts while 5 mA is pushed into VOUT
     - at least 1
     - 1
     - tt
     - met
   * - selftest_detect_low
     - WIN_LO asserts while the input sags to 1.0 V
     - at least 1
     - 1
     - tt
     - met
   * - selftest_detect_done
     - the sequence still completes after excursions
     - at least 1
     - 1
     - tt
     - met
   * - selftest_detect_fails
     - pass bit after excursions above and below the window
     - at most 0
     - 0
     - tt
     - met
   * - sink_edge
     - 10-90 % edge of the sink current, worst of the 0.1 to 5 mA steps both ways
     - at most 500 ns
     - 280.6 ns
     - fast
     - met
   * - sink_settle
     - time from a SINK_HI edge until the current stays within 10 % of its final value
     - at most 2 us
     - 0.3337 us
     - fast
     - met
   * - sink_low_min
     - sink current with SINK_HI low, 0.1 mA less 10 %
     - at least 0.09 mA
     - 0.09678 mA
     - slow
     - met
   * - sink_low_max
     - sink current with SINK_HI low, 0.1 mA plus 10 %
     - at most 0.11 mA
     - 0.1052 mA
     - fast
     - met
   * - sink_high_min
     - sink current with SINK_HI high, 5 mA less 10 %
     - at least 4.5 mA
     - 4.866 mA
     - slow
     - met
   * - sink_high_max
     - sink current with SINK_HI high, 5 mA plus 10 %
     - at most 5.5 mA
     - 5.176 mA
     - fast
     - met
   * - sink_bias_dip
     - largest dip of NB while the sink steps
     - at most 5 %
     - 0.001051 %
     - slow
     - met
   * - sink_off
     - sink current with TM_EN low, SINK_HI low and high
     - at most 1 uA
     - 0.01577 uA
     - fast
     - met
   * - window_trip_high_low
     - VOUT at which WIN_HI rises, 1.236 V less 6 mV
     - at least 1.23 V
     - 1.238 V
     - slow
     - met
   * - window_trip_high_high
     - VOUT at which WIN_HI rises, 1.236 V plus 6 mV
     - at most 1.242 V
     - 1.238 V
     - fast
     - met
   * - window_trip_low_low
     - VOUT at which WIN_LO falls, 1.164 V less 6 mV
     - at least 1.158 V
     - 1.166 V
     - slow
     - met
   * - window_trip_low_high
     - VOUT at which WIN_LO falls, 1.164 V plus 6 mV
     - at most 1.17 V
     - 1.166 V
     - fast
     - met
   * - window_hysteresis_min
     - comparator hysteresis referred to VOUT, smaller of the two
     - at least 1 mV
     - 1.742 mV
     - slow
     - met
   * - window_hysteresis_max
     - comparator hysteresis referred to VOUT, larger of the two
     - at most 5 mV
     - 2.61 mV
     - fast
     - met
   * - window_off
     - WIN_HI or WIN_LO above DVDD/2 with TM_EN low
     - at most 0
     - 0
     - tt
     - met
   * - window_fail_safe
     - both outputs read out of window once IBIAS is cut in test mode
     - at least 1
     - 1
     - tt
     - met

.. results end

Curves
------

.. image:: plots/vout_vs_vin.png
.. image:: plots/psrr.png
.. image:: plots/load_step.png

The three plots are made by ``make plots`` from the line_load, psrr and
load_step benches at typical, on the schematic.

Area is not reported yet, because no block is drawn.
