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
No fix yet: the clamp's comparator must be fed from elsewhere, with a tie that
carries the well's DC current without the clamp, and every well row must still
hold.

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

Revised amplifier and driver lost the line sweep's operating point
------------------------------------------------------------------

The cascoded amplifier with its shaped stage one and the driver whose clamp
rests off were drawn and each passed its own configuration, but with both in
the regulator ``signoff run signoff/ldo.toml`` (in ``.ci/run`` on commit
360de41) gave no value for the output rows in 1 of 30 mismatch samples at tt
and 10 of 60 at slow and fast, and for psrr_range at slow. In each run Newton
failed and ngspice's transient fallback stopped at once with a time step too
small. The driver's clamp gate had lost its capacitor (CG), so its edges are
very fast from a cold start. A 20 ns first step in the fallback mends the loop
bench, but in the fixture it made each slow line_load sample run for about ten
minutes. The revision was therefore taken out of the tree again (commit
2f1d60b), and its notes, attempts and figures stay in the history before that
commit. The fix still to make is a softer clamp edge, or an operating point
that does not rest on the fallback.
