Design failures
===============

Each entry is a failure met while the first transistor-level cut was brought
up, with its cause and the fix. Figures come from ``signoff sim`` runs on the
schematic unless stated.

Stage-one gain too low for load regulation
------------------------------------------

The first error amplifier had a 2 uA tail, a 420 kOhm rhigh load (R1) and
0.5 um turn-round devices. Output moved 33 mV from 0.1 to 10 mA at tt, and the
crossover was 160 kHz at 10 mA. The short NMOS turn-round mirror shunted R1, so
the stage gain was near 7 instead of 30. We doubled the tail, made the pair
20/2 in weak inversion, lengthened the turn-round pair to 1 um and raised R1.
Load regulation was then 8.0 mV at tt.

Load regulation at 125 C
------------------------

With R1 in rhigh, load regulation was 19.8 mV at the fast corner against our own
6 mV row. rhigh loses about 20 % from 27 to 125 C, and the stage-two swing for
100:1 of load grows with temperature. Three attempts so far:

#. R1 moved to rppd, whose resistance is nearly flat over temperature: 14.0 mV
   at fast.
#. Tail raised from 4 to 6 uA: 11.6 mV at fast, 7.2 mV at tt, 5.4 mV at slow,
   with the worst phase margin 57.7 degrees. The tail is still 6 uA; after the
   resize for offset (below) the row reads 11.9 mV at fast, 7.1 mV at tt and
   5.0 mV at slow (``signoff run signoff/ldo.toml``).
#. Tail at 8 uA: 10.5 mV at fast and 6.6 mV at tt, but the quiescent current
   at 10 mA rose to 55 uA against the 60 uA limit, so it was not kept.

The row stays open. More gain without more current or a lower V1 pole needs
another structure, for example a turn-round current that tracks the load.

The row is now met and tightened to 2 mV: stage one's gain is shaped, high at
DC and R1's above a zero near 22 kHz (see the shaped stage one below).

Phase margin at slow and 10 mA
------------------------------

At ss and -40 C the crossover at 10 mA reached 0.95 MHz and the margin was
44.9 degrees with 10 mOhm ESR. The pass gate pole was the culprit: the 1:1000
mirror diode ran at 10 uA and had too little gm for 3.5 pF of gate. The mirror
ratio is now 1:500, which doubles its gm and leaves the loop gain unchanged
because stage two is in weak inversion. Shrinking the pull-down helper gave
another 2 degrees. With R1 in rppd and a 6 uA tail the worst margin was then
57.7 degrees; after the resize for offset (below) it is 51.8 degrees.

Operating point falls back to a transient
-----------------------------------------

At ss and -40 C, and in two mismatch samples at tt, Newton iteration failed
on the operating point and ngspice fell back to a transient one. The loop bench
then measured a regulator that had not started (VOUT at 0.48 V), and one line
sweep read 7 mV high. The comparators and the test-mode blocks leave nodes that
are floating with TM_EN low. The fixture now sets ``rshunt=1e12`` (1 pA/V, far
below any bias current) and ``itl1=500``, and no run falls back any more.

Pass n-well forward bias on the input ramps
-------------------------------------------

The planned cross-coupled well selector conducts only when VIN and VOUT differ
by a PMOS threshold. Three structures were tried on the startup bench, which
ramps VIN up and down in 100 us:

#. Well tied to VIN through RW, a comparator-driven PMOS to VOUT.
   On the ramp down RW pulled the well towards VIN while the VOUT switch lost
   its gate drive below 0.8 V: 291 mV at tt and 10 mA.
#. The VIN tie switched off by the inverted comparator output. The ramp down
   was clean (under 1 mV), but with VIN under a threshold no switch conducts on
   the ramp up: 254 mV at tt, 347 mV at slow.
#. As 2, plus a permanent 1.4 MOhm tie to VIN. 58.5 mV at tt, 59.6 mV at fast,
   67.7 mV at slow with 0.1 mA, 334 mV at slow with 10 mA (the selector cannot
   hold the well up to a VOUT falling under 0.8 V at -40 C).

A wider selector with a 700 kOhm tie made tt worse (86 mV), because the extra
well capacitance slowed the ramp up. With the third structure, a 1.0 MOhm tie
gave 52.5 mV on the ramp up but 79.4 mV at the end of the ramp down at tt and
10 mA, and a 700 kOhm tie 48.6 and 112.8 mV, so the tie trades one ramp
against the other and 1.4 MOhm is the best balance found. The third structure is kept and the row is
open. The same structure holds the well within 8 mV at 1.6 V with a 20 mV tone
and on a 1.6 to 1.8 V rise.

Feedforward injection too weak
------------------------------

With a 1/1 sensing PMOS at 0.2 uA the well moved 0.99 of the input ripple, so
the feedforward did nothing (57.1 dB at 100 kHz in a scratch AC run at tt, with
an ideal divider). A 4/1 device at 0.8 uA gave k = 1.07 and 59.6 dB in the same
run, and a 10/1 device overshot (k = 1.18, 55 dB).

Netlists from the wrong kit
---------------------------

The machine sets ``PDK=sky130A``, so the first ``make netlist`` ran xschem with
the other kit's rc file, which left every IHP device out as missing, and make
kept the broken files. The Makefile now sets the kit itself and deletes a target
whose recipe fails.

A soft start alone does not bound the in-rush
---------------------------------------------

The first in-rush fix was only an RC soft start (4 MOhm, 10 pF) on the
reference that the amplifier sees, reset while the bias is absent. The peak
input current stayed at 177 mA at tt when VREF stepped from 0 to 1.0 V
(inrush_vref in a scratch run). The NMOS input pair has no gain while FB is
under about 0.5 V, so the loop was open until the soft-started reference
reached that level, and then it pulled the gate to VSS with FB still at zero.
A ramped reference cannot help below the pair's input range.

The fix limits stage two instead. M2 and the helper return through SL to a
60 uA source from NB, so the 1:500 mirror holds the pass current near 30 mA,
and the soft start makes sure the loop has caught the output before the limit
lets go. Two ways of letting go were tried:

#. A wide NMOS from SL to VSS with its gate on FB (a fold-back). It let go
   while the loop was still open, at VOUT near 0.9 V, and the peak was 58.7 mA
   at tt. A longer device held on longer (39 mA) but dropped 30 to 45 mV at
   the dropout point, which lifted the gate to 0.118 to 0.135 V at fast,
   125 C, against the 0.1 V row.
#. The same wide bypass driven by a comparator of TAP_LIM (then 115/120 of
   VOUT, now 173/180) against VREF, so it lets go once VOUT passes 1.04 V. The peak is 26 to
   34 mA at the three corners and the gate at the dropout point moves by
   3 mV.

The review of this change then found that the bypass closed the limit off
within about a microsecond of VOUT passing 1.04 V. With VREF present all along
(the start-up ramp, a brown-out, a released short) the soft start is already
full, the loop is saturated against the limit, and letting go at once pulled
the gate to VSS: 145 mA at tt on the start-up bench, 309 mA after a 3.3 to
1.0 to 3.3 V brown-out and 170 mA after a short. The bypass gate now closes at
once but opens from a 60 nA source into 2 pF, about 25 mV/us, so VOUT reaches
regulation on the limited current before the bypass conducts. Every in-rush
row is now 24 to 33 mA at the three corners.

Window trip points over mismatch
--------------------------------

With 10/1 pairs and loads the trip points spread over 17 mV in 30 samples at
tt, against a 12 mV band. Larger pairs alone (30/3) left the spread at 8 mV,
because the 10/1 PMOS loads carried most of the offset. Scaling every matched
device to 42/4.2 cut the spread to 4 mV, but the larger latch became slow
enough on the bench's 0.25 mV/us ramp that its delay looked like 4 to 8 mV of
hysteresis and moved both trips up. The bias was raised from 2 to 8 uA and the
cross-coupled loads made equal to the diodes, and the trip rows then hold at
all three corners with 0.3 to 0.7 mV to spare on the upper WIN_LO limit.

Window blind at a starved input
-------------------------------

selftest_detect sags the input to 1.0 V for 12 us. After the amplifier was
resized and the in-rush limit added, VOUT fell only to 1.166 V in that time at
slow, against a WIN_LO edge near 1.167 V, so WIN_LO never rose. At a 1.0 V
input the comparator has no headroom: its loads cannot carry the tail, P1 and
P2 sit together near 0.19 V, and with MB equal to MQ the output stage rested
in window. MB is now half of MQ, so a comparator with equal P1 and P2 reads
out of window, as one without bias already did. WIN_LO then rises as soon as
the input sags.

The lean moved each window edge by about 0.4 mV towards out of window, and
the upper WIN_LO row, which had 0.24 mV to spare, failed at fast sample 25
(1.1701 V). MB at three quarters of MQ held that row with 0.09 mV to spare,
too little to keep. Fewer cross-coupled loads (40 against 42 um) cut the apparent
hysteresis to 1 mV but left the WIN_LO edge where it was, and failed the
hysteresis row at slow. The edges lay 2 to 3 mV above their taps' crossings
(the latch's delay on the ramp), with taps at 97 and 103 of 120 units. The
divider now has 180 units of 1.33 kOhm, the same 240 kOhm, with FB at 150,
TAP_HI at 146 and TAP_LO at 155, so each tap sits about 2 mV below its edge's
target. Over 30 samples at each corner the edges are now 1.2321 to 1.2372 V
and 1.1614 to 1.1649 V (``signoff sim signoff/ldo.toml window --samples 30``
at tt, slow and fast).

Extracted pass device slowed every bench
----------------------------------------

The drawn pass device extracts as 150 separate fingers, and the well bench at
tt took 111 s instead of 15 s. ``tools/merge_fingers.py`` now merges parallel
fingers of the capacitance-only extraction into one device with their widths,
fingers and junctions summed, and the regulator simulates that netlist.

Metal3 spacing beside the pass straps
-------------------------------------

Our own rule script found the pass device's M3 gate lines 0.23 um from the
4.45 um source straps over a 33.8 um run, under the 0.24 um that the wide-line
rule asks. The kit's deck, as ``signoff run`` calls it, did not report it. The
straps now stop 0.25 um short of the gate lines.

Well tie on fast input edges and without bias
---------------------------------------------

The tie was rebuilt for 1 V/us input edges and for a bias lost before the
input falls. The attempts, on the driver's own bench (tone, then 1 V steps in
1 us) unless stated:

#. A comparator of VIN against the well driving a clamp PMOS directly:
   62.5 mV at tt and slow. The clamp turned on 140 ns late on the down-steps,
   where CC drags the well below VIN.
#. A diode on the clamp gate: 114 mV, because the clamp was then only a mirror
   of the 0.5 uA tail.
#. The diode in series, so that the clamp gate idles just below its threshold:
   50 mV, and 32 mV with a 1 uA tail and a 1.5 mirror ratio.
#. The old selector replaced by a bias-free cross pair: 61 mV on
   startup_nobias at tt, because the clamp's own gate leaked the well towards
   VIN once VOUT led. MCU now holds the clamp off whenever VOUT leads.
#. The selector biased from VOUT and a fallback clamp tail from VIN, so both
   live without IBIAS: 49 to 51 mV at slow, 10 mA on the schematic, but 91 to
   110 mV extracted, because SELG fell too slowly at -40 C with VOUT near
   0.7 V. Doubling MNCB gave 29.6 mV extracted. Gating MCU from CLS or
   diode-connecting it also met the row, but the regulator's operating point
   then failed at some supplies and fell back to a transient one, so both were
   dropped.
#. The clamp comparator's built-in offset cut from about 15 to 8 mV (mirror
   ratio 1.25): line_step at slow, extracted, from 46.9 to 37.8 mV.

The kit's cap_cmim is at most 30 um a side, so CF and CC are split into equal
units, and its device procedures draw M1.b and M2.b faults at 0.3 um widths
with source and drain vias on small devices, so the driver's script draws its
own vias. Magic writes rhigh like rppd, so the layout recipe must name the
cells that hold rhigh for tools/gds_markers.py to add nSD, or LVS reads them
as rppd.

The start-up row stays open. On the ramp up nothing conducts from VIN to the
well while VIN is under one PMOS threshold (0.3 to 0.6 V). The attempts on
this tie recorded here, on the startup bench:

#. The old permanent 1.4 MOhm tie kept beside it: 56.8 mV at tt and 51.7 mV
   at slow, but it pulled the well to a falling VIN once the bias was gone
   (112 mV at tt and 332 mV at slow on startup_nobias), so it was not kept.
#. CW from the well to VIN without MCW (below): 45.6 mV at tt and 47.1 mV at
   slow, but 108 mV at slow at the end of the ramp down.
#. CW behind MCW, the design today: 54.4 mV at fast, 193 mV at tt and 280 mV
   at slow, all on the ramp up (``signoff run signoff/ldo.toml``).

Faults the review of the new tie found
--------------------------------------

A review that tried to break the tie with short runs found four faults. The
fixes, each on the drawn and extracted driver in the regulator:

* **Selector bias dragged below ground.** On a 2.3 V/us fall the well couples
  the selector bias NS below ground through a few fF, and the 0.14 uA tails
  from VOUT took about 0.35 us to recover, so NW followed VIN under VOUT
  (134 mV at slow). Tails from IBIAS beside them (MNBA, MNBB) fixed it.
* **Clamp conducting the wrong way.** At VIN near 1.0 V (slow) the clamp
  comparator has no headroom and CLG sits a threshold below VIN, so once NW
  was above VIN the clamp pulled it down to VIN. MPX is now fed from NW, which
  moves the clamp's off level with the well.
* **Rising crossing.** As VIN passes a sagging VOUT, MSEL holds NW to VOUT
  until SELG rises about 50 ns later. CW, about 4.7 pF from NW to VIN, carries
  the well over that edge, and MSEL is 8 um (16 um fought the clamp). CW is cut
  off by MCW below one threshold of VIN, because at the end of the ramp down,
  with VOUT also under a threshold, a permanent CW dragged NW to VIN (108 mV at
  slow). A permanent CW did meet the start-up row at tt (45.6 mV) and slow
  (47.1 mV), the second attempt on that row listed above.
* **Well sag under the in-rush limit.** The 2/0.4 clamp could not carry the
  pass device's well current at 30 mA and 3.3 V (57 mV at fast). It is now
  20/0.4.

Clamp and selector latched VOUT up to VIN
-----------------------------------------

With those fixes the whole self-test failed at tt and fast: its operating
point, at light load, had VOUT at 2.47 V with VIN at 2.5 V. The selector's
bias from VOUT (MSO) grows with VOUT, its tail on SELG is twice the one on CX,
so with VOUT within about 30 mV of VIN the selector picked VOUT, MSEL joined
NW to VOUT, and the clamp, seeing NW under VIN, fed VOUT from VIN through the
well. A weaker tail ratio (1.25) moved the latch but did not remove it, and
swapping the ratio broke the brown-out (56 mV at tt, 90 mV at slow). MCK, a
weak PMOS that holds the clamp off while SELG picks VOUT, breaks the loop: the
self-test passes at every corner and the regulator's well rows stay met. It
costs the driver's own brown-out at fast, 59.5 mV against 50 (38.8 mV
without it). A 0.5/4 MCK left the latch in place.

Rising crossing held back by a slow selector
--------------------------------------------

On the driver's own brown-out, VIN climbs from 1.0 to 3.3 V in 1 us and passes
VOUT at 2.3 V/us. Until SELG rises, MSEL holds NW at VOUT and MCK holds the
clamp off, so NW lagged VIN by 59.5 mV at fast. SELG took about 50 ns to rise
because MCB, 2/1, gave only a few uA to the 60 fF on SELG. The attempts, each
on the extracted driver at fast with its netlist edited by hand:

#. The IBIAS tails MNBA and MNBB doubled: 60.3 mV. MCA's diode sat lower with
   them and MCB gained nothing.
#. 50 fF from VIN to SELG, to kick it up on a rising edge: 70.2 mV.
#. MSEL halved, so that CW carries NW further against it: 40.3 mV, but MSEL
   then has less in hand against CW on the falling edge.
#. MCA and MCB at 8/1: 40.8 mV. The wider MCB lifts SELG within tens of ns,
   and the comparator's offset is unchanged since MCA scales with it. This is
   the design now: drawn and extracted, the row reads 30.4 mV at tt, 33.8 mV
   at slow and 41.4 mV at fast (``signoff run signoff/ldo_bff.toml``).

Amplifier offset over mismatch
------------------------------

The drawn amplifier first missed its locked offset row (6.98 mV at tt and
8.55 mV at fast over 30 samples, limit 6.7 mV). It had +1.5 mV built in at the
1 mA point, because the turn-round diode matched stage two's density at 6 uA,
and sigma near 2.5 mV. Splitting the mismatch by device group showed the
turn-round mirror, deep in weak inversion, giving as much as the pair. The pair
went to 80/2, the loads to W/L 4 and the turn-round to 240/1 at stage two's
density at 2 uA: sigma is now 1.1 mV and the row holds at every corner.

* The wider pair lifted the tail by about 60 mV, so at VIN near 1.3 V the pair
  stopped steering and the gate rose to 0.36 V at the dropout point (fast,
  125 C). Loads at W/L 4 lift DA about 50 mV and the gate is back at 0.03 V.
* The extra capacitance at V1 cut the phase margin at slow to 36 degrees. R1
  went from 960 to 600 kOhm to lift the V1 pole: 53.8 degrees on the
  schematic, 51.9 with all three cells extracted (51.8 since the selector change). Longer loads cost 3 to 6
  degrees more and were dropped.
* The lower stage gain costs supply rejection: 48 to 50 dB at 100 kHz at the
  three corners, against about 60 dB with the first amplifier.

Fallback operating point too short
----------------------------------

With the soft start and the in-rush limit in place, Newton failed on some
operating points at slow, and ngspice's fallback transient operating point,
10 us by default, stopped while the output was still starting. A line sweep
at slow read 0.815 V at 1.65 V and 10 mA, and two mismatch samples gave no
figure at all. The fixture now runs that fallback for 1 ms. The pass well's
junction was first added as the kit's ddnwpsub diode, which stalled that
fallback at slow (timestep too small), so it is now a 0.2 pF capacitor.

Drawn schematics that netlisted differently
-------------------------------------------

When the leaf cells were first drawn in xschem, a net drawn with wires alone
came out as ``net1`` in the netlist, because a ``lab=`` attribute on a wire
does not name a net. Every internal net now carries a ``lab_wire`` label, and
each drawn cell's netlist was compared with the typed-out one, instance by
instance and net by net, before the typed-out descriptions were removed.

The test of junction areas first passed a wrong ``as``: ``pytest.approx``
adds an absolute tolerance of 1e-12, which is the size of a junction area in
square metres. The test now compares with a relative tolerance only, and a
schematic with one wrong area fails it.

Model missing the paths through the amplifier's inputs
------------------------------------------------------

The first model had four supply paths (the mirror, gds, the well and the
amplifier's own supply) and read 61.6 dB at 100 kHz against 49.2 dB on
transistors. VIN also reaches VREF_SS through the input pair against the soft
start's 4 MOhm and 10 pF, which lets it through from about 1 kHz. A deck of the
soft start with the amplifier as its load added that path. The model was then
still 7 to 10 dB off above 300 kHz, because FB follows VIN the same way against
the divider and the window comparators on its taps. With the amplifier and
the window as the divider deck's loads the gap at 1 MHz fell from 10 dB to
0.3 dB.

In the mismatch deck the corner header's ``.option seed=1`` reseeded every
reload of the kit's mismatch libraries, so all samples came out alike. The
deck now drops that option and seeds once, and the bench fails if every sample
is equal.

Feedforward defeated by the well clamp
--------------------------------------

The model bench gives the body feedforward a share of -0.015 to -0.005 dB at
100 kHz, with the well following VIN within 0.2 %. The clamp comparator's
mirror leg MPX is fed from NW, so that the clamp stays off while NW is above
VIN, and draws 1.2 uA there. The 140 kOhm tie to VIN cannot carry that, so the
clamp MCL conducts at its trip point in steady state (NW 3.9 mV under VIN at
tt) and its loop holds the well to VIN well past 100 kHz. With MCL's gate tied
to VIN, k at 100 kHz rises to 1.04 but the well sits 113 mV under VIN at DC.
The clamp is now driven so that it rests off, as the next section describes.

Soft-start capacitor larger than the kit's cell
-----------------------------------------------

CSS was drawn as one cap_cmim of 82 by 82 um (10 pF). The kit's cell stops at
8 pF, and our layouts keep a cap_cmim under 30 um a side, so the soft start
could not have been drawn as netlisted. CSS is now eight 29 by 29 um units in
parallel (CSS1 to CSS8). Their area is the same within 0.1 %, and the extra
edge capacitance adds 0.3 %. At tt the psrr bench read 49.19 dB against 49.17
dB before, the start-up times on the input ramp did not move, and the time to
settle after a late VREF grew by 0.6 us out of 190 us.

Start-up time lost the in-rush figures at slow
----------------------------------------------

The first start-up time measure looked for VOUT's last entry into the 2 % band
within the in-rush benches' 300 us after a late VREF or IBIAS. At slow VOUT was
still at 1.172 V at that point, the measure found nothing, and because signoff
voids a run whose failed measure other lines use, the in-rush peaks of the same
runs were lost too. The two benches now run 800 us past the late arrival (VOUT
settles after 302 to 316 us at slow), the in-rush peak keeps its 300 us window,
and the time's measures are listed in the benches' ``may_fail``, so a missing
time can no longer take the in-rush figures with it.
Cascode bias from a fixed level
-------------------------------

The cascodes on the input pair (MCA, MCB, 20/1) first took their gate from a
0.5/16 NMOS diode to VSS at 0.5 uA. It sat at 1.31, 1.26 and 1.21 V at slow, tt
and fast. At fast the pair's own saturation margin was -15 mV, because TAIL
sits at 0.45 V and the pair's vdsat at 125 C is 143 mV, so the gate must be at
1.28 V or more there. At slow DA is only 0.64 V, which caps the gate near
1.34 V. A diode falls by about 0.1 V from slow to fast, and an rppd level would
need 2.5 MOhm, so neither fits that window. VCAS now sits one strongly
inverted diode (MKD, 0.5/4) above TAIL, fed with 0.5 uA from the PC diode, and
that current returns through MTAIL. The least margin in the amplifier is then
101, 119 and 128 mV at slow, tt and fast (ea_headroom on the schematic), and
it follows the pair through the soft start.

Shaped stage one and the light-load loop
----------------------------------------

R1 now ends on CZ instead of DN, so at DC V1 sees only MN2 and MPA2 and above
the zero the gain falls back to R1's. These attempts were made in hand runs of
the loop testbench on the schematic before the one kept:

#. R1 at 600 kOhm with 2.7 pF (a zero near 100 kHz) and MN2 at 120/2: 49 dB at
   DC, but 47.6 degrees at slow, 3.3 V and 10 mA. The doublet cost 3 degrees
   and the higher gain at V1 the rest.
#. R1 at 450 kOhm lifted that point to 62.1 degrees without the capacitor.
   With 8.1 pF the doublet then sat on the light-load crossover, and the margin
   at fast, 0.1 mA was 39.5 degrees at 42 kHz.
#. MN2 back at 240/1 (42 dB at DC, so a narrower doublet), the stage-two floor
   at 2 uA, which lifts the light-load crossover to 50 to 160 kHz, and 16.2 pF,
   a zero near 22 kHz.

The third is the design. Load regulation is 0.84, 0.94 and 1.21 mV at slow, tt
and fast (line_load), and 1.81 mV at fast once the clamps below leak into R1's
branch at 125 C. PSRR at 100 kHz rose from 49 to 59 dB with the cascodes.

Start-up overshoot from the shaped stage one
--------------------------------------------

With CZ in place the output overshot on the 100 us input ramp and, at 0.1 mA,
stayed high for good: 1.255 V at tt and 1.229 V at slow 100 us after the ramp,
against 1.224 V (startup). In dropout V1 rails to VIN and RZ follows it through
R1, so when the loop takes over, V1 can only come down once FB has passed
VREF by RZ's excess over R1's gain, about 18 mV at FB. With 0.1 mA the output
has no way down. Clamps on RZ were tried at tt, 0.1 mA:

#. an hv PMOS from RZ to VSS, gate at VSS: 1.232 V;
#. an hv PMOS clamp on V1 itself: 1.213 V, but V1 must still rise in dropout
   for the dropout_gate row, so it was not kept;
#. hv NMOS diodes both ways between RZ and DN: 1.224 V at slow;
#. thin-oxide NMOS diodes both ways between RZ and DN, 0.5/1: 1.210 V, but
   their leakage at 125 C cost 3 dB of gain at DC and load regulation read
   2.33 mV at fast.

The design uses the last with 0.5/5 devices (MQU, MQD): 1.214 V at slow and tt
and 1.211 V at fast, overshoot 1.47 % at most, load regulation 1.81 mV at fast.
RZ stays under 1.2 V in the start-up runs. It does not everywhere: on an
output short at ss, -40 C and 3.3 V it sits at 1.40 V for the whole short,
and at 1.385 V on the brown-out at slow, above the thin oxide's 1.2 V rating
(under the model's 1.6 V ceiling). That is open (R41 in the design review).

Slow recovery after a load release
----------------------------------

The doublet leaves a tail on a 10 to 0.1 mA release. The output takes 35.6,
56.7 and 73.2 us at slow, tt and fast to stay within 0.5 mV of its final value
(load_step on the schematic), against 14.7 us at tt before the stage was
shaped. At 0.1 mA the loop gain is only 10 to 25 dB across the doublet, so
the tail closes slowly and rings once. Two attempts at tt did not pay: 8.1 pF
instead of 16.2 pF (48.9 us) and a 3.2 uA floor (51.1 us, and 2.5 uA more
quiescent current). Our own row bounds the recovery at 100 us.

Clamp at rest and the clamp's driver
------------------------------------

The comparator now runs from VIN alone. MPX moved from NW to VIN, MPD went,
and the comparator's output CLP drives a PMOS stage (MCI) and an NMOS pull-down
(MCD) on the clamp gate CLG, which a weak PMOS (MCR) holds at VIN. At rest MCD
is off, so nothing flows through MCR and CLG sits at VIN. The figures below come
from scratch copies of the regulator's decks as ``signoff sim`` wrote them, with
the driver's netlist swapped in and ldo_ea and ldo_pass extracted, unless
stated. The attempts:

#. MCR fed from NW instead of VIN. Once MCD conducted, MCR drew current from
   the well, which pulled NW further down and held the comparator tripped. The
   well sat 21 mV under VIN at tt with the clamp conducting, and k was 0.997.
#. MCR from VIN, with the 140 kOhm tie. The clamp rested off (3 uV on its gate)
   and k rose to 1.10, 1.17 and 1.04 at tt, slow and fast, but with 4 degrees
   of phase, because the tie's 7 uS was as large as the well's admittance at
   100 kHz. RW went to 1.1 MOhm, which left the well 5.5 mV under VIN at fast
   from its junction leakage (``well_rest``), and is now 220 kOhm (below).
#. Pair and mirror at 36 um2 (2.5/14 and 12/3). Three sigma of the trip point
   fell to 4 mV, but the comparator was slow: 90 mV on the line steps and
   75 mV on the brown-out at slow. A 6/6 pair with 8/2 loads gave 35.4 and
   44.5 mV, and 65 mV on the output short at tt. The pair is now 8/4.5 with
   4/1 loads and a 3 uA tail (MNT2 added), which gives 43 mV on the short.
#. Without MCE the comparator, which has no headroom near 1 V, tripped during
   the brown-out and tied NW to a VIN under VOUT (44.5 mV at slow). MCE now
   lets the clamp fire only while the selector picks VIN.
#. After a rising step GF needs tens of microseconds to follow VIN, so MF ran
   far above its 0.4 uA and DF stayed near VIN. The relaxing DF pulled NW down
   to the comparator's trip point, and the next falling edge began 14 to
   25 mV into the budget (42.7 mV on the line steps at slow). MFC caps MF's
   current. A cap at four times (8/1 at 0.4 uA) degenerated MF so much that k
   fell to 1.06, and a longer MDF restores the gain (below).
#. An rhigh load in place of MDF gave k from 1.04 at fast to 1.86 at slow,
   since a weak-inversion gm and rhigh both rise as the temperature falls. The
   diode load tracks MF, so it stays.
#. CG, 1 pF from CLG to VSS, made CLG lag a rising VIN through MCR and kept
   the clamp on for a while after it fired. The line steps at slow fell from
   41.6 to 16.9 mV with it. It is gone again (below).
#. With CG and a 0.5 um MCD the transient operating point failed (well_rest at
   tt and iq at 3.3 V, every cell from its schematic). A 1 um MCD cured both.
#. Drawn with the comparator, its driver and the injection in a block of their
   own on the right, the brown-out at fast read 60.1 mV against 43.7 mV on the
   schematic. Dropping SELG's wiring capacitance alone in the extracted netlist
   brought it to 49.7 mV, because the rising crossing waits for SELG. MCK went
   for a while, since MCE holds the pull-down off while the selector picks
   VOUT, MCE moved into the main NMOS row beside the selector, and MPY moved
   beside MPX, which left 53.2 mV. MSEL at half its width (4 um) gave 46.5 mV,
   since SELG rises sooner and CW then carries NW over the crossing. A 20 to
   50 fF kick from SELG into CLX made it worse (58.4 and 63.2 mV), as it loads
   SELG.
#. The output short then read 69 mV at tt and 63 mV at fast. As the short
   begins, the loop pulls the pass gate down by 1.5 V within 100 ns, and the
   pass device's gate couples that into NW faster than the comparator answers.
   Without the wiring capacitance of CLP and CLY the figure fell to 48 mV, and
   with CW doubled to 9.4 pF it fell to 42.6 mV at tt. The larger CW dilutes
   the injection (k 1.16), so CC grew from 2.4 to 3.6 pF and MF and MDF now
   run at 0.8 uA, which also halves DF's impedance and the injection's phase.
   MFC is 20/1 for the same cap of five times. The third tail unit is 0.9 uA
   so the driver stays within 1 uA of added current. In the extracted netlist
   with these changes made by hand, k is 1.29, 1.32 and 1.26 at tt, slow and
   fast, the brown-out 31, 35 and 35 mV, the line steps at slow 20 mV, and the
   short 42.4 mV at tt but 55.2 mV at fast. With CLP's and CLY's wiring taken
   out the short at fast reads 34 mV, so the comparator's block is drawn again
   with the pair beside its mirror, CLP and CLY on short lines above the
   devices. The short then read 41.5 and 44.4 mV at tt and fast.
#. After the 100 us input ramp GF lags VIN by 0.65 V, and with the cap at five
   times DF relaxed by 0.6 V over 100 us. Through CC that drew about 20 nA
   from NW, 20 mV across the 1.1 MOhm tie, so the clamp fired every few
   microseconds at rest, and one of those edges stopped startup_nobias at tt
   and 0.1 mA with a time step too small in the soft start. The tie is now
   220 kOhm and MFC caps MF at twice its 0.8 uA, so NW stays within 5 mV of
   VIN after the ramp and the clamp rests off. MDF is 36 um long to restore
   k. The stronger tie let the well sit closer to VIN before an output short,
   and the short at fast rose to 49.9 mV (44.5 mV with the 1.1 MOhm tie). A
   mirror ratio of 1.125 in place of 1.15 trips the comparator 2 mV sooner and
   brings it to 46.1 mV, with the trip point 8.4 mV under VIN at slow and
   2.5 V, 9.0 mV at tt and 10.8 mV at fast and 3.3 V. A weaker MCD or a
   smaller CG changed the short by under 2 mV.
#. The driver's own bench then failed at slow, 100.2 mV in its brown-out. Its
   VOUT is held at 1.2 V, and as VIN fell through 1.3 V the comparator, out of
   headroom, fired with NW above VIN. When VIN passed under VOUT, MCE took the
   pull-down off, but CG held the clamp's gate low and MCR, at 1 V on its gate,
   could not lift it. MCK, 2/0.4 from NW to CLG and gated by SELG, now pulls
   the gate up as soon as the selector picks VOUT (76.4 mV). CG out gave
   52.7 mV, and MSEL back at 8 um, which takes the well back to VOUT sooner,
   40.1 mV. MCK four times wider gave 80.1 mV, as it loads SELG.
#. Without CG, the start-up bench at tt and 0.1 mA stopped with a time step
   too small at 88 us, and iq at 3.3 V and 0.1 mA lost its operating point,
   both while the clamp fired on the supply ramp. MCD at 1/1 in place of 2/1
   softens that edge, and both ran through in those two decks. In the
   regulator's iq run that followed, the point at 3.3 V and 10 mA lost its
   operating point instead, and the start-up row at slow rose from 271 to
   295 mV, over the 280 mV it read before this driver. The start-up row stays
   out of reach with its new figure. The lost operating points are mended in
   the loop bench instead (below).

The clamp's turn-on budget on 1 V/us edges at slow is not closed. In a scratch
deck of the driver alone, with the well ramped down against VIN at 1 V/us, the
trip offset was 10.2 mV at 2.5 V with the 1.15 mirror and is 8.4 mV now,
three sigma over 20 mismatch samples is 6.1 mV, and the clamp's gate reaches
its threshold 32 ns after the trip point, which adds 32 mV. The regulator's
own edges are gentler, because the well follows VIN through CW and the pass
device's source junction, and every well row holds on the extracted driver
(the results in the datasheet). A faster first stage needs more than the 1 uA
that the quiescent budget leaves.

At 1.6 V, ss and -40 C the comparator has no headroom and rests tripped. The
clamp then ties the well to VIN and the feedforward does nothing at that
point. The supply rejection row runs at 2.5 V, where it rests off.

The injection's phase at 100 kHz is -2 to -8.6 degrees (fast and slow),
because CC loads DF, whose impedance is MDF's 1/gm.

Model decks lost their operating point
--------------------------------------

After the amplifier got its cascodes and the shaped stage one, the model bench
stopped at tt on a singular matrix in the reference deck (at DN and MPB2's
gate). The block decks ran the amplifier open loop, with FB held at the value
that a sweep of FB had found for the pass current. With 42 dB of stage-one
gain at DC that value was too coarse, and the reference deck's own VREF_SS,
50 uV under the reference, already put the pass current at 8.7 mA instead of
10 mA. Each deck also started Newton from zero and reached its operating point
only through gmin stepping, and one of its steps met the singular matrix.

Every deck that holds the amplifier now closes the loop at DC through the real
divider and the load, so FB and VOUT are the circuit's own, and 1 MF on VOUT
and on the divider's tap holds both still for the AC and noise runs. The core's
DC comes from a sweep of VIN at each load in one deck, and the other decks
start Newton from that sweep's node voltages (a ``.nodeset``), so no gmin
stepping runs in them. Each deck must land within 2 mV of the sweep's VOUT.
The whole regulator's deck, which the bench runs beside the model, found no
operating point at slow, 3.3 V and 10 mA in the PSRR sweep, even through the
fixture's transient fallback. It now starts from the same node voltages and
the well's level from the driver's deck, and converges through gmin stepping.
Before the nodeset, the divider-tap fault at slow still met a singular matrix
in gmin stepping in one of the 30 mismatch samples.

Model fits that missed their blocks
-----------------------------------

Once the bench ran again, two fits were off by 46 dB (VIN into VREF_SS) and
11 dB (the amplifier's own supply path), yet the bench printed its figures.
With the cascode VREF_SS follows VIN through capacitance alone, a zero near
DC, and V1's supply path carries stage one's doublet. They are now fitted
with two zeros and three poles and with three of each, and a fit that misses
its block by more than 1 dB fails the bench.

The new driver's k has a dip and a hump near a few kHz. Its fit settled at
1.1 dB after eight iterations at tt and at 1.2 dB for good at slow, 2.5 V. The
iterations now run until the coefficients settle, and a fit that is not
within 0.05 dB is tried again with one spare pole and with a spare zero and
pole, and the best is kept. That gives 0.003 dB for k at slow, and 0.04 dB for
V1's supply path at tt, 3.3 V and 10 mA, which the PSRR sweep found at 1.3 dB.
The bound was 0.5 dB at first, but with the driver's 220 kOhm tie k's least
fit at tt was 0.47 dB off, 1.6 % on k at 100 kHz. Since the well path carries
k - 1, that moved the model's PSRR by 1.5 dB and the feedforward's share from
6.5 to 5.0 dB.

Mismatch samples that changed from run to run
---------------------------------------------

The first sample of the mismatch deck was the draw made while ngspice read
the deck, before ``setseed``, so it changed from run to run and with it the
output's sigma (1.28 and 1.42 mV in two runs at tt). Every sample is now drawn
after the seed is set.

Stale extraction after a failed LVS
-----------------------------------

When the driver's schematic changed ahead of its layout, ``make all`` stopped
at the LVS match, but the old driver's extraction stayed in ``build/merged``,
where the regulator benches would have simulated it. The rule now removes the
merged netlist before it extracts.

Feedforward's share at typical
------------------------------

With the clamp at rest off and the input pair cascoded, the model gives the
feedforward 6.6 dB at tt, 7.4 dB at slow and 6.8 dB at fast (2.5 V, 10 mA,
extracted core), against our own 10 dB at tt. The paths that the well must
cancel shrank once the cascode was in, so the cancelling k fell to 1.17 at
-4.9 degrees, while the injection gives k near 1.28. Note that k - 1 has to
lag by about 31 degrees to cancel them (1.17 at -4.9 degrees is 0.165 - j0.101
above 1), and the injection lags by only a few degrees, so a smaller k alone
does not help much. Three what-if runs at tt on the schematic
(``signoff sim signoff/ldo.toml psrr model --corner tt --schematic`` with the
driver's netlist edited by hand):

#. CC from six to four units (2.4 pF): k 1.25, share 6.1 dB against 3.6 dB
   with six units on the same schematic run.
#. CC at two units (1.2 pF): k 1.15, close to the cancelling magnitude, but
   the share fell to 5.0 dB, because the phase is still wrong.
#. 2.4 and 4.8 pF from DF to VSS, to lag the injection: the capacitor took
   the magnitude instead (k 1.07 and 0.97, share 1.3 and -2.1 dB).

The driver is kept as drawn. Closing the row needs a lag of about 30 degrees
at 100 kHz in the injection with its gain held, for example a pole in MF's
current ahead of MDF rather than at DF, which loads CC.
With the trip point 8.4 mV under VIN at slow, the well's dip on a 20 mV tone
(6 mV with k at 1.31) leaves about one sigma of the comparator's mismatch, so
in some parts the clamp will touch the bottom of a large tone at slow. It
clips the well there, which is safe and costs some of the feedforward.

The well rows with the driver drawn and extracted, from ``signoff sim
signoff/ldo.toml BENCH --corner tt,slow,fast --samples 0 -j 2`` (psrr and
well_rest at 2.5 V), and ``signoff run signoff/ldo_bff.toml`` for the
driver's own bench:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - k at 100 kHz (psrr)
     - 1.277
     - 1.308
     - 1.215
   * - rejection at 100 kHz, tone (psrr)
     - 53.3 dB
     - 53.9 dB
     - 52.2 dB
   * - well in the tone (psrr)
     - 5.9 mV
     - 7.0 mV
     - 5.5 mV
   * - clamp source-gate voltage at rest (well_rest)
     - 0.002 mV
     - 0.003 mV
     - 0.48 mV
   * - well below VIN at rest (well_rest)
     - 0.03 mV
     - 0.08 mV
     - 1.17 mV
   * - tone at 1.6 V, rise to 1.8 V (well)
     - 4.8, 8.7 mV
     - 0.03, 7.1 mV
     - 5.8, 10.0 mV
   * - line steps (line_step)
     - 27.7 mV
     - 28.2 mV
     - 23.7 mV
   * - brown-out (brownout)
     - 30.3 mV
     - 26.3 mV
     - 39.8 mV
   * - output short (short)
     - 40.9 mV
     - 2.0 mV
     - 41.8 mV
   * - bias cut on the ramp down, 0.1 and 10 mA (startup_nobias)
     - 14.2, 27.1 mV
     - 18.3, 36.3 mV
     - 12.1, 11.8 mV
   * - start-up ramps (startup)
     - 206 mV
     - 295 mV
     - 74 mV
   * - driver's own bench (bff)
     - 22.2 mV
     - 40.7 mV
     - 25.6 mV

Over 30 mismatch samples at slow the brown-out reads 24.6 to 31.8 mV
(``signoff sim signoff/ldo.toml brownout --corner slow --samples 30 -j 2``).

Operating point lost at ss, 3.3 V and 10 mA
-------------------------------------------

With the new driver the loop bench found no operating point at slow, 3.3 V
and 10 mA at 100 mOhm ESR: Newton, gmin and source stepping failed, and the
fixture's transient fallback stopped at once with a time step too small. The
schematic of the same point converged. A run by hand of the failing deck gave
these results:

#. A ``.nodeset`` with the well, the clamp's gate and SELG at VIN and VOUT at
   1.2 V: it converged at 100 mOhm but failed at 10 mOhm.
#. The supplies ramped over 10 us in the fallback: it converged, but to a
   state whose loop gain had the wrong sign at 1 Hz.
#. The fallback's first step cut from 1 us to 100 ns: it converged at
   100 mOhm and failed at 10 mOhm; at 20 ns both ends converged, with the
   margins the schematic gives (60.2 and 82.1 degrees).

The loop bench now starts the fallback with 20 ns steps. In the fixture,
for every bench, the same change made each slow line_load sample run for about
ten minutes instead of seconds, so it stays in the loop bench alone. This mends
the simulation, not the circuit: the clamp's driver has no capacitor on its gate
any more (CG went), so its edges are fast wherever it fires from a cold
start, and the start-up benches lean on the same fallback.

Since then the fixture starts the fallback with 20 ns steps for every bench
(see the next section). In the sign-off run after the window comparators were
mended, the loop bench's first ac run at slow, 3.3 V, 10 mA and 10 mOhm still
ended at NaN with 20 ns steps, while hand runs of the same deck with 5, 10 and
50 ns first steps found that run's point (with 50 ns the second ac run then
ended at NaN). The fallback's outcome turns on its first step here. The
loop bench now starts the fallback with 10 ns steps, which found both of that
deck's points in a hand run (11 min), and runs an ac run that leaves no plot
once more with 5 ns first steps; the test-mode loop bench keeps the fixture's
20 ns and retries with 10 ns. A run that fails twice still leaves no figure.

Well tie in weak inversion at 1.6 V in the cold
-----------------------------------------------

With the revised amplifier and driver, ``signoff run signoff/ldo.toml`` (in
``.ci/run`` on commit 360de41) gave no value for the output rows in 7 of 30
line_load mismatch samples at slow, and none for psrr_range at slow: each DC
sweep stopped between 1.70 and 1.75 V at 0.1 mA, and one cold operating point
at 3.3 V and 10 mA was not found. The revision was taken out for a time
(commit 2f1d60b) and put back once the cause below was found.

Cause. MXA, the DC tie from VIN to the well, had its gate on VOUT. At 1.6 to
1.8 V its source-gate voltage is only 0.4 to 0.6 V, under an hv PMOS threshold
at ss and -40 C, so the tie was in weak inversion and the well floated onto
the clamp comparator's trip. In slow sample 13 a transient of the regulator
with VIN ramped from 1.70 to 1.80 V over 1 ms (scratch deck from that sample's
folder) showed the clamp firing and letting go every 31 to 41 us between
1.715 and 1.775 V: the well swung 2.7 mV under to 1.2 mV over VIN and the
clamp's gate rail to rail. A clamp that oscillates at rest has no operating
point for Newton to find, and the same well would carry the oscillation as a
spur on the output.

Fix. MXA's gate is now XG, SELG inverted by a small inverter (MXP 1/0.4 in
the well beside MXA, MXN 1/1), so the tie is on whenever the selector picks
VIN, and off once VIN falls under VOUT as before. In the same sample the sweep
then ran through, with the clamp's gate at VIN from 1.8 V up and the well 8 to
78 uV under VIN, and the sample ran in 20 s where it had failed after four
minutes. At 1.6 V the clamp of that sample still rests on, now steadily, with
the well held at VIN: its comparator's offset there exceeds the designed
trip (R46 in the design review).

The tie was not the whole cause. With it fixed, the line sweep at slow over
30 mismatch samples (``signoff sim signoff/ldo.toml line_load --corner slow
--samples 30``) still lost 7 samples, and Newton failed at random points of
the sweep (2.2 to 3.25 V) even with 10 mV steps; the transient fallback then
stopped with every node at NaN. Runs of the same 30 samples on scratch copies
of the netlists told the cause apart:

#. a 0.5 pF capacitor on the clamp's gate (CLG): 5 of 30 samples still had a
   fallback that failed;
#. the window comparators left out: all 30 ran, with two fallbacks in all;
#. the window comparators with a weak PMOS from VIN to each of P1 and P2:
   29 of 30 ran, with two fallbacks in all.

With TM_EN low the comparators' bias is cut, so their loads P1 and P2 carry
no current, and with the cross-coupled pair equal to the diodes the latch has
no differential conductance at all: Newton's steps on P1 and P2 were limited
only by the 1 TOhm shunt on every node. MPL1 and MPL2 (0.5/160) now hold P1 and
P2 at VIN while the bias is off. The one sample left (12) fails Newton at its
very first point; the fixture's transient fallback with 20 ns first steps
finds it, where 1 us steps stopped at once.

Two faults of the benches showed up on the way and are mended:

#. line_load stepped the input by 50 mV, and Newton lost one step near 3.2 V
   in slow sample 17 even with the tie fixed, while 25 mV steps ran through.
   The sweep also let a sweep that stopped early give figures from the points
   it had. It now steps by 25 mV, runs a short sweep again once with 10 mV
   steps, and prints nothing unless all three sweeps reach 3.3 V.
#. psrr_range found each of its nine points from a cold start, and the one at
   3.3 V and 10 mA at slow failed Newton, gmin and source stepping, and then
   the transient fallback. It now walks the points in a chain, moving the
   load and the input by DC sweeps and trying plain Newton first, and prints
   nothing unless all nine points and all eight walks ran.

The first cut of this tie broke the ramp down with IBIAS cut
(startup_nobias): with the inverter's pull-down on VSS and MXA at 4/0.4, the
well was 83.6 mV forward at tt and 10 mA in ``signoff run
signoff/ldo.toml`` (limit 50; 26.7 mV before). Without bias SELG falls only
once VIN is well under VOUT near 0.6 V, so XG stayed at VSS and MXA, with
0.5 V across it, pulled the well down with VIN. Hand runs of that deck on the
extracted driver, altered in a scratch copy, at tt and 10 mA:

#. MXP's source on VOUT, with or without a PMOS pulling XG to VOUT once VIN is
   a threshold under it: 75.3 and 75.4 mV;
#. a weak PMOS pulling XG up to VOUT: 71.1 mV;
#. MXN's source on CX, a diode under VOUT: 53.8 mV, and 47.8 mV with MXA at
   1/0.4;
#. MXN's source on NS, one NMOS threshold fed from VOUT: 44.1 mV, and 40.4 mV
   with MXA at 1/0.4 (37.0 mV at slow, 12.2 mV at fast).

The last is the design: at rest MXA still sees VIN less one threshold on its
gate, and near the crossing without bias its gate sits near VOUT's own level.

Feedforward share after the tie change
--------------------------------------

With the revised tie the share at 2.5 V and 10 mA reads 5.8 dB at tt, 5.8 dB at
slow and 7.1 dB at fast (``signoff run signoff/ldo.toml`` on commit db2e97f),
so feedforward_share_corners fails at slow where it had read 7.4 dB. k is
1.28, 1.31 and 1.22 against cancelling values of 1.18, 1.19 and 1.15, so the
injection overshoots. Runs of the model bench at 2.5 V
(``signoff sim signoff/ldo.toml model --corner slow,tt --at vdd=2.5``, fast
likewise) on scratch copies of the driver's schematic and extraction:

#. five CC units instead of six: 7.3 dB at tt and 7.5 dB at slow, k 1.26 and
   1.29;
#. four units: 8.7 dB at tt, 9.3 dB at slow and 6.8 dB at fast, k 1.23, 1.26
   and 1.18;
#. three units: 8.3 dB at tt, 9.1 dB at slow and 5.5 dB at fast, past the
   best;
#. six units with RW at 64 um instead of 80 um: 6.3 dB at tt and 6.1 dB at
   slow.

Four units were drawn (commit 95c2f3d, branch rev3) and ``.ci/run`` on a
clean clone of it met the share at slow and fast (8.6 dB at tt), but failed
two locked well rows: nobias_well_forward read 53.5 mV at tt and 10 mA (limit
50; 40.9 mV with six units), and one of the 30 slow brown-out samples stopped
with a time step too small. A smaller CC lets the well follow VIN less on the
ramp down without bias, where the tie is weak. The driver keeps six units, and
both share rows stay open. The share at tt stays under its 10 dB row in every
attempt: the cancelling k lags by 4 to 7 degrees while the injection lags by a
few, so no size of CC matches both.
