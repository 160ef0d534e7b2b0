Design review
=============

The plan was reviewed before any design work, and a second review later added
two cases (R10, R11). The first transistor-level circuit was reviewed next
(R12 to R17), and the revised well tie and the in-rush bound that answer R12,
R16 and R17 were reviewed once more, before the core was drawn, by trying to
break them with short runs (R18 to R22). R23 and R24 were found later, in
the benches' own runs. The drawn core was reviewed next (R25 to R32), and the
plan of its revision once more before the work began (R33 to R37). The revised
amplifier and driver were then given to a reviewer who had no part in them and
tried to break them with short runs (R38 to R45). Note that the amplifier had
already been drawn by then, and the driver's later changes came after the
review had started, so two of its findings (R38, R40) were run again here on
the final driver. R46 and R47 came from the regulator's sign-off run with the
revision in, which lost the line sweep's operating point, and from runs on
scratch copies of the netlists that told their causes apart. Each finding below has the case that fails, its severity,
the fix in the design, the run that covers it and its figure today. Today's
figures come from ``signoff run signoff/ldo.toml`` with ldo_ea, ldo_bff and
ldo_pass extracted from their layouts (worst over the corners the row runs at)
unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 15 20

   * - id
     - failing case
     - severity
     - fix
     - run
     - today
   * - R1
     - Stage one with a PMOS mirror to VIN balances near VIN - Vsg, holds FB
       about 36 mV high and lets supply ripple into the loop.
     - blocks vout_high, dropout, psrr_100k, selftest
     - Current-mirror OTA turned round by an NMOS mirror to VSS, whose diode
       runs at the density of stage two. R1 ties the output to that diode, so
       no current flows in R1 at balance.
     - psrr (``stage_one_100k_db``, row ea_supply_rejection), line_load
     - -34.5 dB at fast (limit -30). Output 1.1959 to 1.2095 V over the range
       at all corners, 1.1892 to 1.2098 V over 30 mismatch samples at tt
       (first circuit). Today 1.1910 to 1.2094 V over 30 samples at each of
       tt, slow and fast (rows vout_low_mismatch and vout_high_mismatch).
   * - R2
     - Stage one cannot swing low enough to throttle stage two to 0.1 uA at
       fast, 3.3 V, 0.1 mA.
     - blocks vout_high at fast
     - The OTA output sits at the Vgs of the turn-round diode and swings
       below it through R1. Stage two is wide (40/0.5) and near weak inversion.
     - ea_headroom at every corner, 0.1 and 10 mA (rows ea_margin_light and
       ea_margin_full); line_load
     - Least saturation margin 100 mV at fast (own limit 50).
       vout_high_corners 1.2070 V.
   * - R3
     - Pass device sized at VSG = 1.5 V gives 301 to 313 mV of dropout at ss.
     - blocks dropout
     - 1.5 mm in 150 fingers of 10 um, sized at VIN = 1.43 V with the gate at
       0.1 V.
     - dropout at every corner and both temperature ends
     - 127.1 mV at slow, 125 C (limit 300)
   * - R4
     - Stage two cannot pull the gate to 0.1 V in dropout.
     - blocks dropout
     - Stage two is wide enough to pull the gate down once V1 leaves its
       range. A helper NMOS, with its source lifted one Vgs, adds pull-down
       only then.
     - dropout (``gate_v``, row dropout_gate); loop
     - gate at 29 mV at fast, 125 C (own limit 0.1 V)
   * - R5
     - Load regulation of a mirror-output loop at 150 to 300 kHz crossover is
       11 to 34 mV.
     - blocks vout rows at fast
     - Crossover 0.6 to 0.9 MHz at 10 mA, a 6 uA tail for more stage-one gain,
       R1 in rppd.
     - line_load (``load_reg_mv``, row load_regulation); loop
     - 11.9 mV at fast, 7.1 mV at tt (own limit 6, open). Phase margin
       51.9 degrees at worst (slow, 3.3 V, 10 mA, 10 mOhm).
   * - R6
     - Well tied to VIN with RC = 2 us lags a 100 us ramp by up to 66 mV.
     - blocks well_forward_startup
     - RW of 140 kOhm (under 0.5 us with the well), AC injection through a
       coupling capacitor, zero at DC.
     - startup at every corner, both loads; psrr tone
     - tone 4.4 mV at fast. Start-up open (see R22).
   * - R7
     - On the ramp down the drain forward-biases into a VIN-tied well.
     - breaks the well rule unseen
     - Comparator-driven selector to VOUT, VIN tie switched off when VOUT
       leads; figure is max(VIN, VOUT) - NW.
     - startup ramp down
     - the ramp down is now held by the tie of R16; the start-up figure
       comes from the ramp up (R22)
   * - R8
     - Sink leg mirrored 4900:1 from 1 uA has 3 to 20 us edges and starves the
       amplifier's bias.
     - blocks selftest rows
     - Sink with its own 20 uA reference, legs switched in their sources,
       gates biased throughout test mode.
     - sink at every corner
     - edge 280 ns at worst (limit 500)
   * - R9
     - A DVDD-driven switch cannot pass a bias level at 1.08 V, -40 C, so the
       sink never turns on and the self-test passes blind.
     - main function silently blind
     - No analog level passes a DVDD switch. Rows on the sink current in each
       self-test phase.
     - selftest at every corner
     - 0.0968 to 0.1052 mA and 4.866 to 5.176 mA (own limits 10 %)
   * - R10
     - The cross-coupled selector is off while VIN and VOUT are within a PMOS
       threshold (VIN 1.6 V, VOUT 1.2 V), so the well floats on a 1.6 to 1.8 V
       rise and during start-up.
     - blocks well rows at low input
     - Selector gates driven rail to rail by a VIN/VOUT comparator, a switched
       140 kOhm tie to VIN and a permanent 1.4 MOhm tie for inputs under a
       threshold.
     - well (tone on 1.6 V, 1.6 to 1.8 V rise); startup
     - 4.1 mV with the tone and 4.3 mV on the rise at fast. The structure
       was replaced by the tie of R12 and R16; start-up is R22.
   * - R11
     - A dead window comparator reads as inside the window, so the self-test
       passes a regulator it cannot check.
     - main function silently blind
     - Fail-safe output: an unbiased comparator reads out of window in test
       mode, and so does one whose input is too low for its loads to carry
       the tail (MB half of MQ). Trip points held to rows, and the whole macro
       is pushed out of its window in both directions.
     - window at every corner; selftest_detect at every corner
     - trips within R15's figures; with IBIAS cut both outputs read out;
       WIN_HI and WIN_LO assert and PASS is 0 at every corner
   * - R12
     - The well followed VIN through 140 kOhm into a few pF. An input step
       from 1.6 to 3.3 V in 1 us at 10 mA forward-biased it by 105 mV at tt
       and 187 mV at slow.
     - breaks the well rule in any line transient
     - A clamp from VIN to the well, held just below its threshold and driven
       by a comparator with about 8 mV of offset, beside the 140 kOhm DC tie.
     - ldo_bff (row bff_well_forward); line_step at every corner (rows
       line_step_well, line_step_excursion)
     - line_step_well 7.1 to 9.6 mV and the output within 6.7 mV of its value at the three corners; the driver's own row 30.4 to 41.4 mV at the three corners (``signoff run signoff/ldo_bff.toml``)
   * - R13
     - With the injection removed, PSRR at 100 kHz falls by only 0.5 to
       2.4 dB, so another path sets the floor near 62 dB.
     - a datasheet would credit the technique with all of it
     - The model splits PSRR into its paths and shows the feedforward's share
       in the datasheet. VIN reaching VREF_SS and FB through the input pair
       sets today's floor near 49 dB. The feedforward's share is nil because
       the clamp, whose comparator leg draws 1.2 uA from NW, conducts in
       steady state and holds the well to VIN; making the injection work is
       later work.
     - the model bench at every corner (row model_agreement at tt)
     - feedforward share -0.015 to -0.005 dB, model within 0.2 dB of the
       transistors at 100 kHz at the three corners
   * - R14
     - Irregular leaf cells are typed out as label-connected grids that a
       designer cannot read or edit in xschem.
     - maintainability
     - Every irregular leaf cell is drawn in xschem in signal-flow order, with
       wires and the reason for each size beside its device. Only the
       divider, a regular array, is typed out by its script.
     - LVS of ldo_ea, ldo_bff and ldo_pass against the drawn schematics
       (``signoff run signoff/CELL.toml``); a test of our own checks the
       junction areas and m= of every schematic
     - done: the three drawn blocks match their schematics (LVS pass in each
       cell's own run)
   * - R15
     - Over 30 mismatch samples at three corners the trip points spread over
       1.2284 to 1.2456 V and 1.1575 to 1.1766 V.
     - window accuracy
     - Every matched comparator device at 42/4.2, 8 uA of comparator bias,
       trip rows run with 30 samples at every corner, and the divider's taps
       placed about 2 mV below the edges' targets (180 units).
     - window with ``samples = 30`` at tt, slow and fast
     - trips 1.2321 to 1.2372 V and 1.1614 to 1.1649 V over 30 samples at each corner (own limits 1.230 to 1.242 and 1.158 to 1.170 V)
   * - R16
     - The selector needed IBIAS to pick VOUT, so with IBIAS cut as the input
       fell the well was pulled 300 to 670 mV below VOUT.
     - breaks the well rule; latch-up trigger
     - A selector biased from VOUT and a PMOS from VOUT gated by VIN, both
       alive without IBIAS; the clamp held off whenever VOUT leads.
     - startup_nobias at every corner and both loads (row
       nobias_well_forward)
     - 3.9 to 29.9 mV at the three corners and both loads (limit 50)
   * - R17
     - With VREF or IBIAS late the loop charged 1 uF at 62 to 369 mA.
     - in-rush of 20 to 38 times the rated load
     - Soft start on the amplifier's reference, reset while the bias is
       absent, and a 60 uA limit on stage two (30 mA of pass current) that
       lets go over tens of microseconds once VOUT passes 1.04 V.
     - inrush_vref, inrush_bias at every corner and both loads
     - 25.8 to 30.7 mA at the three corners and both loads (own limit 50 mA, five times the rated load)
   * - R18
     - The first in-rush limit let go within a microsecond once VOUT passed
       1.04 V, with the loop still saturated: 145 mA on the start-up ramp,
       309 mA after a brown-out and 170 mA after a short, at tt.
     - the bound held only in the two benches that start from an empty soft
       start
     - The bypass closes at once and opens from a 60 nA source into 2 pF.
     - startup, brownout and short at every corner (rows startup_inrush,
       brownout_inrush, short_held, short_release)
     - start-up 24.4 to 28.9 mA, brown-out 28.8 to 32.8 mA, short held 25.0 to 31.0 mA and after release 25.0 to 31.0 mA (own limit 50 mA)
   * - R19
     - The selector misfired while VIN led VOUT (SELG fell as its bias from
       VOUT settled): 113 mV at the end of the 100 us ramp at tt, 97 mV on a
       1 us ramp in regulation.
     - breaks the well rule in normal start-up
     - Selector tails from IBIAS beside the ones from VOUT, and MCK to hold
       the clamp off while the selector picks VOUT (it had also latched VOUT
       up to VIN at light load). MCA and MCB at 8/1, so that SELG rises in
       time on a 2.3 V/us rising crossing despite MCK.
     - startup (hidden by the larger ramp-up figure), ldo_bff bench
     - the self-test passes at every corner; the driver's own brown-out 30.4 to 41.4 mV at the three corners (limit 50)
   * - R20
     - Fast rising edges: a 3.3 to 1.0 to 3.3 V brown-out with 1 us edges
       gave 67 mV at tt, 0.1 us steps 98 mV.
     - breaks the well rule on fast input edges
     - CW, 4.7 pF from the well to VIN behind MCW, carries the well over
       fast edges; MSEL at 8 um.
     - brownout at every corner (row brownout_well)
     - brownout_well 19.9 to 42.6 mV at the three corners (own limit 50)
   * - R21
     - The well sagged 55 to 57 mV at fast while the pass device carried the
       limit current at full VIN, and 114 mV at the onset of an output short.
     - breaks the well rule under a short
     - The clamp widened from 2/0.4 to 20/0.4.
     - short at every corner (row short_well)
     - short_well 10.6 to 27.7 mV at the three corners (own limit 50)
   * - R22
     - The well start-up row misses on the ramp up: below one PMOS threshold
       nothing ties the well to VIN (about 200 mV at tt).
     - breaks the well rule for about 10 us of every power-up
     - none yet; a permanent VIN tie breaks R16 again
     - startup (row well_forward_startup, pending)
     - 54.4 mV at fast, 193 mV at tt, 280 mV at slow (open after three attempts on this tie, in doc/failures.rst)

   * - R23
     - Where Newton failed, ngspice's 10 us transient operating point stopped
       before the soft start and the output had settled, and the run printed
       figures from a regulator that was still starting (VOUT 0.815 V in a
       slow line sweep, 21 mA of quiescent current).
     - false figures in any bench
     - The fixture runs that fallback for 1 ms. The headroom bench prints only
       when VOUT is inside 1.15 to 1.25 V.
     - line_load at slow with 30 samples; ea_headroom
     - every slow sample converges to a regulating point
   * - R24
     - On the start-up bench's ramp down VIN falls below the VOUT held by the
       1 uF, and current flows back out of VIN: -3.0 mA at 10 mA of load and
       -9.2 mA at 0.1 mA, at tt.
     - a supply that cannot sink current sees the output capacitor's charge
     - none yet; the datasheet states it
     - startup at tt (``signoff sim signoff/ldo.toml startup --corner tt``),
       no row
     - -3.0 mA at 10 mA, -9.2 mA at 0.1 mA
   * - R25
     - PSRR at 100 kHz was 49.2 dB at tt and flat from 5 to 200 kHz. The input
       pair's drains rode on VIN through their diode loads, so M1A's
       gate-drain capacitance pumped VIN into VREF_SS, which only the soft
       start's 10 pF holds, and M1B's into FB.
     - holds the headline figure about 10 dB under what the core can give
     - 20/1 NMOS cascodes MCA and MCB on the pair, their gate VCAS one
       strongly inverted diode above TAIL, so it follows the pair through the
       soft start and not VIN. The soft start is unchanged.
     - psrr at every corner (row psrr_100k_own at 60 dB); ea_headroom (rows
       ea_margin_light, ea_margin_full)
     - psrr_100k_own 64.7 dB at fast (64.7 to 65.8 dB over the corners, own limit 60); ea_margin_full 101.2 mV at slow (limit 50)
   * - R26
     - The feedforward added nothing: the clamp MCL carried 1.19 uA at rest
       because MPX drew 1.21 uA from NW, and k was 1.0003.
     - the technique that sets the design apart does nothing
     - The comparator senses NW on a gate (MNW) and takes its
       mirror from VIN, so it draws nothing from NW. The clamp's gate rests at
       VIN, held there by MCR, and the well rests on the 220 kOhm tie (RW
       through MXA) and the injection alone.
     - well_rest (rows clamp_off_at_rest, well_at_rest), psrr (row
       feedforward_k), model (feedforward_share rows)
     - clamp's source-gate voltage at rest 0.48 mV at fast (own limit 1 mV); the well 0.03 to 1.2 mV under VIN; k 1.22 to 1.31
   * - R27
     - At 0.1 mA the loop crossed over at 12 kHz, because stage two ran at the
       load over 500 in weak inversion, and VOUT settled after a release
       with a time constant near 10 us.
     - slow recovery, hidden in the undershoot figure
     - A 2 uA floor (MPF) into GATE beside the mirror diode. The shaped stage
       one (R33) then leaves a slower doublet tail, so the release row bounds
       the recovery at 100 us.
     - load_step at every corner, both ESR ends (row load_release_settle)
     - 72.6 us at fast, 10 mOhm (23.1 to 72.6 us over the corners and ESR ends, own limit 100)
   * - R28
     - With TM_EN high the comparators load the taps beside FB and the margin
       fell to 48.9 degrees (slow, 3.3 V, 10 mOhm, 10 mA in all).
     - breaks phase_margin in a user mode
     - R1 from 600 to 450 kOhm lifts the V1 pole; the loop bench also runs in
       test mode with the sink low and high.
     - loop and loop_testmode at every corner (rows phase_margin_55,
       testmode_pm_sink_low, testmode_pm_sink_high)
     - 60.2 degrees at slow, 3.3 V, 10 mA, 10 mOhm (54 runs, 60.2 to 84.7, own limit 55); test mode 57.9 degrees with the sink low and 58.0 with it high, both at slow, 3.3 V, 10 mOhm (own limit 55)
   * - R29
     - The window's taps sit on the feedback divider, so it sees an excursion
       or a loss of regulation, not a static output error.
     - self-test claim stronger than what it measures
     - The datasheet and the pin table say what the window sees.
     - none (reading)
     - stated in the datasheet's start-up section and pin table
   * - R30
     - A late reference or bias takes hundreds of microseconds to settle, and
       the datasheet gave no start-up time.
     - datasheet gap
     - The start-up time to within 2 % is printed with the input, VREF and
       IBIAS each arriving last.
     - startup, inrush_vref, inrush_bias (printed rows startup_time_input,
       startup_time_vref, startup_time_bias)
     - printed, at 0.1 and 10 mA over the corners: 83 to 140 us with the input last, 102 to 305 us with VREF last, 102 to 306 us with IBIAS last
   * - R31
     - The soft start's CSS was one 82 by 82 um cap_cmim (10 pF), above the
       kit cell's 8 pF maximum.
     - blocks drawing the soft start
     - CSS split into eight 29 by 29 um units (10.13 pF).
     - LVS once the soft start is drawn (it is schematic today)
     - psrr and startup at tt unchanged within 0.02 dB and 0.1 us
   * - R32
     - PSRR dips near the crossover: 37.9 dB at 1 MHz at slow.
     - datasheet figure
     - Follows from R25 to R28; printed.
     - psrr (stretch row psrr_1meg at 45 dB)
     - 46.3 dB at slow (stretch limit 45)
   * - R33
     - A cascode adds no loop gain, because stage one's gain is set at V1 by R1
       against MN2, so load regulation stayed near 7 mV.
     - the load-regulation target missed
     - R1 ends on CZ (16.2 pF) instead of DN: 42 dB or more at DC, R1's gain
       above a zero near 22 kHz. Thin-oxide diodes MQU and MQD clamp RZ to DN
       so that the start-up does not wind CZ up.
     - line_load (row load_regulation, tightened to 2 mV), loop, load_step
     - 1.81 mV at fast (0.84 to 1.81 mV over the corners, own limit 2)
   * - R34
     - The plan put k - 1 at a few percent, where the fitted blocks asked for
       0.15 to 0.4.
     - the injection sized ten times too small
     - MF at 0.8 uA into a 1/36 diode MDF, 3.6 pF (CC) into the well: k of
       1.22 to 1.31 at 100 kHz. With the cascode in, the cancelling k fell to
       1.15 to 1.20, so the injection now overshoots a little.
     - psrr (row feedforward_k, 1.15 to 1.4), model (k and k_cancel_100k)
     - k 1.22 to 1.31 on transistors (own limits 1.15 to 1.4); the cancelling k 1.15 to 1.19 in the model, so the injection overshoots
   * - R35
     - The share rows at each corner's own input could not all be met, since
       gds is seven times larger at 1.6 V.
     - the decisive target out of reach as written
     - The share is judged at 2.5 V and 10 mA at every corner, from the model.
     - model (rows feedforward_share_typical, feedforward_share_corners)
     - 5.8 dB at tt (own limit 10), 5.8 dB at slow and 7.1 dB at fast (own limit 6): pending
   * - R36
     - A clamp that carries no current still shorts the well at 100 kHz while
       its gate sits one Vsg under VIN.
     - the feedforward inert after the planned fix
     - The clamp's gate is driven by a three-stage comparator from VIN, pulled
       down only when it fires and held at VIN by MCR otherwise.
     - well_rest (row clamp_off_at_rest)
     - 0.48 mV at fast (own limit 1 mV)
   * - R37
     - NW cannot sit above VIN at DC, so the clamp's turn-on needs a budget
       of offset, mismatch, slope times response and the injection's pull,
       under 40 mV on 1 V/us edges at slow.
     - the well rule, a latch-up trigger
     - Comparator pair at 8/4.5 (36 um2), trip 8.4 mV, three sigma about
       6 mV; the clamp's gate answers 32 ns after the trip. The budget comes to
       about 46 mV in the driver alone on a 1 V/us ramp of NW against VIN and
       is not closed. On the regulator's edges the well follows VIN through CW
       (9.4 pF), and the rows hold.
     - brownout at slow over 30 samples (row brownout_well_mismatch),
       line_step, brownout, short
     - 31.1 mV over 30 samples at slow (25.1 to 31.1 mV); brownout 37.9 mV at fast, line_step 28.5 mV at slow, short 40.6 mV at tt (limits 50)
   * - R38
     - A brown-out with slower edges at slow (3.3 to 1.0 to 3.3 V, 10 mA):
       139 mV with 5 us edges and 132 mV with 10 us, because NW followed VIN
       down while VOUT was still up, on the driver as first drawn.
     - the well rule, a latch-up trigger
     - Fixed by the driver's later changes (220 kOhm tie, MCK back on the
       clamp's gate, MSEL at full width, CG out), which let the clamp go once
       VIN falls under a held VOUT.
     - scratch deck of the brownout bench with 5 and 10 us edges at slow
       (``signoff sim`` on a copy of the configuration), no row
     - 17.8 mV with 5 us edges, 17.7 mV with 10 us, 21.9 mV with 10 us at
       0.1 mA, on the driver before the tie of R46, not run again since
   * - R39
     - The loop bench found no operating point at slow, 3.3 V and 10 mA with
       the new driver, so the locked phase_margin row gave no value.
     - blocks a locked row
     - The fixture's transient fallback starts with 20 ns steps, in every
       bench; the loop bench starts it with 10 ns and runs an ac run that
       finds no point once more with 5 ns (doc/failures.rst).
     - loop at every corner (rows phase_margin, phase_margin_55)
     - every one of the 54 loop runs gave a value; the least margin is 60.2
       degrees at slow, 3.3 V, 10 mA, 10 mOhm
   * - R40
     - With the 1.1 MOhm tie the well rested 5 to 8 mV under VIN, within the
       clamp's 10 to 13 mV trip of a mismatched comparator, and 2 of 10
       samples at fast rested with the clamp on (k 0.998, 56.5 dB).
     - the feedforward lost in some parts
     - The tie is 220 kOhm, and the well now rests 1.2 mV under VIN at fast.
     - well_rest at fast, 2.5 V, 10 samples (``signoff sim signoff/ldo.toml
       well_rest --corner fast --at vdd=2.5 --samples 10``)
     - clamp Vsg 0.44 to 0.49 mV and the well 1.16 to 1.20 mV under VIN in
       every sample (own limits 1 and 8 mV), on the driver before the tie of
       R46, not run again since. At 1.6 V in the cold slow sample 13
       rests with the clamp on (R46)
   * - R41
     - The thin-oxide diodes MQU and MQD on RZ see 1.40 V for the whole output
       short at ss, -40 C and 3.3 V, and 1.385 V on the brown-out at slow,
       above the thin oxide's 1.2 V rating.
     - oxide reliability
     - none yet; the note that said RZ stays under 1.2 V is corrected
     - reviewer's scratch decks of short and brownout at slow, no row
     - 1.40 V (not run again on the final driver)
   * - R42
     - Quiescent current at tt, 1.6 V and 10 mA spreads from 55.0 to 61.0 uA
       over 12 mismatch samples, 57.6 uA nominal.
     - the limit is stated at typical, nominal devices; a part can exceed it
     - none yet; stated in the datasheet
     - iq at tt with 12 samples (reviewer's run), no row
     - 57.5 uA nominal (row quiescent: 57.47 uA at tt, 1.6 V, 10 mA)
   * - R43
     - Load regulation is 2.10 mV at ff, 125 C and 1.6 V (1.97 to 2.29 mV over
       10 samples), while our own 2 mV row runs at 2.5 V only.
     - own target missed off its point
     - none yet
     - reviewer's line_load at fast and 1.6 V, no row
     - 2.10 mV
   * - R44
     - The start-up bench measures overshoot against VOUT 100 us after the
       ramp, which is still falling at 0.1 mA: it prints 0.94 % where the
       peak is 2.2 % over the final value (1.2262 V at tt).
     - a figure read from the wrong reference; the 5 % limit holds
     - none yet
     - startup at tt and 0.1 mA
     - 2.2 % by the reviewer's reading
   * - R45
     - A stale paragraph in the failure notes still said the clamp had no fix.
     - documentation
     - removed
     - reading
     - mended
   * - R46
     - At 1.6 to 1.8 V in the cold the well's DC tie MXA, its gate on VOUT,
       sat in weak inversion, so the well floated onto the clamp comparator's
       trip and the clamp fired and let go every 31 to 41 us at rest (slow
       mismatch sample 13). Newton found no operating point there, and 7 of 30
       slow samples of the line sweep and the slow PSRR range gave no value.
     - blocks locked rows; a spur at rest
     - MXA (now 1/0.4) has its gate on XG, SELG inverted by MXP and MXN down
       to NS, so the tie is on whenever the selector picks VIN, and weak near
       the crossing when the bias is gone (doc/failures.rst). The line sweep and
       the PSRR range now walk their points and print nothing from a sweep
       that stopped early. At 1.6 V the clamp of that sample still rests on,
       steadily, with the well at VIN: the comparator's offset there is larger
       than its designed trip (open).
     - line_load at every corner with 30 samples (rows vout_low,
       vout_high, vout_low_mismatch, vout_high_mismatch); psrr_range;
       well_rest; startup_nobias (row nobias_well_forward)
     - every one of the 90 line-sweep samples ran: 1.1945 to 1.2032 V (limits 1.176 and 1.224); psrr_100k_range 55.1 dB at slow; nobias_well_forward 40.9 mV at tt, 10 mA (limit 50)
   * - R47
     - With TM_EN low the window comparators' loads P1 and P2 carry no
       current, and their cross-coupled pair, equal to the diodes, leaves the
       latch no differential conductance. Newton lost its way at random points
       of the slow line sweep and the fallback ended at NaN: 7 of 30 slow
       samples gave no value once R46 was fixed.
     - blocks locked rows
     - MPL1 and MPL2, 0.5/160 PMOS from VIN, hold P1 and P2 at VIN while the
       bias is off. The fixture's transient fallback starts with 20 ns steps.
     - line_load at slow with 30 samples (``signoff sim signoff/ldo.toml
       line_load --corner slow --samples 30``) on scratch copies, then every
       corner in the sign-off (rows vout_low to vout_high_mismatch); window,
       selftest
     - every line-sweep sample ran (see R46); window trips 1.2315 to 1.2367 V and 1.1612 to 1.1655 V over 90 samples, an unbiased window still reads out of window (row window_fail_safe)
