aarripple-ldo datasheet
=======================

aarripple-ldo is a 1.20 V low-dropout regulator hard macro for IHP SG13G2. It
runs from a 1.6 to 3.3 V input and delivers 0.1 to 10 mA into an external
1 uF capacitor. The pass device's isolated n-well is driven with a scaled copy
of the input ripple (body feedforward), so that its body effect works against
the ripple current that leaks through the channel. A test mode adds a load
sink, a window comparator at +-3 % and a sequencer that steps the sink and
returns a pass bit.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - level
     - use
   * - VIN
     - supply
     - 1.6 to 3.3 V
     - input and pass-device source
   * - VOUT
     - output
     - 1.20 V
     - regulated output, 1 uF external
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - input
     - 1.0 V
     - reference, drives gates only
   * - IBIAS
     - input
     - 1 uA into the pin
     - bias for every block
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - logic supply of the test interface
   * - TM_EN
     - input
     - DVDD logic
     - test mode: sink and comparators on
   * - SINK_HI
     - input
     - DVDD logic
     - sink level, 1 is 5 mA and 0 is 0.1 mA
   * - WIN_HI, WIN_LO
     - output
     - DVDD logic
     - VOUT above +3 % or below -3 % of its regulated level (an excursion
       or a loss of regulation, not a static error), low with TM_EN low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - input VIN
     - 1.6 to 3.3 V
   * - load current
     - 0.1 to 10 mA
   * - output capacitor
     - 1 uF with 10 to 100 mOhm ESR
   * - reference VREF
     - 1.0 V, through up to 1 kOhm
   * - bias IBIAS
     - 1 uA
   * - temperature
     - -40 to 125 C

The sign-off corners are typical (tt, 2.5 V, 27 C), slow (ss, 1.6 V, -40 C,
worst-case passives) and fast (ff, 3.3 V, 125 C, best-case passives).

Design
------

The regulator is a two-stage error amplifier driving a 1.5 mm sg13_hv PMOS
pass device through a 1:500 diode-connected mirror, with its feedback taken
from a 240 kOhm rppd divider at 5/6 of the output. Stage one is a current-mirror
OTA with an 80/2 NMOS pair on a 6 uA tail, turned round by an NMOS mirror to
VSS whose diode runs at the current density of stage two at the 1 mA point, so
the amplifier has no built-in offset there. A 20/1 NMOS cascode on each pair
device holds its drain still against VIN, so that the pair's gate-drain
capacitance no longer carries input ripple into the soft-started reference
and into FB. The cascodes' gate sits one diode above the pair's tail, so it
follows the pair through the soft start and not VIN.

Stage one's output V1 is tied through 450 kOhm (R1) and 16.2 pF (CZ) in series
to the turn-round diode. At DC only the output resistance of MN2 and MPA2
loads V1, which gives 37 to 43 dB of gain and under 2 mV of load regulation,
and above a zero near 22 kHz R1 sets the gain as before, which keeps the V1
pole out of the loop's way. Two long thin-oxide diodes hold R1's lower end
within a diode of the turn-round diode, so that CZ does not charge up while
V1 sits at a rail in dropout and on the input ramp. The doublet that the
shaping leaves shows as a slow tail of 20 to 75 us after a 10 to 0.1 mA load
release. Stage two is a wide NMOS near weak inversion that loads the mirror
diode, so the pass gate follows VIN through a low impedance and the loop
crossover scales with load. A 2 uA source into the gate keeps stage two awake
at light load, where the loop would otherwise cross over at 12 kHz.

The pass device sits in its own n-well, NW, which must never sit more than
50 mV under the higher of VIN and VOUT. The well tie in ldo_bff keeps it there:

* a 220 kOhm tie to VIN sets NW at DC while the selector picks VIN. Its
  switch is driven from the selector's output, so it is on at 1.6 V in the
  cold too, and weak near the crossing when the bias is gone. The tie is weak
  against the well's admittance at 100 kHz, so that the injection below moves
  the well there;
* a clamp from VIN conducts only when NW falls 8 to 11 mV under VIN. Its
  comparator is fed from VIN alone, and a three-stage driver holds the clamp's
  gate at VIN at rest, so the clamp is off and draws nothing then. 9.4 pF
  from NW to VIN carries the well over the steepest edges;
* a selector biased from IBIAS and from VOUT, and a PMOS from VOUT gated by
  VIN, take the well to VOUT when VOUT leads, with or without IBIAS, and the
  clamp is held off while they do.

A PMOS sensing VIN against a 6 kHz filtered copy of its own gate pushes the
ripple current into the well through 3.6 pF, so the body effect cancels part
of the channel's own ripple current. The well moves 1.22 to 1.31 times the
input ripple at 100 kHz (2.5 V, 10 mA). The sensing PMOS is capped at twice
its 0.8 uA, so that an input step or ramp cannot leave the injection far from
rest while its filter settles. Below about 1.6 V at ss and -40 C the clamp's
comparator has no headroom and rests tripped, so there the clamp ties the well
to VIN and the feedforward is off.

Start-up and the power-up order
-------------------------------

The amplifier sees VREF through a 4 MOhm, 10 pF soft start, which is emptied
while IBIAS is absent. Stage two returns to VSS through SL, where a 60 uA
source from the bias holds the pass current near 30 mA through the 1:500
mirror. A comparator lets the limit go once VOUT passes 1.04 V (TAP_LIM,
173/180 of VOUT, against VREF), and the bypass then opens over tens of
microseconds, so the loop has brought VOUT into regulation on the limited
current before the limit goes. The input current therefore stays near 30 mA
(24 to 33 mA in the rows below, from ``signoff run signoff/ldo.toml``),
a little over three times the rated load and under the 50 mA that the pass
device's metal is drawn for, in every order of arrival:

* VIN first, then IBIAS and VREF in either order, is the normal order. With
  IBIAS present the output starts as soon as VREF arrives, over the soft start
  (its time constant, 4 MOhm by 10 pF, is about 40 us).
* VREF late (0 to 1.0 V in 1 us) or IBIAS late (150 us after VIN): rows
  inrush_vref_peak and inrush_bias_peak.
* VIN ramped with VREF and IBIAS present, a brown-out to 1.0 V and back, and
  an output short and its release: rows startup_inrush, brownout_inrush,
  short_held and short_release.

The start-up time is counted from the moment the last of the three arrives
(the start of the 100 us input ramp, the VREF step or the IBIAS step) until
VOUT stays within 2 % of 1.20 V. The startup, inrush_vref and inrush_bias
benches print it at every corner (rows startup_time_input, startup_time_vref
and startup_time_bias, printed with no limit). A bench prints no time unless
VOUT is inside the band at the end of its run, which is 100 us after the
input ramp and 800 us after a late VREF or IBIAS. The figures in microseconds,
from ``signoff sim signoff/ldo.toml startup inrush_vref inrush_bias --corner
CORNER``:

.. list-table::
   :header-rows: 1

   * - arriving last
     - load
     - tt
     - slow
     - fast
   * - VIN, 100 us ramp
     - 0.1 mA
     - 88.7
     - 122.2
     - 73.0
   * - VIN, 100 us ramp
     - 10 mA
     - 99.3
     - 137.3
     - 82.5
   * - VREF, 1 us step
     - 0.1 mA
     - 187.7
     - 301.6
     - 101.1
   * - VREF, 1 us step
     - 10 mA
     - 197.6
     - 315.2
     - 108.5
   * - IBIAS, 1 us step
     - 0.1 mA
     - 188.1
     - 302.0
     - 101.6
   * - IBIAS, 1 us step
     - 10 mA
     - 198.0
     - 315.6
     - 109.0

With VIN last, the input ramp itself takes most of the time, because VREF and
IBIAS are already there. With VREF or IBIAS last, the output has to wait for
the soft start, which is emptied while IBIAS is absent, so both orders take
the same time. That time is longest at slow.

With IBIAS lost the amplifier stops, the pass device turns off and the output
decays with its load, while the well tie holds NW at the higher rail from the
rails alone (row nobias_well_forward). At the instant an output short begins,
the input current rises for about a microsecond until the limit takes hold;
no row bounds that edge.

The test mode adds a 0.1 or 5 mA sink with its own 20 uA reference, two
continuous-time comparators on the divider taps, and the sequencer. With
TM_EN low the comparators' bias is cut, and a weak PMOS holds each of their
loads at VIN, so that no node of their latch floats. An unbiased comparator
reads as out of window, so a dead window fails the
self-test instead of passing it, and so does a comparator whose input has
sagged too low for its loads to carry their tail: the self-test fails while
the input cannot hold the output (row selftest_detect_low, with the input
sagged to 1.0 V, at every corner). The window edges sit about 2 mV above the
taps' crossings (the window bench, 30 samples at each corner), so the taps
are at 1.2329 and 1.1613 V of VOUT for edges near 1.236 and 1.164 V.

Note what the window sees. Its taps sit on the feedback divider, so while the
loop regulates, TAP_HI and TAP_LO stay at fixed fractions of VREF_SS whatever
VOUT is. The window therefore catches an excursion (a load step the loop has
not yet answered) or a loss of regulation (an input too low to hold the
output), but not a static output error: a wrong divider ratio or a wrong VREF
moves VOUT and both taps together, and the self-test still passes.

Results
-------

Every figure below is worst case over the corners its row runs at (tt 2.5 V
27 C; slow ss 1.6 V -40 C with wcs passives; fast ff 3.3 V 125 C with bcs
passives). The note above each table says which cells were simulated from
their layouts and which from the schematic, where the remaining cells carry
estimated wire loads. The source column says where a figure comes from:
``extracted core`` is the whole regulator in ngspice with the drawn cells
extracted and the others on the schematic, ``schematic`` is a test-mode
block simulated alone from its schematic (the sink, the window), ``model`` is the Python model fitted to block simulations of the
same cells at the same corner, ``RTL`` is the sequencer in Icarus and ``flow``
is its OpenROAD run. The second table gives each drawn cell's area from its
layout and the total. Stretch rows are reported and gate nothing.

.. results begin

Typed out by tools/datasheet.py from ``signoff run signoff/ldo.toml`` (verdict OPEN). ldo_ea, ldo_pass, ldo_bff are simulated from their layouts' extraction (capacitance only, parallel fingers merged) and ldo_softstart, ldo_divider, ldo_bias, ldo_sink, ldo_comp from the schematic. The model takes its parameters from the same cells at the same corner.

.. list-table::
   :header-rows: 1

   * - row
     - what
     - limit
     - worst today
     - where
     - source
     - bench
     - status
   * - selftest_typical
     - self-test pass bit at the typical corner
     - at least 1
     - 1
     - tt
     - extracted core
     - selftest
     - met
   * - selftest_pass
     - self-test pass bit, test mode on, 1 MHz clock
     - at least 1
     - 1
     - tt
     - extracted core
     - selftest
     - met
   * - selftest_cycles
     - clock cycles from reset release to the pass bit
     - at most 100 cycles
     - 73.5 cycles
     - slow
     - extracted core
     - selftest
     - met
   * - vout_low
     - lowest output over the line and load range, 1.20 V less 2%
     - at least 1.176 V
     - 1.196 V
     - tt sample 20
     - extracted core
     - line_load
     - met
   * - vout_high
     - highest output over the line and load range, 1.20 V plus 2%
     - at most 1.224 V
     - 1.203 V
     - tt sample 19
     - extracted core
     - line_load
     - met
   * - vout_low_mismatch
     - lowest output over the line and load range, 1.20 V less 2%, mismatch at the slow and fast corners
     - at least 1.176 V
     - 1.195 V
     - fast sample 20
     - extracted core
     - line_load
     - met
   * - vout_high_mismatch
     - highest output over the line and load range, 1.20 V plus 2%, mismatch at the slow and fast corners
     - at most 1.224 V
     - 1.203 V
     - slow sample 19
     - extracted core
     - line_load
     - met
   * - dropout
     - dropout at 10 mA, at both ends of the temperature range
     - at most 300 mV
     - 125.7 mV
     - slow temp=125
     - extracted core
     - dropout
     - met
   * - undershoot
     - output undershoot for a 0.1 to 10 mA step, 1 uF at both ESR ends
     - at most 40 mV
     - 7.882 mV
     - fast esr=0.01
     - extracted core
     - load_step
     - met
   * - phase_margin
     - regulation loop phase margin
     - at least 50 deg
     - 60.23 deg
     - slow esr=0.01 iload=0.01 vdd=3.3
     - extracted core
     - loop
     - met
   * - psrr_100k
     - supply rejection at 100 kHz from a 20 mV tone, 10 mA load
     - at least 40 dB
     - 64.74 dB
     - fast vdd=2.5
     - extracted core
     - psrr
     - met
   * - well_forward_tone
     - most forward bias of the pass n-well against the higher of VIN and VOUT during the tone
     - at most 50 mV
     - 7.006 mV
     - slow vdd=2.5
     - extracted core
     - psrr
     - met
   * - well_forward_startup
     - most forward bias of the pass n-well against the higher of VIN and VOUT over the input ramps up and down
     - at most 50 mV
     - 348.6 mV
     - slow iload=0.0001
     - extracted core
     - startup
     - open
   * - quiescent
     - ground current with test mode off, from a transient
     - at most 60 uA
     - 57.47 uA
     - tt iload=0.01 vdd=1.6
     - extracted core
     - iq
     - met
   * - startup_overshoot
     - output overshoot above 1.20 V during start-up
     - at most 5 %
     - 1.49 %
     - tt iload=0.01
     - extracted core
     - startup
     - met
   * - startup_settled_low
     - output 100 us after the ramp ends, 1.20 V less 2%
     - at least 1.176 V
     - 1.198 V
     - fast iload=0.01
     - extracted core
     - startup
     - met
   * - startup_settled_high
     - output 100 us after the ramp ends, 1.20 V plus 2%
     - at most 1.224 V
     - 1.215 V
     - tt iload=0.0001
     - extracted core
     - startup
     - met
   * - model_agreement
     - model PSRR at 100 kHz against the transistor-level figure
     - at most 3 dB
     - 0.08299 dB
     - tt
     - model
     - model
     - met
   * - logic_bench
     - self-checking bench failures around the analog model
     - at most 0
     - 0
     - tt
     - RTL
     - logic
     - met
   * - logic_reset
     - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - RTL
     - reset
     - met
   * - flow_routed
     - violations after detailed routing
     - at most 0
     - 0
     - tt
     - flow
     - flow
     - met
   * - flow_derate
     - timing derate applied at both corners
     - at least 5 %
     - 5 %
     - tt
     - flow
     - flow
     - met
   * - flow_slack_slow
     - worst setup or hold slack at the slow corner
     - at least 0 ns
     - 0.3801 ns
     - tt
     - flow
     - flow
     - met
   * - flow_slack_fast
     - worst setup or hold slack at the fast corner
     - at least 0 ns
     - 0.0995 ns
     - tt
     - flow
     - flow
     - met
   * - vout_low_corners
     - lowest output over the line and load range, nominal devices
     - at least 1.176 V
     - 1.198 V
     - fast
     - extracted core
     - line_load
     - met
   * - vout_high_corners
     - highest output over the line and load range, nominal devices
     - at most 1.224 V
     - 1.2 V
     - fast
     - extracted core
     - line_load
     - met
   * - load_regulation
     - output change from 0.1 to 10 mA at 2.5 V input
     - at most 2 mV
     - 1.81 mV
     - fast
     - extracted core
     - line_load
     - met
   * - ea_supply_rejection
     - stage-one output against VIN at 100 kHz
     - at most -30 dB
     - -32.94 dB
     - slow vdd=2.5
     - extracted core
     - psrr
     - met
   * - ea_margin_light
     - least saturation margin in the error amplifier at 0.1 mA
     - at least 50 mV
     - 102.3 mV
     - slow
     - extracted core
     - ea_headroom
     - met
   * - ea_margin_full
     - least saturation margin in the error amplifier at 10 mA
     - at least 50 mV
     - 101.2 mV
     - slow
     - extracted core
     - ea_headroom
     - met
   * - dropout_gate
     - pass gate at the 24 mV dropout point
     - at most 0.1 V
     - 0.02193 V
     - fast temp=125
     - extracted core
     - dropout
     - met
   * - well_forward_low_tone
     - forward bias of the pass n-well with a 20 mV tone on 1.6 V
     - at most 50 mV
     - 4.941 mV
     - tt
     - extracted core
     - well
     - met
   * - well_forward_low_rise
     - forward bias of the pass n-well while VIN rises from 1.6 to 1.8 V in 10 us
     - at most 50 mV
     - 9.965 mV
     - fast
     - extracted core
     - well
     - met
   * - line_step_excursion
     - output excursion on input steps between 1.6 and 3.3 V with 1 us edges at 10 mA, inside the 2 % band
     - at most 24 mV
     - 2.337 mV
     - fast
     - extracted core
     - line_step
     - met
   * - line_step_well
     - forward bias of the pass n-well on input steps between 1.6 and 3.3 V with 1 us edges at 10 mA
     - at most 50 mV
     - 28.5 mV
     - slow
     - extracted core
     - line_step
     - met
   * - nobias_well_forward
     - forward bias of the pass n-well on the ramp down with IBIAS cut as it begins
     - at most 50 mV
     - 40.93 mV
     - tt iload=0.01
     - extracted core
     - startup_nobias
     - met
   * - inrush_vref_peak
     - peak input current while VREF steps from 0 to 1.0 V in 1 us
     - at most 50 mA
     - 30.25 mA
     - fast iload=0.01
     - extracted core
     - inrush_vref
     - met
   * - inrush_bias_peak
     - peak input current when IBIAS arrives 150 us after the input
     - at most 50 mA
     - 30.24 mA
     - fast iload=0.01
     - extracted core
     - inrush_bias
     - met
   * - startup_inrush
     - peak input current on the 100 us ramp up
     - at most 50 mA
     - 28.33 mA
     - fast iload=0.01
     - extracted core
     - startup
     - met
   * - brownout_inrush
     - peak input current once the input returns from 1.0 to 3.3 V in 1 us, 10 mA
     - at most 50 mA
     - 30.66 mA
     - fast
     - extracted core
     - brownout
     - met
   * - brownout_well
     - forward bias of the pass n-well through a 3.3 to 1.0 to 3.3 V brown-out with 1 us edges, 10 mA
     - at most 50 mV
     - 37.88 mV
     - fast
     - extracted core
     - brownout
     - met
   * - short_held
     - input current with the output shorted through 1 Ohm, once the limit holds
     - at most 50 mA
     - 29.8 mA
     - fast
     - extracted core
     - short
     - met
   * - short_release
     - peak input current after an output short is released
     - at most 50 mA
     - 30.81 mA
     - fast
     - extracted core
     - short
     - met
   * - short_well
     - forward bias of the pass n-well through an output short and its release
     - at most 50 mV
     - 40.63 mV
     - tt
     - extracted core
     - short
     - met
   * - selftest_sink_low_min
     - sink current in a low phase of the self-test
     - at least 0.09 mA
     - 0.09677 mA
     - slow
     - extracted core
     - selftest
     - met
   * - selftest_sink_low_max
     - sink current in a low phase of the self-test
     - at most 0.11 mA
     - 0.1052 mA
     - fast
     - extracted core
     - selftest
     - met
   * - selftest_sink_high_min
     - sink current in a high phase of the self-test
     - at least 4.5 mA
     - 4.866 mA
     - slow
     - extracted core
     - selftest
     - met
   * - selftest_sink_high_max
     - sink current in a high phase of the self-test
     - at most 5.5 mA
     - 5.176 mA
     - fast
     - extracted core
     - selftest
     - met
   * - selftest_detect_high
     - WIN_HI asserts while 5 mA is pushed into VOUT
     - at least 1
     - 1
     - tt
     - extracted core
     - selftest_detect
     - met
   * - selftest_detect_low
     - WIN_LO asserts while the input sags to 1.0 V
     - at least 1
     - 1
     - tt
     - extracted core
     - selftest_detect
     - met
   * - selftest_detect_done
     - the sequence still completes after excursions
     - at least 1
     - 1
     - tt
     - extracted core
     - selftest_detect
     - met
   * - selftest_detect_fails
     - pass bit after excursions above and below the window
     - at most 0
     - 0
     - tt
     - extracted core
     - selftest_detect
     - met
   * - sink_edge
     - 10-90 % edge of the sink current, worst of the 0.1 to 5 mA steps both ways
     - at most 500 ns
     - 280.1 ns
     - fast
     - schematic
     - sink
     - met
   * - sink_settle
     - time from a SINK_HI edge until the current stays within 10 % of its final value
     - at most 2 us
     - 0.3332 us
     - fast
     - schematic
     - sink
     - met
   * - sink_low_min
     - sink current with SINK_HI low, 0.1 mA less 10 %
     - at least 0.09 mA
     - 0.09678 mA
     - slow
     - schematic
     - sink
     - met
   * - sink_low_max
     - sink current with SINK_HI low, 0.1 mA plus 10 %
     - at most 0.11 mA
     - 0.1052 mA
     - fast
     - schematic
     - sink
     - met
   * - sink_high_min
     - sink current with SINK_HI high, 5 mA less 10 %
     - at least 4.5 mA
     - 4.866 mA
     - slow
     - schematic
     - sink
     - met
   * - sink_high_max
     - sink current with SINK_HI high, 5 mA plus 10 %
     - at most 5.5 mA
     - 5.176 mA
     - fast
     - schematic
     - sink
     - met
   * - sink_bias_dip
     - largest dip of NB while the sink steps
     - at most 5 %
     - 0.0008658 %
     - slow
     - schematic
     - sink
     - met
   * - sink_off
     - sink current with TM_EN low, SINK_HI low and high
     - at most 1 uA
     - 0.01581 uA
     - fast
     - schematic
     - sink
     - met
   * - window_trip_high_low
     - VOUT at which WIN_HI rises, 1.236 V less 6 mV
     - at least 1.23 V
     - 1.232 V
     - fast sample 4
     - schematic
     - window
     - met
   * - window_trip_high_high
     - VOUT at which WIN_HI rises, 1.236 V plus 6 mV
     - at most 1.242 V
     - 1.237 V
     - slow sample 20
     - schematic
     - window
     - met
   * - window_trip_low_low
     - VOUT at which WIN_LO falls, 1.164 V less 6 mV
     - at least 1.158 V
     - 1.161 V
     - slow sample 18
     - schematic
     - window
     - met
   * - window_trip_low_high
     - VOUT at which WIN_LO falls, 1.164 V plus 6 mV
     - at most 1.17 V
     - 1.165 V
     - fast sample 11
     - schematic
     - window
     - met
   * - window_hysteresis_min
     - comparator hysteresis referred to VOUT, smaller of the two
     - at least 1 mV
     - 2.885 mV
     - fast
     - schematic
     - window
     - met
   * - window_hysteresis_max
     - comparator hysteresis referred to VOUT, larger of the two
     - at most 5 mV
     - 3.179 mV
     - slow
     - schematic
     - window
     - met
   * - window_off
     - WIN_HI or WIN_LO above DVDD/2 with TM_EN low
     - at most 0
     - 0
     - tt
     - schematic
     - window
     - met
   * - window_fail_safe
     - both outputs read out of window once IBIAS is cut in test mode
     - at least 1
     - 1
     - tt
     - schematic
     - window
     - met
   * - psrr_100k_own
     - supply rejection at 100 kHz from a 20 mV tone, 10 mA load, our own target
     - at least 60 dB
     - 64.74 dB
     - fast vdd=2.5
     - extracted core
     - psrr
     - met
   * - psrr_100k_range
     - small-signal rejection at 100 kHz, worst of 1.6, 2.5 and 3.3 V by 0.1, 1 and 10 mA
     - at least 50 dB
     - 55.09 dB
     - slow
     - extracted core
     - psrr_range
     - met
   * - feedforward_share_typical
     - rejection at 100 kHz that the body feedforward adds, from the model
     - at least 10 dB
     - 5.773 dB
     - tt vdd=2.5
     - model
     - model
     - open
   * - feedforward_share_corners
     - rejection at 100 kHz that the body feedforward adds, from the model, slow and fast
     - at least 6 dB
     - 5.828 dB
     - slow vdd=2.5
     - model
     - model
     - open
   * - phase_margin_55
     - regulation loop phase margin over the line, load and ESR range
     - at least 55 deg
     - 60.23 deg
     - slow esr=0.01 iload=0.01 vdd=3.3
     - extracted core
     - loop
     - met
   * - testmode_pm_sink_low
     - loop phase margin with TM_EN high and SINK_HI low, 0.1 mA sink and 9.9 mA outside
     - at least 55 deg
     - 57.88 deg
     - slow esr=0.01 sink=0 vdd=3.3
     - extracted core
     - loop_testmode
     - met
   * - testmode_pm_sink_high
     - loop phase margin with TM_EN high and SINK_HI high, 5 mA sink and 5 mA outside
     - at least 55 deg
     - 58 deg
     - slow esr=0.01 sink=1 vdd=3.3
     - extracted core
     - loop_testmode
     - met
   * - load_release_settle
     - time from the 10 to 0.1 mA release until VOUT stays within 0.5 mV of its final value
     - at most 100 us
     - 72.56 us
     - fast esr=0.01
     - extracted core
     - load_step
     - met
   * - clamp_off_at_rest
     - source-gate voltage of the well clamp at rest, 10 mA, no ripple
     - at least -50 mV and at most 1 mV
     - 0.48 mV
     - fast vdd=2.5
     - extracted core
     - well_rest
     - met
   * - well_at_rest
     - pass n-well below VIN at rest, 10 mA, no ripple
     - at least -5 mV and at most 8 mV
     - 0.033 mV
     - tt vdd=2.5
     - extracted core
     - well_rest
     - met
   * - feedforward_k
     - well ripple over input ripple at 100 kHz, 10 mA
     - at least 1.15 and at most 1.4
     - 1.216
     - fast vdd=2.5
     - extracted core
     - psrr
     - met
   * - brownout_well_mismatch
     - forward bias of the pass n-well through the 3.3 to 1.0 to 3.3 V brown-out, 10 mA, over mismatch
     - at most 50 mV
     - 31.15 mV
     - slow sample 12
     - extracted core
     - brownout
     - met
   * - model_vout_nominal
     - nominal output from the model at 10 mA and the corner's input, (VREF + systematic offset) / beta
     - at least 1.1915 V and at most 1.2005 V
     - 1.199 V
     - tt
     - model
     - model
     - met
   * - psrr_100k_model
     - supply rejection at 100 kHz from the model
     - at least 50 dB
     - 55.33 dB
     - slow
     - model
     - model
     - stretch, met
   * - noise_model
     - output noise 10 Hz to 100 kHz from the model, built from .noise
     - at most 60 uVrms
     - 37.96 uVrms
     - fast
     - model
     - model
     - stretch, met
   * - startup_time_input
     - time from the start of the 100 us input ramp until VOUT stays within 2 % of 1.20 V
     - none
     - 112.8 us
     - tt iload=0.0001
     - extracted core
     - startup
     - printed
   * - startup_time_vref
     - time from the VREF step until VOUT stays within 2 % of 1.20 V, input and bias present
     - none
     - 189.3 us
     - tt iload=0.0001
     - extracted core
     - inrush_vref
     - printed
   * - startup_time_bias
     - time from the IBIAS step until VOUT stays within 2 % of 1.20 V, input and reference present
     - none
     - 189.7 us
     - tt iload=0.0001
     - extracted core
     - inrush_bias
     - printed
   * - psrr_1meg
     - small-signal rejection at 1 MHz, 10 mA load
     - at least 45 dB
     - 46.32 dB
     - slow vdd=2.5
     - extracted core
     - psrr
     - stretch, met

The drawn cells, each from its own ``signoff run signoff/CELL.toml`` on the layout (DRC, LVS, extraction and its one row):

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring
     - drc
     - lvs
     - its row
     - verdict
   * - ldo_ea
     - 13346 um2
     - 639 fF
     - pass
     - pass
     - ea_offset_low: -2.8076 mV; ea_offset_high: 3.558 mV
     - PASS
   * - ldo_bff
     - 58036 um2
     - 762 fF
     - pass
     - pass
     - bff_well_forward: 46.39885 mV
     - PASS
   * - ldo_pass
     - 2378 um2
     - 749 fF
     - pass
     - pass
     - pass_drop: 87.96259 mV
     - PASS
   * - total
     - 73760 um2
     - 
     - 
     - 
     - 
     - 

.. results end

Supply rejection, noise and spread from the model
-------------------------------------------------

The Python model in ``model/`` takes the regulator apart into the currents
that a volt on VIN drives into VOUT before the loop acts, one per path:

* VIN into VREF_SS. The cascodes MCA and MCB hold the input pair's drains,
  but only as still as their gate VCAS, which MPK feeds from VIN. What is left
  reaches the soft start's output through M1A's gate-drain capacitance, and
  only its 10 pF holds that node at 100 kHz. The loop then follows a
  reference that moves.
* VIN into FB, the same coupling through M1B, and the window comparators on
  the divider's taps, against the divider.
* The gate against VIN through the 1:500 mirror, gm (1 - a).
* The amplifier's own supply path into stage one's output.
* gds of the pass device.
* gmb with the injection, -gmb (k - 1), where k is the well's response to VIN.

The sum, divided by the output admittance and by one plus the loop gain, is
the supply gain. The same fitted blocks give the loop gain and its phase
margin at both ESR ends, the nominal output and its spread from the amplifier's
offset and the divider's mismatch (30 samples of each block), line and load
regulation, and the output noise from the blocks' ``.noise`` runs shaped by the
closed loop. The model bench (``model`` in ``signoff/ldo.toml``) simulates each
block at the corner with its real neighbours as loads, fits the parameters,
runs the model and runs the whole regulator's AC at the same point beside it.

With 42 dB of stage-one gain at DC the amplifier cannot be held open loop at
a chosen FB, because a few tens of uV at its input move the pass current by
more than 10 %. Every block deck that holds the amplifier therefore closes the
loop at DC through the real divider and the load, and 1 MF on VOUT and on the
divider's tap holds both still for the AC and noise runs. One deck sweeps VIN
from 1.6 to 3.3 V at 0.1 and 10 mA for FB, VOUT, line and load regulation,
and the other decks start Newton from that sweep's node voltages. Each must
land within 2 mV of the sweep's VOUT.

Stage one is fitted with one zero and two poles. Where its gain is shaped by a
zero and pole pair at low frequency, it is fitted again with one more of each,
and the larger fit is kept when it finds a real pair in the left half plane,
at least 20 % apart, that lowers the fit's error by 0.5 dB or more. The bench
prints stage_one_doublet (1 or 0) and, with a pair, its two frequencies.
Today's stage one takes the shaped fit. Its gain at DC is 42.5, 41.8 and
37.2 dB at tt, slow and fast, with the pole at 3.7, 3.9 and 7.6 kHz and the
zero that R1 and CZ set at 21.1, 17.6 and 29.7 kHz. The other blocks are fitted
at fixed orders, with a spare pole or a spare zero and pole where the least
order is more than 0.05 dB off, because the well path carries k - 1 and so
magnifies any error in k. A fit that misses its block by more than 1 dB
anywhere from 10 Hz to 10 MHz fails the bench. The worst fit in the runs below
is 0.12 dB (VIN into FB at fast).

.. model begin

Typed out by tools/datasheet.py from the model bench's runs in ``signoff run signoff/ldo.toml``, at each corner's own input with 10 mA and 10 mOhm of ESR. A path's share is its current into VOUT against the sum of all paths, before the loop.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - PSRR at 100 kHz, model (dB)
     - 64.7
     - 55.3
     - 63.2
   * - PSRR at 100 kHz, transistors (dB)
     - 64.8
     - 55.1
     - 63.6
   * - model against transistors (dB)
     - 0.08
     - 0.24
     - 0.32
   * - share of the body feedforward (dB)
     - 5.773
     - 0.020
     - 5.803
   * - well per volt on VIN at 100 kHz (k)
     - 1.2810
     - 1.0013
     - 1.2235
   * - path: VIN into VREF_SS (dB)
     - -13.8
     - -21.2
     - -14.3
   * - path: VIN into FB (dB)
     - -0.0
     - -8.1
     - -1.7
   * - path: gate against VIN through the mirror (dB)
     - 3.8
     - -5.7
     - 4.3
   * - path: amplifier's own supply (dB)
     - -22.8
     - -30.8
     - -21.1
   * - path: gds (dB)
     - -14.3
     - -8.2
     - -14.1
   * - path: gmb with the injection (dB)
     - 9.2
     - -48.1
     - 8.5
   * - output noise, 10 Hz to 100 kHz (uVrms)
     - 31.6
     - 27.2
     - 38.0
   * - of it, the soft start (uVrms)
     - 23.5
     - 19.8
     - 28.5
   * - of it, the amplifier (uVrms)
     - 19.1
     - 16.7
     - 22.9
   * - of it, the divider (uVrms)
     - 9.1
     - 8.3
     - 10.2
   * - of it, the well (uVrms)
     - 0.08
     - 0.00
     - 0.12
   * - nominal output (V)
     - 1.1990
     - 1.1988
     - 1.1985
   * - output spread from offset and divider mismatch, sigma (mV)
     - 1.28
     - 1.27
     - 1.29
   * - line regulation, 1.6 to 3.3 V (mV)
     - 0.35
     - 0.37
     - 0.72
   * - load regulation, 0.1 to 10 mA (mV)
     - 0.94
     - 0.84
     - 1.79
   * - phase margin, ESR 10 mOhm (deg)
     - 66.3
     - 62.0
     - 72.2
   * - phase margin, ESR 100 mOhm (deg)
     - 84.0
     - 82.5
     - 84.4

.. model end

In these runs the model agrees with the extracted transistors within 0.27 dB
at 100 kHz at every corner. Its regulation and its loop follow the
transistors' own benches at the same points. The transistor figures come from
``signoff sim signoff/ldo.toml line_load --corner C --samples 0`` and
``signoff sim signoff/ldo.toml loop --corner C --at vdd=V --at iload=0.01
--at esr=0.01,0.1``, with each corner's own input.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - load regulation, model and line_load (mV)
     - 0.94, 0.94
     - 0.84, 0.84
     - 1.80, 1.8
   * - line regulation, model and line_load (mV)
     - 0.35, 0.35
     - 0.37, 0.37
     - 0.72, 0.7
   * - crossover at 10 mOhm, model and loop (kHz)
     - 579, 575
     - 693, 677
     - 381, 378
   * - phase margin at 10 mOhm, model and loop (deg)
     - 66.2, 66.7
     - 62.0, 62.8
     - 72.2, 72.5
   * - phase margin at 100 mOhm, model and loop (deg)
     - 84.0, 84.2
     - 82.5, 82.8
     - 84.4, 84.6

The PSRR sweep over line and load (``make psrr-sweep``, recorded in
``doc/psrr_sweep.rst``) ran at all 27 points on the same tree as the
sign-off above. At 100 kHz the model and the transistors agree within 0.9 dB
everywhere. From 10 Hz to 10 MHz they agree within 2.5 dB at 18 points; at the
other nine the worst difference is 2.6 to 6.4 dB (6.4 dB at tt, 1.6 V and
1 mA). The sweep prints only the worst difference over the band, not where it
lies.

With the driver's clamp at rest off, the injection moves the well by more than
VIN. At tt and fast, at their own inputs, k is 1.28 and 1.22 where the other
paths need 1.18 and 1.15 (k_cancel_100k), so the injection overshoots. The
gmb path then reads above the total, because it cancels the mirror and FB
paths and adds its excess in the other sense, and the feedforward adds 5.8 dB
at tt and at fast (``signoff run signoff/ldo.toml``, model bench). At slow's own 1.6 V the clamp's comparator has no
headroom and rests tripped, the clamp ties the well to VIN (k 1.001) and the
feedforward adds nothing. The shares at 2.5 V, where the share rows are
judged, are in the next section.

On transistors, in the driver's own runs with the amplifier before its
cascodes (``signoff sim signoff/ldo.toml psrr``, extracted driver), the well
moves 1.26 to 1.32 times the input ripple at 100 kHz, and the rejection at
100 kHz rose from 48.2 to 53.5 dB at the worst corner.

Next to the injection, the largest paths are now the mirror and FB. VIN into
VREF_SS lies 13 to 22 dB under the total. The model reads 65.0, 55.1 and
63.0 dB at 100 kHz at tt, slow and fast, so the stretch row psrr_100k_model
(50 dB) is met at each corner's own input. Slow is lowest, because at 1.6 V
the injection does nothing and the pass device's gds is at its largest.

The output noise is 27 to 38 uVrms from 10 Hz to 100 kHz, within the stretch
row noise_model (60 uVrms). The largest part is the soft start's 4 MOhm
resistor, whose noise the 10 pF filters only above 4 kHz. The amplifier comes
next. The pass device's own channel noise is left out of the model. An
estimate from its gm and the loop gain, not a simulation, puts it under
10 pV/rtHz at the output.

Rejection over the range and at 1 MHz
-------------------------------------

Our own rows hold the rejection above the locked 40 dB. The psrr bench's tone
at 2.5 V and 10 mA must reach 60 dB (psrr_100k_own), and the small-signal
figure at 100 kHz must stay above 50 dB over the whole input and load range
(psrr_100k_range). The psrr_range bench runs the AC analysis at nine points
(1.6, 2.5 and 3.3 V by 0.1, 1 and 10 mA), walking from one to the next by DC
sweeps, and prints the worst of them; it prints nothing unless all nine
regulate and every walk ran. The rejection at 1 MHz, near the loop's
crossover, is a stretch row at 45 dB (psrr_1meg).

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - tt
     - slow
     - fast
   * - tone at 100 kHz, 2.5 V, 10 mA (dB)
     - psrr
     - 64.9
     - 65.8
     - 64.7
   * - worst of the nine points at 100 kHz (dB)
     - psrr_range
     - 63.8
     - 55.1
     - 57.0
   * - where the worst point lies
     - psrr_range
     - 2.5 V, 1 mA
     - 1.6 V, 10 mA
     - 1.6 V, 10 mA
   * - AC at 1 MHz, 2.5 V, 10 mA (dB)
     - psrr
     - 49.9
     - 46.3
     - 55.8
   * - share of the body feedforward, 2.5 V (dB)
     - model
     - 5.77
     - 5.83
     - 7.12
   * - well per volt on VIN at 100 kHz, 2.5 V (k)
     - model
     - 1.281
     - 1.312
     - 1.219
   * - k that cancels the other paths, 2.5 V (k_cancel)
     - model
     - 1.18
     - 1.19
     - 1.15

All of these come from ``signoff run signoff/ldo.toml`` with the cascoded
amplifier, the driver whose clamp rests off and its revised DC tie, all three
drawn cells extracted. The rejection rows are met at every corner. The
feedforward's share misses its rows at tt (5.8 dB against 10) and at slow
(5.8 dB against 6), and meets the row at fast (7.1 dB). The open rows are
listed in ``signoff/pending``.

The feedforward's share is judged from the model at 2.5 V and 10 mA at every
corner, at least 10 dB at tt (feedforward_share_typical) and 6 dB at slow and
fast (feedforward_share_corners). The model bench runs at 2.5 V for these rows
because signoff passes the row's input to it as SIGNOFF_VDD. Beside the fitted
k the bench prints k_cancel, the well gain at which the well path cancels the
sum of all other paths at 100 kHz, 1 + I/gmb where I is the current that the
other paths drive into VOUT with the well tied. It is complex, so its
magnitude and phase are printed (k_cancel_100k, k_cancel_phase_deg, -4 to -8.5
degrees at 2.5 V). It counts the paths through VREF_SS and FB, so it fell from
1.59 to 1.88 before the cascode to 1.15 to 1.20 with it, and an injection set
for k near 1.3 now overshoots.

``make psrr-injection`` checks the model's verdict on transistors. It runs the
psrr bench at tt and runs the same deck again on a copy of its netlist in
which the four coupling capacitors CC1 to CC4 have their driven plate (DF)
on VIN, so NW keeps the same capacitance but receives no injected current. It
writes both curves to ``build/psrr_injection/psrr_injection.txt`` and a plot
beside it. On the tree that the sign-off above ran on, it reads 64.75 dB as
drawn and 57.76 dB without the injection at 100 kHz (a share of 6.99 dB, make
psrr-injection). The model puts the share at 5.77 dB at tt, against a well
tied to VIN rather than a well that keeps its capacitance without the
injected current, so the two differ by 1.2 dB. If
the driver's coupling capacitors are renamed or split differently, the target
stops with an error instead of comparing the wrong circuit.

Curves
------

The curves are made by ``make plots`` at typical (tt, 27 C, 2.5 V unless
stated), with ldo_ea, ldo_pass and ldo_bff simulated from their extraction
and the other cells from the schematic. The model's curves come from the
model bench at the same corner.

.. image:: plots/vout_vs_vin.png

VOUT against VIN from 1.6 to 3.3 V at 10 mA (line_load bench).

.. image:: plots/load_step.png

VOUT through a 0.1 to 10 mA load step and back, ESR 10 mOhm (load_step bench).

.. image:: plots/psrr.png

Supply rejection of the extracted regulator from its AC sweep at 10 mA
(psrr bench).

.. image:: plots/psrr_model.png

Supply rejection from 10 Hz to 10 MHz three ways: the extracted regulator's
AC sweep, the model with the body feedforward, and the model with the well
tied to VIN, which is the regulator without the cancellation (model bench).

.. image:: plots/psrr_injection.png

Supply rejection of the extracted regulator at tt, 2.5 V and 10 mA, as drawn
and with the injection's coupling capacitors driven from VIN instead of DF, so
that the well keeps its capacitance but receives no injected current (make
psrr-injection, outside CI): 64.75 and 57.76 dB at 100 kHz.

.. image:: plots/line_well.png

VIN stepping from 1.6 to 3.3 V and back with 1 us edges at 10 mA (line_step
bench). The panels are VIN and the pass n-well NW, VOUT in mV from its value
before the first step, and the well's forward bias against the higher of VIN
and VOUT. In this run VOUT moves by 6.2 mV and the well is at most 7.4 mV
forward, on the falling edge at 70 us.

.. image:: plots/startup_well.png

A 100 us ramp of VIN to 2.5 V, a 100 us hold and a 100 us ramp down at 10 mA,
with the input current below (startup bench). While VIN is under about 0.5 V
the well lags it, and in this run the forward bias peaks at 193 mV at 14 us
with VIN at 0.34 V (row well_forward_startup, open). The input current peaks
at 27.8 mA on the ramp up. On the ramp down it reverses to about -3 mA once
VIN falls below VOUT, and at 0.1 mA of load it reaches -9.2 mA (the same
bench at 0.1 mA, ``signoff sim signoff/ldo.toml startup --corner tt``). No row
bounds this reverse current.

.. image:: plots/noise.png

Output noise density from 10 Hz to 100 kHz, built by the model from the
blocks' ``.noise`` runs, with its integral over that band in the legend
(model bench).

Layout
------

The error amplifier, the feedforward driver and the pass device are drawn by
one Magic script each in ``layout/``. Their areas, wiring capacitance, DRC and
LVS are in the second table above. The pictures below are made by ``make
layout-plots`` from the GDS that the scripts write.

.. image:: plots/layout_ldo_ea.png
.. image:: plots/layout_ldo_bff.png
.. image:: plots/layout_ldo_pass.png

The amplifier's input pair is a common-centroid A B B A row with a dummy at
each end, its loads are mirrored about the row's centre, and the turn-round
mirror is laid out as MN2, MND, MN2. The pass device is ten 15-finger units in
one n-well around the mirror diode, which sits at the array's centre in a well
of its own tied to VIN. The regulator simulates each drawn cell from its
capacitance-only extraction with the parallel fingers merged. Magic does not
extract the pass device's n-well junction to the substrate, so the regulator
netlist carries it as a 0.2 pF capacitor.
