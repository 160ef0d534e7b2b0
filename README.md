# aarripple-ldo

aarripple-ldo is a 1.20 V low-dropout regulator hard macro for the IHP SG13G2
PDK. It runs from 1.6 to 3.3 V, delivers 0.1 to 10 mA into an external 1 uF
capacitor with 10 to 100 mOhm ESR, and rejects input ripple by body
feedforward: a small driver moves the isolated n-well of the sg13_hv PMOS pass
device with a scaled copy of the input ripple, so that the body path cancels
what leaks through the channel. A test mode adds a load sink, a window
comparator at +-3 % and a SystemVerilog sequencer that steps the sink and
returns a pass bit.

The error amplifier, the feedforward driver and the pass device are drawn in
Magic, and the regulator's sign-off simulates them from their extracted
layouts, with the other cells on the schematic. A soft start on the reference
and a current limit on the amplifier's output stage hold the input current
under 50 mA however the input, the reference and the bias arrive. A Python
model in `model/`, with its parameters fitted to block simulations at each
corner, splits the supply rejection into its paths and gives the output noise
and spread; in `signoff run signoff/ldo.toml` it agrees with the extracted
regulator within 0.2 dB at 100 kHz.
With the well clamp at rest off, the injection moves the well about 1.2 to
1.3 times the input ripple at 100 kHz, and the model credits the feedforward
with several dB of the rejection (see the datasheet). The rows still open are
listed in `signoff/pending`.

## Block diagram

```
            VIN ──┬───────────────┬──────────────────────┐
                  │               │                      │
  VREF ──► ldo_softstart ──► VREF_SS
                  │  ▲ SL  (in-rush limit, TAP_LIM)
                  ▼  │
    FB ──► ┌──────┴─────┐  GATE  ┌┴─────────────┐   NW   ┌┴──────────────┐
           │   ldo_ea   ├───────►│   ldo_pass   │◄───────┤    ldo_bff    │
           │ OTA + CS,  │        │ 1.5 mm PMOS, │        │ well tie and  │
           │ helper     │        │ 1:500 diode  │        │ clamp, inject │
           └──────┬─────┘        └──────┬───────┘        └───────────────┘
  IBIAS ──► ldo_bias ──► NB, IBFF       │ VOUT ──► 1 uF + ESR, load
                  ├──► ISINK ──► ldo_sink (0.1 / 5 mA from VOUT)
                  └──► ICMP ──► ldo_window (2 x ldo_comp) ──► WIN_HI, WIN_LO
                                        │
                ldo_divider ◄───────────┘ (FB, TAP_HI, TAP_LO, TAP_LIM)

  WIN_HI, WIN_LO, clk ──► ldo_sequencer ──► SINK_HI, DONE, PASS
```

## Ports

| port | kind | level | use |
|---|---|---|---|
| VIN | supply | 1.6 to 3.3 V | input and pass-device source |
| VOUT | output | 1.20 V | regulated output, 1 uF external |
| VSS | ground | 0 V | |
| VREF | input | 1.0 V | reference, gates only |
| IBIAS | input | 1 uA into the pin | bias for every block |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the test interface |
| TM_EN | input | DVDD logic | test mode: sink and comparators on |
| SINK_HI | input | DVDD logic | sink level, 1 is 5 mA and 0 is 0.1 mA |
| WIN_HI, WIN_LO | output | DVDD logic | VOUT above +3 % or below -3 % of its regulated level (an excursion or a loss of regulation, not a static error), low with TM_EN low |

The sequencer `ldo_sequencer` (clk, rst_n, tm_en, win_hi, win_lo in; sink_hi,
done, pass out) sits outside the macro and runs in the self-test bench through
ngspice's d_cosim.

## Results

<!-- results begin -->
Typed out by tools/datasheet.py from `signoff run signoff/ldo.toml` (verdict OPEN). ldo_ea, ldo_pass, ldo_bff are simulated from their layouts' extraction (capacitance only, parallel fingers merged) and ldo_softstart, ldo_divider, ldo_bias, ldo_sink, ldo_comp from the schematic. The model takes its parameters from the same cells at the same corner.

| row | what | limit | worst today | where | source | bench | status |
|---|---|---|---|---|---|---|---|
| selftest_typical | self-test pass bit at the typical corner | at least 1 | 1 | tt | extracted core | selftest | met |
| selftest_pass | self-test pass bit, test mode on, 1 MHz clock | at least 1 | 1 | tt | extracted core | selftest | met |
| selftest_cycles | clock cycles from reset release to the pass bit | at most 100 cycles | 73.5 cycles | slow | extracted core | selftest | met |
| vout_low | lowest output over the line and load range, 1.20 V less 2% | at least 1.176 V | 1.196 V | tt sample 20 | extracted core | line_load | met |
| vout_high | highest output over the line and load range, 1.20 V plus 2% | at most 1.224 V | 1.203 V | tt sample 19 | extracted core | line_load | met |
| vout_low_mismatch | lowest output over the line and load range, 1.20 V less 2%, mismatch at the slow and fast corners | at least 1.176 V | 1.195 V | fast sample 20 | extracted core | line_load | met |
| vout_high_mismatch | highest output over the line and load range, 1.20 V plus 2%, mismatch at the slow and fast corners | at most 1.224 V | 1.203 V | slow sample 19 | extracted core | line_load | met |
| dropout | dropout at 10 mA, at both ends of the temperature range | at most 300 mV | 125.7 mV | slow temp=125 | extracted core | dropout | met |
| undershoot | output undershoot for a 0.1 to 10 mA step, 1 uF at both ESR ends | at most 40 mV | 7.882 mV | fast esr=0.01 | extracted core | load_step | met |
| phase_margin | regulation loop phase margin | at least 50 deg | 60.23 deg | slow esr=0.01 iload=0.01 vdd=3.3 | extracted core | loop | met |
| psrr_100k | supply rejection at 100 kHz from a 20 mV tone, 10 mA load | at least 40 dB | 64.74 dB | fast vdd=2.5 | extracted core | psrr | met |
| well_forward_tone | most forward bias of the pass n-well against the higher of VIN and VOUT during the tone | at most 50 mV | 7.006 mV | slow vdd=2.5 | extracted core | psrr | met |
| well_forward_startup | most forward bias of the pass n-well against the higher of VIN and VOUT over the input ramps up and down | at most 50 mV | 348.6 mV | slow iload=0.0001 | extracted core | startup | open |
| quiescent | ground current with test mode off, from a transient | at most 60 uA | 57.47 uA | tt iload=0.01 vdd=1.6 | extracted core | iq | met |
| startup_overshoot | output overshoot above 1.20 V during start-up | at most 5 % | 1.49 % | tt iload=0.01 | extracted core | startup | met |
| startup_settled_low | output 100 us after the ramp ends, 1.20 V less 2% | at least 1.176 V | 1.198 V | fast iload=0.01 | extracted core | startup | met |
| startup_settled_high | output 100 us after the ramp ends, 1.20 V plus 2% | at most 1.224 V | 1.215 V | tt iload=0.0001 | extracted core | startup | met |
| model_agreement | model PSRR at 100 kHz against the transistor-level figure | at most 3 dB | 0.08299 dB | tt | model | model | met |
| logic_bench | self-checking bench failures around the analog model | at most 0 | 0 | tt | RTL | logic | met |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 | tt | RTL | reset | met |
| flow_routed | violations after detailed routing | at most 0 | 0 | tt | flow | flow | met |
| flow_derate | timing derate applied at both corners | at least 5 % | 5 % | tt | flow | flow | met |
| flow_slack_slow | worst setup or hold slack at the slow corner | at least 0 ns | 0.3801 ns | tt | flow | flow | met |
| flow_slack_fast | worst setup or hold slack at the fast corner | at least 0 ns | 0.0995 ns | tt | flow | flow | met |
| vout_low_corners | lowest output over the line and load range, nominal devices | at least 1.176 V | 1.198 V | fast | extracted core | line_load | met |
| vout_high_corners | highest output over the line and load range, nominal devices | at most 1.224 V | 1.2 V | fast | extracted core | line_load | met |
| load_regulation | output change from 0.1 to 10 mA at 2.5 V input | at most 2 mV | 1.81 mV | fast | extracted core | line_load | met |
| ea_supply_rejection | stage-one output against VIN at 100 kHz | at most -30 dB | -32.94 dB | slow vdd=2.5 | extracted core | psrr | met |
| ea_margin_light | least saturation margin in the error amplifier at 0.1 mA | at least 50 mV | 102.3 mV | slow | extracted core | ea_headroom | met |
| ea_margin_full | least saturation margin in the error amplifier at 10 mA | at least 50 mV | 101.2 mV | slow | extracted core | ea_headroom | met |
| dropout_gate | pass gate at the 24 mV dropout point | at most 0.1 V | 0.02193 V | fast temp=125 | extracted core | dropout | met |
| well_forward_low_tone | forward bias of the pass n-well with a 20 mV tone on 1.6 V | at most 50 mV | 4.941 mV | tt | extracted core | well | met |
| well_forward_low_rise | forward bias of the pass n-well while VIN rises from 1.6 to 1.8 V in 10 us | at most 50 mV | 9.965 mV | fast | extracted core | well | met |
| line_step_excursion | output excursion on input steps between 1.6 and 3.3 V with 1 us edges at 10 mA, inside the 2 % band | at most 24 mV | 2.337 mV | fast | extracted core | line_step | met |
| line_step_well | forward bias of the pass n-well on input steps between 1.6 and 3.3 V with 1 us edges at 10 mA | at most 50 mV | 28.5 mV | slow | extracted core | line_step | met |
| nobias_well_forward | forward bias of the pass n-well on the ramp down with IBIAS cut as it begins | at most 50 mV | 40.93 mV | tt iload=0.01 | extracted core | startup_nobias | met |
| inrush_vref_peak | peak input current while VREF steps from 0 to 1.0 V in 1 us | at most 50 mA | 30.25 mA | fast iload=0.01 | extracted core | inrush_vref | met |
| inrush_bias_peak | peak input current when IBIAS arrives 150 us after the input | at most 50 mA | 30.24 mA | fast iload=0.01 | extracted core | inrush_bias | met |
| startup_inrush | peak input current on the 100 us ramp up | at most 50 mA | 28.33 mA | fast iload=0.01 | extracted core | startup | met |
| brownout_inrush | peak input current once the input returns from 1.0 to 3.3 V in 1 us, 10 mA | at most 50 mA | 30.66 mA | fast | extracted core | brownout | met |
| brownout_well | forward bias of the pass n-well through a 3.3 to 1.0 to 3.3 V brown-out with 1 us edges, 10 mA | at most 50 mV | 37.88 mV | fast | extracted core | brownout | met |
| short_held | input current with the output shorted through 1 Ohm, once the limit holds | at most 50 mA | 29.8 mA | fast | extracted core | short | met |
| short_release | peak input current after an output short is released | at most 50 mA | 30.81 mA | fast | extracted core | short | met |
| short_well | forward bias of the pass n-well through an output short and its release | at most 50 mV | 40.63 mV | tt | extracted core | short | met |
| selftest_sink_low_min | sink current in a low phase of the self-test | at least 0.09 mA | 0.09677 mA | slow | extracted core | selftest | met |
| selftest_sink_low_max | sink current in a low phase of the self-test | at most 0.11 mA | 0.1052 mA | fast | extracted core | selftest | met |
| selftest_sink_high_min | sink current in a high phase of the self-test | at least 4.5 mA | 4.866 mA | slow | extracted core | selftest | met |
| selftest_sink_high_max | sink current in a high phase of the self-test | at most 5.5 mA | 5.176 mA | fast | extracted core | selftest | met |
| selftest_detect_high | WIN_HI asserts while 5 mA is pushed into VOUT | at least 1 | 1 | tt | extracted core | selftest_detect | met |
| selftest_detect_low | WIN_LO asserts while the input sags to 1.0 V | at least 1 | 1 | tt | extracted core | selftest_detect | met |
| selftest_detect_done | the sequence still completes after excursions | at least 1 | 1 | tt | extracted core | selftest_detect | met |
| selftest_detect_fails | pass bit after excursions above and below the window | at most 0 | 0 | tt | extracted core | selftest_detect | met |
| sink_edge | 10-90 % edge of the sink current, worst of the 0.1 to 5 mA steps both ways | at most 500 ns | 280.1 ns | fast | schematic | sink | met |
| sink_settle | time from a SINK_HI edge until the current stays within 10 % of its final value | at most 2 us | 0.3332 us | fast | schematic | sink | met |
| sink_low_min | sink current with SINK_HI low, 0.1 mA less 10 % | at least 0.09 mA | 0.09678 mA | slow | schematic | sink | met |
| sink_low_max | sink current with SINK_HI low, 0.1 mA plus 10 % | at most 0.11 mA | 0.1052 mA | fast | schematic | sink | met |
| sink_high_min | sink current with SINK_HI high, 5 mA less 10 % | at least 4.5 mA | 4.866 mA | slow | schematic | sink | met |
| sink_high_max | sink current with SINK_HI high, 5 mA plus 10 % | at most 5.5 mA | 5.176 mA | fast | schematic | sink | met |
| sink_bias_dip | largest dip of NB while the sink steps | at most 5 % | 0.0008658 % | slow | schematic | sink | met |
| sink_off | sink current with TM_EN low, SINK_HI low and high | at most 1 uA | 0.01581 uA | fast | schematic | sink | met |
| window_trip_high_low | VOUT at which WIN_HI rises, 1.236 V less 6 mV | at least 1.23 V | 1.232 V | fast sample 4 | schematic | window | met |
| window_trip_high_high | VOUT at which WIN_HI rises, 1.236 V plus 6 mV | at most 1.242 V | 1.237 V | slow sample 20 | schematic | window | met |
| window_trip_low_low | VOUT at which WIN_LO falls, 1.164 V less 6 mV | at least 1.158 V | 1.161 V | slow sample 18 | schematic | window | met |
| window_trip_low_high | VOUT at which WIN_LO falls, 1.164 V plus 6 mV | at most 1.17 V | 1.165 V | fast sample 11 | schematic | window | met |
| window_hysteresis_min | comparator hysteresis referred to VOUT, smaller of the two | at least 1 mV | 2.885 mV | fast | schematic | window | met |
| window_hysteresis_max | comparator hysteresis referred to VOUT, larger of the two | at most 5 mV | 3.179 mV | slow | schematic | window | met |
| window_off | WIN_HI or WIN_LO above DVDD/2 with TM_EN low | at most 0 | 0 | tt | schematic | window | met |
| window_fail_safe | both outputs read out of window once IBIAS is cut in test mode | at least 1 | 1 | tt | schematic | window | met |
| psrr_100k_own | supply rejection at 100 kHz from a 20 mV tone, 10 mA load, our own target | at least 60 dB | 64.74 dB | fast vdd=2.5 | extracted core | psrr | met |
| psrr_100k_range | small-signal rejection at 100 kHz, worst of 1.6, 2.5 and 3.3 V by 0.1, 1 and 10 mA | at least 50 dB | 55.09 dB | slow | extracted core | psrr_range | met |
| feedforward_share_typical | rejection at 100 kHz that the body feedforward adds, from the model | at least 10 dB | 5.773 dB | tt vdd=2.5 | model | model | open |
| feedforward_share_corners | rejection at 100 kHz that the body feedforward adds, from the model, slow and fast | at least 6 dB | 5.828 dB | slow vdd=2.5 | model | model | open |
| phase_margin_55 | regulation loop phase margin over the line, load and ESR range | at least 55 deg | 60.23 deg | slow esr=0.01 iload=0.01 vdd=3.3 | extracted core | loop | met |
| testmode_pm_sink_low | loop phase margin with TM_EN high and SINK_HI low, 0.1 mA sink and 9.9 mA outside | at least 55 deg | 57.88 deg | slow esr=0.01 sink=0 vdd=3.3 | extracted core | loop_testmode | met |
| testmode_pm_sink_high | loop phase margin with TM_EN high and SINK_HI high, 5 mA sink and 5 mA outside | at least 55 deg | 58 deg | slow esr=0.01 sink=1 vdd=3.3 | extracted core | loop_testmode | met |
| load_release_settle | time from the 10 to 0.1 mA release until VOUT stays within 0.5 mV of its final value | at most 100 us | 72.56 us | fast esr=0.01 | extracted core | load_step | met |
| clamp_off_at_rest | source-gate voltage of the well clamp at rest, 10 mA, no ripple | at least -50 mV and at most 1 mV | 0.48 mV | fast vdd=2.5 | extracted core | well_rest | met |
| well_at_rest | pass n-well below VIN at rest, 10 mA, no ripple | at least -5 mV and at most 8 mV | 0.033 mV | tt vdd=2.5 | extracted core | well_rest | met |
| feedforward_k | well ripple over input ripple at 100 kHz, 10 mA | at least 1.15 and at most 1.4 | 1.216 | fast vdd=2.5 | extracted core | psrr | met |
| brownout_well_mismatch | forward bias of the pass n-well through the 3.3 to 1.0 to 3.3 V brown-out, 10 mA, over mismatch | at most 50 mV | 31.15 mV | slow sample 12 | extracted core | brownout | met |
| model_vout_nominal | nominal output from the model at 10 mA and the corner's input, (VREF + systematic offset) / beta | at least 1.1915 V and at most 1.2005 V | 1.199 V | tt | model | model | met |
| psrr_100k_model | supply rejection at 100 kHz from the model | at least 50 dB | 55.33 dB | slow | model | model | stretch, met |
| noise_model | output noise 10 Hz to 100 kHz from the model, built from .noise | at most 60 uVrms | 37.96 uVrms | fast | model | model | stretch, met |
| startup_time_input | time from the start of the 100 us input ramp until VOUT stays within 2 % of 1.20 V | none | 112.8 us | tt iload=0.0001 | extracted core | startup | printed |
| startup_time_vref | time from the VREF step until VOUT stays within 2 % of 1.20 V, input and bias present | none | 189.3 us | tt iload=0.0001 | extracted core | inrush_vref | printed |
| startup_time_bias | time from the IBIAS step until VOUT stays within 2 % of 1.20 V, input and reference present | none | 189.7 us | tt iload=0.0001 | extracted core | inrush_bias | printed |
| psrr_1meg | small-signal rejection at 1 MHz, 10 mA load | at least 45 dB | 46.32 dB | slow vdd=2.5 | extracted core | psrr | stretch, met |

The drawn cells, each from its own `signoff run signoff/CELL.toml` on the layout (DRC, LVS, extraction and its one row):

| cell | area | wiring | drc | lvs | its row | verdict |
|---|---|---|---|---|---|---|
| ldo_ea | 13346 um2 | 639 fF | pass | pass | ea_offset_low: -2.8076 mV; ea_offset_high: 3.558 mV | PASS |
| ldo_bff | 58036 um2 | 762 fF | pass | pass | bff_well_forward: 46.39885 mV | PASS |
| ldo_pass | 2378 um2 | 749 fF | pass | pass | pass_drop: 87.96259 mV | PASS |
| total | 73760 um2 |  |  |  |  |  |
<!-- results end -->

The main curves at typical (2.5 V, 27 C) with the three drawn cells extracted, from `make plots`:

| output against input | load step 0.1 to 10 mA | supply rejection, transistors and model |
|---|---|---|
| ![VOUT against VIN](doc/plots/vout_vs_vin.png) | ![load step](doc/plots/load_step.png) | ![PSRR](doc/plots/psrr_model.png) |

| line steps with the well | start-up with the well | output noise, model |
|---|---|---|
| ![line steps](doc/plots/line_well.png) | ![start-up](doc/plots/startup_well.png) | ![noise](doc/plots/noise.png) |

The drawn cells, from `make layout-plots`:

| ldo_ea | ldo_bff | ldo_pass |
|---|---|---|
| ![ldo_ea](doc/plots/layout_ldo_ea.png) | ![ldo_bff](doc/plots/layout_ldo_bff.png) | ![ldo_pass](doc/plots/layout_ldo_pass.png) |

## Getting started

The project needs the tools of this machine's image: ngspice 45, xschem,
Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, the
ihp-sg13g2 PDK in `$PDK_ROOT`, and `signoff`, the sign-off tool. From PyPI it
takes numpy, pytest, matplotlib and klayout, which both commands below install.
The layout recipe also runs `$PYTHON_EXE`, the image's Python with the klayout
module.

```
make typical    # netlists the cells and runs every regulator bench at typical, printing its figures
make test       # runs the project's own tests
make rules      # our own LU.b and wide-metal spacing measurement on each drawn cell
make plots      # the datasheet curves at typical, the model's among them
make psrr-sweep # the model's PSRR over line, load and corner against the transistors (about 4 minutes on 3 cores)
make psrr-injection # the regulator's PSRR at typical as drawn and with the injection disabled (about 1 minute)
```

`make typical` exits non-zero while a row it runs is missed (today the load
regulation and well start-up rows). The full sign-off is `make signoff`, which is
`signoff run signoff/ldo.toml`; each drawn cell also has its own configuration,
`signoff/ldo_ea.toml`, `signoff/ldo_bff.toml` and `signoff/ldo_pass.toml`, which
checks its DRC, LVS, extraction and its one row. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Today it reads `SIGNOFF OPEN`, because the rows in
`signoff/pending` are not met or not built. CI (`.ci/run`) builds everything
from source, measures the two rules, runs the sign-off of every configuration,
runs `make test` and prints the pending list.

## Where things are

| folder | contents |
|---|---|
| `cells/` | leaf-cell schematics drawn in xschem, with the reason for each size beside its device; the divider, a regular array, is typed out by `tools/schgen.py` (`make schematics`) |
| `cells/src/` | the divider's description |
| `spice/` | hand-written netlists above the leaf cells: `ldo_window`, `aarripple_ldo` |
| `layout/` | one Magic script per drawn cell, with shared drawing helpers in `layout/lib/`; GDS and extraction are written under `build/` |
| `benches/` | ngspice testbenches, one per figure group, and their shared fixture |
| `rtl/`, `tb/`, `flow/` | sequencer, its Icarus benches, its OpenROAD flow script |
| `model/` | the Python model, its block decks, its command bench, the PSRR sweep (`make psrr-sweep`) and the comparison with the injection disabled (`make psrr-injection`) |
| `ldo_tools/` | our own measurements (tone amplitude, Tian loop gain, phase margin) and plots |
| `tools/` | divider typer, datasheet typer, finger merger, rule measurement, layout pictures |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of our own code, test cases and planted faults |
| `doc/` | datasheet, design review, design failures |
