=====================
drowsefe design notes
=====================

Each failure met while the channel was designed is kept here with its
cause and its fix. Figures are from schematic simulations in ngspice on
the sky130A models. The corner names are those of
``signoff/drowsefe.limits.toml``.

1. Transconductor and well returns
==================================

1.1 Standard-threshold pseudo-resistors saturated by leakage
------------------------------------------------------------

A pfet_01v8 pseudo-resistor (W 0.42 um, L 2 to 8 um) conducts about 1 fA
at zero bias at tt. The reverse leakage of the pair device's drain into
its own well is several fA, so the wells settled 45 to 60 mV below their
returns, the pseudo-resistors went into saturation, and the well no
longer followed its return. At tt the operating point collapsed (OUT near
0 V). Widening the device to W/L 8 did not help. The returns were changed
to pfet_01v8_lvt devices.

1.2 Fixed lvt pseudo-resistors spread over five decades
-------------------------------------------------------

With the lvt device at W 0.42 um and L 20 um the channel worked at tt,
but its resistance fell to a few Gohm at the fast corner and rose beyond
1e15 ohm at the slow corner. At fast the divider corners moved into the
band (gain -3.3 dB at 10 Hz, high-pass corner 10 Hz). At slow the
junction leakage again pulled the wells 180 mV below their returns. Two
changes fixed both ends:

- The gates of the returns are driven from a replica diode that carries
  5 nA from the bias, so each return conducts about 1/760 of it and its
  resistance stays near a few Gohm at every corner.
- Each well servo now compares the same sums as its divider (OUT and REF
  against IN and TSEL in the transconductor, FB and REF against s and
  ZREF in the DDCC), with a gain close to the divider ratio. The well
  then carries the input difference at DC as well as above the divider
  corner, so the channel is DC-coupled and the divider corner no longer
  sets the gain.

1.3 Reset switch leaking across the return
------------------------------------------

An lvt reset switch (W 0.42 um, L 1 um, gate at VDDA when off) across
each return had an off conductance of about 2e-11 S, 600 times that of
the return. The high-pass corner rose to 1.9 Hz. The switch was sized as
the return itself and later stacked, so its off conductance adds only a
fraction.

1.4 Well asymmetry from the pair's drain junction
-------------------------------------------------

The drain of MB is z, which swings a quarter of OUT. Its junction to the
BB well fed z back into BB only, so BB carried 1.2 % more of OUT than BA
carried of IN, and the in-band gain was -0.21 dB (step 96.4 %). A dummy
pfet in each well (drain on z in BA, drain on ZREF in BB, gate at VDDA)
makes the coupling common to both wells. Gain at tt moved to -0.13 dB
and then, with the DC-coupled servos, to within 0.03 dB.

2. Hold switch
==============

2.1 On-resistance against C1
----------------------------

A standard nfet hold switch (W 2 um, L 0.5 um) with 0.3 V of gate drive
put its on-resistance in series with C1 and moved the pole from 243 Hz
to 170 Hz at tt. An lvt nfet of W 1 um, L 0.5 um limited a 100 mV step
to a slow ramp (step gain 86 % at 3.5 ms), since it carries the
transconductor's whole output current. The nfet was set to W 4 um, L
0.15 um (step 98.8 %).

2.2 Gate drive at the slow corner
---------------------------------

z sits near 0.33 V at the slow corner, which leaves the nfet 0.22 V of
gate drive; z then moved 19 times as much as s at 10 Hz. A pfet in
parallel (a transmission gate with a local inverter on HOLD) carries the
current at slow.

3. DDCC
=======

3.1 Miller capacitor too large
------------------------------

With a 3.2 pF Miller capacitor the DDCC's own loop crossed 0 dB at
440 Hz, so its closed-loop pole sat just above the filter's pole. The
ac bench still read 243 Hz at -3 dB, but the true first-order pole was
178 Hz and the step started late. The capacitor was cut to one MIM unit
of 20 um by 20 um, about 0.8 pF, which is what the schematic draws (an
earlier version of this note gave 0.2 pF). With the second stage of 9.2
the loop crosses at 10.5 to 39.2 kHz with a phase margin of 73.3 to
84.4 deg over the five corners (stability bench, schematic).

3.2 Reference starved at the slow corner
----------------------------------------

With 2.6 Mohm of degeneration on a W 16 um, L 4 um reference, IBDD sat
at 37 mV at ss, 0 C and 0.55 V, and the bias sink left saturation. The
degeneration was cut to 0.9 Mohm and the pair widened to W 32 um, since
the DDCC's wells swing only about 20 mV.

3.3 Partial positive feedback latched
-------------------------------------

A cross-coupled nfet across the mirror load latched the first stage,
because the mirror output is a high-impedance node and the positive loop
gain exceeded one. The pair was removed, and the positive feedback now
acts across two diode loads (9.1).

3.4 Earlier servo forms
-----------------------

A proportional servo on the DDCC that compared OUT with REF alone peaked
against the AC-coupled feedback, and pfet loads in triode gave the servo
an unbounded output. A self-cascoded mirror gave less output resistance
than the plain cascode. Resistor loads and the divider-sum servos of 1.2
replaced them.

3.5 Mirror noise above the pole
-------------------------------

The channel first read 864.6 uVrms of input-referred noise at tt. Noise of
the DDCC reaches OUT through its feedback divider with a gain near 6 and
is not shaped by the filter, so referred to IN it rises with frequency
above the pole. The nfet mirror MN5 and MN6 made 80 % of the noise power,
because the bulk-driven pair with 0.9 Mohm of degeneration gave it a
transconductance of only 0.1 uS to be referred through. The TA made 8 %.

Four changes brought the figure to 403.6 uVrms (noise bench, tt):

- The pair, mirror and output current were raised about four times, to
  115 nA a side in the pair.
- The degeneration was cut to 55 kohm (gm R near 0.2), with the reference
  resistor RR at four times that value.
- The pair is W 64 um, L 2 um, with the same W/L as a W 128 um, L 4 um
  device but a quarter of its bulk capacitance. The longer device loaded
  each well with 1.2 pF, which lowered the divider ratios and raised the
  noise gain from 5.8 to 7.5.
- A header (MHD) cuts the pair in sleep. The wider lvt pair alone
  leaked 15 nA into the drain clamps at ff, 0.65 V and 70 C. A
  standard-threshold header (W 10 um, L 0.15 um) dropped 141 mV at the
  slow corner, which starved IBDD to 8 mV in one mismatch sample of the
  thd bench (OUT at 17 mV, THD 48.7 %). An lvt header of W 16 um, L 2 um
  drops about 60 mV there and keeps the sleep current at 4.07 nA at fast
  (sleep bench). With it the thd bench at slow reads 0.55 to 1.54 %
  over ten samples, as before the rescale, and noise reads 399.5 uVrms
  at tt.

The servo tails MT1 and MT2 and the replica MQN must keep their widths.
They sit on DN, which does not move with the mirror's width. When they
were widened with the mirror, the common-mode loop through the well
returns gained more than one and the wells settled 90 mV under the pair
sources.

The kit's res_xhigh_po body is silent in .noise. With each body replaced
by a plain resistor of the same value, the figure is 427.9 uVrms.
A hand estimate of 4kTR referred to the input gives 60 uVrms for each
DDCC degeneration resistor and 71 uVrms for each TA resistor, against
61 and 80 uVrms from that copy.

4. Testbenches
==============

4.1 Operating point
-------------------

The wells and pseudo-resistors leave the DC solution ill-conditioned.
Without a hint the solver sometimes landed on a state with the wells
forward-biased near 0.25 V, which no power-up reaches, and at the slow
corner it fell back to a transient operating point. Each bench gives the
well nodes a ``.nodeset`` a few mV below VDDA. At slow_lowrc and 0.65 V
the ac bench still found a state with z at -0.51 V and ZREF at -0.72 V,
so z, ZREF, s and OUT are now given VDDA/2 as well (pole 278.5 Hz there
afterwards). The start-up bench needs the same hints for its reference
operating point, which at fast otherwise read no supply current. At slow
and 0.5 V the solver put the degeneration nodes (SDP, SA, SB) near
-1e12 V, the runaway of the res_xhigh_po model described in 5.5, so
those nodes and the DDCC header node get hints just below VDDA too.

The hints did not cover every mismatch sample (the thd bench at tt still
found SDP near -1.3e12 V in one sample), so every resistor node of the
transconductor and the DDCC now carries a minimum n+ to p-well diode
(0.25 um2) with its anode on VSS. The node's own level reverse-biases it,
so it adds femtoamperes, and a node far below VSS would forward-bias it,
which removes the spurious solution. Some samples of the start-up bench
at slow then still found no operating point at all; a shunt of 1e-14 S
from every node to ground (``rshunt``, a hundredth of the weakest return)
lets source stepping finish. Both are in place for every bench.

4.2 Steering source in the stability bench
------------------------------------------

The stability bench first steered s with a gain of 1000 to hold OUT at
REF. The solver found a state with s at -300 V and OUT at VDDA. A gain
of 20 settles OUT within a few mV of REF and gives a sound operating
point.

5. Sleep and wake
=================

5.1 Output stage pulled down at wake
------------------------------------

When the footers of the DDCC returned at wake, X was left wherever the
sleep had put it, M10 turned on hard and pulled OUT towards VSS before
the first stage took over. An nfet (MXS) now holds X at VSS in sleep, so
M10 starts from off.

5.2 Unequal drains in the DDCC pair at wake
-------------------------------------------

With X held low in sleep and DN left floating, the two sides of the
pair woke from different levels and the difference reached s through
the well capacitors. A matching nfet (MDS) on DN makes both drains wake
from VSS. It also holds the bias of the output stage off. With both in
place the largest excursion of s over sleep and wake fell from about
1.7 mV to 1.28 mV in the wake bench at tt.

5.3 z rising at sleep entry
---------------------------

When SLEEP rose, the bias current of the transconductor decayed through
its diode over tens of microseconds while the pair still conducted, so z
rose before the hold switch had isolated s. A minimum pfet (MUI) now
parks IB at VDDA in sleep, which turns the pair, its mirror and the sink
off at once.

5.4 A switch across the bias diode
----------------------------------

Opening the bias diode of the DDCC with an lvt pfet in sleep was tried
first. Its off leakage at the fast corner was comparable to the branch
currents it was meant to stop, so it was removed and the stage is
parked from its gate side instead (5.2).

5.5 Runaway in the resistor model at the hold edge
--------------------------------------------------

In one to three of ten mismatch samples of the wake bench at tt, a
degeneration node (SDP in the DDCC, SA in the transconductor) jumped to
between -6e5 and -1e7 V at the instant HOLD closed, the wells followed
below VSS, and OUT latched (settling read as 5500 us). No circuit can
reach such a level. The body resistance of the res_xhigh_po model has a
voltage coefficient that turns negative once the voltage across it
exceeds a few hundred volts, so a Newton step that overshoots lands on a
spurious solution and stays there.

The trigger was the time step. HOLD is self-timed by the wake timer, so
no breakpoint marks it, and with the default trtol of 7 the solver
crossed the whole edge (HOLD, PRE, z and the bias together) in one 2 us
step. Capacitors of 0.2 pF across the degeneration resistors only moved
the failure to other samples and were removed. With trtol 1 (set for
every bench in ``signoff/drowsefe.toml``) the edge is taken in steps of
about 0.1 us. A copy of the wake decks with the sampler moved 200 us
earlier still failed in two of ten samples, where a 2 us step just
before the edge landed on the spurious solution. The wake decks now
limit the step to 1 us as well. With both, all ten samples settle in
178 to 252 us (wake bench, tt, schematic), and the two samples of the
moved-sampler copy no longer run away. The wake deck takes about twice
as long.

5.6 z left floating before the hold switch closed
-------------------------------------------------

After the DDCC was rescaled (3.5), six of ten samples of the wake bench
at tt missed 300 us, four of them at 1398 us. PRE did not hold z. The
standard-threshold MPRE (W 1 um, L 0.5 um) has its channel near 0.3 V
with its gate at VDDA, which makes it about 700 Mohm at tt, against a
TA output of 1.3 Gohm. z followed the TA's start-up imbalance to about
0.58 V, and two errors reached C1 in sample 2:

- While z sat near VDDA the lvt pfet of the hold gate leaked into s
  (+0.32 mV).
- HOLD closed with z 127 mV above s (+0.39 mV).

Through the DDCC's gain of four, OUT was 3.0 mV off once HOLD had
closed and recovered only with the filter's time constant, reaching
2.04 mV at the first sample. The coupling of WP into s over sleep and
wake cancels to within 0.04 mV and was not a cause.

The same two errors were present before the rescale. The slower DDCC was
then still settling when HOLD closed, and OUT stayed about 30 mV off for
some 40 us. The TA integrated that excursion into C1 and, by chance,
cancelled them. The rescaled DDCC settles before HOLD closes, so nothing
masks them any more.

MPRE is now an lvt device of W 4 um, L 0.15 um (about 20 Mohm at tt),
which holds z on ZREF until HOLD closes. ZREF is where the DDCC's servo
places s, so the step at the edge is set by the servo offset alone (10
mV in sample 2, which moved s by 35 uV). All ten samples settle in 69.6
to 139.4 us (wake bench, tt, schematic). Off at a gate-source voltage of
-0.3 V the switch is above 1 Tohm at fast and does not load the TA
output.

The wake row still misses at slow, in eight of ten samples (221 to 5500
us, wake bench, schematic), against seven of nine, with one run aborted,
before the change. There the DDCC rings after each ADC sample (about +18
mV at 150 us), and the level before sleep is averaged while OUT is still
recovering from the sample at 3.5 ms, about 4 mV away from where it
settles. In sample 2 OUT ends within 0.33 mV of its value just before
sleep but 4.4 mV from that average. The ringing probably comes from the
lower DDCC crossing at slow that came with the header MHD (3.5), which
has not been checked.

5.7 Wells and state node drifting in sleep at the fast corners
--------------------------------------------------------------

The wake row misses at fast and fast_highrc. A copy of the wake deck of
fast_highrc sample 1 was run with every node and the currents of the
returns, the pair and the hold gate saved (schematic). The level before
sleep was settled, since every well, s and OUT were flat from 0 to 4 ms.
Two leakage paths act during the sleep:

- The servo tails and the replica diode are cut in sleep, so VRA, VRB,
  VRP, VRN and Q rise to VDDA. At this corner the wells of the
  transconductor sit 77 to 92 mV below VDDA, where the returns carry about
  1 pA. With both ends and the gate at VDDA the returns fed about 20 pA
  into each transconductor well and 40 pA into each DDCC well at sleep
  entry. BA rose 77 mV and BB 70 mV over the 10 ms. After wake the wells
  relax through the weak mission returns at unequal rates over tens of
  milliseconds, and the error of OUT grew from 8 mV at the first sample
  to 24 mV at 5.4 ms.
- z is clamped to REF (0.275 V) in sleep, while s sits at 0.232 V at
  this corner. The lvt pfet of the hold gate (W 10 um, L 0.35 um, gate and
  body at VDDA) carried 43 to 55 pA across those 43 mV and raised s by
  12 mV. The nfet of the gate carried 0.09 pA.

Single devices were probed at the same corner to size a cure. The table
below gives their leakage at ff and 70 C with 43 mV across them, and
their on-resistance at ss, 0 C and 0.55 V with the gate at VSS and both
ends at 0.33 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Leakage (pA)
     - On-resistance (Mohm)
   * - lvt pfet, W 10 um, L 0.35 um (present)
     - 49
     - 2.1
   * - lvt pfet, W 14 um, L 0.5 um
     - 3.1
     - 14.7
   * - lvt pfet, W 20 um, L 0.7 um
     - 1.5
     - 24
   * - lvt pfet, W 28 um, L 1 um
     - 0.75
     - 29
   * - lvt nfet, W 40 um, L 0.15 um
     - 6.9
     - 400

C1 is 15 Mohm at 250 Hz, so any of the longer pfets would put a zero
near the pole at slow. The ac bench was not run with them. The return stack alone, probed the same way, carried
28 pA with its gate at VDDA and 1.0 pA at its mission bias. The pd2nw
diode of a transconductor well leaked 0.56 pA.

A standard-threshold pfet (W 1 um, L 0.5 um, gate on ENB) was then placed
between the far end of each return and its servo node, in both
amplifiers, so that each return floats with its well in sleep. The table
below compares the wake bench at fast_highrc before and after (ten
samples, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the return switches
   * - settle_us
     - 5500 in every sample
     - 2398 to 5500, nine samples at 5500
   * - s_exc_mv
     - 10.8 to 16.1
     - 7.4 to 12.4
   * - ta_ba_exc_mv, ta_bb_exc_mv
     - 63.6 to 81.8, 76.9 to 96.5
     - 32.0 to 37.5, 50.3 to 66.4
   * - dd_wp_exc_mv, dd_wn_exc_mv
     - 55.6 to 64.8, 56.4 to 71.8
     - 14.4 to 15.4, 16.1 to 20.4

The excursion left on the wells is the kick at sleep entry, when IB
rises by about 180 mV on the pair gates, and it is undone at wake. At
fast the wake bench read 1398 to 5500 us in every sample with the
switches. In the copy of sample 1, the switches together with a hold pfet
of W 14 um, L 0.5 um gave 1398 us with s moving 0.79 mV. With an nfet
added to that copy to clamp ZREF to REF in sleep, BA and BB ended 0.8 mV
apart from their difference before sleep, OUT stayed 2.6 to 3.5 mV off
and the copy read 5500 us.

The switches were not kept. The startup_out_ref row read -96.3 to
-16.7 mV at tt with them (start-up bench, ten samples, schematic), and
sample 9 of the wake bench at slow found an operating point with OUT at
0.49 V and both transconductor wells near 0.40 V (5500 us). The other rows
at tt were met (wake 72.1 to 80.8 us, step 98.98 %, pole 236.2 Hz, noise
397.9 uVrms, THD 0.58 to 0.85 %, self-test 4.18 %, phase margin 67.5 deg)
and the sleep current at fast read 4.18 nA. A standard-threshold switch
has little gate drive at 0.55 V and 0 C, and it limits the charging of
the wells during the power-on reset. An lvt switch would leak in sleep
about as much as the return it isolates.

The wake row therefore still misses at fast and fast_highrc. A cure must
isolate the far end of each return in sleep with a device that conducts
at ss, 0.55 V and 0 C and leaks well below 1 pA at ff and 70 C. It must
also hold z at the level of s in sleep rather than at REF. z needs a hard
clamp only because MB leaks 0.97 nA into it in sleep at this corner, with
IB parked at VDDA and its source at 0.547 V.

6. Power-up
===========

6.1 OUT left at the ramp's level
--------------------------------

During the power-on reset both wells of the DDCC were shorted to VDDA,
so OUT had no feedback and stayed wherever the supply ramp had left it.
After the reset the AC-coupled feedback would have held that level for
seconds. The reset now also shorts OUT to REF and holds the output bias
off, and releases the DDCC after OUT is at REF. The startup bench prints
OUT minus REF at 1 ms, which the own row startup_out_ref holds
within 50 mV over ten mismatch samples. The errors found at the end of
the reset are described in 6.3.

6.2 Wells and C1 at power-up
----------------------------

The wells of both amplifiers and C1 start from 0 V when VDDA ramps, and
the returns alone would take seconds to charge them. During the reset
the gates of the returns are pulled to VSS, so every return conducts
fully and charges its well, and z is shorted to REF, which charges C1
through the hold switch. The returns were shortened from L 20 um to
L 5 um, so that they charge the wells within the reset and carry the
leakage of the pd2nw diode on each floating well with a small drop.

6.3 OUT offset at the end of the reset
--------------------------------------

The start-up row first read -23 to +70 mV at tt, -155 to -12 mV at slow
and -11 to +77 mV at fast (start-up bench, ten samples, schematic).
Copies of the tt runs, extended to 4 ms with the wells and servo nodes
saved, showed three sources of error:

- MOCP (lvt, W 4 um) has only 0.3 V of gate drive and is about 24 Mohm
  on the 4 pF at OUT, so OUT was still 11 mV below REF when POR fell.
  Both amplifiers stored that level.
- The DDCC's servo compares s with ZREF. During the reset z and s are
  held on REF while ZREF sits 16 to 19 mV lower, so the servo drove the
  wells apart and WP - WN stored 6.7 mV (nominal) and 13.4 mV (sample 8)
  against pair balance points of 2.1 and -7.1 mV. OUT then started
  5 times that difference away from REF (+96 mV at 0.5 ms in sample 8).
- The transconductor's bulk-referred balance point spreads from -17 to
  +18 mV over the samples, and the reset does not store it on BA and BB.
  It moves OUT by about -2.5 times that difference.

An error of the DDCC is absorbed by s within the filter's own time
constant (about 0.64 ms), so a third of it is left at 1 ms. An error of
the transconductor stays until its well servo acts. OUT is still moving
at 1 ms (23.5, 15.1 and 12.0 mV at 1, 2 and 4 ms for the nominal run).

Two changes were made in the DDCC. MOCP is now W 40 um, which leaves OUT
3 to 4 mV from REF when POR falls. The servo input of MO4 is switched to
s while POR is asserted (MZSP) and to ZREF otherwise (MZS), so the servo
sees no input during the reset and WP - WN stores -5.2 to +3.7 mV. The
results are listed in the table below (start-up bench, ten samples,
schematic).

=============  ====================  ====================
Corner         OUT - REF before      OUT - REF after
=============  ====================  ====================
tt             -23.2 to +69.7 mV     -43.5 to +30.7 mV
slow           -154.5 to -12.2 mV    -86.3 to +39.2 mV
fast           -10.6 to +76.6 mV     -18.7 to +44.3 mV
slow_lowrc     not run               -75.0 to +46.3 mV
fast_highrc    not run               -43.0 to +33.8 mV
=============  ====================  ====================

The row is met at tt, fast and fast_highrc, and missed at slow and
slow_lowrc by sample 10. What is left is mainly the transconductor's
balance point. At 4 ms OUT reads -52.6 mV in sample 7 and +37.1 mV in
sample 1 at tt, with the DDCC's share already absorbed. Storing that
balance point needs a change in the transconductor's reset, which has
not been made.

At fast one sample of the start-up bench reads a start-up time of
2000 us (supply current still outside its band at 2 ms), before and
after the change. The nominal start-up time at fast rose from 185.9 to
316.2 us and stays within 1000 us.

7. Self-test
============

7.1 Crossing level against the large-signal step
------------------------------------------------

The divider first set TAP at 1 - 1/e of the TSEL step (7 units against
4, rise 0.630 of the step), and the code read 13.3 % low at tt (code 77,
210.8 Hz against an AC pole of 243.25 Hz). The step path itself was
clean. TSEL settled in 52 ns, the comparator and level shifter added
4.3 us and the counter latency of 1.5 counts matched the code to the
comparator edge. The error came from the transconductor.

A 200 mV step on TSEL lifts BA by 74 mV at once, and BB follows as OUT
rises. This common-mode rise of both wells lowers the pair current and
its gm, and it lifts BA above VDDA, where the lvt returns conduct far
more and drain the wells. OUT therefore rises more slowly than the
small-signal pole and settles short of the step. The table below gives
the figures of the selftest bench's netlist run for 6 ms (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT step at 6 ms
     - OUT at 1 - 1/e of its own step
     - Local time constant, 5 to 20 % and 50 to 80 %
   * - tt, 20 mV step
     - 101.4 %
     - 102.7 % of the AC time constant
     - 643 us, 659 us (AC 654 us)
   * - tt, 200 mV step
     - 95.3 %
     - 106.5 %
     - 652 us, 684 us
   * - fast, 200 mV step
     - 87.2 %
     - 112.8 %
     - 462 us, 532 us (AC 478 us)

With linear 100 Gohm resistors in place of the returns, the step at tt
reached 99.6 % but its time constant still rose from 681 us to 740 us,
so both effects count. The divider is now 12 units against 10 with the
17 fF trim, and TAP rises 0.543 of the step. That level makes the code
error at tt and at fast about equal and opposite. Their sum is about
20.4 % for any level, so no fixed ratio brings both within 10 %.

The table below lists the selftest bench at each corner with this
divider (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - AC pole (Hz)
     - Code error (%)
   * - tt
     - 61
     - 243.25
     - 9.96
   * - slow
     - 82
     - 188.05
     - 5.14
   * - fast
     - 55
     - 331.99
     - 10.39
   * - slow_lowrc
     - 61
     - 258.61
     - 3.43
   * - fast_highrc
     - 72
     - 241.98
     - 6.71

The fast corner still misses the specification's 10 %. A cure must keep
the wells within their linear range during the step, which is a change
to the transconductor's returns or to the form of the step, not to the
test path.

7.2 Well returns turned on by large signals
-------------------------------------------

The 200 mV TSEL step raises BA by 80 mV at once, and BB follows as OUT
rises. Both wells then sit about 60 mV above their returns' far ends
(VRA, VRB), because the well servo carries only the difference of the
divider sums and not their common mode. A return with its gate on the
replica conducts as exp((BA - Q)/nUT) when the well rises and saturates
when the well falls, so the common-mode rise turned it on. The figures
below are from a copy of the selftest bench's netlist with a plain
SELSTEP edge (schematic, returns W 0.42 um, L 5 um).

.. list-table::
   :header-rows: 1

   * - Corner
     - BA before and at its peak (mV)
     - Return current before and at its peak (pA)
     - OUT at 6 ms
     - Crossing of 54.3 % against the small-signal pole
   * - tt
     - 545, 625 (VDDA 600)
     - 0.10, 8.4
     - 95.5 %
     - 114.6 %
   * - fast
     - 595, 673 (VDDA 650)
     - 1.55, 73
     - 88.6 %
     - 135.6 %

At fast the returns run about ten times stronger than at tt, because the
short, wide replica sits at a source-gate voltage of 9 mV there. Their
corner then lies near 20 Hz, so the 36 mV common-mode swing of a
200 mVpp sine also drives them, and the thd bench's nominal deck read
2.11 % at fast. The pair current also falls by a sixth while the wells
are raised, which lowers Gm and slows the step at every corner.

Each return is now two lvt devices of W 0.42 um and L 10 um in series,
half the conductance. They still charge the wells within the reset of
section 6.2 (start-up bench at tt, 243.6 to 277.7 us over ten samples),
and the start-up bench was not run at the other corners. OUT settles to the step, the crossing at tt and
at fast moves within 9 % of each other, and every code reads high by
4 to 13 % with the old tap. The tap is therefore 12 units against 9
with no trim, so TAP rises 0.570 of the step (-ln(1 - r) raised by the
geometric mean of the tt and fast errors). The table below lists the
selftest bench at each corner (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - AC pole (Hz)
     - Code error (%)
   * - tt
     - 65
     - 240.57
     - 4.19
   * - slow
     - 86
     - 187.66
     - 0.37
   * - fast
     - 55
     - 308.49
     - 3.57
   * - slow_lowrc
     - 64
     - 258.06
     - 1.32
   * - fast_highrc
     - 73
     - 222.24
     - 0.16

The thd bench at tt reads 0.56 to 0.85 % over its ten samples (0.56 to
1.08 % before). Its nominal deck reads 0.80 % at slow, 1.53 % at fast
(2.11 % before), 0.73 % at slow_lowrc and 1.59 % at fast_highrc, so the
thd row still misses at the two fast corners. Returns of L 20 um each halved the fast figure again
(1.19 %, nominal deck), but at slow the solver then found an operating
point with BA at 401 mV and BB at 330 mV, forward-biasing the pair's
sources, and the selftest bench failed there. L 14 um did the same.

At fast the remaining distortion is added between s and OUT. With the
longer returns, the difference of the wells carries k times the
harmonics of OUT, the transconductor passes it with its small-signal
Gm, and s has a third harmonic of 1.76 % against 0.80 % at OUT. The
DDCC's own wells and returns are the next place to look.

7.3 DDCC returns at the fast corner
-----------------------------------

At fast the DDCC's returns (two lvt devices of W 0.42 um and L 5 um in
series, gate on the replica) set the third harmonic of OUT. The wells
WP and WN swing 14 mV in common mode for 200 mVpp at IN, and each return
carries a few pA of DC well leakage, so it sits where its current turns
on exponentially with the well. The current in MPP1 swung from 0 to
6.9 pA around 3.9 pA (MPN1 from 0 to 13.4 pA), an equivalent 2 Gohm
against the 3 pF of the well, which puts the divider corner near 26 Hz.
The wells kept only 0.76 (WP) and 0.66 (WN) of their divider ratios at
50 Hz, and the rectified return currents flowed through the divider into
s. The servo outputs VRP and VRN add a little more, because the FB pair
of the well servo sees the whole of OUT and saturates (VRP - VRN carries
1.27 mV of third harmonic), and the low return resistance passes it on.

The table below lists the harmonics of the thd bench's nominal deck at
fast with extra probes (schematic). The TA rows are diagnostic copies
only, and mi_ta itself was not changed.

.. list-table::
   :header-rows: 1

   * - Returns
     - OUT second harmonic (mV)
     - OUT third harmonic (mV)
     - THD (%)
   * - DDCC L 5 (before)
     - 1.34
     - 0.84
     - 1.53
   * - DDCC L 10
     - 1.33
     - 0.35
     - 1.33
   * - DDCC L 20
     - 1.22
     - 0.13
     - 1.20
   * - DDCC L 5, TA L 20
     - 0.89
     - 0.84
     - 1.19
   * - DDCC L 20, TA L 20
     - 0.74
     - 0.14
     - 0.74

With the DDCC at L 20 the second harmonic at s (1.35 %) exceeds that at
OUT (1.19 %), so the DDCC then adds none and the rest comes from the TA,
whose own returns give about 0.5 mV of it. DDCC returns of L 20 reached
1.00 to 1.48 % at fast over ten samples, but the power-on reset no longer
charged the wells. They stood 24 to 35 mV from their level at 1 ms, and
the start-up bench read 2000 us at tt. The returns are therefore two
devices of L 10 um. The table below gives the thd bench over ten samples
with them (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (%)
     - L 10 (%)
   * - tt
     - 0.53 to 0.84
     - 0.52 to 0.83
   * - fast
     - 1.13 to 2.19
     - 1.03 to 1.72
   * - fast_highrc
     - 1.28 to 2.12
     - 1.05 to 1.60
   * - slow
     - 0.67 to 1.40
     - 0.66 to 1.40
   * - slow_lowrc
     - 102.5 in sample 8
     - 0.57 to 1.34, and 111.2 in sample 8

The wells now keep 0.83 (WP) and 0.79 (WN) of their divider ratios at fast, and
the third harmonic of OUT falls from 0.84 mV to 0.35 mV on the nominal
deck. The thd row still misses at fast, fast_highrc, slow and
slow_lowrc, and the second harmonic from the TA's returns is the larger
part at the fast corners. The start-up bench at tt reads 242.7 to
276.7 us, and its OUT offset at the end of the reset reads -49.3 to
+28.0 mV (-45 to +33 mV before), close to the 50 mV limit. The other
benches at tt and the sleep bench at fast are unchanged within their
rounding.

The L 10 returns were then taken out again. With them the start-up
bench read 2000 us at fast (nominal run, supply current still outside
its band at 2 ms, against 189 us with L 5), which the start-up row
judges at every corner, and its OUT offset reached -120 mV at slow and
-62 mV at fast_highrc (start-up bench, ten samples, schematic). The
returns are back at L 5, so the thd figures of the "Before" column
stand. Longer returns need a reset that still charges the wells at
fast, which has not been designed.

In sample 8 at slow_lowrc the operating point itself is lost, with the
returns at L 5 and at L 20 alike. The solver settles with OUT at 4.7 mV,
s at 276 mV against ZREF at 327 mV, WP 10 mV under WN and X at 358 mV,
so M10 holds OUT on VSS. Both well servos are driven to their limits
(VRP - VRN is -10.6 mV in the DDCC and VRA - VRB +8.9 mV in the TA).
The s pair of the DDCC's servo carries four times the tail of the FB
pair, so once s is 50 mV off ZREF it outweighs the saturated FB pair
and holds the wells apart in the direction that keeps OUT low. The
state lasts the whole 120 ms run, and hints of 0.33 V on s, z and ZREF
give the same solution. Whether a power-up through the reset reaches
it was not checked, because the start-up bench was not run at
slow_lowrc.

8. Transconductor returns, header and self-test step
====================================================

8.1 Well junctions at the top level
-----------------------------------

The pd2nw estimates of the two transconductor wells (area 420, perimeter
84) were instances inside mi_ta, where the drawn core has no device to
match them in LVS. They are now XDA and XDB in ``top/drowsefe.spice``,
and mi_ta brings its wells out as ports BA and BB after POR. The mita
bench places the same two diodes beside its own instance. The ac bench
at tt read a pole of 241.42 Hz and a gain of -0.0053 dB before and after
the move (schematic).

8.2 Far ends of the returns in sleep
------------------------------------

In sleep the servo tails are cut and VRA and VRB rise to VDDA, while the
wells sit 50 to 90 mV lower. Each return now reaches its servo node
through a switch, so its far end (XA, XB) floats with the well. The
switch must conduct at ss, 0 C and 0.55 V and leak under 1 pA at ff and
70 C with the well's drop across it. Single pfets were probed with 60 mV
across them, gate at VDDA for the leakage and at VSS for the on-current,
as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Device (W 0.42 um)
     - Leakage at ff, 70 C (pA)
     - On-current at ss, 0 C (nA)
   * - lvt pfet, L 0.5 um
     - 2670
     - 49
   * - lvt pfet, L 2 um
     - 194
     - 6.0
   * - standard pfet, L 0.25 um
     - 5.1
     - 0.51
   * - standard pfet, L 0.35 um
     - 0.22
     - 0.19
   * - standard pfet, L 0.5 um
     - 0.05
     - 0.064

An lvt switch leaks about as much as the return it isolates, so each
switch is two standard pfets of W 0.42 um and L 0.35 um in parallel
(MSWA1, MSWA2 and MSWB1, MSWB2, gates on ENB). They leak about 0.44 pA
and are near 0.15 Gohm on at ss, well below the return. Wider standard
pfets carry less at ss because of the narrow-width effect. The switches
limit the charging of the wells through the returns at power-up, but
the pair's source junctions and the coupling of the ramp bring the wells
up, and the start-up row is met at every corner (8.7). At slow the wells
stand 63 to 71 mV above their operating point at 1 ms.

8.3 Returns under large signals
-------------------------------

The thd bench's nominal deck at fast read 1.53 % with the returns as
drawn (schematic). Diagnostic copies of that deck replaced or changed
the transconductor's returns only, as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Returns in the copy
     - THD at fast (%)
   * - lvt stacks with gates on Q (as drawn)
     - 1.53
   * - linear 10 Gohm resistors
     - 1.11
   * - linear 100 Gohm resistors
     - 1.05
   * - gates on a node held to Q by 1 Tohm and coupled to PA by 0.5 pF
     - 1.24
   * - the same node coupled to both ends by 0.25 pF each
     - 1.16
   * - the same node held by six lvt pfets of L 20 um in series
     - 1.12
   * - replica of W 80 um, L 10 um at 0.63 nA in place of MQ
     - 1.71

Four attempts were made at returns that stay within their small-signal
range:

1. Gates driven to track the well. A gate node per well (GA, GB), held
   at Q through a high resistance and coupled to the midpoint of the
   stack, keeps the gate-source voltage while the well swings. With six
   lvt pfets of W 0.42 um and L 20 um in series as that resistance, THD
   at fast fell to 1.12 %. At slow the stack, whose channel sits at Q
   (273 mV) under a well at 530 mV, is far weaker than the simulator's
   rshunt of 1e-14 S, so the gate node settled at 47 mV, the returns
   turned fully on and the ac bench read a pole of 160.1 Hz at slow.
   This form was not kept.
2. A long replica. MQ at W 80 um and L 10 um, with MQN cut to 0.63 nA,
   keeps the ratio to the L 10 um returns in short-channel terms. Q sat
   12 mV lower at fast, the returns ran stronger and THD rose to 1.71 %.
   This form was not kept.
3. A reference in the wells (8.4), which takes the common mode out of
   the pair rather than out of the returns. THD at fast fell to 1.07 %,
   and this form is kept.
4. The gate nodes of attempt 1, each held at Q by an lvt nfet (MGA,
   MGB, W 2.8 um, L 4 um) whose gate is on VDDA, and coupled to the
   stack's midpoint by two quarter units (CGA1, CGA2 and CGB1, CGB2).
   Q lies 10 mV under VDDA at ff and 70 C and 0.28 V under it at ss and
   0 C. An lvt nfet of W 0.42 um and L 4 um probed at Q read 6.6e11 ohm
   at fast and 3.8e9 ohm at slow, and MGA is 6.7 times as wide. The
   gate follows the well at fast, where the returns are strongest, and
   stays on Q at slow, where THD is low anyway. During
   the reset Q falls to VSS and the nfet takes GA with it. The junction
   leakage of the nfet holds GA 27 mV under Q at fast. THD at fast fell
   from 1.07 % to 0.99 % and at fast_highrc from 0.99 % to 0.87 %
   (copies of the thd deck), and this form is kept. Where MGA holds GA
   firmly, the coupling capacitors load the stack's midpoint instead.
   THD at slow rose from 0.23 % to 0.38 %, and the mita bench's Gm at tt
   fell from 16.6 to 15.4 nS with its loop gain from 95.8 to 88.8.

Less signal on the wells, by a larger well capacitance and a higher
pair current, was not simulated. It lowers the loop gain, which is
already under 100 at slow, and raises the noise referred to IN.

The linear-resistor copies show that the returns accounted for about
0.45 % of the 1.53 %. The larger share was the pair itself (8.4).

8.4 Common mode of the wells in the pair
----------------------------------------

The mita bench now drives IN with 200 mVpp at 50 Hz and OUT with the
response of an ideal 250 Hz pole, holds z at ZREF, and prints the THD of
the current at z (thd_pct) with its share referred to IN (in_share_pct).
It read 3.23 % at tt, nearly all second harmonic, and a copy with
linear 100 Gohm returns read the same 3.16 % second harmonic. The cause
is the non-tailed pair: both wells carry k times the signal in common
mode (about 37 mV peak), and the pair's transconductance follows that
common mode, which multiplies the small difference of the wells.

MR and MSN are now split in halves, one half in each well (MRA, MRB,
MSNA, MSNB). IB then moves with the wells' common mode, and the pair's
total current and its Gm stay nearly constant while the wells swing, as
in a tailed pair. The extra capacitance on the wells lowered k, and RA,
RB and RR were halved to bring Gm back to 16.7 nS at tt. The table
below compares the two forms (mita bench and thd bench, nominal,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - mita thd_pct before, after (%)
     - in_share_pct after (%)
     - thd bench before, after (%)
   * - tt
     - 3.23, 0.68
     - 0.13
     - 0.65, 0.19
   * - slow
     - not run, 0.96
     - 0.19
     - 0.81, 0.23
   * - fast
     - 6.62, 3.11
     - 0.40
     - 1.52, 1.07
   * - slow_lowrc
     - not run, 0.90
     - 0.18
     - 0.73, 0.17
   * - fast_highrc
     - not run, 2.23
     - 0.30
     - 1.57, 0.99

With the return gates of attempt 4 (8.3) added, the mita bench reads
0.47 % at tt, 1.36 % at slow, 0.88 % at fast, 1.50 % at slow_lowrc and
1.49 % at fast_highrc, within the 2.5 % of the own stretch row ta_thd
at every corner.

With both changes the pole at 0.55 V reads 204.5 Hz at slow and
275.8 Hz at fast (187.0 and 297.4 Hz before), and every pole, gain,
high-pass and peaking row of the ac bench is met at the five corners.
The loop gain of the mita bench reads 88.8 at tt, 59.1 at slow and 53.6
at slow_lowrc, so the own stretch row ta_loop_gain still misses
there.

8.5 Header over the pair and z in sleep
---------------------------------------

MHA (lvt, W 16 um, L 2 um, gate on ENB) now feeds RR, RA and RB, as MHD
does in the DDCC. Its drop at slow is 8.3 mV (HA at 541.7 mV with VDDA
at 550 mV, ac bench operating point, schematic). The stretch row
pole_0v5 at slow fell from 161.4 Hz to 149.0 Hz with the header and the
switches of 8.2, and reads 162.7 Hz with the reference in the wells
(8.4). gain_0v5 reads -0.33 dB at slow and slow_lowrc.

The header was meant to let z float in sleep without MZCL. At fast it
does not. In sleep HA stayed 7.5 mV below VDDA, because the header's
own leakage at zero gate drive is of the same order as that of MRA, MRB
and the pair, so the stack lowers the pair's sources only a little. MB
kept leaking into z, z rose to 0.46 V, and the hold gate carried about
0.7 nA into s, which moved 176.6 mV during the 10 ms sleep (wake bench,
fast, nominal, schematic). A header small enough to lower the sources
by 100 mV in sleep would drop about 300 mV at slow in mission, since the
lvt pfet's on-current at ss, 0 C is only 30 to 100 times its leakage at
ff, 70 C. MZCL was therefore kept, and MZRCL now holds ZREF on REF with
z, so the drain dummies MDMA and MDMB see the same level in both wells
through the sleep. The table below gives the wake bench at fast for the
three forms (nominal, schematic, returns with their far-end switches).

.. list-table::
   :header-rows: 1

   * - Sleep clamps
     - settle_us
     - s_exc_mv
     - BA - BB change over the sleep (mV)
   * - none (header only)
     - 5500
     - 176.6
     - not read
   * - MZCL
     - 2398
     - 6.9
     - 5.2
   * - MZCL and MZRCL
     - 1398
     - 7.3
     - 0.3

With the reference in the wells (8.4) and the return gates of 8.3 the
same deck reads 1398 us at fast, with s moving 7.3 mV, and 5500 us at
fast_highrc, with s moving 12.5 mV. With z held on REF the open hold gate sees REF - s, about
100 mV at fast.

MZCL and MZRCL were then led to a diode-connected lvt nfet (W 0.42 um,
L 4 um) that carried the pair's sleep leakage to VSS. At ff and 70 C
that leakage (about 1 nA) held the diode at 263 mV in sleep against s
at 223 mV, and s moved 3.9 mV at fast and 9.2 mV at fast_highrc. The
wake bench still read 1398 us at fast and 5398 us at fast_highrc, and
at tt, where the leakage is far smaller, z and ZREF sat low in sleep and
stepped up at wake. Ten mismatch samples at tt then read 70.1 to
274.5 us (70.6 to 83.1 us with the clamps on REF), so the diode was
taken out again.

A copy of the fast deck with the wells, the far ends, GA, GB, z, ZREF,
IB and OUT saved shows what dominates at fast. 10 to 40 us after SLEEP
falls, OUT drops by 135 mV while the DDCC's output stage restarts, and
the four OUT units on BB carry the dip into the well (BB 79 mV down, BA
40 mV down at 14.03 ms). The pair's source junction and the return on
BB conduct during the dip, so BA - BB is left 4.8 mV high at 14.1 ms
and OUT is 10.1 mV off at the first sample, returning within 2 mV by
15.4 ms. At fast_highrc OUT creeps 2.0 to 2.5 mV above its level before
sleep from 17.4 ms, while s and the wells return over tens of
milliseconds. The restart of the DDCC's output stage is the first thing
to cure for these corners.

Holding the far-end switches open until HOLD closes, with a second
standard pfet on PRE in series with each, left the wake bench at fast at
1398 us and stopped the start-up at slow (2000 us, BA 173 mV from its
level at 1 ms), and was not kept. The drift of s comes from the hold
gate's lvt pfet (W 10 um, L 0.35 um) with z held on REF. A longer hold
pfet (W 14 um, L 0.5 um leaks 3.1 pA at 43 mV, 5.7) in the top level's
hold switch is the next step, and was not made here. The sleep current
at fast is 4.43 nA with both clamps (sleep bench, schematic, limit
5 nA). The wake bench prints s_exc_mv and the sleep bench the current of
each branch at every corner.

8.6 Self-test step
------------------

TSEL now has one of the eight quarter units on BA, and three quarter
units of REF fill the well's sum to two units, as on BB. The 200 mV step
on TSEL therefore moves OUT by 50 mV and BA by about 20 mV. In the well
servo the TSEL pair is split the same way. MS3 and MS4 (W 1 um) compare
REF with TSEL, and MS5 and MS6 (W 3 um) carry the other three quarters
of MT2 on REF to both sides, so TSEL weighs a quarter at DC as well. The
tap divider is 3 units against 16 (3/19 of the TSEL step, 0.3 % under a
quarter of 1 - 1/e for the comparator's input), so TAP rises 1 - 1/e of
OUT's own step and the tester's first-order formula needs no fitted
constant. The table below gives the selftest bench at the five corners
(nominal, schematic, final design of this section).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - AC pole (Hz)
     - Code error (%)
     - OUT - TAP at the comparator edge (mV)
   * - tt
     - 66
     - 243.52
     - 1.33
     - -0.17
   * - slow
     - 77
     - 201.89
     - 4.41
     - -1.29
   * - fast
     - 55
     - 292.91
     - 1.56
     - 0.21
   * - slow_lowrc
     - 62
     - 253.45
     - 3.79
     - -1.18
   * - fast_highrc
     - 70
     - 222.58
     - 4.39
     - -0.13

The own row selftest_shifter_cross (VDDT 1.98 V) reads the same codes.
At slow and slow_lowrc the comparator fires about 1.2 mV early, which
accounts for most of the error there.

The step size was swept once at tt against the AC time constant
(654 us for 243.5 Hz), outside CI, on a copy of the selftest deck with a
plain SELSTEP edge at 1 ms. The table below gives, for each TSEL step,
OUT's change after five time constants as a share of a quarter of the
step, the rise of BA, and the time OUT takes to cross 1 - 1/e of a
quarter of the step (the level TAP uses) and of its own change after
five time constants, both against the AC time constant (schematic).

.. list-table::
   :header-rows: 1

   * - TSEL step (mV)
     - OUT after 5 tau (%)
     - BA rise (mV)
     - Crossing of the tap level (%)
     - Crossing of OUT's own level (%)
   * - 20
     - 99.0
     - 2.1
     - 101.8
     - 100.1
   * - 50
     - 100.3
     - 5.3
     - 101.5
     - 102.0
   * - 100
     - 101.9
     - 10.4
     - 101.2
     - 104.4
   * - 200
     - 100.6
     - 20.6
     - 101.9
     - 103.0
   * - 400
     - 98.9
     - 40.0
     - 103.3
     - 101.4

With the reference in the wells the step stays within 2 % of the
small-signal pole up to the 200 mV used, and within 3.3 % at twice that.
OUT's change after five time constants lies within 2 % of a quarter of
the step at every size. The first release read 106.5 % at 200 mV on OUT
(7.1).

The comparator's offset was checked with five mismatch samples of the
selftest deck at tt (all devices drawn, seeds 1 to 5, outside CI), as
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Seed
     - AC pole (Hz)
     - Code
     - Code error (%)
     - OUT - TAP at the comparator edge (mV)
   * - 1
     - 251.65
     - 39
     - 68.7
     - -9.71
   * - 2
     - 252.34
     - 80
     - 19.7
     - 3.64
   * - 3
     - 238.58
     - 85
     - 20.1
     - 4.12
   * - 4
     - 226.77
     - 81
     - 11.7
     - 3.29
   * - 5
     - 243.93
     - 53
     - 26.7
     - -4.40

The comparator's offset under mismatch reaches -9.7 to +4.1 mV, and
with the 50 mV step every one of the five samples is outside 10 %. Each
mV moves the code by about 5 %, four times as much as with the 200 mV
step on OUT of the first release. The selftest row judges nominal
devices and is met at every corner, but the code of a real die follows
the comparator's offset. The sweep above shows that the transconductor
now allows a larger step (half a unit on TSEL gives 100 mV on OUT for
about 3 % of systematic error), and the comparator needs an offset well
under 1 mV, by area or by an auto-zero phase before TAP is released.
Neither was changed here, and the model of the third release must
carry the offset.

8.7 Rows at the corners
-----------------------

The table below gives the rows that the transconductor bears on, for
the design of this section before the DDCC branch was merged (nominal
runs of single benches with signoff sim, schematic). The pole is given
at 0.55 and 0.65 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole (Hz)
     - Gain (dB)
     - THD (%)
     - Wake (us)
     - Start-up (us)
     - OUT - REF at 1 ms (mV)
   * - tt
     - 241.5, 249.0
     - -0.060
     - 0.131
     - 75.2
     - 258.1
     - 4.0
   * - slow
     - 204.5, 216.3
     - -0.173
     - 0.379
     - 123.2
     - 378.1
     - 7.4
   * - fast
     - 275.8, 288.8
     - 0.034
     - 0.989
     - 1398
     - 185.6
     - 17.4
   * - slow_lowrc
     - 255.3, 268.5
     - -0.153
     - 0.354
     - 114.7
     - 347.1
     - 21.4
   * - fast_highrc
     - 218.0, 226.8
     - 0.090
     - 0.868
     - 5500
     - 200.2
     - 1.0

At tt the ten mismatch samples read THD 0.105 to 0.271 %, wake 70.6 to
83.1 us and OUT - REF at 1 ms -23.8 to +40.0 mV. Outside CI, ten samples
of the start-up bench at slow read -44.7 to +51.0 mV, so sample 2 misses
the 50 mV of the own row by 1 mV (-45.7 to +39.2 mV before the return
gates followed the wells, -79 mV in the first release). At slow_lowrc
they read -29.5 to +62.3 mV with four samples outside (-67 and +51 mV
in the first release). The step row
reads 99.18 % at tt, the noise row 389.2 uVrms at tt (397.9 before, the
poly resistors still silent) and the sleep current 4.43 nA at fast.
The wake row still misses at fast and fast_highrc (8.5). Outside CI,
four mismatch samples of the thd bench at fast read 0.83 to 2.18 %, so
three of them miss 1 % (1.13 to 2.19 % over ten samples in the first
release).

8.8 With the DDCC branch merged
-------------------------------

The DDCC branch (cross-coupled diode loads, second stage, servo with
equal tails and L 10 um returns) was merged with this section's
transconductor, and the benches were run again. The table below gives
the rows at the five corners (nominal, schematic). The pole is given at
0.55 and 0.65 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole (Hz)
     - Gain (dB)
     - THD (%)
     - Wake (us)
     - Start-up (us)
     - Self-test error (%)
   * - tt
     - 234.2, 243.0
     - -0.057
     - 0.140
     - 55.8
     - 248.8
     - 0.95
   * - slow
     - 191.7, 209.5
     - -0.154
     - 0.279
     - 199.7
     - 384.0
     - 4.74
   * - fast
     - 271.9, 284.9
     - 0.008
     - 0.219
     - 2398
     - 186.1
     - 1.53
   * - slow_lowrc
     - 238.5, 259.8
     - -0.119
     - 0.271
     - 100.3
     - 350.0
     - 4.37
   * - fast_highrc
     - 215.1, 224.4
     - 0.073
     - 0.261
     - 3398
     - 196.6
     - 3.04

THD now meets 1 % at every corner and the stretch row's 0.3 % as well.
The wake row misses at fast and fast_highrc. In a copy of the fast deck
with the wells and OUT saved, OUT rises 75 mV and then falls 39 mV
below its level before sleep within 60 us of SLEEP falling, as the
DDCC restarts. BB follows OUT through its four OUT units (k times the
error), so BA - BB reads 11.6 mV at 14.06 ms, and the transconductor
then drives OUT back at the filter's own rate. s moves 10.4 mV in sleep
at fast and 11.5 mV at fast_highrc. The sleep current at fast is
4.82 nA (limit 5 nA).

Ten mismatch samples at tt read THD 0.111 to 0.228 % and wake 52.8 to
62.7 us. The start-up bench's samples at tt read OUT - REF at 1 ms of
-20.5 to +50.8 mV, so sample 2 misses the own row startup_out_ref by
0.8 mV (-23.8 to +40.0 mV before the merge). The stretch row pole_0v5
misses at slow (154.4 Hz), and gain_0v5 is met at every corner.

9. DDCC positive feedback, servo and output stage
=================================================

9.1 Cross-coupled diode loads
-----------------------------

The first stage of the DDCC is a non-tailed, bulk-driven pfet pair whose
drains DN and DP each load into a diode-connected nfet (MN5, MN6, W 24 um,
L 2 um). A cross-coupled pair (MCN, MCP) of half the diode width sits
across the two diodes, so alpha is 0.5. Each load node sees the diode's
conductance less the cross device's transconductance, which raises the
differential gain by 1/(1 - alpha), while the common-mode conductance
rises by 1 + alpha. The diodes keep both nodes at low impedance, so the
pair cannot latch as the earlier form did (3.3), provided the
half-circuit loop gain gm(MCN)/g(DN) stays below one. The diode then
carries about two thirds of each branch, and the devices mirrored from
DN were re-ratioed for it (MQN W 3.6 um, MN9 W 48 um, L 2 um).

The ddcc bench prints alpha as the ratio of the cross device's current
to the diode's, the half-circuit loop gain from the operating point
(the geometric mean of gm(MCN) gm(MCP) over g(DN) g(DP), where g is
every conductance at the node but the cross device's gm), the
first-stage gain (DP - DN over WP - WN at 1 kHz in closed loop), and the
THD of the DDCC alone for 200 mVpp at 50 Hz on OUT. Ten mismatch samples
at tt read a loop gain of 0.463 to 0.498 and alpha of 0.478 to 0.515
(ddcc bench, schematic).
The table below gives the nominal runs (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha
     - Loop gain
     - First-stage gain
     - OUT - REF, s on ZREF (mV)
     - Servo balance, s 51 mV low (mV)
     - THD alone (%)
   * - tt
     - 0.496
     - 0.480
     - 0.522
     - +2.1
     - -197
     - 0.009
   * - fast
     - 0.504
     - 0.483
     - 0.591
     - -82.4
     - -202
     - 0.68
   * - fast_highrc
     - 0.502
     - 0.482
     - 0.562
     - -71.1
     - -201
     - 0.42
   * - slow
     - 0.502
     - 0.466
     - 0.538
     - +67.0
     - -151
     - 0.13
   * - slow_lowrc
     - 0.501
     - 0.467
     - 0.552
     - +85.8
     - -149
     - 0.12

9.2 Second stage and its offset
-------------------------------

The single-ended conversion is a second stage: MN7 copies DP into a pfet
diode MP7, MP8 mirrors it into X, and MN8 copies DN out of X. X drives
M10 with the Miller capacitor CC, as before. Three forms were tried
before the one that is kept.

- MP7 and MP8 on VDDA (W 8 um, L 1 um), with M9 at W 12 um. In sleep X
  is held on VSS by MXS, so MP8 leaks with its gate at VDDA, and the sleep
  bench read 7.69 nA at fast against the specification's 5 nA. A probe of single
  lvt pfets at ff, 70 C and 0.65 V with the gate at VDDA gave 0.87 nA for
  M9 (W 8 um, L 2 um) and 10.7 nA for W 32 um, L 1 um.
- MP7 and MP8 on HD with the header MHD widened to W 32 um. MHD then
  leaked 3.4 nA into the pair and MP8, and the sleep bench read 5.81 nA
  at fast.
- MP7 and MP8 on HD, W 32 um, L 1 um, with MHD back at W 16 um. The sleep
  bench read 4.26 nA, but at slow the DDCC alone sat 120 mV above REF
  with s on ZREF (ddcc bench), because Y fell to 0.10 V. MN7 then works
  near triode and MP8 sees half the drain voltage of MP7, so X is pulled
  low. The stability bench found no operating point with OUT on REF.

The kept form has MP7 and MP8 of W 64 um, L 2 um on HD, each in its own
well tied to HD, so that they lose the 70 mV of body bias that HD drops
at slow. MN7 and MN8 are W 24 um, L 4 um, half the diode current. The
DDCC alone then reads an offset of 2 mV at tt and 71 mV at slow with s on
ZREF, which the transconductor takes out by moving s by about 18 mV. A
cascode on MN8 with its gate on DN was tried to give MN8 the drain
voltage of MN7. It moved the slow offset from +71 mV to -66 mV
(W 48 um), +12 mV (W 120 um) and +41 mV (W 400 um), but with W 120 um it
read -29 mV at tt and -99 mV at fast, so it was not kept. The sleep
bench reads 4.48 nA at fast with the kept form and the output stage
of 9.5.

9.3 Well servo with equal tails
-------------------------------

The servo's two nfet pairs now have equal tails (MT1, MT2). The FB pair
compares a quarter of FB - REF, taken from a tap of 15 Mohm and 5 Mohm
(RF1, RF2) between FB and REF, against REF, so it has the same weight as
the s pair against the four units of s and saturates at the same OUT.
The tap loads OUT with 20 Mohm. The servo pairs are W 40 um, L 0.5 um,
because with W 4 um, L 1 um the inputs near 0.25 V at slow left the
tails at 4 to 14 mV of drain voltage, and the s pair carried a third of
the current of the FB pair.

The ddcc bench sweeps FB over REF +-250 mV in 5 mV steps on a second
copy of the DDCC, once with s on ZREF and once with s 51 mV below it,
the state of slow_lowrc sample 8 (7.3). The servo output VRP - VRN falls
monotonically in both sweeps at every corner, and with s 51 mV low it
balances at OUT - REF of -197 mV at tt, inside the sweep, so the FB pair
can always outweigh the s pair. The table of 9.1 gives the balance point
at each corner.

9.4 Servo tails taken off the wells
-----------------------------------

With the tails mirrored from DN as before, the start-up bench read
2000 us at fast and fast_highrc (nominal, schematic). During the reset
the returns are on, so the wells follow VRP and VRN. A low well raises
the pair current, which raised the tails, pulled VRP and VRN down and
took the wells lower still. At fast the wells stood at 0.47 V against
0.55 V in mission when the reset ended, and were 68 mV short at 1 ms.
The tails are now mirrored from a diode (MTD) fed by a quarter copy of
MR (MRC with four times RR), which does not depend on the wells. The
start-up bench then reads 185 us at fast with the wells within 2.5 mV.
The same loop is why the L 10 returns of 7.3 stopped the start-up at
fast before.

9.5 Output stage and the ADC sample
-----------------------------------

The sampler now discharges its 1 pF and then closes for 50 us in every
1 ms period, in every bench that runs it. The first sample after wake is
still 400 us after SLEEP falls. The adc_sample bench holds IN, and reads
the value held at the end of the third window minus OUT 1 us before it,
the time from the start of the window until OUT is back within 1/e of
the kick, the overshoot and OUT 150 us after the window opened.

With the first cut of the second stage the bench read 3.31 mV at slow.
OUT slewed back at about 6 mV/us and overshot by 17 mV, because VB9 sat
near 60 mV at slow, MN9 was in triode and M9 gave only 27 nA. M9 itself
stays at W 8 um, L 2 um for its leakage in sleep, and MN9 was raised to
twice the diode, so that VB9 can fall further and M9 gives about 60 nA at
slow and 350 nA at tt. The table below gives the adc_sample bench
(nominal, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - adc_sample_error_mv
     - Recovery (us)
     - Kick (mV)
     - Overshoot (mV)
     - OUT at 150 us (mV)
   * - tt
     - +0.008
     - 0.77
     - -89.8
     - 7.9
     - 0.006
   * - fast
     - +0.005
     - 0.61
     - -88.0
     - 7.5
     - 0.004
   * - fast_highrc
     - +0.008
     - 0.72
     - -84.4
     - 6.1
     - 0.007
   * - slow
     - +0.592
     - 3.88
     - -89.4
     - 11.7
     - 0.059
   * - slow_lowrc
     - +0.066
     - 3.48
     - -79.5
     - 11.6
     - 0.059

The ringing of +18 mV at 150 us that the 10 us window left at slow is
gone, and the power bench reads 0.702 uW at tt (0.296 uW before), with the
sampler running.

9.6 DDCC well returns
---------------------

The returns are two lvt devices of W 0.42 um, L 10 um in series, as
tried in 7.3. With the servo tails of 9.4 the reset charges the wells at
every corner. The start-up bench reads 248.6 us at tt, 185.4 us at fast,
196.4 us at fast_highrc, 382.7 us at slow and 348.4 us at slow_lowrc,
with OUT - REF at 1 ms of -4.6, -16.4, -33.7, +14.6 and +17.7 mV
(nominal, schematic). The thd bench reads 1.36 % at fast and 1.26 % at
fast_highrc (nominal, schematic), against 1.55 % and 1.39 % with L 5 and
the same DDCC. Returns of L 20 read 1.26 % and 1.19 %, but the reset no
longer charged the wells (start-up bench 2000 us at tt, wells 33 mV
short at 1 ms, and 89 mV short at slow), so they were not kept.

The returns are still pseudo-resistors with their gate on the replica,
so they are not linear over the well swing, and their far ends are not
switched in sleep. Two switch devices were probed with 20 mV across
them at ss, 0 C and 0.55 V with full gate drive, and with 90 mV across
them at ff, 70 C and 0.65 V with the gate at VDDA. The table below gives
the figures.

.. list-table::
   :header-rows: 1

   * - Device
     - Current on at slow
     - Leakage at fast
   * - pfet_01v8, W 10 um, L 0.5 um
     - 8.8 pA
     - below 0.01 pA
   * - pfet_01v8_lvt, W 0.42 um, L 2 um
     - 3.1 nA
     - 216 pA

Neither meets the specification's switch, which must conduct at slow
and leak under 1 pA at fast. The switches of the transconductor (8.2),
two standard pfets of W 0.42 um and L 0.35 um in parallel at each far
end with their gates on ENB, were then tried on the DDCC. In the wake
bench at fast the DDCC's wells moved 30 and 36 mV in sleep instead of 88
and 115 mV, and s moved 4.0 mV instead of 14.5 mV, but the row still read
5500 us, because the transconductor of this branch, without its own
switches, still moved its wells by 54 and 122 mV. The switches also
slowed the charging of the wells during the reset. The start-up bench
read 2000 us at tt with the wells 22 mV short at 1 ms, and the wells
stood 72 mV short at slow, so the switches were not kept. The wake row
therefore still misses at fast and fast_highrc (9.7).

9.7 Figures at the five corners
-------------------------------

The table below gives the channel benches with the DDCC of this
section (nominal devices, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
     - fast_highrc
     - slow
     - slow_lowrc
   * - thd (%)
     - 0.64
     - 1.36
     - 1.26
     - 0.75
     - 0.72
   * - wake (us)
     - 55.8
     - 5500
     - 2398
     - 200.9
     - 100.1
   * - startup (us)
     - 248.6
     - 185.4
     - 196.4
     - 382.7
     - 348.4
   * - OUT - REF at 1 ms (mV)
     - -4.6
     - -16.4
     - -33.7
     - +14.6
     - +17.7
   * - Phase margin (deg)
     - 82.3
     - 81.3
     - 84.4
     - 76.7
     - 73.3
   * - Loop crossing (kHz)
     - 31.4
     - 39.2
     - 28.1
     - 10.5
     - 12.9
   * - Pole, 0.55 and 0.65 V (Hz)
     - 229.2, 239.6
     - 283.2, 290.2
     - 206.1, 210.5
     - 177.7, 197.3
     - 242.9, 267.8
   * - Gain at 20 Hz (dB)
     - -0.012
     - +0.041
     - +0.149
     - -0.150
     - -0.120
   * - adc_sample_error_mv
     - +0.008
     - +0.005
     - +0.008
     - +0.592
     - +0.066

At tt the noise bench reads 418.3 uVrms (397.9 uVrms before), the step
bench 98.51 % and the selftest bench a code error of 5.31 %. Ten mismatch
samples at tt read THD of 0.56 to 0.84 % (thd bench), wake of 54.4 to
59.5 us (wake bench) and, with the own
row startup_out_ref, OUT - REF at 1 ms of -36.6 to +29.3 mV (start-up
bench). The same row over ten samples reads -47.4 to +11.9 mV at fast,
-62.4 to +2.9 mV at fast_highrc (three samples outside 50 mV), -39.2 to
+66.0 mV at slow (one outside) and -30.7 to +63.5 mV at slow_lowrc (two
outside). With the L 5 returns slow_lowrc read +1.5 to +88.5 mV with five
samples outside. The remaining offset at the slow corners is that of 9.2,
which the reset does not store (6.3).

9.8 Steering source of the stability bench
------------------------------------------

At slow_lowrc the stability bench found an operating point with s at
-0.24 V, where the s pair is cut and MZSP conducts. The steering source
is now clipped to the supply, and the bench finds s at 0.217 V with OUT
on REF.

9.9 With the transconductor of section 8
----------------------------------------

Branch mita was merged once, and the channel benches were run again with
both blocks (nominal devices, schematic). The table below gives them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
     - fast_highrc
     - slow
     - slow_lowrc
   * - thd (%)
     - 0.140
     - 0.219
     - 0.261
     - 0.279
     - 0.271
   * - wake (us)
     - 55.8
     - 2398
     - 3398
     - 199.7
     - 100.3
   * - startup (us)
     - 248.8
     - 186.1
     - 196.6
     - 384.0
     - 350.0
   * - OUT - REF at 1 ms (mV)
     - +5.3
     - -11.2
     - -28.0
     - +40.1
     - +49.9
   * - Phase margin (deg)
     - 82.3
     - 81.4
     - 84.4
     - 76.7
     - 73.3
   * - Pole, 0.55 and 0.65 V (Hz)
     - 234.2, 243.0
     - 271.9, 284.9
     - 215.1, 224.4
     - 191.7, 209.5
     - 238.5, 259.8
   * - Gain at 20 Hz (dB)
     - -0.057
     - +0.008
     - +0.073
     - -0.154
     - -0.119
   * - adc_sample_error_mv
     - +0.013
     - +0.009
     - +0.010
     - +0.622
     - +0.081
   * - selftest code error (%)
     - 0.95
     - 1.53
     - 3.04
     - 4.74
     - 4.37

The thd row is now met at every corner, and so is the stretch row of
0.3 %. The wake row still misses at fast and fast_highrc, where the
DDCC's wells move 70 to 99 mV in sleep through their unswitched returns
and the transconductor's wells 44 to 89 mV. The sleep bench reads
4.82 nA at fast and the power bench 0.698 uW at tt. Over ten samples the
own row startup_out_ref reads -20.5 to +50.8 mV at tt (one sample
outside 50 mV), -35.3 to +21.5 mV at fast, -59.5 to +9.2 mV at fast_highrc (one outside),
-7.7 to +90.7 mV at slow (five outside) and +3.8 to +99.1 mV at
slow_lowrc (six outside), so the two offsets of the amplifiers at the
slow corners now add. Ten samples at tt read THD of 0.111 to 0.228 %
(thd bench) and wake of 52.8 to 62.7 us (wake bench).

10. Layout of the transconductor core
=====================================

10.1 Floorplan
--------------

The core is drawn by ``layout/mi_ta.tcl``, a Magic script that paints
every device and wire of mi_ta flat into one cell and writes
``build/layout/mi_ta.gds`` (``make layout``). The cell measures
203.2 um by 149.9 um (30456 um2). Its picture is
``doc/figures/mi_ta_layout.png`` (``make layout-png``).

The pfets sit in two rows and the nfets with the resistor-node diodes in
a third. Every source, drain and tap leaves its device downwards on a
metal1 stub to a metal2 track in the channel below its row, and every
gate leaves upwards to the channel above. A net that lands in more than
one channel is joined by a metal3 riser to the left of the rows. The
twenty quarter MIM units lie in two rows above the pfets. The lower row
drops to the channel below the block and the upper row rises to a
channel above it. The resistors form one array of 87.5 um segments to
the right of the rows, joined into chains by metal2 jumpers beyond their
heads, with the chain ends on the bottom channel. RR is a single segment,
so its top end comes down to the channel on metal3. Each port is labelled
on its metal2 track. SA, SB, SR, SN, PA and PB, which the benches set or
probe, are labelled too, and so is every joint of a resistor chain (RA_1
is the first joint of RA).

10.2 Matching
-------------

The matched groups are drawn as listed in the table below.

=====================  ==================================================
Group                  Arrangement
=====================  ==================================================
MA, MB                 each split into two W 16 um halves in four
                       separate wells, A1 B1 above B2 A2; each well is
                       its own bulk input (BA or BB) and also holds, in
                       the same order, half of the reference in that well
                       (MRA or MRB), half of MSNA or MSNB, half of its
                       drain dummy (MDMA or MDMB) and one of its two
                       returns (MPA1, MPA2, MPB1 or MPB2)
pair dummies           one W 16 um, L 8 um pfet with every terminal on
                       VDDA at each end of both pair rows, in its own well
MQ                     two W 16 um fingers in the VDDA wells beside the
                       quad
MIM units              two rows of ten; each net's units are
                       point-symmetric about the centre of the block, and
                       the eight divider columns run BA BB BB BA twice
RA, RB                 two segments each, in the order A B B A
RL1, RL2               twenty segments each, in the order 1 2 2 1
MNA, MNB, MNAC, MNBC   W 10 um halves in the order A B B A
=====================  ==================================================

The MIM rows are listed in the table below, left to right, with the top
plate's net first.

=====  =====================================================================
Row    Units
=====  =====================================================================
upper  GB/PB IN/BA OUT/BB REF/BB REF/BA REF/BA REF/BB OUT/BB IN/BA GA/PA
lower  GA/PA IN/BA OUT/BB REF/BB REF/BA TSEL/BA REF/BB OUT/BB IN/BA GB/PB
=====  =====================================================================

Each pair well follows the outline of its devices, so that the well of a
short return adds no area to BA or BB. A pair well is 438.7 um2 with a
perimeter of 151.6 um, so each input carries 877.4 um2 and 303.2 um of
well. Magic extracts the well's area capacitance (0.12 fF/um2) to VSS.
In every channel VDDA runs between the BA and BB tracks, with IN beside
BA and OUT beside BB. The extraction then gives BA and BB the same load
within 6 fF: about 141 fF to VSS, 35 fF to VDDA and 9 fF to each other,
with 74 fF (BA to IN) and 72 fF (BB to OUT) of coupling to their main
inputs. The return gates GA and GB run next to the two ends of every
channel, each beside its own midpoint (PA or PB), and carry about
75 fF each besides their 0.5 pF couplers.

10.3 Results
------------

``signoff run signoff/mi_ta.toml`` ends in SIGNOFF PASS. DRC reports no
error in the kit's KLayout deck or in Magic's full rules, and LVS matches
79 devices and 15 ports. Density and antenna rules were not run. The
pole of the channel with mi_ta extracted and every other block as
schematic is listed in the table below (ac bench, nominal devices), with
the schematic figure of the same corner for comparison.

============  ============  ============  ============  ============
Corner        Extracted,    Extracted,    Schematic,    Schematic,
              0.55 V        0.65 V        0.55 V        0.65 V
============  ============  ============  ============  ============
tt            216.7 Hz      224.9 Hz      234.2 Hz      243.0 Hz
slow          179.1 Hz      197.5 Hz      191.7 Hz      209.5 Hz
fast          259.3 Hz      271.5 Hz      271.9 Hz      284.9 Hz
slow_lowrc    221.5 Hz      242.7 Hz      238.5 Hz      259.8 Hz
fast_highrc   200.6 Hz      208.8 Hz      215.1 Hz      224.4 Hz
============  ============  ============  ============  ============

The limit is 162.5 to 337.5 Hz, so the least margin is 10.2 % at slow
and 0.55 V. The extracted pole lies 4.6 to 7.5 % below the schematic
one, and the in-band gain at tt reads +0.098 and +0.134 dB against
-0.078 and -0.046 dB (0.55 and 0.65 V). The figures are those with the
present DDCC, whose last changes lowered the schematic pole by 3 % at
tt, 6 to 7 % at the slow corners and 1.4 % at the fast ones. On the core
before MR and MSN moved into the pair wells, about half of the pole's
loss at tt and 0.55 V was the wiring and half the second junction of
each drain dummy finger (10.4, note 6).

The fault ``mim_unit_wrong_well`` draws one OUT unit onto BA instead of
BB, and LVS reports it (port BA has one bottom plate too many, OUT one
top plate too many).

10.4 Failures met
-----------------

1. The first draw had one tap at the left end of each well and three
   substrate taps in the nfet row. Magic's latch-up rules (LU.2 and
   LU.3) require every diffusion within 15 um of a tap, which the long
   wells and the L 8 um nfets broke. Taps were added at both ends of
   every well, between the MR fingers and in the middle of each A B B A
   nfet group.
2. The top plate's via pad lay 1.1 um below the MIM, against 1.34 um
   for metal3 unrelated to a MIM (capm.11). The pad was moved 2.0 um
   from the plate. The risers, which now pass the MIM block, were moved
   2.0 um left of it for the same rule.
3. With one rectangular well for each pair half, BA carried 123 fF to
   VSS and 20 fF to BB, and the extracted pole read 212.0 Hz at tt and
   171.7 Hz at slow (0.55 V, ac bench, before the quarter units), 10 and
   9 % below the schematic. The wells were shaped to their devices and
   the BA and BB tracks moved apart, which gave 220.1 and 177.6 Hz.
4. A tap between two tall fingers in a shaped well left a notch
   narrower than the 1.27 um well spacing (nwell.2a). Such a tap now
   takes the height of the device before it.
5. Magic extracts each resistor segment 0.16 um longer than its drawn
   body, which LVS accepts but the simulation sees. The body is drawn
   at 87.34 um so that each segment extracts at 87.5 um.
6. With the quarter units the extracted in-band gain read +0.128 dB at
   tt and 0.55 V against -0.033 dB for the schematic (ac bench). Runs of
   the same deck with the extracted netlist edited showed the cause: the
   wiring capacitance moved the gain by 0.007 dB, while removing the
   source junctions of the drain dummies (as = 0, as the schematic
   gives them) brought it to -0.026 dB and the pole from 229.5 to
   238.2 Hz. Every drawn finger of MDMA has both of its diffusions on
   z, so z reaches BA through twice the junction that the schematic
   assumes. The dummies were then drawn as eight W 4 um fingers per well
   with shared stripes. The gain fell to +0.074 dB, but the ac bench at
   slow and 0.55 V (and slow_lowrc) no longer found its operating point
   by gmin or source stepping, and settled through a transient with OUT
   at 4.5 mV, the channel's second DC state. Hints for the core's
   nodes fixed slow but, because the right values differ by 150 mV
   between corners, left tt at 0.65 V in a transient operating point
   that did not finish in 15 minutes. The single W 16 um fingers were
   restored, and all ten runs found their operating point again. The
   schematic's dummies should carry the drawn junctions (as and ps
   equal to ad and pd), or be changed so that BA and BB see the same
   junction from z and zref.
7. The joints of the resistor chains have no counterpart in the
   schematic, so the channel hints cannot reach them. They are labelled
   in the layout, and ``make layout`` writes a hint for each into
   ``build/layout/mi_ta_joints.spice``, which ``signoff/mi_ta.toml``
   includes. With these hints the ac bench found its operating point
   directly at every corner and supply.
8. When MR and MSN moved into the pair wells, Magic's latch-up check
   (LU.3) flagged the drain dummies, although a tap stood 9.4 um away.
   Magic grows the reach of a tap inside the well only, and the shaped
   well was 2.8 um tall around MSNA, so the path to the top of the
   dummies exceeded 15 um. The short devices were moved to the end of
   each well, and the end taps of the pair wells run the full height of
   the pair.
9. When the return gates GA and GB were added, their tracks ran side by
   side, and GA carried 33 fF to GB and 25 fF to Q. The extracted pole
   at fast fell to 249.2 and 261.5 Hz (0.55 and 0.65 V), 9.6 % below
   the schematic, and at fast_highrc to 193.5 and 200.9 Hz. With GA and
   GB moved next to the two ends of each channel, beside PA and PB,
   the figures of 10.3 were reached.

10.5 Open items
---------------

The well junction estimates XDA and XDB at the top level are still
sized at 420 um2 and 84 um, against the 877.4 um2 and 303.2 um drawn.
Their capacitance is now counted twice, once by the pd2nw model and once
by the extraction of the well. The MIM bottom plates, on metal3, are on
BA and BB and carry about 13 fF each to VSS. With the top plates on the
wells that load would move to the inputs, which are driven. Both are
changes to the schematics, which have not been made.

The channel configuration still simulates mi_ta as schematic. In a
working copy mi_ta was given its layout in ``signoff/drowsefe.toml`` and
the wire loads of z, zref, ibta and pre were taken out of the top level.
The figures are listed in the table below (tt, nominal devices).

==========================  ==================  ==================
Figure                      Extracted mi_ta     Schematic mi_ta
==========================  ==================  ==================
ac pole, 0.55 / 0.6 / 0.65  216.8 / 221.4 /     234.2 / not run /
V                           225.0 Hz            243.0 Hz
ac gain, 0.55 / 0.65 V      +0.098 / +0.134 dB  -0.078 / -0.046 dB
wake settle_us              5500 us             55.8 us
wake kick_end               4.6 mV              0.04 mV
==========================  ==================  ==================

The wake bench read 76.38 us with the extracted core before the return
gate nodes GA and GB were added, so the miss comes with them. Before the
last DDCC change the wake deck read 5500 us extracted against 75.19 us
on the schematic, and it was rerun then with the extracted netlist
edited. Without any wiring capacitance it read 75.1 us, and without only
the capacitance of GA and GB 76.4 us. Taking away their capacitance to
VSS and VDDA alone left 5500 us, taking away all the rest gave 76.4 us,
and taking away either their coupling to PA and PB or their coupling to
IN, TSEL, REF, IB and Q alone still left 5500 us (kick_end 4.8 and 1.9
mV). A layout with the couplers at the left end of the MIM block and GA
and GB at the ends of every channel cut GA's coupling to IN and TSEL
from 24 to 2.5 fF, but still read 5500 us (kick_end 4.1 mV), so it was
not kept. GA and GB are held at Q through about 1e10 ohm, and about 50
fF of wiring on each of them is enough to keep OUT 2 to 5 mV off after
the sampler's kick. The drawn core cannot take that wiring away, so the
wake row with mi_ta extracted needs a change to the schematic, for
example gate nodes of lower impedance or couplers sized with the drawn
loads.

The sleep bench failed in that copy as well, because it sums the
currents of mi_ta's footers by device name, and the extracted devices
are renumbered. The mita bench reads the pair current the same way. The
change was therefore not kept, and the sleep and mita benches need
probes that an extraction keeps before it can be.

11. Benches
===========

11.1 Poly bodies in the noise figure
------------------------------------

The kit's res_xhigh_po body is a voltage-dependent resistor, which
ngspice turns into a behavioural source that makes no noise, so the
noise bench first left every degeneration and load resistor out of the
judged figure. The heads of each resistor are plain resistors and are
noisy, and a head carries the same current as its body. A noise voltage
in series with either therefore reaches OUT with the same transfer, and
the body's noise power is the head's scaled by the ratio of the two
resistances. The bench now writes the operating point with every device
current (``savecurrents``), and the post script takes each body's
resistance from the voltage across it and its current. The head
resistance comes from one reference resistor in the bench, outside the
channel, of the same width. Every poly resistor of the channel is
0.35 um wide, which this relies on.

On the first release's circuit the noise bench at tt read 397.9 uVrms
without the bodies and 422.3 uVrms with them (141.4 uVrms from the
bodies, 11.2 % of the noise power; noise bench, schematic). The TA's
degeneration resistors gave 80.1 uVrms each and the DDCC's 59.8 uVrms
each, against 71 and 60 uVrms from the hand estimate of 3.5, and the
copy of 3.5 with plain resistors in place of the bodies read
427.9 uVrms.

11.2 Moved input judged with the sampler's kicks
------------------------------------------------

The own row for an input moved in sleep is judged on the excess of the
time for OUT to come within 2 mV of the new level over tau ln 25, where
tau comes from the AC pole of the same deck at the same corner. OUT is
judged continuously from the wake edge, except from the start of each
sample until 50 us after it, because the sampler's kick is judged by the
adc_sample row and lasts only as long as the window.

The first version of the measurement opened each skipped window where
the sample gate crossed 0.9 V. The nfet of the sampling gate already
conducts below that level, so the first part of every kick was judged
and the row read 3312 us at tt (wake_input bench, schematic). The
window now opens as soon as the gate leaves ground (50 mV), and the
same run reads 338 us. When the last point outside the band lies just
before a skipped window, the crossing is hidden, and the end of that
window is taken.

On the first release's circuit the row read 338 us at tt, 762 us at
slow, 495 us at slow_lowrc, 3812 us at fast and 3131 us at fast_highrc
(wake_input bench, schematic). At the fast corners OUT was still 10 to
13 mV short of the new level at the end of the run.

11.3 Crossings of temperature against process
---------------------------------------------

``make crossings`` runs the shortest bench of each block (mita, ddcc,
bias, ac and selftest) at the locked corners with the temperature
crossed, each at 0.55 and 0.65 V on nominal devices. It was run once,
on the schematic at commit a46017b, before the return gates of the
transconductor changed (14). The table below gives the range over the
two supplies.

==================  ===============  ==============  ===========  ==================
Crossing            Pole (Hz)        Gain (dB)       Code (%)     DDCC loop gain
==================  ===============  ==============  ===========  ==================
ss, hot, RC high    208.3, 214.6     -0.243, -0.225  3.93, 3.14   0.477, 0.479
ss, hot, RC low     257.4, 265.8     -0.183, -0.167  3.14, 1.58   0.477, 0.479
ff, cold, RC low    267.6, 277.8     -0.039, +0.004  0.16, 1.47   0.481, 0.483
ff, cold, RC high   213.3, 222.0     -0.045, -0.015  1.92, 0.63   0.481, 0.483
tt, 0 C             229.4, 241.9     -0.114, -0.068  3.15, 1.44   0.477, 0.481
tt, 70 C            235.1, 241.1     -0.124, -0.094  0.21, 0.09   0.480, 0.481
==================  ===============  ==============  ===========  ==================

Every binding row of these benches is met at every crossing, and the
peaking stays under 0.09 dB. Two own stretch rows miss. The loop gain
of the mita bench reads 61.4 to 99.2 against its target of 100, as at
the locked corners. The DDCC's servo output is not monotonic over
+-250 mV at ff, 0 C, passives high and 0.55 V (ddcc bench), so the
well servo can hold a second state there after a large disturbance.
That case is listed in ``signoff/pending`` and has not been mended.

11.4 Mismatch over 100 samples
------------------------------

``make mismatch`` runs the thd, wake and selftest benches on 100
fixed-seed mismatch samples at tt. It was run once, on the schematic at
commit 234befc, which has the design of the CI run in the README. Every
sample met its row, and no run failed. The results are listed in the
table below.

========  ==============================  ==================
Bench     Range over 100 samples          Limit
========  ==============================  ==================
thd       0.143 to 0.358 %                at most 1 %
wake      52.3 to 141.9 us                at most 300 us
selftest  0.002 to 5.40 % code error      within 10 %
========  ==============================  ==================

Over the same samples the AC pole spread from 212.3 to 249.1 Hz, and
the self-test code followed it within the figures above.

12. Power-up offset of OUT
==========================

12.1 DDCC balance point stored by the reset
-------------------------------------------

With OUT held on REF by MOCP and the output stage turned off (MXP on X,
MU9P on VB9), the DDCC's wells stored the servo's own offset during the
reset and not the pair's balance point. In copies of the start-up deck
at tt, WP - WN read -1.4 mV at the end of the reset in sample 2 and
-12.9 mV at 1 ms, and -3.8 and +7.7 mV in sample 6. The DDCC then
started 5 times that error away from its balance, and about 0.3 of it
was left at 1 ms.

MOCP, MXP and MU9P were removed from ddcc.sch. The output stage now runs
during the reset, and the servo closes the loop through the returns,
which are fully on, so the wells settle at the DDCC's own balance point.
OUT is left wherever the servo puts it, which at tt is within a few mV
of REF. The table below gives the own row startup_out_ref after this
change with the reset width unchanged (start-up bench, ten samples,
schematic).

===========  ======================  ======================  ========
Corner       Before                  After                   Outside
===========  ======================  ======================  ========
tt           -20.5 to +50.8 mV       -20.2 to +31.9 mV       0
fast         -35.3 to +21.5 mV       -36.5 to +21.1 mV       0
fast_highrc  -59.5 to +9.2 mV        -62.8 to +12.3 mV       2
slow         -7.7 to +90.7 mV        -101.2 to +52.9 mV      4
slow_lowrc   +3.8 to +99.1 mV        -87.5 to +74.9 mV       6
===========  ======================  ======================  ========

At the slow corners the servo loop had not settled when POR fell. In
sample 10 at slow, OUT sat near 270 mV below REF during the reset and
was still 189 mV below it at the release. The transconductor's servo
compares OUT with IN, so BA and BB stored that error as well.

Copies of the start-up deck must be run with the start-up file that
signoff writes (``ngbehavior=hsa``). Without it, sample 10 at slow read
-32.6 mV instead of -101.2 mV.

12.2 Full servo tap during the reset
------------------------------------

With OUT free, the servo's FB pair sees a quarter of OUT - REF, so the
DDCC's offset appears four times larger at OUT during the reset. An lvt
nfet of W 40 um, L 0.15 um across RF1 with its gate on POR was tried in
copies of the start-up deck (schematic). At slow it moved the nominal
figure from -13.6 to -1.8 mV, but sample 10 only from -101.2 to -99.9 mV,
and sample 6 at slow_lowrc from -87.5 to -79.7 mV. With OUT and TF near
0.275 V the switch has about 0.28 V of gate at slow and barely conducts.
It was not kept.

12.3 Longer reset
-----------------

C4 in the bias cell was raised from 20 x 20 um to 42 x 42 um, so that
the DDCC's servo has time to settle during the reset. The bias bench
reads a reset width of 194.7 to 443.4 us over the five corners (443.4 us
at slow, stretch row por_width at most 500 us). The table below gives
the own row startup_out_ref with both changes (start-up bench, ten
samples, schematic).

===========  ======================  ========  =================
Corner       OUT - REF at 1 ms       Outside   Nominal
===========  ======================  ========  =================
tt           -10.4 to +19.0 mV       0         +3.9 mV
fast         -36.4 to +21.2 mV       0         -7.9 mV
fast_highrc  -24.5 to +18.5 mV       0         -1.5 mV
slow         -64.9 to +118.4 mV      7         +40.1 mV
slow_lowrc   -56.4 to +134.5 mV      7         +49.7 mV
===========  ======================  ========  =================

The row is met at tt with 31 mV of margin, and at fast and fast_highrc.
At the slow corners the longer reset lets OUT settle at the DDCC's own
servo offset, which is +67 to +86 mV with s on ZREF (9.1), and the
transconductor's servo stores that level on BA and BB. In a copy of the
nominal slow deck OUT rose from 225 mV below REF to 56 mV above it
during a reset of 560 us. The start-up time is 143.0 us at tt, 146.9 us
at slow, 142.1 us at slow_lowrc, 292.3 us at fast and 310.8 us at
fast_highrc (nominal, schematic), against 1000 us.

12.4 Other rows after the change
--------------------------------

The devices removed and the larger C4 act only while POR is asserted.
The table below gives the rows that were run again (nominal devices,
schematic). Every figure equals the one of 9.9 within its last digit.

==========================  ==================  ==================
Row                         tt                  slow, slow_lowrc
==========================  ==================  ==================
thd                         0.141 %             0.280, 0.272 %
wake                        55.8 us             199.7, 100.4 us
pole (0.55, 0.65 V)         234.2, 243.0 Hz     191.6 to 259.8 Hz
gain                        -0.057 dB           -0.154, -0.119 dB
ddcc_phase_margin           82.3 deg            76.8, 73.4 deg
adc_sample_error_mv         +0.013 mV           +0.624, +0.086 mV
power                       0.698 uW            not run
==========================  ==================  ==================

The sleep bench reads 4.82 nA at fast (limit 5 nA), and the ddcc bench
at tt reads alpha 0.496, loop gain 0.480 and a servo balance of
-197.4 mV, as before. pole_0v5 still misses at slow (154.3 Hz).

12.5 Offset left at the slow corners
------------------------------------

What is left at slow and slow_lowrc is the DDCC's offset at those
corners (9.2) together with the transconductor's balance point, which
the reset does not store (6.3). In the nominal tt deck both wells of
the transconductor read 0.599 V at 1 ms against 0.546 V at the
operating point, and at slow 90 mV above it, so its balance point at
1 ms is not the one of the operating point. Neither is cured by the
reset sequence alone. The three attempts at the slow corners are 12.1,
12.2 and 12.3.

13. Comparator offset
=====================

The comparator now stores its own offset while TAPRST is high, in the
park phase before the step. The first stage is closed in unity feedback
from X to INN, so TAP settles at OUT plus the input offset and holds it
on the tap divider (about 7.6 pF). The second stage is auto-zeroed at
the same time. M9's gate sits on Z, C1 couples X to Z, and M19 ties Z to
Y, so M9 runs as a diode and C1 stores X's level against M9's own trip.
Once TAPRST falls, the second stage trips when X returns to the level
it held in the park phase, which is when the first stage sees the
stored input difference again. The tap's reset switch from OUT to TAP
was removed, because TAP is now set through the comparator, and the cmp
cell takes TAPRST as a new input. The devices added to cmp are listed in
the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - M16, M17
     - nfet_01v8, 0.42/0.5 um
     - T switch from X to INN, on while TAPRST is high
   * - M18
     - pfet_01v8_lvt, 0.42/1 um
     - holds the middle node AZ on OUT after release
   * - M19
     - nfet_01v8, 0.42/0.5 um
     - ties Z to Y while TAPRST is high
   * - C1
     - cap_mim_m3_1, 22.1 x 22.1 um (1 pF)
     - stores X's level against the second stage's trip

M18 keeps M16 at almost no Vds and at a Vgs near -0.3 V while X swings
to the rails during the count, so TAP does not droop through the open
switch. The pair is now 20/2 um and the mirror loads 40/4 um (13.2 and 13.3).

The selftest deck prints two new figures. ``held_margin_mv`` is OUT -
TAP 1 us before the step, after TAP was released, and ``cmp_offset_mv``
is ``cross_margin_mv`` less ``held_margin_mv``, the offset left at the
comparator edge after the store. The figures below are from the
selftest bench on the schematic unless another bench is named.

13.1 Offset stored on TAP alone
-------------------------------

The first attempt closed X onto INN through M16 and M17 and changed
nothing else. The code error read 7.40 % at tt, 14.72 % at slow and
33.73 % at fast (nominal), with 1.28, -3.04 and +9.60 mV left at the
edge. The store leaves X at TAP's level, about VDDA/2, while the second
stage trips where X is near D1 (M9 is twice M7 at twice the current). At
tt X was stored at 0.302 V against D1 at 0.351 V, and at fast at
0.334 V against 0.538 V. The first stage's gain of about 25 to 30 turns
that gap into the offsets above. This led to the second-stage store
of 13.2.

13.2 Second stage on a series capacitor
---------------------------------------

C1 and M19 were added as described above, and the mirror loads were
lengthened from 10/1 to 40/4 um for gain and matching. The code error
read 2.00 % at tt, 1.53 % at fast, 8.85 % at slow, 9.64 % at slow_lowrc
and 0.20 % at fast_highrc (nominal), and ten samples at tt read 0.51 to
5.93 %, with 0.34 to 0.46 mV left at the edge against raw offsets of
-7.20 to +3.98 mV.

The residual at slow was 1.21 mV, against 0.10 to 0.38 mV at the other
corners. A probe of the slow run showed TAIL at 3 mV in the park phase,
so M4 is far out of saturation and the tail current rises about 2.6
times with the 31 mV common-mode rise of the step. D1 fell 32 mV with
that current while X returns to its stored level, so M5's Vds moved
against M6's and the drain-induced threshold shift of the 1 um pair
gave about 1 mV. About 0.23 mV more came from the delay from X to CMPT
on OUT's slope at the crossing. The rows were met at every corner but
slow_lowrc was left with little margin, which led to 13.3.

13.3 Longer input pair
----------------------

M5 and M6 were lengthened from 10/1 to 20/2 um at the same W/L, so the
TAIL headroom is unchanged and the drain-induced shift is smaller. The
larger M6 gate loads TAP, and TAP's share of the step fell from 31.45 to
31.24 mV at tt (0.7 %), which lowers the code at every corner by about
as much. The residual at slow fell from 1.21 to 0.93 mV. This is the
design as released.

13.4 Figures
------------

The table below gives the selftest bench at the five corners with the
design of 13.3 (nominal, schematic). The rows selftest_shifter_cross
(VDDT 1.98 V) read the same codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - AC pole (Hz)
     - Code error (%)
     - OUT - TAP held (mV)
     - Offset at the edge (mV)
   * - tt
     - 69
     - 237.07
     - 0.54
     - -0.32
     - 0.24
   * - slow
     - 91
     - 188.76
     - 5.79
     - 1.45
     - 0.93
   * - fast
     - 55
     - 287.61
     - 3.43
     - -4.04
     - 0.08
   * - slow_lowrc
     - 73
     - 236.43
     - 5.85
     - 1.52
     - 0.99
   * - fast_highrc
     - 73
     - 219.09
     - 1.60
     - -3.69
     - 0.23

The ten fixed-seed samples of the own stretch row selftest_mismatch at
tt are listed in the table below (schematic). The raw offset is
``cross_margin_mv``, the offset the comparator would show without the
store.

.. list-table::
   :header-rows: 1

   * - Sample
     - AC pole (Hz)
     - Code
     - Code error (%)
     - Raw offset (mV)
     - Offset at the edge (mV)
   * - 1
     - 247.00
     - 68
     - 3.11
     - +1.86
     - 0.25
   * - 2
     - 242.18
     - 69
     - 2.64
     - -0.65
     - 0.23
   * - 3
     - 233.71
     - 70
     - 0.58
     - -1.96
     - 0.25
   * - 4
     - 227.04
     - 69
     - 3.85
     - -0.64
     - 0.22
   * - 5
     - 241.22
     - 68
     - 0.78
     - +0.75
     - 0.29
   * - 6
     - 248.46
     - 67
     - 2.20
     - -3.12
     - 0.28
   * - 7
     - 227.56
     - 69
     - 3.62
     - -1.78
     - 0.23
   * - 8
     - 238.11
     - 67
     - 2.05
     - +0.10
     - 0.22
   * - 9
     - 216.70
     - 75
     - 0.07
     - -4.60
     - 0.26
   * - 10
     - 233.72
     - 67
     - 3.97
     - +1.90
     - 0.26

Every sample is within the row's 10 %, and the offset left at the edge
is 0.22 to 0.30 mV against raw offsets of -4.60 to +1.90 mV. The five
samples of 8.6 had read -9.7 to +4.1 mV before the store and the longer
pair.

The other rows that the comparator can move were run once with the
design of 13.3 (nominal, schematic). The table below lists them.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Value
     - Before
   * - sleep, fast
     - sleep_na
     - 4.817 nA
     - 4.82 nA
   * - power, tt
     - power_uw
     - 0.698 uW
     - 0.698 uW
   * - stability, tt
     - pm_deg
     - 82.3 deg
     - 82.3 deg
   * - ac, tt
     - pole_hz at 0.55 and 0.65 V
     - 234.2, 243.0 Hz
     - 234.2, 243.0 Hz
   * - adc_sample, tt
     - adc_sample_error_mv
     - +0.013 mV
     - +0.013 mV
   * - adc_sample, slow
     - adc_sample_error_mv
     - +0.619 mV
     - +0.622 mV

The ddcc and stability benches place the tap on OUT's load and were
changed to the tap's new ports. The ddcc bench ran at tt with every own
row met. The other benches (step, thd, noise, wake, wake_input,
startup, bias) were not run again, and nothing was extracted.

13.5 Park time
--------------

The store needs TAPRST high long enough for the first stage to settle
TAP through its own gm on the divider, and for C1 to settle through M9.
Section 23.5 gives the store time from a discharged TAP.

14. Channel with the extracted core
===================================

The channel was simulated with mi_ta extracted from
``build/layout/mi_ta.gds`` by giving it its layout in
``signoff/drowsefe.toml``, the other blocks as schematics. The layout key
was taken out again (14.7), so CI still runs mi_ta's schematic in the
channel, and ``signoff/mi_ta.toml`` alone judges the extracted core.

14.1 Return gates on Q
----------------------

The return gates of MPA1, MPA2, MPB1 and MPB2 are now tied to Q, and
MGA, MGB, CGA1, CGA2, CGB1 and CGB2 are removed from the schematic and
the layout. The gate nodes of 8.3 (attempt 4) were held at Q through
about 1e10 ohm, and their drawn wiring of about 75 fF kept OUT off
after the sampler's kick (10.5), so the wake bench at tt read 5500 us
extracted. A schematic copy with the gates on Q read THD 0.785 % at
fast and 0.656 % at fast_highrc (thd bench, nominal), within the 1 %
row, so the gate nodes were taken out rather than redrawn.

The MIM block now holds eight units in each row, with the rows below,
left to right and top plate first.

=====  ================================================================
Row    Units
=====  ================================================================
upper  IN/BA OUT/BB REF/BB REF/BA REF/BA REF/BB OUT/BB IN/BA
lower  IN/BA OUT/BB REF/BB REF/BA TSEL/BA REF/BB OUT/BB IN/BA
=====  ================================================================

The cell is 26751 um2. ``signoff run signoff/mi_ta.toml`` ends in
SIGNOFF PASS (DRC clean in both decks, LVS 73 devices and 15 ports,
2033 fF of wiring), and the fault ``mim_unit_wrong_well`` is still
caught by LVS. Its patch was rebased onto the shorter MIM rows. BA
carries 141.8 fF to VSS and BB 140.1 fF, with 71.6 fF from BA to IN and
68.8 fF from BB to OUT. The extracted pole of that configuration is
listed in the table below (ac bench, nominal, with the top level of
14.2).

============  ============  ============
Corner        0.55 V        0.65 V
============  ============  ============
tt            207.9 Hz      215.8 Hz
slow          173.9 Hz      188.9 Hz
fast          246.1 Hz      252.5 Hz
slow_lowrc    215.1 Hz      233.1 Hz
fast_highrc   193.7 Hz      198.4 Hz
============  ============  ============

The least margin to 162.5 Hz is 7.0 % at slow and 0.55 V. With XDA and
XDB still at 420 um2 the same corner read 180.6 Hz.

14.2 Top level
--------------

The wire loads of z, zref, ibta and pre (CWZ, CWZREF, CWIBTA, CWPRE)
are removed from ``top/drowsefe.spice``, because the extraction of
mi_ta holds their wiring and its own pins. XDA and XDB are sized from
the drawn pair wells of each input (877.4 um2, 303.2 um). They are
kept for the junction leakage, which the extraction does not carry, but
the extraction also gives each well its area and edge capacitance to
VSS, so that capacitance is counted twice. The ac bench pole at tt and
0.55 V fell from 215.6 to 207.9 Hz with the larger diodes. The mita
bench places the same two diodes.

14.3 Probes that survive extraction
-----------------------------------

The extraction renumbers the devices of mi_ta, so the benches no longer
read them by name.

- The mita bench reads the pair current (pair_na) from a copy of RB,
  two res_xhigh_po_0p35 segments of L 87.5 um placed in the bench, with
  HA and SB buffered across it. It read 12.256 nA at tt on the schematic
  and 12.266 nA extracted. It was not compared with the drain current
  of MB itself.
- The sleep bench no longer prints ta_branches_na, because no named net
  carries the current of the transconductor's footers alone. other_na
  is replaced by ta_and_other_na, the VDDA current less the footers of
  the bias, the DDCC and the comparator. sleep_na, which the row uses,
  is kept.

14.4 Figures with the extracted core
------------------------------------

The table below gives the channel benches with mi_ta extracted and
every other block as schematic (signoff sim, nominal unless stated).
The schematic column is that of 9.9 (step and noise from 9.7), with the
return gate nodes.

==============================  ==============  ===============  ========
Figure                          Extracted       Schematic        Limit
==============================  ==============  ===============  ========
ac pole, tt, 0.55 / 0.65 V      207.9 /         234.2 /          162.5 to
                                215.8 Hz        243.0 Hz         337.5 Hz
ac pole, tt, 0.5 V              200.8 Hz        not listed       162.5 to
                                                                 337.5 Hz
ac gain, tt, 0.6 V              +0.158 dB       -0.057 dB        0.3 dB
wake, tt                        55.88 us        55.8 us          300 us
wake, tt, ten samples           54.5 to         52.8 to          300 us
                                124.8 us        62.7 us
wake, fast                      3398 us         2398 us          300 us
wake, fast_highrc               3398 us         3398 us          300 us
wake, slow                      1398 us         199.7 us         300 us
wake, slow_lowrc                1398 us         100.3 us         300 us
thd, tt                         0.180 %         0.140 %          1 %
thd, fast                       0.506 %         0.219 %          1 %
thd, fast_highrc                0.356 %         0.261 %          1 %
selftest code error, tt         2.27 %          0.95 %           10 %
sleep current, fast             5.09 nA         4.82 nA          5 nA
step, tt                        100.61 %        98.51 %          97 to
                                                                 103 %
noise, tt                       468.7 uVrms     418.3 uVrms      500 uVrms
power, tt                       0.700 uW        0.698 uW         1.5 uW
startup, tt                     250.6 us        248.8 us         1000 us
OUT - REF at 1 ms, tt           -1.5 mV         +5.3 mV          50 mV
mita Gm, tt                     15.45 nS        15.99 nS         10 nS
mita loop gain, tt              96.6            92.5             100
mita thd_pct, tt                0.69 %          0.64 %           2.5 %
wake_input excess, tt           424.9 us        246.9 us         300 us
phase margin, tt                82.3 deg        82.3 deg         45 deg
adc_sample error, tt            +0.011 mV       +0.013 mV        1 mV
==============================  ==============  ===============  ========

The mita and wake_input figures in the schematic column are those of
the gates on Q (this section's schematic). The selftest bench was run
nominal only. The thd_stretch row of 0.3 % misses at fast and
fast_highrc.

14.5 Failures met
-----------------

1. With the gates on Q the wake bench at slow and slow_lowrc reads
   1398 us extracted (nominal), against 200 us at slow for the same
   schematic. OUT enters the 2 mV band at 14.205 ms and is 2.14 mV off
   at the check of 14.398 ms. XDA and XDB back at 420 um2 still read
   1398 us (2.11 mV). A copy of the extracted netlist with the source
   junctions of the drain dummies set to zero read 120.4 us, so the
   cause is the second junction of each drawn dummy finger on z and
   zref (10.4, note 6), not the return gates. No cure was tried.
2. The sleep bench at fast reads 5.09 nA extracted against 4.86 nA for
   the schematic with the gates on Q, and 5.06 nA with XDA and XDB back
   at 420 um2, so the row of 5 nA misses by 0.09 nA. The same copy
   without the dummies' source junctions read 4.95 nA, so the cause is
   that of note 1. No cure was tried.
3. The wake_input bench at tt reads a wake excess of 424.9 us extracted
   against 246.9 us for the schematic with the gates on Q (nominal), so
   the own row of 300 us misses. A copy of that deck without the
   dummies' source junctions read 849.6 us, so note 1 does not explain it, and the cause
   was not found. No cure was tried.

14.6 Open items
---------------

The wake row misses at fast and fast_highrc as it does on the
schematic, and now also at slow and slow_lowrc (14.5, note 1). The
sleep row misses at fast (14.5, note 2), and the wake_input row at tt
(14.5, note 3). The drain dummies should be drawn so that z and zref
see only the junction that the schematic gives them, or the schematic
should carry the drawn junction. Only the wake bench at tt was run with
its mismatch samples, and the other rows with samples were run nominal
only. The ac bench was run at tt only in the channel configuration, and
at every corner through ``signoff/mi_ta.toml`` (14.1).

14.7 Drain dummies and the sleep current
----------------------------------------

The drawn drain dummies MDMA and MDMB had two fingers in each well with
both diffusions on z (or ZREF), while the schematic gave them W 64 um
with one junction (as = 0). The extra junction held OUT 2.14 mV off at
the first sample after wake at slow and raised the sleep current at
fast. Each dummy is now W 32 um with both ends on its node, one finger
a well, in the schematic and the layout alike, so the junction is that
of the earlier schematic and the gate area is halved.
``signoff run signoff/mi_ta.toml`` still ends SIGNOFF PASS (extracted
pole 179.0 Hz at slow, 0.55 V, up to 255.8 Hz at fast, 0.65 V).

With the extracted core in the channel the wake bench at slow then read
120 us (1398 us before), but the sleep bench at fast read 5.005 nA
against the 5 nA limit (nominal, extracted). The schematic reads
4.86 nA there. A copy with the header MHA at L 4 um in place of 2 um
read 4.81 nA on the schematic, so the header is not the main path and
the difference between schematic and extraction was not traced
further. The channel configuration therefore keeps mi_ta's schematic,
with the wire loads of z, ZREF, IBTA and PRE back in the top level, and
the case stands in ``signoff/pending`` (mi_ta-layout).


15. Sleep current of the extracted core
=======================================

``signoff/drowsefe.toml`` now gives mi_ta its layout, so every channel
bench simulates the drawn core extracted, and the wire loads of z, ZREF,
IBTA and PRE are no longer in the top level (14.2).

The reference MR now has a header of its own. MHR (lvt, W 12 um, L 2 um,
gate on ENB) feeds RR, and MHA, of the same size, feeds only RA and RB.
Each carries about 25 nA in mission and drops 5.5 mV at ss, 0 C and
0.55 V, against 8.4 mV for the former shared W 16 um header (sleep
bench before sleep, schematic). In sleep MUI parks
IB at VDDA as before. HR then rises to VDDA, MR carries no current, and
the pair draws only what MHA leaks. The table below gives the sleep row
before and after (sleep bench, nominal, limit 5 nA).

===========  ====================  ====================  ==================
Corner       Before, extracted     Now, extracted        Now, schematic
===========  ====================  ====================  ==================
fast         5.007 nA              4.443 nA              4.400 nA
fast_highrc  5.100 nA              4.439 nA              4.398 nA
===========  ====================  ====================  ==================

15.1 Where the current went
---------------------------

The sleep bench at fast was run with and without ``--schematic`` on the
core of section 14. A copy of each deck printed the drain and junction
currents of every transistor and the node levels at 6.49 ms, in steady
sleep. The table below lists the branches of the transconductor. Every
device outside mi_ta carried the same current in both runs, and the
largest of them are the DDCC's header path (MHD, MP8 and MXS, 2.23 nA)
and the output clamp MOCL (0.79 nA).

================================  ============  ============
Branch at fast, in sleep          Schematic     Extracted
================================  ============  ============
MUI, VDDA into IB                 0.709 nA      0.831 nA
MHA, VDDA into HA                 0.521 nA      0.541 nA
MRA and MRB, IB into SR           0.676 nA      0.798 nA
MA and MB, into ZREF and z        1.197 nA      1.336 nA
MZCL and MZRCL, into REF          1.155 nA      1.298 nA
BA, BB                            0.636 V       0.616 V
HA                                0.637 V       0.637 V
================================  ============  ============

With IB at VDDA, MRA and MRB conduct at zero gate drive from IB into SR
and reach HA through RR, past the header. The header therefore limited
only its own 0.52 nA, which is why MHA at L 4 um (14.7) gained only
0.05 nA. MR and the pair are bulk-driven in BA and BB, so wells 20 mV
lower in the extracted core raised their leakage by 12 %, the 0.14 nA
between the two runs.

The junction areas and perimeters of the extraction were compared with
the schematic device by device. The pair, MR, MSN, the mirror, the
clamps MZCL, MZRCL and MZCP, MPRE, the returns, the return switches,
the footers and MHA all extract with their drawn ad, as, pd and ps. The
res_xhigh_po bodies have no DC path to the substrate in the kit's model,
and the resistor-node diodes extract at their drawn 0.25 um2. The drain
dummies do not. Magic lists a transistor whose source and drain share a
net with a single terminal, and ext2spice then writes the whole p+ area
of that net as the source of the first such finger. One MDMA finger
carries as = 27.84 um2 and ps = 195.48 um, which is the p+ of z in both
pair rows (four dummy stripes and the two drains of MB), on top of the
4.64 um2 drain of each finger. z thus sees 37.1 um2 of junction in BA
against 18.56 um2 drawn, and ZREF the same in BB. This extra junction
pulls the sleeping wells down. The pair dummies on VDDA are lumped in
the same way (42.5 um2) at zero bias, where they leak nothing.

15.2 Attempts
-------------

1. MR's drains were led to IB through an lvt nfet (W 4 um, L 0.5 um,
   gate on EN). A copy of the sleep deck at fast read 4.52 nA
   (schematic). At ff the mission level of IB is 0.515 V, so the nfet
   has only 0.135 V of gate drive. In the schematic of attempt 2, which
   also held this switch, MR's drain sat 0.30 V above IB before sleep at
   fast, MR left saturation and each half of the pair ran at 86 nA
   instead of 13 nA. Not kept.
2. The drain dummies were replaced by p+ diodes (diode_pd2nw_05v5,
   9.28 um2 and 33.16 um in each pair well), which extract as drawn.
   Together with attempt 1 the sleep bench read 4.74 nA at fast and
   4.72 nA at fast_highrc (nominal, schematic). At slow the channel
   settled before sleep with z at 2 mV and BA and BB 38 mV apart (copy
   of the sleep deck, schematic). A DC sweep of one diode of 9.28 um2
   at ff and 70 C gave 5.5 pA at 0.4 V reverse bias, where a pfet with
   twice that junction area leaked 0.8 pA. Not kept, so the dummies
   remain MOS.
3. The pair gates were moved to a node of their own (IBP), parked at
   VDDA by MUI and joined to IB in mission by an lvt nfet (gate on EN)
   and a standard-Vt pfet (gate on ENB). The sleep bench read 4.58 nA
   at fast and 4.59 nA at fast_highrc (nominal, extracted). With a
   standard-Vt MUI the ac bench of ``signoff/mi_ta.toml`` found no
   operating point at slow_lowrc and 0.65 V. With an lvt MUI at L 1 um
   its mission leakage of 0.56 nA dropped 21 mV across the pfet
   (W 1 um, L 0.5 um) at fast. With the nfet at W 1 um and L 0.5 um,
   IBP followed IB at wake with a time constant near 75 us, z was
   100 mV low when HOLD closed and the wake bench at tt read 1398 us
   (nominal, schematic). Widened to W 10 um and L 0.15 um the nfet gave
   55.06 us (nominal, extracted). The operating point then depended on
   the length of MUI. The channel ac bench at slow_lowrc and 0.65 V
   failed for L 4 um, and the noise bench at tt found a false state
   for L 2 um (59 mA through a joint of RA at -7.5e10 V). Operating-point
   copies of 30 channel decks (ac at every corner and supply, noise,
   mita, power, sleep, wake and wake_input), run with the extracted
   netlist of the L 2 um core and MUI's length edited in it, failed at
   one deck each for L 1, 2 and 3 um. Not kept.
4. A transmission gate (lvt nfet W 10 um, L 0.15 um and standard-Vt
   pfet W 2 um, L 0.15 um) was placed in MR's drain path instead. A
   copy of the sleep deck at fast read 4.63 nA (schematic), but at tt
   each half had about 0.3 V of drive. The gate dropped 186 mV (MR's
   drain at 0.475 V with IB at 0.289 V) and left MR 108 mV of drain
   voltage. Not kept.
5. RR was given its own header MHR, as described above. With both
   headers at W 8 um and L 2 um the sleep bench read 4.26 nA at fast
   (nominal, extracted), but the operating-point copy of the channel ac
   bench at slow_lowrc and 0.65 V settled with both transconductor wells
   forward-biased. W 9 um and W 10 um failed at one slow_lowrc ac deck
   each, and W 12 um passed all 30 copies. W 12 um, L 2 um is kept.

The operating point of the channel with the extracted core is therefore
sensitive to small changes in the core. The failures came from states
that the channel hints are meant to avoid (forward-biased wells,
runaway resistor joints). The joints of the drawn resistor chains have
hints only in ``signoff/mi_ta.toml``, through
``build/layout/mi_ta_joints.spice``. The channel benches include
``benches/channel_hints.spice``, which has none, and a global include
would break the mita bench, whose core sits at another path.

15.3 Figures
------------

The table below gives the channel benches with the core of this section
extracted and every other block as schematic (``signoff sim``, nominal
devices). The column before is the core of section 14, run the same way.

==============================  ================  ================  ==========
Figure                          Now               Before            Limit
==============================  ================  ================  ==========
sleep, fast                     4.443 nA          5.007 nA          5 nA
sleep, fast_highrc              4.439 nA          5.100 nA          5 nA
ac pole, tt, 0.55 / 0.65 V      214.75 /          214.71 /          162.5 to
                                222.68 Hz         222.71 Hz         337.5 Hz
ac pole, slow                   179.83 /          179.00 /          162.5 to
                                194.05 Hz         193.98 Hz         337.5 Hz
ac pole, fast                   249.17 /          249.23 /          162.5 to
                                255.75 Hz         255.81 Hz         337.5 Hz
ac pole, slow_lowrc             223.63 /          222.55 /          162.5 to
                                240.84 Hz         240.74 Hz         337.5 Hz
ac pole, fast_highrc            196.74 /          196.76 /          162.5 to
                                201.67 Hz         201.70 Hz         337.5 Hz
ac pole_0v5, slow (stretch)     150.48 Hz         144.12 Hz         162.5 Hz
noise, tt                       459.7 uVrms       459.7 uVrms       500 uVrms
power, tt                       0.700 uW          0.700 uW          1.5 uW
mita Gm, tt / fast              15.69 / 28.37 nS  15.70 / 28.41 nS  10 nS
mita loop gain, tt / fast       105.3 / 124.2     105.6 / 124.4     100
mita thd, tt / fast             0.69 / 1.83 %     0.69 / 1.82 %     2.5 %
wake, tt                        56.02 us          56.02 us          300 us
wake, fast                      3398 us           3398 us           300 us
wake, tt, ten samples           53.35 to          53.54 to          300 us
                                126.15 us         380.13 us
wake s_exc_mv, tt / fast        0.68 / 9.98 mV    0.68 / 10.02 mV
wake_input excess, tt           773.7 us          759.8 us          300 us
wake_input excess, fast         2958 us           2917 us           300 us
==============================  ================  ================  ==========

Every gain, high-pass and peaking row of the ac bench is met at the five
corners. ``signoff run signoff/mi_ta.toml`` ends SIGNOFF PASS (DRC, LVS,
extracted pole 179.8 Hz at slow and 0.55 V up to 255.8 Hz at fast and
0.65 V), and the fault ``mim_unit_wrong_well`` is still caught. Its
patch was moved to the new line numbers. The wake_input excess is
14 us longer at tt and 41 us longer at fast, in a row that misses at
both by a wide margin.

The other channel benches were run once on the new core (nominal,
extracted), with the figures in the table below. The start-up row is
judged on ten samples, so its nominal figure at slow only shows that
the run completes.

==============================  ================  ==========
Figure                          Now               Limit
==============================  ================  ==========
thd, tt / fast / slow_lowrc     0.18 / 0.58 /     1 %
                                0.16 %
step, tt / fast                 99.58 / 100.77 %  97 to 103 %
DDCC phase margin, tt           82.3 deg          45 deg
start-up, tt / slow             154.9 / 154.6 us  1000 us
OUT - REF at 1 ms, slow         +39.7 mV          50 mV
self-test code error, tt        2.11 %            10 %
adc_sample error, tt            0.011 mV          1 mV
thd, tt, ten samples            0.15 to 0.30 %    1 %
==============================  ================  ==========

15.4 z in sleep
---------------

A schematic copy with the gates of MZCL and MZRCL on VSS was run
through the wake bench (nominal). At tt it read 55.67 us, but at fast
it read 5500 us, with s moving 125.9 mV in sleep, against 3398 us and
10.24 mV for the same schematic with the clamps. In sleep at fast MHA
still leaks 0.73 nA into HA (schematic), and the pair passes it on into
z and ZREF, where only the clamps take it away. For z to float, the leakage into it would have to fall below that
of the mirror and the junctions on z, a few pA, and no lvt header does
that without the drop of 8.5. The clamps are kept, and the open item
r16 stands.

15.5 Open items
---------------

The extraction still lumps the p+ of z and ZREF onto one dummy finger,
which leaves the wells 20 mV lower in sleep and adds 0.04 nA at fast.
The channel benches have no hints for the resistor joints of the drawn
core, so their operating point remains sensitive to small changes in
it (15.2). Of the rows with samples only wake and thd at tt were run
with their ten samples, the others nominal only. The wake and
wake_input rows still miss at the fast corners as before.

16. DDCC wells in sleep and at power-up
=======================================

MP7 and MP8 of the DDCC's second stage are now W 128 um, L 4 um (16.4),
and the start-up bench starts its transient from 0 V (16.3). The far
ends of the DDCC's returns still rise to VDDA in sleep, because no
attempt of 16.2 both held the wells and let the power-on reset charge
them. The channel benches below ran through ``signoff sim`` or copies of
its decks with mi_ta extracted and every other block as schematic. The
ddcc and stability figures are schematic. Devices are nominal unless
samples are stated.

16.1 DDCC share of the wake error at fast
-----------------------------------------

A copy of the wake deck at fast saved the wells, the servo nodes, the
return gates Q and the drain currents of MPP2 and MPN2. HOLD closes
108 us after SLEEP falls, so OUT at 14.1 ms is set by the DDCC with s
still isolated. The DDCC weighs s by four, so its own share of the error
is the change of OUT less four times the change of s. The table below
lists the levels.

============  ===============  ===============  ===============
Node          3.9 ms           13.99 ms         14.1 ms
============  ===============  ===============  ===============
WP            592.14 mV        633.94 mV        653.80 mV
WN            581.44 mV        629.11 mV        641.55 mV
VRP, VRN      588.8, 571.4 mV  649.6, 649.7 mV  595.7, 564.8 mV
s             236.96 mV        242.66 mV        243.41 mV
OUT           324.50 mV        326.03 mV        285.69 mV
============  ===============  ===============  ===============

In sleep the servo tails are cut, VRP, VRN and Q rise to VDDA, and each
return conducts with no gate drive. MPP2 carried 23 pA into WP and MPN2
27 pA into WN at sleep entry, falling to 8 and 10 pA by 13.99 ms, where
the wells stood 42 and 48 mV above their levels before sleep. Before
sleep the same devices carried 0.6 and 1.4 pA out of the wells. At
14.1 ms, with the coupling of s into WP and of OUT into WN taken out,
the charge on WP had risen by 56 mV and that on WN by 68 mV, so the
DDCC needs OUT 5 times the 11.5 mV difference away from its level. The DDCC's share at 14.1 ms
is -64.6 mV, against +25.8 mV from s. OUT then returns with the
filter's time constant as the transconductor moves s, reading 296.9 mV
at 14.39 ms and 323.1 mV at 17.3 ms, hence 3398 us.

The same copy with the sleep shortened to 0.5 ms reads a DDCC share of
-3.5 mV, so the restart itself adds little. The error is the charge that
the returns move in sleep. Junction leakage is the smaller term. With
the far ends held near VSS (16.2, note 1) the wells stood 36 and 35 mV
low at the end of the 10 ms sleep and 29 and 28 mV low at the end of a
0.5 ms sleep, a step at sleep entry that the wake undoes, so leakage
moved them about 7 mV. At 5 ms the source and drain junctions of MDP
carried 0.79 pA each.

16.2 Failures met
-----------------

1. Headers on the servo loads. RL1 and RL2 were fed through a standard
   pfet of W 0.42 um, L 0.35 um each, gate on ENB, so that VRP and VRN
   float in sleep. In the wake copy at fast the far ends fell to 4 mV,
   because the servo pairs' tails (MT1 and MFT1 carried 2.6 pA) leak more
   than the header's 0.24 pA. The wells fell 36 and 35 mV by 13.99 ms,
   and the DDCC's share at 14.1 ms read -8.6 mV. The ddcc bench's
   operating point then lost the DDCC at tt and slow, because the header
   passes far less than the servo's few nA there (its drain at 68 mV at tt
   and 13 mV at slow, OUT at 577 and 545 mV). Not kept.
2. Loads on HD, the DDCC's existing header node, which falls to about
   13 mV in sleep. At slow HD drops 84 mV under the first stage, so VRP
   and VRN fell to 398 and 409 mV, the wells to 280 and 296 mV, and OUT
   went to 545 mV (ddcc bench operating point, slow). Not kept.
3. One lvt header of W 0.42 um, L 8 um over both loads, with a standard
   nfet pulling its drain to VSS in sleep. It dropped 111 mV at slow and
   the DDCC was lost again (OUT 543 mV, ddcc bench operating point). An
   lvt header that passes the servo's nA with a few mV at slow leaks some
   tenths of a nA at fast (on-current at ss, 0 C is 30 to 100 times the
   leakage at ff, 70 C, 8.5), past what the sleep row allows. Not tried
   further.
4. A transmission gate between each servo node and the far end of its
   return: sixteen standard pfets of W 0.42 um, L 0.5 um (gate on ENB)
   and one lvt nfet of W 0.42 um, L 0.5 um (gate on EN). The far end then
   floats with the well, and in the wake copy at fast the wells moved
   +0.3 and -2.1 mV over the sleep after the entry step, stood within
   0.9 mV of their levels before sleep at 14.1 ms, and the DDCC's share
   read -0.6 mV (+0.4 mV with four pfets). OUT was then 14.0 mV off at
   14.1 ms, all of it from s (+3.66 mV). The gate is in series with the
   return when the reset charges the wells, and copies of the start-up
   deck starting from 0 V (16.3) read 2000 us at tt (wells 64 mV short at
   1 ms, 12 mV before) and at fast_highrc (36 mV short, 16 mV before),
   and 212 and 185 mV short at slow_lowrc (66 and 62 mV before). Not
   kept. The switch that the wake needs must also carry the charge of the
   power-on reset, and no standard pfet does that within the reset at tt
   and slow.
5. A native nfet (nfet_03v3_nvt) was probed as the reset path beside the
   gate of note 4. With its gate at VDDA it passed 0.67 nA at slow with
   its source at 0.3 V and 1.6 pA at 0.45 V, because of its body effect.
   Not used.
6. MP7 and MP8 of W 256 um, L 8 um (16.4). The wake bench read 2398 us at
   fast and 1398 us at fast_highrc, but it read 148 us at tt (56 us
   before), and at slow_lowrc the transient stopped with a time step too
   small in the transconductor, 136 us after SLEEP fell. The gates of
   MP7 and MP8 have 16 times their earlier area on Y, the mirror
   restarts more slowly, and at tt OUT moved up to 301 mV at wake
   (213 mV before). Not kept.

16.3 Start-up bench from 0 V
----------------------------

With ``uic`` the simulator took the ``.nodeset`` hints of the channel
benches as the initial state, so the start-up transient began with the
wells near VDDA, OUT and s on VDDA/2 and the degeneration nodes near
VDDA, although the deck meant to start from 0 V. The deck now gives
every hinted node an initial value of 0 V and fails when OUT or a well
starts away from it. The operating point that sets the reference current
is unchanged. The table below compares both starts on the design before
16.4 (start-up bench, nominal). The columns give the start-up time, OUT
minus REF, the DDCC wells and the transconductor wells against their
operating points, all at 1 ms.

===========  =========  ========  ==========  ============  =========  ========  ==========  ============
Corner       From hints                                     From 0 V
-----------  ---------------------------------------------  ---------------------------------------------
             Start-up   OUT-REF   WP          BA            Start-up   OUT-REF   WP          BA
===========  =========  ========  ==========  ============  =========  ========  ==========  ============
tt           155.3 us   +2.8 mV   +7.8 mV     +25.3 mV      384.4 us   -47.6 mV  -12.1 mV    -156.8 mV
slow         154.6 us   +39.8 mV  +29.9 mV    +52.1 mV      620.9 us   -19.2 mV  -74.4 mV    -267.5 mV
fast         292.6 us   +19.6 mV  +13.1 mV    +33.7 mV      292.6 us   +16.0 mV  +10.9 mV    +19.2 mV
slow_lowrc   492.9 us   +49.5 mV  +21.8 mV    +48.0 mV      523.7 us   -3.9 mV   -65.8 mV    -277.9 mV
fast_highrc  311.5 us   +12.3 mV  +1.7 mV     +41.8 mV      317.1 us   -5.6 mV   -15.6 mV    -35.2 mV
===========  =========  ========  ==========  ============  =========  ========  ==========  ============

From 0 V the power-on reset does not charge the wells at tt and the slow
corners. In a copy of the slow deck the DDCC's wells were still 123 and
102 mV below their servo nodes when POR fell, although the return gates
were at VSS, and the transconductor's wells, charged through its far-end
switches (8.2), stood 267 and 279 mV low at 1 ms. OUT was still moving
(256 mV at 1 ms and 289 mV at 2 ms, REF at 275 mV). The start-up time
stays within the specification's 1000 us at every corner.

16.4 Second-stage mirror and the systematic offset
--------------------------------------------------

The DDCC's offset with s on ZREF comes from its second stage. At
balance X sits at the gate voltage of M10, while Y sits one source-gate
voltage of MP7 below HD. The ddcc bench's operating point reads Y at
72 mV and X at 307 mV at slow, where MN7 is near triode and MP7 has
394 mV across it against 159 mV for MP8. At fast Y is 529 mV and X
269 mV, so MP7 has 116 mV across it and MP8 376 mV. The mismatch of
drain voltages takes the opposite sign at the two corners, which no
ratio of the devices can cancel, so the offset changes sign as well.

Copies of the ddcc bench's operating point tried the forms listed in
the table below (nominal, schematic). Each row is one attempt, and the
figure is OUT minus REF with s on ZREF.

==========================================================  ========  ========  ========
Second stage                                                slow      fast      tt
==========================================================  ========  ========  ========
MP7, MP8 W 64 um, L 2 um (before)                           +67.0 mV  -81.7 mV  +2.1 mV
nfet cascodes on MN7 and MN8, gates on DN (W 48, L 1)       +79.5 mV  -91.4 mV  +0.6 mV
the cascodes with MP7, MP8 W 128 um, L 4 um                 +52.8 mV  -70.9 mV  -0.6 mV
MN7, MN8 W 48 um, L 8 um                                    +76.4 mV  -77.0 mV  +3.2 mV
MP7, MP8 W 64 um, L 4 um                                    +67.9 mV  -47.9 mV  +3.9 mV
MP7, MP8 W 128 um, L 4 um (kept)                            +46.8 mV  -65.4 mV  +0.7 mV
the same with MN7, MN8 W 48 um, L 8 um                      +52.5 mV  -61.1 mV  +1.4 mV
MP7, MP8 W 192 um, L 6 um                                   +42.9 mV  -47.9 mV  +1.2 mV
MP7, MP8 W 128 um, L 8 um                                   +73.9 mV  -31.5 mV  +3.8 mV
MP7, MP8 W 256 um, L 8 um                                   +41.3 mV  -40.6 mV  +1.3 mV
MP7, MP8 W 512 um, L 8 um                                   +31.0 mV  -56.4 mV  -1.1 mV
MP7, MP8 W 256 um, L 16 um                                  +73.7 mV  -31.4 mV  +3.8 mV
MP7, MP8 W 256 um, L 8 um with MN7, MN8 W 12 um, L 2 um     +41.0 mV  -68.2 mV  -0.6 mV
==========================================================  ========  ========  ========

The cascodes fix the drains of MN7 and MN8 but not Y, which MP7 alone
sets, so they made the offset worse. A longer mirror helps at both
corners, a wider one raises Y at slow and a narrower one lowers it at
fast. The mirror pole at Y limits the length. At W 256 um, L 8 um the
offset falls to about 41 mV at both corners, but the wake bench failed
(16.2, note 6). W 192 um, L 6 um read a wake of 291 us at slow_lowrc
in a copy of the wake deck, close to the 300 us row, and was not taken
further. MP7 and MP8 are now W 128 um, L 4 um.

16.5 Servo sweep at slow
------------------------

The own stretch row ddcc_servo_monotonic read 0 at slow. In a copy of
the ddcc bench at slow, 100 of the 101 points of the sweep with s 51 mV
low fall monotonically, and the point at FB 55 mV solved with HD at
-1127 V and the servo output at 7.9 V, the runaway of the res_xhigh_po
model (5.5). So the zero was a spurious solution and not a second state
of the servo. With MP7 and MP8 of 16.4 every point solves, and the row
reads 1 at all five corners. The deck now fails when a sweep point
leaves the rails, and the copy of the earlier DDCC at slow then stops
with that message instead of reading 0. Whether the crossings of 11.3
that read 0 have the same cause was not checked.

16.6 Rows after the change
--------------------------

The table below gives the rows that were run again with MP7 and MP8 of
16.4 (nominal). The earlier figure is given where it was run on the same
top level, from the tables at the head of this work or from copies of
the same decks with the earlier DDCC.

======================  =================  ============  ============  ==============  ============
Figure                  tt                 slow          slow_lowrc    fast            fast_highrc
======================  =================  ============  ============  ==============  ============
DDCC offset, s on ZREF  +2.1, +0.7 mV      +67.0, +46.8  +85.8, +59.7  -81.7, -65.4    -70.0, -58.5
alpha                   0.496              0.497         0.497         0.502           0.501
positive loop gain      0.480              0.466         0.467         0.483           0.482
ddcc_thd                0.009, 0.009 %     0.129, 0.099  0.116, 0.105  0.672, 0.541    0.411, 0.343
ddcc_servo_monotonic    1, 1               0, 1          1, 1          1, 1            1, 1
phase margin            80.1 deg           76.8, 73.9    69.9          81.4, 79.1      82.1
wake settle_us          56.0, 127.7 us     120.0, 130.8  351.2, 114.7  3398, 3398      4398, 3398
thd                     0.176 %            not run       not run       0.577, 0.532    0.424, 0.401
ac pole at 0.6 V        219.1, 220.4 Hz    182.5         226.7         255.8, 257.2    197.7
ac gain                 +0.056, +0.055 dB  -0.078        -0.051        +0.120, +0.125  +0.128
======================  =================  ============  ============  ==============  ============

The ddcc and stability figures are schematic, the others have mi_ta
extracted. At tt the noise bench reads 456.7 uVrms, the power bench
0.701 uW, the step bench 99.61 % and the selftest bench a code error of
1.39 %. The adc_sample bench reads 0.364 mV at slow, and the sleep bench
5.008 nA at fast (5.007 nA before). Over ten samples at tt the wake bench
reads 56.7 to 133.4 us (wake_mismatch).

The wake figure at tt rose from 56 to 128 us. OUT is back within 1 mV
60 us after SLEEP falls in both forms, and the settling time is then set
by the step that HOLD puts on s 122 us after wake. In copies of the
wake deck at tt OUT moved 0.6 mV at that instant with the earlier DDCC
and 1.3 mV with the longer mirror, and the larger move briefly leaves
the band. At slow_lowrc the figure fell from 351 to 115 us, and the
cause of that change was not traced.

The start-up bench of 16.3 reads the own row startup_out_ref over ten
samples as listed in the table below, with the nominal run beside it.

===========  ======================  ========  ==============  ===============
Corner       OUT - REF at 1 ms       Outside   Nominal         Start-up time
===========  ======================  ========  ==============  ===============
tt           -78.7 to +10.6 mV       4         -44.3 mV        384.3 us
slow         -88.1 to +23.9 mV       3         -36.1 mV        622.2 us
fast         -30.8 to +33.5 mV       0         +13.8 mV        292.6 us
slow_lowrc   -60.9 to +43.1 mV       2         -17.1 mV        523.2 us
fast_highrc  -58.8 to +30.2 mV       1         -9.0 mV         317.0 us
===========  ======================  ========  ==============  ===============

The start-up row itself runs on nominal devices. Among the samples, the
start-up time reads 2000 us in three samples at tt, one at fast and two
at fast_highrc, where the supply current is still outside its band at
2 ms. Sample 10 at slow found an operating point with 7.87 uA of supply
current and the DDCC's wells at 220 and 275 mV, a state that the
earlier DDCC did not reach in the same sample, so its start-up time
is judged against a wrong reference.

16.7 Open items
---------------

- The wake row misses at fast and fast_highrc (3398 us, nominal, mi_ta
  extracted). The DDCC's share of it is the charge that its returns move
  in sleep (16.1). With the mirror of 16.4 that share at 14.1 ms reads
  -55.1 mV at fast (-64.6 mV before) and -47.9 mV at fast_highrc, against
  +26.4 and +45.4 mV from s (copies of the wake deck). The transmission gates of 16.2, note 4, remove that
  share, and the remaining error is the drift of s. They need a path
  that charges the wells during the power-on reset at tt and slow and is
  off in sleep, which no device of the kit gave at these supplies.
- From 0 V the power-on reset leaves the wells of both amplifiers short
  at 1 ms at tt and at the slow corners (16.3), which now decides the
  row startup_out_ref. The transconductor's wells are 144 to 286 mV
  short on nominal devices, more than the DDCC's 11 to 71 mV, and its
  reset path was not changed here.
- The DDCC's systematic offset is lower but still 47 to 65 mV at the
  slow and fast corners, and ddcc_thd still misses at fast (0.54 %).

17. Hold switch and the moved input
===================================

The hold switch is the transmission gate of section 2 (XHOLDN, XHOLDP).
In sleep the gate of its lvt pfet, HOLDB, is lifted above VDDA, so the
pfet no longer leaks from z, which mi_ta clamps to REF, into s. HOLDB is
driven by an inverter on HOLD whose supply is BOOST, a node precharged to
VDDA by XBPRE while HOLDB is low. When ENB rises at sleep entry, together
with the fall of HOLD, CBOOST (10 x 10 um of MIM, about four times the
rest of BOOST and HOLDB) lifts BOOST and HOLDB. ENB falls at wake about
100 us before HOLD rises, so BOOST is back near VDDA when HOLD switches
the inverter. Nothing in the driver draws current from VDDA in sleep.
The table below gives the levels of BOOST in mV in the wake bench
(nominal, mi_ta extracted).

===========  ======  ==========  ===========  ===========  ============
Corner       VDDA    Mission     Sleep entry  End of       End of PRE
                                              sleep
===========  ======  ==========  ===========  ===========  ============
fast         650     650         1185         1095         508
fast_highrc  550     550         1023         956          447
===========  ======  ==========  ===========  ===========  ============

BOOST thus stays 0.41 to 0.54 V above VDDA through the sleep. At wake it
drops to 100 to 140 mV below VDDA, which keeps the pfet off while PRE
holds z on ZREF, and XBPRE recharges it to VDDA once HOLD has closed.

The lvt pfet of the hold gate was probed alone at ff, 70 C and 0.65 V
with z on REF (0.325 V) and s at 0.237 V, the levels of the fast corner.
It carries 14.4 pA with its gate at VDDA, 4.2 pA at 0.70 V, 1.3 pA at
0.75 V and about 0.1 pA from 0.80 V up, where the junctions set the
floor.

The wake bench now also prints s at the end of the sleep less its level
before (s_sleep_mv), the step of s where HOLD opens (s_open_mv, read at
4.02 ms) and where it closes (s_close_mv, 1 us before to 3 us after the
HOLD edge), and the largest error of OUT at the first sample after wake
(kick_max_mv). s_exc_mv also counts the motion of s after HOLD has
closed, while the loop moves s to correct OUT, so it does not show the
hold alone.

17.1 Where s moved in sleep
---------------------------

A copy of the wake deck at fast (nominal, mi_ta extracted) was run with
z, HOLDB and the wells saved. During the sleep s rose 5.70 mV (236.96 to
242.66 mV) while z sat on REF at 325.9 mV (REF 325.1 mV). With XHOLDP
taken out of the copy, s rose 1.85 mV. WP rose 40.4 mV over the same
time, and four units of s (XCS1 to XCS4 in the DDCC, about 2 pF against
the 42 pF of C1) carry that into s, which accounts for the 1.85 mV. The
hold pfet therefore carried the other 3.85 mV, about 16 pA on average.

17.2 Lifted gate, first form
----------------------------

HOLDB was first lifted with an lvt inverter pfet and with BOOSTDRIVE an
inverter on HOLD (lvt pfet W 0.42 um, L 8 um, lvt nfet W 1 um, L 0.15
um). In copies of the wake deck (nominal, mi_ta extracted) s moved 1.88
mV during the sleep at fast and 2.04 mV at fast_highrc, which is the
coupling of WP alone (17.1), and settle_us read 3398 us at both corners.
Three faults were found.

- In mission BOOST sat at 507 mV at fast and 356 mV at fast_highrc,
  because the lvt inverter pfet, at zero gate drive, let more current
  to VSS than XBPRE supplied. The inverter pfet was made standard
  threshold, and BOOST now sits at VDDA.
- The sleep bench at fast read 5.051 nA against 5.007 nA before (nominal,
  mi_ta extracted). The lvt nfet of BOOSTDRIVE held off VDDA through the
  sleep and leaked about 40 pA. A standard nfet of W 0.42 um, L 0.5 um
  brought the figure to 5.0078 nA.
- In a copy of the wake deck at slow, HOLDB reached VSS about 5 us later
  than before (14.176 against 14.170 ms), because HOLD drove the larger
  gates of XHINVN (then L 4 um) and of the L 8 um pfet, and HOLDB was
  pulled down against the lifted BOOST until BOOSTDRIVE fell.

17.3 Shorter drive devices
--------------------------

With XHINVN and the BOOSTDRIVE pfet at L 2 um, HOLDB fell at slow as
before (12 mV at 14.1702 ms, hold_delay_us 166.57 against 165.99 us),
but the copy of the wake deck at fast stopped with OUT not read at a
check. At the HOLD edge (14.1067 ms) BA jumped to 13 V and OUT to 1.42 V,
the spurious solution of the degeneration resistors described in 5.5.
HOLD was pulling HOLDB down against a BOOST still 0.45 V above VDDA, so
HOLD, HOLDB, BOOST and z moved within one time step. BOOSTDRIVE was
then made to rise only once HOLD and EN are both low and falls with EN at wake,
about 100 us before HOLD rises, so HOLD switches the inverter from a
BOOST near VDDA as before the change. HOLD is never high while EN is
low, so one nfet on EN pulls BOOSTDRIVE down. At L 1 um it read
5.00831 nA in the sleep bench at fast, and at L 4 um 5.00745 nA.

17.4 Boost from ENB
-------------------

With the drive stage of 17.3, HOLD rose 1.2 us later than before at
slow and slow_lowrc (hold_delay_us 167.19 against 165.99 us and 142.28
against 141.04 us, wake bench, nominal, mi_ta extracted). Copies of the
slow deck located the cause. With XHINVN and the pfet on HOLD at L 0.5
um the figure read 166.82 us, and without the pfet on HOLD 166.96 us,
while the earlier top level with only its inverter pfet made standard
threshold read 165.98 us. The delay therefore most likely came from the
gates that the drive stage put on EN, which starts the wake timer through a weak
pull-up in the bias cell. CBOOST now hangs on ENB, which rises with the
fall of HOLD at sleep entry and falls with the rise of EN at wake, and
the drive stage is gone. The copy read 166.17 us at slow.

17.5 Wake bench with the lifted gate
------------------------------------

The table below compares the wake bench before the change (commit
c139305) and with the driver of 17.4 (nominal, mi_ta extracted, every
other block as schematic). The figures before the change come from
copies of the deck with the earlier top level, so that the new figures
are printed for both.

===========  ====================  ===========  ===========  ===========
Corner       Figure                Before       After        Limit
===========  ====================  ===========  ===========  ===========
tt           settle_us             56.02        56.05        300
             s_sleep_mv            -0.519       -0.513
             s_open_mv             -0.610       -0.600
             s_close_mv            +0.018       +0.019
             kick_max_mv           85.02        85.02
             kick_recovery_us      9.82         9.83
             hold_delay_us         121.80       121.81
slow         settle_us             119.96       120.14       300
             s_sleep_mv            -0.046       -0.035
             s_open_mv             -0.198       -0.185
             s_close_mv            +0.336       +0.300
             kick_max_mv           82.78        82.69
             kick_recovery_us      47.88        48.23
             hold_delay_us         165.99       166.16
slow_lowrc   settle_us             351.15       360.58       300
             s_sleep_mv            -0.057       -0.043
             s_open_mv             -0.257       -0.241
             s_close_mv            +0.533       +0.516
             kick_max_mv           73.53        73.43
             kick_recovery_us      41.57        42.06
             hold_delay_us         141.04       141.19
fast         settle_us             3398         3398         300
             s_sleep_mv            5.696        1.886
             s_exc_mv              10.02        6.90
             s_open_mv             -0.673       -0.687
             s_close_mv            -0.123       -0.095
             kick_max_mv           104.63       108.11
             kick_recovery_us      900          900
             hold_delay_us         107.77       107.78
fast_highrc  settle_us             4398         3398         300
             s_sleep_mv            10.362       2.038
             s_exc_mv              11.48        4.50
             s_open_mv             -0.502       -0.502
             s_close_mv            -0.127       -0.076
             kick_max_mv           86.30        96.20
             kick_recovery_us      900          900
             hold_delay_us         107.47       107.48
===========  ====================  ===========  ===========  ===========

The step of s where HOLD opens changes by at most 0.02 mV, the step
where it closes is equal at tt and smaller at the other corners, and
HOLD rises within 0.17 us of its earlier time. At fast and fast_highrc
the peak error at the first sample grew by 3.5 and 9.9 mV. s no longer
gains the 4 to 8 mV of leakage that had offset part of OUT's dip after
the restart of the DDCC (8.5), so OUT is lower when the sample pulls it
down. At slow_lowrc settle_us rose by 9.4 us with s within 0.02 mV of
its earlier levels, which was not traced. The wake row still misses at
fast and fast_highrc (3398 us) and at slow_lowrc (360.6 us).

Ten mismatch samples at tt (wake bench, mi_ta extracted) read 53.71 to
130.09 us against the limit of 300 us, with s_sleep_mv from -0.49 to
-0.53 mV. Copies of the same sample decks with the earlier top level
read 53.54 to 129.84 us in nine samples. In sample 8 their operating
point had OUT at 598.7 mV, near VDDA, from the start of the run, so
that sample read 380.13 us. The new top level did not reach that state
in any sample, and it was not traced further.

What is left of s_sleep_mv at fast and fast_highrc is the coupling of WP
through XCS1 to XCS4 (17.1), which WP's own drift in sleep sets (40.4 mV
at fast, 43.5 mV at fast_highrc). s therefore moves 1.9 and 2.0 mV,
against the target of 1 mV. At fast the hold switch now adds 0.04 mV of
it (1.89 against 1.85 mV without XHOLDP), and at fast_highrc WP's rise
alone accounts for about 2.0 mV.

The other rows that the switch touches were run with the change
(nominal, mi_ta extracted). The sleep bench at fast reads 5.00666 nA
against 5.007 nA before, still over the 5 nA limit as in 14.7. The
step bench reads 99.588 % at tt and 97.159 % at slow, equal to the
earlier top level in copies of the same decks. The adc_sample bench
reads an error of 0.011 mV and a recovery of 0.793 us at tt, and
0.5996 mV and 4.016 us at slow. The ac bench at tt reads a pole of
214.71 and 222.71 Hz at 0.55 and 0.65 V, the figures of the mi_ta
configuration at tt. The start-up bench at tt reads 154.87 us with
OUT - REF of +2.74 mV at 1 ms, against 155.30 us and +2.78 mV for the
earlier top level. At tt the thd bench
reads 0.1762 % and the selftest bench a code error of 2.12 %, equal to
the earlier top level in copies of the same decks.

17.6 Input moved in sleep
-------------------------

The own row wake_input_excess misses at every corner. To separate its
causes, copies of the wake_input deck were run with IN stepped by the
same 50 mV at 14 ms with no sleep at all, and at tt and fast with the
sampler held off (nominal, mi_ta extracted). The row is given with the
driver of 17.4. The copies ran with that of 17.3, where the row read
759.8, 504.7, 415.4, 2859.5 and 2795.6 us, and the one at tt without
the sampler with that of 17.2, against 759.3 us with it. The last
column is the error of OUT at 19.5 ms in the sleep run less that of the
run without sleep. The table below gives the figures.

===========  ==============  ==============  ===========  ============
Corner       Row, final      No sleep,       No sampler   Error from
             error           final error                  the sleep
===========  ==============  ==============  ===========  ============
tt           760.0 us,       -105.6 us,      757.7 us     -1.43 mV
             -1.07 mV        +0.36 mV        (17.2)
slow         490.3 us,       117.0 us,       not run      -0.51 mV
             -0.67 mV        -0.19 mV
slow_lowrc   419.2 us,       62.6 us,        not run      -0.69 mV
             -0.75 mV        -0.05 mV
fast         2861.8 us,      -252.8 us,      2856.5 us    -2.27 mV
             -1.40 mV        +0.86 mV
fast_highrc  2795.6 us,      -274.4 us,      not run      -4.43 mV
             -3.66 mV        +0.77 mV
===========  ==============  ==============  ===========  ============

The channel's gain and offset 50 mV away from REF leave 0.05 to 0.86 mV
at 19.5 ms, and without the sleep the row is met at every corner, so
neither is the cause. Without the sampler the row changes by 1.6 us at
tt and 3.0 us at fast, so neither the kicks nor the way the bench skips
them is a cause. The hold switch's leakage into s was a small one. With the lifted gate
the row moved from 2917 to 2862 us at fast, from 501 to 490 us at slow
and from 430 to 419 us at slow_lowrc, and stayed at 760 us at tt and
2796 us at fast_highrc. The error the sleep leaves is held in the wells of
mi_ta and of the DDCC, as follows.

- At tt, slow and slow_lowrc the loop is at rest at 19.5 ms (s moves
  less than 0.05 mV/ms), the DDCC's wells are within 0.5 mV of the run
  without sleep, and BA and BB sit 0.6 to 0.85 mV lower. The error is
  a charge that the sleep left on the transconductor's wells, and it
  decays with the returns (about 0.1 mV/ms at tt). With IN moved, BA
  sat 13 mV above BB through the sleep (640.4 against 627.2 mV at tt),
  and the returns, whose far ends rise to VDDA in sleep (5.7), most
  likely charged the two wells by different amounts. The currents of
  the returns were not probed. With the first-order response the
  row is met only if less than about 0.7 mV is left at tt.
- At fast and fast_highrc WP and WN are still 37 to 42 mV above the run
  without sleep at 19.5 ms and fall at 3.4 to 4.6 mV/ms. s has to ramp
  at 0.8 to 1.0 mV/ms to hold OUT, and the loop lags that ramp by about
  4 tau ds/dt, 2.6 mV at both corners. The rest at fast_highrc, about
  1.8 mV, was not traced.

Neither the top level nor the timing of HOLD and PRE acts on the wells,
and no change to them was tried for this row. The cure lies in the
returns of mi_ta and of the DDCC, whose far ends must float in sleep
(R15).

17.7 z and ZREF in sleep
------------------------

With the clamps MZCL and MZRCL, z and ZREF sit on REF through the sleep,
0.8 mV above it at fast (325.9 mV) and 2.3 mV above it at fast_highrc
(277.4 mV), carrying MB's leakage into REF. s sits 88 mV below z at
fast, 42 mV at fast_highrc and 24 mV at tt, and 33 mV above it at slow.
Copies of the extracted netlist with the gates of MZCL and MZRCL on VSS
were run in the wake bench with the driver of 17.3 (nominal). The table
below gives the figures.

===========  ====================  ===============  =============
Corner       z and ZREF in sleep   s_sleep_mv       ta_ba_exc_mv
             without clamps        (with clamps)    (with clamps)
===========  ====================  ===============  =============
tt           z 182 mV at 6 ms,     -0.513 (-0.519)  97.4 (97.5)
             247 mV at 14 ms,
             ZREF up to 364 mV
fast         both 649 mV (VDDA)    3.01 (1.88)      53.4 (42.1)
             from 6 ms
fast_highrc  both 549 mV (VDDA)    4.43 (2.03)      54.2 (36.2)
             from 6 ms
===========  ====================  ===============  =============

Without the clamps MB's leakage takes z and ZREF to VDDA within 2 ms at
the fast corners. The lifted gate then holds off 0.41 V (fast) and
0.31 V (fast_highrc) instead of 88 and 42 mV, and s moves 1.1 and 2.4 mV
more. Probed alone at ff, 70 C with z at VDDA, s at 0.239 V and its
gate at 1.11 V, the hold pfet still carries 9.8 pA, because 0.41 V of
drain bias lowers its barrier. BA moves 11 to 18 mV more as well. The
wake row reads 3398 us at fast and fast_highrc and 55.97 us at tt
either way. Removing the clamps therefore needs the header of 8.5 to
keep z near s, as finding R16 of the design review asks, and the
clamps cost s nothing now that the hold pfet is lifted.

17.8 Open items
---------------

s still moves 1.9 mV at fast and 2.0 mV at fast_highrc in sleep,
against a target of 1 mV, through WP's coupling (17.1). The wake row
misses at fast and fast_highrc (3398 us, one attempt here, 17.2 to 17.4,
on a cause not tried before) and at slow_lowrc (360.6 us), and the row
wake_input_excess misses at every corner (17.6). The sleep row reads
5.00666 nA at fast. Only the wake bench at tt was run with its mismatch
samples. The noise bench was not run with the change, and the thd and
selftest benches only at tt. The change leaves HOLDB and the hold
switch as before while HOLD is high.

18. Transconductor wells after the moved input
==============================================

The midpoints of the well returns, PA and PB, now run in the pfet
channels between their own well and VDDA (track order BA PA VDDA PB BB).
Before, PA lay next to BA and PB next to IB, so the two midpoints saw
different neighbours. The table below gives the wiring capacitance of
each midpoint in the extraction of ``build/layout/mi_ta.gds``.

==============  ==========  ==========
Coupling        Before      Now
==============  ==========  ==========
PA to BA        13.38 fF    16.85 fF
PB to BB        0.85 fF     16.91 fF
PA to IB        1.98 fF     0.23 fF
PB to IB        18.46 fF    0.17 fF
PA to VDDA      0.69 fF     16.14 fF
PB to VDDA      1.03 fF     16.53 fF
==============  ==========  ==========

IB is parked at VDDA in sleep and falls by about 310 mV at wake at tt, so
the coupling of PB to IB lifted PB at sleep entry and threw it down at
wake. The return then carried that charge between PB and BB over several
milliseconds, which no other part of the channel undid.

18.1 Where the wells' error came from
-------------------------------------

Copies of the wake_input deck at tt were run with a zero-volt source in
series with every terminal that mi_ta places on BA or BB, and with XDA
and XDB. Each copy was run once as the bench stands and once without the
sleep (ISET and SLEEP held at their mission levels, IN stepped at 9 ms as
before), and the current of each source was integrated over three
windows: the sleep (3.99 to 14 ms), the first 300 us after wake and the
rest of the run (14.3 to 19.5 ms). The difference between the two runs
is the charge that the sleep moved. The tables below give it as the
charge leaving BA less the charge leaving BB (nominal, every other block
as schematic). The figures include the capacitive currents of each
device's bulk, which cancel over the whole run except for the small
differences in the final node levels.

The table below gives the core as it stood before this section
(extracted). OUT ended 1.40 mV below the run without sleep at 19.5 ms.

=================================  =========  ===========  ===========  =========
Path, extracted                    Sleep      14 to        14.3 to      Net
                                              14.3 ms      19.5 ms
=================================  =========  ===========  ===========  =========
returns MPA1, MPB1                 +4.365 fC  -0.724 fC    -2.221 fC    +1.421 fC
drain dummies MDMA, MDMB           +1.784 fC  +0.085 fC    -1.301 fC    +0.568 fC
pair MA, MB                        +7.003 fC  -1.751 fC    -5.328 fC    -0.075 fC
reference MRA, MRB                 +7.278 fC  -1.692 fC    -5.483 fC    +0.103 fC
MSNA, MSNB                         +0.905 fC  -0.204 fC    -0.685 fC    +0.017 fC
well diodes XDA, XDB               +2.575 fC  -0.376 fC    -2.163 fC    +0.036 fC
bulks of MPA2, MPB2                +0.109 fC  -0.057 fC    -0.053 fC    -0.001 fC
total                                                                   +2.069 fC
=================================  =========  ===========  ===========  =========

The returns thus carried 69 % of the net differential charge and the
drain dummies 27 %. The latter is the lumped p+
of z and ZREF (15.1), which puts the drains of each pair half into the
other half's well. The pair, the reference MR and MSN, through which the
leakage of the headers reaches the wells, leave 0.05 fC together, and
the junctions of the wells 0.04 fC. The return switches MSWA and MSWB act
on XA and XB and reach the wells only through the returns, and the whole
movement of the returns in the 300 us after wake, switch charge and the
fall of PB together, is -0.72 fC against +4.37 fC in sleep. The node
levels showed the mechanism. At 14.3 ms PB sat 85.9 mV and XB 15.1 mV
below the run without sleep, and PA 12.7 mV and XA 15.9 mV above it. At
19.5 ms BA sat 0.51 mV and BB 0.52 mV below that run and OUT 1.40 mV.

The same copies of the schematic deck moved a net differential charge
of +0.152 fC, with -0.029 fC in the returns, and OUT at 19.5 ms was
0.007 mV from the run without sleep. The drain dummies (-0.995 fC) and
the pair (+0.778 fC) largely cancel there.

18.2 Attempts
-------------

1. The track order of the channels was changed so that PA and PB lie
   between their own well and VDDA (table above). The wake_input bench
   at tt read a wake excess of 71.5 us with a final error of +0.160 mV
   (nominal, extracted), against 773.7 us and -1.082 mV before. The same
   copies as in 18.1 then gave a net differential charge of +0.736 fC,
   of which +0.042 fC in the returns (+0.912 fC in sleep) and +0.573 fC
   in the drain dummies, and OUT ended 0.100 mV below the run without
   sleep. At 14.3 ms PB sat 7.2 mV and PA 18.4 mV above that run. Kept,
   although it costs the wake row at slow (note 3).
2. In the pfet channels VDDA was moved to the top, so that PA and PB lay
   side by side between BA and BB (PA to PB 9.2 fF, each to its own
   well 16.9 fF, each to VDDA 3.2 fF). The wake_input bench at tt read
   67.4 us with a final error of +0.177 mV, and the wake bench at slow
   324.1 us (nominal, extracted). Not kept, because it did no better
   than attempt 1 on the wake row and changes the router for two
   channels only.
3. The wake bench at slow read 315.7 us with attempt 1 (largest error
   at the checks 1.90 mV, kick recovery 62.7 us) against 120.3 us (1.39
   mV, 48.2 us) for the core before this section (nominal, extracted,
   both run now). At slow_lowrc it read 1398 us with attempts 1 and 2,
   while the core before this section stopped with a time step too
   small, so that corner has no figure before the change. Both layouts
   of the midpoints that remove the coupling to IB give the same loss at
   slow, so the kick of PB had been offsetting another error of about
   0.5 mV at that corner rather than adding one.
4. To find that error, the source junctions of the drain dummies were
   set to their drawn values (as 4.64 um2, ps 32.58 um on each finger,
   in place of the lumped 27.84 um2 and 0 of 15.1) in copies of the
   extracted decks. The wake bench at slow with attempt 2 then read
   120.4 us (largest error at the checks 1.53 mV), and the wake_input
   bench at tt with attempt 1 read 209.7 us with a final error of
   -0.122 mV (nominal). The loss at slow therefore comes from the
   lumped p+ of z and ZREF, which the extraction places in the wrong
   well, and not from the returns. The layout was not changed for it.

18.3 Figures
------------

The table below gives the rows that the change touches (``signoff sim``,
nominal, mi_ta extracted, every other block as schematic). The column
before is taken from sections 15.3 and 17.5, and the wake_input rows
from runs of the same deck on the core before the change.

==========================  ================  ================  ============
Figure                      Now               Before            Limit
==========================  ================  ================  ============
wake_input excess, tt       71.5 us           773.7 us          300 us
wake_input excess, slow     159.5 us          484.7 us          300 us
wake_input excess,          92.8 us           407.3 us          300 us
slow_lowrc
wake_input excess, fast     2650.8 us         2902.7 us         300 us
wake_input excess,          2807.3 us         2795.3 us         300 us
fast_highrc
wake_input final error, tt  +0.160 mV         -1.082 mV
wake_input final error,     -0.201 mV         -0.659 mV
slow
wake, slow                  315.7 us          120.3 us          300 us
wake, slow_lowrc            1398 us           no figure         300 us
wake, tt                    56.06 us          56.05 us          300 us
sleep, fast                 4.443 nA          4.443 nA          5 nA
noise, tt                   457.9 uVrms       459.7 uVrms       500 uVrms
thd, tt / fast              0.177 / 0.596 %   0.176 / 0.58 %    1 %
ac pole, slow, 0.55 V       180.7 Hz          179.8 Hz          162.5 Hz
ac pole, fast, 0.65 V       256.8 Hz          255.8 Hz          337.5 Hz
==========================  ================  ================  ============

The pole is that of ``signoff run signoff/mi_ta.toml``, which ends
SIGNOFF PASS (DRC, LVS, the ac bench at the five corners and both
supplies from 180.7 to 256.8 Hz, a cell of 26710 um2), and the fault
``mim_unit_wrong_well`` is still caught. Its patch applies unchanged.
The schematic of mi_ta reads a wake excess of 280.2 us at tt in the same
bench, with a final error of -0.228 mV. The lower figure of the drawn
core owes part of its margin to the lumped junction of the drain
dummies (18.2, note 4). The thd_stretch row of 0.3 % still
misses at fast (0.596 %), as before.

18.4 Open items
---------------

The wake_input row is met at tt, slow and slow_lowrc and misses at fast
(2650.8 us) and fast_highrc (2807.3 us), where the DDCC's wells still
drift after wake (17.6). A copy of the wake_input deck at fast with the
zero-volt sources of 18.1 gave a net differential charge of -0.22 fC
on the transconductor wells, against +2.07 fC at tt before the change,
so the charge that the sleep leaves on them does not set the miss there. The wake row now misses at slow
(315.7 us), which it met before, and at slow_lowrc (1398 us). Both
follow from the lumped junction of the drain dummies (18.2, note 4),
which the layout must draw so that the extraction keeps each drain in
its own well. Every figure of this section is nominal, and the copies
of 18.1 were run at tt and fast only.

18.5 Drain dummies drawn apart
------------------------------

Each drain dummy now has two fingers in each pair well (W 16 um,
L 0.35 um each), with z on both outer stripes and a floating middle
stripe (ZDA for MDMA, ZDB for MDMB). In the schematic MDMA is W 64 um
with ad of 18.56 um2 on z and as of 9.28 um2 on ZDA, and MDMB the same
on ZREF and ZDB. Because the two stripes of every finger are now on
different nets, Magic gives each terminal its own area. The extraction
of ``build/layout/mi_ta.gds`` lists every dummy finger with 4.64 um2 on
z (or ZREF) and 2.32 um2 on the middle stripe, so z sees 18.56 um2 in
BA and ZREF 18.56 um2 in BB, as in the schematic, and no finger carries
the lumped p+ of 15.1. The gate area of the dummies doubles, and the
cell grows from 26710 um2 to 27577 um2.

The fault ``mim_unit_wrong_well`` moved by four lines, and its patch was
moved with it.

18.6 Attempts
-------------

The table below gives the mita bench for each form of the dummies
(nominal, mi_ta extracted, limit of the loop gain 100). The first column
is the core of 18.3, run again now.

=================  ==============  ==============  ==============  ==============  ==============
Figure             Lumped (18.3)   Note 1          Note 2          Note 3          Note 4, kept
=================  ==============  ==============  ==============  ==============  ==============
loop gain, tt      105.86          74.14           75.10           93.85           108.78
loop gain, fast    124.45          85.31           128.44          118.40          118.30
rout, tt           1.678 Gohm      not read        1.201 Gohm      1.479 Gohm      1.733 Gohm
Gm, fast           28.43 nS        not read        29.47 nS        27.10 nS        27.02 nS
thd, fast          1.94 %          2.27 %          1.53 %          2.32 %          2.27 %
=================  ==============  ==============  ==============  ==============  ==============

1. Two lvt fingers a well with z outside and ZREF in the middle (MDMA
   between z and ZREF, MDMB between ZREF and z). This extracts at the
   drawn size, and ``signoff run signoff/mi_ta.toml`` ended SIGNOFF PASS
   with the pole from 181.0 to 273.2 Hz (fast, 0.55 V, against 249.2 Hz
   before). The wake bench at slow read 217.6 us and the wake_input
   bench at tt 262.3 us (nominal, extracted), but the mita loop gain
   fell to 74.1 at tt. Not kept.
2. The same with standard-Vt pfets, to cut the channel leakage between
   z and ZREF. The loop gain at tt stayed at 75.1, so the loss follows
   the ZREF junction in BA and the z junction in BB, which undo the
   share of z that the schematic puts in BA, and not the channel. Not
   kept.
3. One lvt finger a well between z and a floating stripe, with the
   schematic's W 32 um. z then has only 9.28 um2 in BA, and the loop
   gain at tt read 93.9. Not kept.
4. Two lvt fingers a well with z outside and the floating stripe in the
   middle, as described in 18.5. Kept. The mita thd at fast rises from
   1.94 % to 2.27 % (limit 2.5 %) and Gm at fast falls by 5 %. The
   extraction differs from the lumped core only in the dummies, whose
   z junction in BA drops from 37.1 um2 to 18.56 um2 and whose gates
   and floating stripes are new. The level of ZDA and ZDB was not
   probed.

18.7 Figures
------------

The table below gives the channel benches with the kept form (``signoff
sim``, nominal, mi_ta extracted, every other block as schematic). The
column before is that of 18.3.

==========================  ================  ================  ============
Figure                      Now               Before            Limit
==========================  ================  ================  ============
wake, slow                  120.68 us         315.7 us          300 us
wake, slow_lowrc            1398 us           1398 us           300 us
wake, tt                    56.09 us          56.06 us          300 us
wake, fast                  3398 us           3398 us           300 us
wake_input excess, tt       70.3 us           71.5 us           300 us
wake_input excess, slow     164.0 us          159.5 us          300 us
wake_input excess,          104.8 us          92.8 us           300 us
slow_lowrc
wake_input final error, tt  +0.172 mV         +0.160 mV
sleep, fast                 4.423 nA          4.443 nA          5 nA
noise, tt                   460.1 uVrms       457.9 uVrms       500 uVrms
thd, tt                     0.177 %           0.177 %           1 %
ac pole, slow, 0.55 /       180.57 /          180.7 /           162.5 to
0.65 V                      195.05 Hz         no figure         337.5 Hz
ac pole, fast, 0.55 /       247.13 /          no figure /       162.5 to
0.65 V                      253.06 Hz         256.8 Hz          337.5 Hz
ac pole_0v5, slow,          151.16 Hz         no figure         162.5 Hz
0.5 V (stretch)
==========================  ================  ================  ============

Every gain, high-pass, peaking, z_level and out_offset row of the ac
bench is met at slow and fast. ``signoff run signoff/mi_ta.toml`` ends
SIGNOFF PASS (DRC, LVS, the ac bench at the five corners and both
supplies from 180.6 to 253.1 Hz), and the fault ``mim_unit_wrong_well``
is still caught. The wake row at slow is met again, close to the 120.4 us
that the copies with the drawn junctions gave (18.2, note 4), and the
wake_input rows stay met at tt, slow and slow_lowrc.

18.8 Open items
---------------

The wake row still misses at slow_lowrc. OUT is 2.28 mV from its level
before sleep at the first check (398 us after wake, band 2 mV) and
inside the band at every later check, with a kick recovery of 182.7 us
(nominal, extracted). With mi_ta as schematic the same bench reads
164.6 us, with the checks between 1.43 and 1.74 mV and a kick recovery
of 40.4 us (nominal). The lumped junction was therefore not the only
difference between the drawn core and the schematic at that corner, and
the remaining one was not traced. The wake row at fast
(3398 us) lies in the DDCC (17.6). The mita thd at fast is 2.27 %
against the 2.5 % limit. Of the rows with samples none was run with its
samples in this section.

19. Power-up from 0 V
=====================

Each well of both amplifiers is now charged toward VDDA while the power-on
reset is asserted. The transconductor's wells BA and BB are pulled from
VDDA through a stack of two standard pfets each at the top level (XWPA1
and XWPA2, XWPB1 and XWPB2, eight units of W 0.42 um, L 0.35 um in each
device). The supply-side device has its gate on PORB, an inverter of POR
at the top level. The well-side device has its gate on DLYD, which rises
when a MIM capacitor of 30 x 30 um (XCDLY), charged by a 1/32 mirror of
ISET (XDLYM), crosses mid-supply, so the stack lets go of the wells
before POR falls and the returns, still fully on, settle each well at its
balance. The DDCC's wells WP and WN are joined to their servo nodes VRP
and VRN by 20 standard pfet units each (MWPP, MWPN in ddcc.sch, gate on
the DDCC's own PORB), which act as a strong return for the length of the
reset. No device is placed in mi_ta.

The table below gives the signals at tt in the start-up bench (nominal,
mi_ta extracted).

============  =============  ====================================
Signal        Time (us)      Event
============  =============  ====================================
VDDA          0 to 100       ramp to 0.6 V
POR, PORB     about 100      PORB falls, both precharges turn on
DLYD          about 230      DLY crosses mid-supply, TA stacks off
POR           about 370      POR falls, MWPP and MWPN off
============  =============  ====================================

Figures in this section are from ``signoff sim`` with mi_ta extracted
and every other block as schematic. Samples are the row's ten mismatch
samples run with ``-j 1``.

19.1 Attempts
-------------

1. A standard pfet of W 0.42 um, L 1 um from VDDA on each of the four
   wells, gate on PORB for the whole reset. In the start-up bench at tt
   (nominal) the DDCC's wells came within 2.8 mV of their operating point,
   but BA stayed 134.5 mV short and OUT - REF read -41.9 mV. At slow
   nothing moved (BA -263.7 mV, WP -68.3 mV, OUT - REF -36.5 mV). Not
   kept.
2. The same from VDDA with W 10 um, L 0.35 um on the transconductor's
   wells and W 4 um, L 0.35 um on the DDCC's. At tt the wells ended 41 to
   45 mV above their operating point and the start-up time read 2000 us.
   At slow the wells were unchanged (BA -258.0 mV). Probed in that
   deck, the W 10 um device had a threshold of 1.035 V at ss, 0 C and
   passed 70 pA with its gate at VSS. Not kept. The narrow device of W
   0.42 um has a much lower threshold, as listed in the table after this
   list.
3. Sixteen units of W 0.42 um, L 0.35 um from VDDA on BA and BB and eight
   units from VRP and VRN on WP and WN, all on PORB for the whole reset
   (start-up bench, nominal). OUT - REF read +13.5 mV at tt and -65.6 mV
   at slow, with the DDCC's wells 25 mV short at slow. Not kept.
4. As attempt 3 with 32 units on the DDCC's wells (nominal). OUT - REF
   read +10.9 mV at tt, +19.3 mV at slow, +41.7 mV at slow_lowrc,
   -28.9 mV at fast_highrc and -50.4 mV at fast, where BA and BB ended
   52 mV above their operating point. They were held at VDDA until POR
   fell, and the returns in operation cannot pull them down within 1 ms.
   With four units on the transconductor's wells fast read -47.7 mV, and
   with the DDCC's units removed slow read -82.6 mV and fast_highrc's
   start-up time 2000 us. Not kept, but the DDCC's 32 units were.
5. The transconductor's switches released by DLY directly, a second
   device in the stack with its gate on DLY. With XCDLY at 20 x 20 um,
   BA read -150.0 mV and OUT - REF -29.7 mV at tt (nominal). With
   30 x 30 um they read -78.0 and -27.6 mV, and the switch current fell
   from 5 nA at 100 us to 0.6 nA at 190 us as DLY rose, so the wells were
   let go long before DLY reached mid-supply. Not kept.
6. DLY squared up by two inverters (DLYD, kept). Nominal figures are
   given in 19.2. The first sample runs found two operating points of
   the reference far from the right one (441 uA of supply current in
   sample 6 at tt, none in sample 1 at fast_highrc), because the new
   nodes had no hints. The start-up bench now hints them, and both
   samples then found the right state. Noise at tt read 458.83 uVrms
   with sixteen units in each device of the stack.
7. One lvt unit (W 0.42 um, L 0.5 um) on the well side of each stack,
   with four standard units on the supply side, and the DDCC's units fed
   through a like lvt device, so that less junction loads each well.
   Noise at tt read 456.87 uVrms with 16 DDCC units, but OUT - REF spread
   to -72.7 to +57.5 mV at slow_lowrc (4 outside), two samples at slow
   found no operating point, and with 32 DDCC units
   three samples at fast_highrc read 2000 us with BA 35 to 54 mV high.
   Once DLYD rises while POR still holds the supply side on, the lvt
   device sees the full supply with no gate drive and leaks into the well
   at the fast corners. Not kept. The stacks are now eight standard
   units in each device.
8. With the eight-unit stacks and 32 DDCC units, OUT - REF read -40.3 to
   +65.9 mV at slow (3 outside) and -26.0 to +81.8 mV at slow_lowrc
   (1 outside), with the DDCC's wells 14 to 31 mV above their operating
   point at slow, and noise at tt read 458.42 uVrms. With 20 units
   (kept) the DDCC's wells at slow end 5 to 24 mV high and the figures
   are those of 19.2.

The table below gives single W 0.42 um devices with the source and
bulk at VDDA, the leak with the gate at VDDA and the drain 70 mV below
it, and the on-current with the gate at VSS and the drain 0.3 V below
VDDA.

==========================  =====================  =====================
Device (W 0.42 um)          Leak at ff, 70 C       On at ss, 0 C
==========================  =====================  =====================
standard pfet, L 0.35 um    0.24 pA                0.22 nA
lvt pfet, L 1 um            488 pA                 18.4 nA
lvt pfet, L 2 um            204 pA                 7.8 nA
lvt pfet, L 8 um            39 pA                  2.2 nA
==========================  =====================  =====================

19.2 Figures
------------

The table below gives the start-up bench with the kept design (nominal
start-up time, and OUT - REF at 1 ms over the ten samples).

===========  ===============  ======================  ========
Corner       Start-up time    OUT - REF at 1 ms       Outside
===========  ===============  ======================  ========
tt           194.4 us         -22.9 to +25.9 mV       0
slow         157.4 us         -55.2 to +47.8 mV       1
slow_lowrc   499.6 us         -34.0 to +57.7 mV       1
fast         293.3 us         -8.8 to +27.6 mV        0
fast_highrc  316.6 us         -13.7 to +12.7 mV       0
===========  ===============  ======================  ========

Among the samples the start-up time reads 193 to 412 us at tt, 144 to
589 us at slow, 161 to 524 us at slow_lowrc and 273 to 316 us at fast.
At fast_highrc it reads 304 to 394 us, except sample 10, which reads
2000 us with the DDCC's wells 26.9 mV short at 1 ms. The outside
samples are 7 at slow (-55.2 mV) and 10 at slow_lowrc (+57.7 mV). At
slow the DDCC's wells end 5 to 24 mV above their operating point, where
the servo left them during the reset, and the transconductor's wells
210 to 258 mV short. The nominal runs of
attempts 4 and 6 show that the transconductor's wells move OUT little at
slow (+19.3 mV with them 25 mV high, +24.1 mV with them 215 mV short).

The table below compares the rows of the channel that must not change
with the design before this section (nominal, run from an exported copy
of the earlier sources).

===========================  =============  =============
Row                          Before         After
===========================  =============  =============
sleep at fast                4.4445 nA      4.4373 nA
wake at tt                   127.57 us      127.77 us
wake at fast                 3398 us        3398 us
thd at tt                    0.17602 %      0.17608 %
ac pole at tt, 0.6 V         220.43 Hz      220.28 Hz
noise at tt                  456.70 uVrms   457.83 uVrms
===========================  =============  =============

The noise, pole and thd move because the precharge devices add junction
and overlap capacitance to the wells, which divides the signal at the
input of both amplifiers. Removing the stacks from BA and BB in a copy
gave 457.09 uVrms with the DDCC's units of attempt 7 in place.

The ddcc bench at tt reads alpha 0.496, a positive loop gain of 0.480
and a servo balance of -197.4 mV, as in 16.6 (schematic). The stability,
bias, power, step and selftest benches were not run, and the rows above
only at the corners listed.

19.3 Open items
---------------

- startup_out_ref misses at slow (sample 7, -55.2 mV) and slow_lowrc
  (sample 10, +57.7 mV). The DDCC's servo offset is stored during the
  reset (12.5), and the precharge does not change it.
- The start-up time reads 2000 us in sample 10 at fast_highrc.
- The noise at tt is 1.1 uVrms higher than before (19.2).
- The transconductor's wells settle to their servo only through the
  returns in mi_ta. A switch from each well to its servo node inside
  mi_ta, like MWPP, would let go at the balance point and remove the
  timer, but mi_ta is not changed here.
- ``benches/channel_hints.spice`` has no hints for PORB, DLY, DLYB,
  DLYD, WA and WB. Only the start-up bench adds them, and the other
  channel benches were run only at the corners listed above.

19.4 Not kept
-------------

Neither precharge of this section is in the design. The DDCC's MWPP and
MWPN join WP and WN to VRP and VRN, which rise to VDDA in sleep, so they
would undo the held wells of section 20, whose reset path (MRP, MRN)
took their place. The transconductor's stacks XWPA and XWPB were tried
together with section 20 (commit fb65f0e, mi_ta extracted, nominal
unless stated). The wake row held at every corner (115.9 to 132.0 us),
but wake_input_excess at tt rose from 67.2 us without the stacks to
959.9 us, because the stacks, off with both gates at VDDA, still leak
into BA and BB while the wells float in sleep, and the two wells drift
apart once IN has moved. The start-up bench at that commit read
startup_out_ref from -94.5 to +69.8 mV over ten samples a corner, eight
of 50 outside, with the transconductor's wells still 232 and 274 mV
short at 1 ms at slow and slow_lowrc (nominal), and one sample at fast
read a start-up time of 2000 us. The stacks were therefore taken out
again, and the power-up of the transconductor's wells is left open
(``signoff/pending``).

20. DDCC wells held in sleep
============================

The far end of each DDCC return (RP for MPP2, RN for MPN2) is now
joined to its servo node through the transmission gate of 16.2, note 4,
so the far ends float with the wells in sleep instead of rising to
VDDA. The wells are charged at power-up through a reset path of their
own, an lvt pfet across each gate (MRP, MRN) whose gate GR is POR
inverted. GR is driven from BST, a node that sits at VDDA in operation
and is lifted above VDDA in sleep by CBST on ENB, so the lvt reset path
is firmly off in sleep. The drive is the scheme of the hold gate
(section 17) moved into the DDCC. The table below lists the added
devices.

========  =====================  ============  ======================================
Device    Type                   W / L (um)    Role
========  =====================  ============  ======================================
MTGP/N    pfet_01v8              1.68 / 0.5    gate pfet, ENB, off at zero drive
MTNP/N    nfet_01v8_lvt          0.42 / 0.5    gate nfet, EN
MRP/N     pfet_01v8_lvt          2 / 0.5       reset path, gate GR
MGRP      pfet_01v8_lvt          0.42 / 0.5    GR inverter on POR, supply BST
MGRN      nfet_01v8              0.42 / 2      GR inverter on POR
MHBP      pfet_01v8              0.42 / 0.35   HB inverter on EN, supply BST
MHBN      nfet_01v8              0.42 / 2      HB inverter on EN
MBPRE     pfet_01v8              1 / 0.5       precharge of BST, gate HB
CBST      cap_mim_m3_1           14 x 14       lift of BST from ENB
========  =====================  ============  ======================================

The pfets on BST sit in the well of BST, so no junction opens when BST
rises above VDDA. In reset GR is at VSS and MRP joins VRP to RP with the
return gates Q at VSS, which is the path the wells had before the gates
were added. In operation GR sits at BST, near VDDA, and MRP adds nothing
to the gate that is on beside it. In sleep EN falls, HB and GR follow
BST, and ENB's rise lifts all three. The figures below ran through
``signoff sim`` with mi_ta extracted and every other block as schematic,
on nominal devices unless samples are stated. The ddcc and stability
benches are schematic.

20.1 Reset path from VDDA
-------------------------

A pfet from VDDA to each well with its gate on PORB was judged first in
a device deck outside the benches. A standard pfet of W 1 um, L 0.5 um
carries 19 pA at ss, 0 C with 0.55 V of gate drive, and 0.13 pA at ff,
70 C with zero gate drive and 50 mV across it. An lvt pfet of the same
size carries 327 nA and 6.0 nA, and at L 4 um 14 nA and 133 pA. Every
form thus has an on to off ratio of 50 to 150 between the reset at
slow and the sleep at fast, while the reset needs some nA and the well
moves 1 mV in a 10 ms sleep for about 0.2 pA. A pfet to VDDA would also leave
the wells at VDDA, 50 to 60 mV above their operating levels, with the
returns too slow to pull them back within 1 ms. The reset path was
therefore put across the gate, where it charges the wells toward the
servo nodes as before, and its gate is lifted in sleep.

20.2 Attempts
-------------

1. Reset path MRP and MRN of W 0.42 um, L 1 um. The wake bench read
   116.49 us at fast, 118.44 us at fast_highrc, 127.96 us at tt,
   131.68 us at slow and 115.54 us at slow_lowrc (nominal, mi_ta
   extracted), so the row was met at every corner. s moved -1.24 mV in
   sleep at fast and -0.91 mV at fast_highrc (+1.89 and +2.04 mV
   before). The start-up bench read OUT - REF of -55.0 mV at slow
   against the limit of 50 mV (-36.1 mV before), with WP 85 mV short at
   1 ms. A copy of that deck located the cause. RP stayed 8 to 12 mV
   below VRP while the reset charged the wells, so the returns, whose
   gates are at VSS, had less gate drive, and WP reached 416 mV at 1 ms
   against 431 mV on the earlier DDCC. Widened, see note 2.
2. MRP and MRN of W 2 um, L 0.5 um (kept). The start-up bench reads
   -37.5 mV at slow with WP 71 mV short, and the wake bench 116.56 us at
   fast and 118.86 us at fast_highrc (s -1.22 and -0.86 mV in sleep).
   A copy of the wake deck at fast saved the wells and BST. WP and WN
   step down 27 and 26 mV at sleep entry, together, and then move
   -1.1 and -0.9 mV over the rest of the sleep (42 and 48 mV up before).
   At 14.1 ms they stand 6.8 and 6.7 mV below their levels before sleep,
   and OUT 0.6 mV below its own. BST is lifted to 1.276 V at sleep entry
   and is 1.178 V at the end of the sleep, 0.53 V above VDDA.
3. Start-up samples at tt (-j 1, ten samples). Sample 9 stopped at the
   operating point, which the solver placed with BA at 1.44 V and OUT
   at VDDA, the spurious solution of the degeneration resistors (5.5)
   in mi_ta. The DDCC's own nodes were at their levels there (BST and GR
   at VDDA, RP within 0.1 mV of VRP). The added devices draw their own
   mismatch, so sample 9 is not the same draw as sample 9 of 16.6. The
   same sample deck with the earlier DDCC put in its place found the
   right operating point (BA at 532 mV, OUT at 303 mV, 1.05 uA), so the
   added nodes change the solver's path to that state. A copy of the
   sample deck with RP and RN hinted at VDDA - 10 mV, as PP and PN are,
   and started from 0 V like every hinted node, found the right
   operating point and read OUT - REF of -117.8 mV at 1 ms with BA
   165 mV and WP 26 mV short, and a start-up time of 2000 us. The
   other nine samples read the same figures with the hint as without
   it, so with the hint the row would read -117.8 to +41.3 mV at tt with
   six of ten samples outside 50 mV. The hint
   is not in the benches yet, because the start-up deck must give each
   new hint its 0 V start. The row startup_out_ref at tt therefore has
   no value from ``signoff sim``, which counts as a miss.

20.3 Figures
------------

The table below gives the rows run with the reset path of note 2
(nominal). The figures before the change are those of the same benches
on the earlier DDCC, for the start-up bench those of 16.6.

===========================  ==============  ==============  ==============  ==============  ==============
Figure                       tt              slow            slow_lowrc      fast            fast_highrc
===========================  ==============  ==============  ==============  ==============  ==============
wake settle_us               127.87 us       131.70 us       115.55 us       116.56 us       118.86 us
wake settle_us before        127.6 us        131.1 us        114.9 us        3398 us         3398 us
start-up time                384.5 us        623.4 us        524.5 us        292.9 us        319.2 us
OUT - REF at 1 ms            -43.9 mV        -37.5 mV        -18.3 mV        +16.0 mV        +5.8 mV
OUT - REF before             -44.3 mV        -36.1 mV        -17.1 mV        +13.8 mV        -9.0 mV
WP against its level, 1 ms   -11.0 mV        -71.0 mV        -62.2 mV        +9.4 mV         -14.5 mV
===========================  ==============  ==============  ==============  ==============  ==============

The wake and start-up figures have mi_ta extracted. The sleep bench
reads 4.418 nA at fast (4.44 nA before, limit 5 nA), and the thd bench
0.1760 % at tt and 0.5328 % at fast, equal to the earlier figures. The
ddcc bench (schematic) reads the alpha, loop gain and servo_monotonic of
16.6 and offsets within 1.2 mV of them, as the table below gives.
ddcc_thd still misses at fast. The stability bench (schematic) reads a
phase margin of 80.07 deg at tt and 73.89 deg at slow, and the noise
bench 456.69 uVrms at tt, equal to 16.6.

===========================  ========  ========  ==========  ========  ===========
Figure                       tt        slow      slow_lowrc  fast      fast_highrc
===========================  ========  ========  ==========  ========  ===========
alpha                        0.496     0.497     0.497       0.502     0.501
positive loop gain           0.480     0.466     0.467       0.483     0.482
servo_monotonic              1         1         1           1         1
offset, s on ZREF            +0.7 mV   +45.7 mV  +58.6 mV    -65.5 mV  -58.6 mV
ddcc_thd                     0.009 %   0.097 %   0.101 %     0.541 %   0.342 %
===========================  ========  ========  ==========  ========  ===========

Ten start-up samples (-j 1) read OUT - REF at 1 ms as follows. At tt
nine samples read -93.6 to +41.3 mV with five outside 50 mV, and
sample 9 gave no value (note 3). At slow the ten read -98.4 to
+19.0 mV with three outside (16.6 gave -78.7 to +10.6 mV with four
outside at tt and -88.1 to +23.9 mV with three outside at slow). The
start-up time reads 2000 us in six samples at tt and one at slow,
where the supply current is still outside its band at 2 ms.

20.4 Open items
---------------

- The start-up row startup_out_ref misses over the samples at tt and
  slow, as on the earlier DDCC. The transconductor's wells stand 109 to
  170 mV short at 1 ms at tt and 64 to 290 mV short at slow, against
  -23 to +15 mV and -58 to -90 mV for the DDCC's wells, and the
  transconductor's reset is not part of this change.
- RP and RN are hinted at VDDA - 10 mV in the start-up and self-test
  decks only, with a 0 V start for both in the start-up deck (note 3).
  Without the hint, sample 2 of the self-test bench at tt found an
  operating point with OUT 100 mV above REF and its transient had not
  ended after 10 minutes in a clean-clone run of ``.ci/run``. The same hints placed in
  ``benches/channel_hints.spice`` sent the ac deck of
  ``signoff/mi_ta.toml`` at fast and 0.55 V to a spurious solution (ZREF
  at 9.36 V, no -3 dB point) in a clean-clone run of ``.ci/run``, so they
  were moved. With them in those two decks the ac run (248.5 Hz), the
  start-up bench at tt and the self-test bench at tt, each with its ten
  samples, give every value. Without the hint in ``channel_hints.spice``
  the ac deck of ``signoff/drowsefe.toml`` at fast_highrc and 0.5 V (the
  stretch row pole_0v5) found a wrong operating point in the clean-clone
  run at commit a286e63 (z at 83 mV, OUT 54 mV above REF) and gave no
  pole, where it read 193.8 Hz with the hint. The operating point of the
  channel with the extracted core thus still depends on the hints, and
  no single set was found that serves every deck.
- The slow corners keep the DDCC's wells 62 to 71 mV short at 1 ms on
  nominal devices, set by the returns with their gates at VSS, as
  before the change.

21. Channel figures with the extracted core
===========================================

The clean-clone run of ``.ci/run`` at commit 8eee8ef, the first with
mi_ta extracted in the channel configuration, gave the figures of the
README's results table. The self-test code error rose at the slow
corners, from 6.56 % to 9.60 % at slow and from 6.82 % to 9.84 % at
slow_lowrc (selftest bench, nominal), against the 10 % limit. The run it
is compared with is the CI run of commit 234befc, with
mi_ta's schematic and the DDCC before sections 16 and 20. Section 23
traces the rise to the comparator at ss and 0 C.

22. Wake with the input held off REF
====================================

The wake row held only with IN at REF. In sleep the DDCC's clamp MOCL
held OUT on REF, so with IN held away from REF OUT stepped by REF - IN
at sleep entry. BB took a quarter of that step through its OUT units
while BA kept its level, the two wells then leaked at different rates
through the sleep, and the difference stayed on them after wake and
decayed through the returns over tens of milliseconds. WN took a fifth
of the step in the same way. The wake bench now holds IN at REF and
100 mV above and below it, and settle_us is the worst of the three.

22.1 Where the error came from
------------------------------

Copies of the wake deck at fast with IN held at REF + 100 mV saved the
wells (nominal, mi_ta extracted). OUT fell 98 mV at sleep entry. BA
rose 41.7 mV and BB 16.0 mV at the edge, because the pair's gates and
drains step at the same time, and from 4.05 to 13.99 ms BA then fell
5.0 mV while BB rose 0.2 mV. At 14.05 ms BA stood 4.9 mV below BB
relative to their levels before sleep, against 0.5 mV above it with IN
at REF. The same deck with the sleep left out kept OUT within 0.01 mV.
The table below gives OUT less its level before sleep at the bench's
checks (copies of the wake deck, nominal, mi_ta extracted).

============================  =========  =========  =========
Corner, IN held at            14.398 ms  15.398 ms  19.398 ms
============================  =========  =========  =========
fast, REF                     0.05 mV    0.55 mV    0.19 mV
fast, REF + 100 mV            8.30 mV    14.89 mV   8.85 mV
fast, REF - 100 mV            5.88 mV    11.35 mV   6.59 mV
fast_highrc, REF + 100 mV     10.53 mV   18.38 mV   14.61 mV
tt, REF + 100 mV              0.61 mV    0.71 mV    0.61 mV
============================  =========  =========  =========

22.2 Attempts
-------------

The figures of each attempt are settle_us from copies of the wake deck
(nominal, mi_ta extracted).

1. OUT parked on IN through MOCL's own lvt nfet (W 4 um, L 0.15 um,
   gate on ENB). The DDCC's feedback divider draws (OUT - REF) / 20 Mohm
   in sleep, and the nfet let OUT sit 23 mV under IN at fast with IN at
   REF + 100 mV. The row read 4398 us at fast and 5500 us at
   fast_highrc with IN at REF + 100 mV, and 115.5 us at fast with IN at
   REF - 100 mV.
2. A transmission gate, the same nfet with an lvt pfet of W 4 um, L
   0.35 um on EN. The row read 165.0 us at fast and 1398 us at
   fast_highrc with IN at REF + 100 mV (3.18 mV at the first check), and
   194.1 and 129.1 us at slow with IN at REF + 100 and - 100 mV.
3. The park of attempt 2 held until HOLD rises, with its gates on HOLDB
   and HOLD. The row read 1398 us at fast_highrc (3.55 mV at the first
   check), and the DDCC's restart moved IN by 17 mV through the LNA's
   50 kohm. Not kept. Zero-volt sources on every branch into s in this
   copy located the rest of the error. In the 110 us between wake and
   the close of HOLD the hold pfet moved s by -1.06 mV (-0.29 mV with IN
   at REF). BOOST came back at wake 0.11 V under VDDA, having lost that
   much through the sleep, and z sat on ZREF, 42 mV under s.
4. CBOOST driven from HOLD inverted instead of ENB, so the lift lasted
   until HOLD closed. The row was met at every corner and level run
   (50.3 to 206.1 us), but over ten mismatch samples at tt the
   res_xhigh_po model ran away at the HOLD edge in two (BA at 10.3 V in
   sample 3 with IN at REF + 100 mV, a time step too small in sample 1,
   5.5). The same two decks with CBOOST back on ENB read 130.7 and
   132.0 us. The inverter's standard pfet also took 100 us to lift BOOST
   at slow, and s fell 0.29 mV in sleep there. Not kept.
5. CBOOST of 20 x 20 um on ENB, four times the former area (kept). BOOST
   now comes back at wake 28 mV under VDDA at fast_highrc, and the row
   read 119.5 us there with IN at REF + 100 mV. The park was widened to
   an nfet of W 16 um and a pfet of W 8 um, because with W 4 um OUT sat
   37.7 mV above IN in sleep at slow with IN at REF - 100 mV.

22.3 Design
-----------

The DDCC has no sleep clamp of its own now. XPARKN and XPARKP at the top
level join OUT to IN while ENB is high, and CBOOST is 20 x 20 um. Both
act only in sleep and at its edges. The park carries the divider's current from the LNA
into REF, about 5 nA with IN 100 mV from REF, which moves IN by about
0.1 mV through the LNA's 50 kohm. mi_ta is not changed, so its layout,
DRC, LVS and extraction stand as in 18.5.

22.4 Time steps of the wake bench
---------------------------------

With the three levels the wake bench runs thirty mismatch runs at tt.
With the design of 22.3 two of them failed in the solver and not in the
circuit (1 us steps as in 5.5). In sample 1 with IN at REF + 100 mV the
joints of RA and RB in the extracted core jumped to -28 and -32 kV at
the self-timed HOLD edge (a time step too small at 14.1246 ms), and in
sample 10 with IN at REF + 100 mV the joint of RA reached 4.9 MV 5 to
20 us after sleep entry, where HA floats. Both runs settled in 132.5 and
124.1 us with 0.5 us steps. Steps of 0.5 us over the whole run doubled
its time, so ``benches/wake_steps.spice``, written by
``scripts/wake_steps.py``, now places a breakpoint every 0.5 us from
3.999 to 4.05 ms and from 14.0 to 14.25 ms, and the run keeps its 1 us
limit elsewhere. The two decks took the same time with the windows as
without them.

22.5 Figures
------------

The clean-clone CI run of commit 3ebe162 (``signoff run``, nominal
unless stated, mi_ta extracted) gave the wake figures in the table
below.

===========  ============  ================  ================
Corner       IN at REF     IN at REF+100 mV  IN at REF-100 mV
===========  ============  ================  ================
tt           127.75 us     128.53 us         56.80 us
slow         185.43 us     194.68 us         129.85 us
fast         116.34 us     117.15 us         115.64 us
slow_lowrc   116.93 us     163.10 us         113.06 us
fast_highrc  115.50 us     119.92 us         113.76 us
===========  ============  ================  ================

The ten samples at tt read 120.15 to 142.85 us with IN at REF, 121.05 to
143.74 us above it and 55.53 to 144.82 us below it. wake_input_excess
is met at every corner, from -271.2 us at fast to 154.7 us at slow, where
it read 657.4 and 1913.7 us at fast and fast_highrc before. OUT follows
IN through the park while asleep, and the negative figures at tt, fast
and fast_highrc come from OUT ending 0.63 to 1.17 mV above IN's new
level, which brings it into the 2 mV band early. Every other row of
the channel and the pole of ``signoff/mi_ta.toml`` (184.1 to 254.4 Hz)
read as in the CI run of commit a286e63 within the rounding of the
README, except the THD samples (0.124 to 0.290 %), the start-up time
(384.6 us at tt and 624.0 us at slow, against 384.5 and 623.8 us), the
held ADC sample (-0.234 to +0.365 mV, against -0.230 to +0.366 mV) and
the step (99.075 %). The stretch row pole_0v5 now has a value at
fast_highrc (193.7 Hz).

The worst wake figure rose at slow from 132.1 to 194.7 us and at
slow_lowrc from 141.6 to 163.1 us (the earlier figures with IN at REF,
``signoff sim`` of commit 21f3304). OUT dips by about 2 mV for some
20 us after HOLD closes at the slow corners, so the figure falls either
just before HOLD or 20 to 30 us after it, and the park moves the level
before the dip by a few tenths of a millivolt. The dip was not traced.

22.6 Open items
---------------

- The CI run of commit 3ebe162 took 69.6 minutes. The wake bench runs
  three levels on fifteen runs (10017 s of the 24200 s of simulation),
  and self-test sample 7 at tt ran into the 30 minute time-out on an
  operating point with the joints of RA and RB near 7e10 V. The
  self-test deck now hints those joints.
- Start-up sample 2 at slow found no supply current at its operating
  point, so startup_out_ref had 49 values in that run.

23. Self-test from a discharged TAP
===================================

23.1 Failing case
-----------------

The selftest bench stored TAP at the operating point, because the
counter holds TAPRST high from reset, and it took REF through 50 kohm.
On a chip TAP starts discharged, and a tester may drive REF through
10 kohm. The bench now starts with TAP at 0.05 V (``.ic``), releases
TRST_N at 100 us and raises TSTART 1.5 ms later. With the comparator of
section 13 it read code 99 (10.53 %) at slow and 80 (10.99 %) at
slow_lowrc, and with REF through 10 kohm 98 (10.10 %) and 79 (10.50 %).
At the slow corners the edge fell within a few us of a count boundary,
so the code also moved by one count with the wait before TSTART (99 and
98 at slow with TSTART 1.1 and 5 ms after TRST_N). The deck's body is
now ``benches/selftest_body.spice``, and the own row selftest_ref_10k
runs it with REF through 10 kohm at every corner.

23.2 Cause
----------

At ss and 0 C the comparator fired 49.5 us after OUT - TAP came back to
its held value at slow and 41.9 us at slow_lowrc, against 8.9 us at tt
(probe copies of the selftest deck). Two effects in the comparator made
up almost all of it:

- The lvt input pair (20/2 um) at a common mode of 0.27 V left TAIL at
  5 mV, so M4 was deep in triode and the tail current followed the
  common mode, from 7.7 to 16 nA over the 31 mV rise of the step. D1
  fell 29 mV, and the first stage needed about half a millivolt more
  at its input to bring X back to its stored level.
- The output inverter's pfet M11 (lvt, 0.42/4 um) was so weak at ss,
  0 C that CMPO rose only once Y had fallen to about 0.12 V, where M10
  is in triode, so Z had to move 10 to 20 mV past its stored level.

Together they left 0.92 mV at slow and 0.96 mV at slow_lowrc at the edge
(``cmp_offset_mv``), about 45 us on OUT's slope of 21 uV/us there. The
level shifter took 3.5 us from CMPO's half swing to CMPT and is not part
of the lag. The starved tail also slowed the store of a discharged TAP
to 734 us at slow (TAP within 1 mV of its final level).

23.3 Attempts
-------------

The figures below are from a stand-alone bench of cmp, tap and lvlshift
at slow, with OUT driven by an exponential source in the bench only,
unless the full bench is named. The comparator of section 13 read
0.838 mV at the edge there, with a lag of 41 us and a store of 761 us.

1. Wider pair alone (40/2, 80/2, 160/2, 40/1, 80/1 and 20/0.5 um):
   0.64 to 1.09 mV. The store fell to 191 to 435 us, but Z still had
   to pass its stored level by 10 to 20 mV.
2. Longer second stage (M9 40/2, M10 16/4 um): 0.886 mV, because the
   larger gate on Z loads X through C1.
3. M12 as an lvt nfet, C1 of 0.5 pF, or a weaker M12 (0.42/4 and
   0.42/16 um): 0.64 to 0.86 mV.
4. A strong M11 behind a header, with the old switches: 0.407 mV and a
   lag of 21 us at slow, but the charge of M16 and M17 at release
   kicked TAP by 0.4 mV, which left -0.18 mV at tt and -0.33 mV at fast
   at the edge. This led to the short switches of the design.
5. M19 at L 0.15 um as well: no gain, and a risk of leakage onto Z
   during the count at ff, so M19 stays at 0.5 um.
6. Loads of 80/2, 20/1 or 80/1 um: 0.34 to 0.39 mV at slow, but raw
   offsets of -10.5 to -35 mV at fast.
7. Pair at L 4 um (40/4 to 160/4 um): 0.24 mV, the best static figure,
   but on the full bench the larger gate on TAP moved the edge at slow
   54 to 80 us early.
8. Pair of 80/2 um on the full bench: codes 92 and 74 (3.6 %) at slow
   and slow_lowrc, mostly because TAP's step fell by 0.85 to 1.09 mV
   under the larger gate and not through the comparator. Replaced by
   80/1 um.
9. Tail M4 halved, 2/2 or 6/2 um, or M2 doubled: 0.29 to 0.56 mV, each
   with a larger TAP step or a longer store.
10. Pair of 160/1 or 160/0.5 um: 0.36 and 0.46 mV, at twice the gate on
    TAP.
11. A strong M11 on VDDA without a header (lvt 2/4, 1/2 or 1/4 um): 0.63
    to 0.69 mV, and by the devices' leakage about 0.4 to 0.5 nA more in
    sleep at fast, where the sleep row stands at 4.4 nA of its 5 nA.

23.4 Design
-----------

The table below lists the devices of ``cells/cmp.sch`` that changed.
The comparator and the level shifter are still powered only in test, and
the level shifter is unchanged.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Reason
   * - M5, M6
     - lvt 20/2 um
     - lvt 80/1 um
     - TAIL at 15.6 mV at slow, and a tail current of 20 to 30 nA over
       the step. L 1 um passes as much current as 2 um there, at half
       the gate on TAP.
   * - M7, M8
     - 40/4 um
     - 40/2 um
     - D1 sits higher at slow (0.177 against 0.162 V), which lowers the
       common-mode offset.
   * - M9
     - 20/1 um
     - 10/0.5 um
     - Smaller gate on Z, which loads X through C1.
   * - M11
     - lvt 0.42/4 um on VDDA
     - lvt 1/0.5 um on VDDI
     - The inverter switches near Y's stored level, where M10 is still
       saturated.
   * - M20
     - none
     - nfet_01v8 1/0.5 um, VDDA to VDDI
     - Header of M11 with its gate on TEST, so the stronger M11 does
       not leak in sleep.
   * - M16, M17
     - 0.42/0.5 um
     - 0.42/0.15 um
     - Less charge onto TAP at release (0.17 against 0.42 mV at tt).

The wider pair lowers TAP's share of the step by 0.75 to 1.2 %, which
is worth about 1.4 counts at slow. The rest of the gain at slow, about
2.5 counts, comes from the shorter lag.

23.5 Figures
------------

The table below gives the selftest bench (REF through 50 kohm) and
selftest_ref_10k at the five corners with this design (``signoff sim``
of commit a2cbefa, nominal, mi_ta extracted). The store time is
``tap_store_us`` of selftest_ref_10k, from the start of the run with
TEST high until OUT - TAP stays within 0.1 mV of its value before
TSTART. The selftest bench reads 128, 367, 79, 275 and 106 us in the
same order (CI run of commit 98c7705).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, 50 kohm
     - Code error, 50 kohm (%)
     - Code, 10 kohm
     - Code error, 10 kohm (%)
     - Offset at the edge (mV)
     - Store time (us)
   * - tt
     - 74
     - 0.37
     - 74
     - 1.00
     - -0.08
     - 127
   * - slow
     - 95
     - 6.70
     - 94
     - 6.21
     - 0.44
     - 364
   * - fast
     - 63
     - 0.52
     - 63
     - 1.21
     - 0.26
     - 78
   * - slow_lowrc
     - 76
     - 6.21
     - 76
     - 6.90
     - 0.47
     - 283
   * - fast_highrc
     - 80
     - 1.16
     - 79
     - 1.90
     - -0.02
     - 105

The comparator of section 13 needed 929 us at slow for the same store.
With TSTART 5 ms after TRST_N in place of 1.5 ms, copies of the deck
read 94 at slow and 76 at slow_lowrc (REF through 50 kohm), so the code
at slow moves by one count with the wait, as it does with the REF
source, because its edge lies about 2 us from a count boundary. Both
codes are within the row. selftest_shifter_cross reads 5.70 % (code 94),
and the ten samples of selftest_mismatch at tt read 0.25 to 3.02 %, with
-0.09 to 0.00 mV left at the edge. The other rows that the comparator
can move read as before or better: sleep at fast 4.306 nA (4.399 nA
before, on the same deck), power at tt 0.700 uW, adc_sample_error_mv
+0.008 mV at tt and +0.359 mV at slow (+0.365 mV before), and the phase
margin at tt 80.1 deg.

23.6 Operating point of the AC pole
-----------------------------------

After the comparator gained M20, mismatch samples 3 and 6 at tt found a
spurious mission-mode operating point. The op fell back to dynamic gmin
stepping, which keeps the nodesets only for its first step, and on the
steps after it sample 6 left RB's joint at 7.4e10 V (no AC pole) and
sample 3 left the RL2 string of the extracted core near 7.9 kV with OUT
at VDDA (AC pole 43.98 Hz). The body of the selftest decks now finds
that operating point by source stepping alone, restores the default
path before the transient, and quits with an error when any node of
mi_ta's resistor strings lies more than 10 mV outside the rails there.
The joint hints of RA and RB are now VDDA - 10 mV, their level at every
corner.

The clean-clone CI run of commit 001f3eb found the same fault in the
mission-mode decks. The ac bench at slow and 0.65 V (nominal) found OUT
at 1.7 mV, thd sample 2 and wake sample 3 at tt (IN 100 mV below REF)
found VDDA drawing 0.28 and 1.18 mA, and the wake bench at slow_lowrc
with IN at REF started with s at 36 mV and OUT 56 mV above REF, so it
read 1398 us. The comparator's devices are off in these decks, but
putting back any one of its old pair, loads or switches brought the ac
run at slow and 0.65 V back to its true solution, so the change only
moved the path that gmin stepping takes.

Source stepping alone in the ac, thd and wake decks (commit 85f2ee8)
moved the failures instead. Its CI run left the ac bench at slow_lowrc
and the core's own ac bench at slow without a pole, and the wake bench
at slow read 5500 us. The ac, thd and wake decks now take the default
path first and judge its solution. A solution with VDDA drawing over
20 uA or OUT over 100 mV from IN is false, and the run then takes
source stepping alone, or quits with an error when that solution is
false too. ``benches/op_path.spice`` does this ahead of the ac, thd and
startup decks, and the wake deck does it for each input level, starting
each level on the default path. Copies of the failing runs read a pole
of 196.64 Hz, a THD of 0.132 % and a wake time of 130.13 us on source
stepping. In the start-up deck the check serves only the reference
operating point, because its transient starts from 0 V. There the CI
run of commit aa3404e had found VDDA sourcing 1.4 to 2.0 mA with OUT
near VDDA in tt sample 3 and slow samples 2 and 10, which then gave no
value for startup_out_ref. The other mission-mode decks (adc_sample,
noise, power, sleep, step and wake_input) still take the default path
unchecked.

The clean-clone CI run of commit 98c7705 passed with these checks in
24 min 11 s. Its self-test figures equal those of 23.5, every binding
row reads as in the README, and every start-up sample gave a value.
startup_out_ref read -134.3 to +83.9 mV with 18 of 50 samples outside,
against -140.6 to +68.5 mV with 17 of 49 in the CI run of commit
3ebe162, because the mismatch draws follow the netlist's device order
and moved with the comparator's new device.

23.7 Open items
---------------

- About 0.45 mV is left at the edge at slow and slow_lowrc, where the
  0.55 V supply still starves the tail during the common-mode step. The
  output stage fires about 0.26 mV early there, which cancels part of
  it.
- The wider pair lowers TAP's share of the step by 0.75 to 1.2 %. The
  tap ratio was not revisited.
- VDDA current in test rises at fast while the output inverter sits near
  its threshold during the store (about 230 to 305 nA on the stand-alone
  bench). No row covers the current in test.
- The self-test transient's own operating point is not checked for a
  false solution. It was physical in all twenty runs of 23.5 and 23.6.

24. Wake at 0.55 V and 0 C
==========================

24.1 Failing case
-----------------

The wake bench ran only at the five locked corners, none of which has
typical or fast devices at 0 C. Run at 0.55 V and 0 C it missed the
row with typical and fast devices (nominal, mi_ta extracted from the
layout of commit dac0ed4). The table below gives the settling time for
each level of IN. A time of 1398 us or more means that OUT was outside
2 mV at the first check, 398 us after wake.

==================  ===========  ==============  ==============
Corner              IN at REF    REF + 100 mV    REF - 100 mV
==================  ===========  ==============  ==============
tt, 0.55 V, 0 C     2398 us      1398 us         4398 us
fast, 0.55 V, 0 C   1398 us      115.0 us        2398 us
==================  ===========  ==============  ==============

The own row wake_cold_low_supply now runs the wake bench at these two
crossings, and ``make wake-crossings`` runs it at 0.55 and 0.65 V and
at 0 and 70 C for tt, slow and fast.

24.2 Cause
----------

Two effects added up. Both were traced with copies of the wake deck at
tt, 0.55 V and 0 C that saved every node, run on the extracted core and
on the schematic.

1. The drain dummies MDMA and MDMB had their gates on VDDA, so the
   middle stripe of each (ZDA, ZDB) was held by leakage alone. In sleep
   ZDA sat 39 mV above z. When HOLD closed z fell by 106 mV and ZDA
   stayed, 70 mV above z. It was still 65 mV above z 0.4 ms after wake
   and 57 mV at 1 ms, and its junction pulled BA as it relaxed. OUT was
   2.64 mV off at 0.4 ms and 2.25 mV at 1 ms.
2. MPRE holds z on ZREF until HOLD closes, but at 0.55 V its gate has
   only 0.25 V of drive, and at 0 C its saturation current at W 4 um
   is below what the transconductor delivers while its wells recover.
   z stood 118 to 182 mV above ZREF from 80 to 123 us after wake, and
   stepped about 120 mV at the HOLD edge. z has twice as much junction
   in BA (the dummy) as in BB (MB's drain), so the step left BA - BB
   0.87 mV from its level before sleep (0.35 mV on the schematic), and
   OUT decayed from it through the returns over about 1 ms.

24.3 Design
-----------

The gates of MDMA and MDMB are now on VSS. The channel is on, so the
middle stripe follows z (or ZREF) within nanoseconds. The stripe keeps
its own net, because Magic gives a finger with both stripes on z a
single terminal and ext2spice then puts the whole p+ of z on it
(15.1). MPRE is W 32 um, drawn as four W 8 um devices in the nfet row.
Off, it loads z at fast: the mita bench reads an output resistance of
0.90 Gohm there against 1.10 Gohm with MPRE at W 4 um, so the stretch
row ta_loop_gain falls from 118.4 to 96.9 at fast (extracted). The VSS track for the dummies' gates makes the
cell 0.8 um wider and 1.2 um taller (27922 um2, 27577 um2 before).
``signoff run signoff/mi_ta.toml`` ends SIGNOFF PASS.

24.4 Attempts
-------------

1. The middle stripe tied to the well (BA, BB), gate on VDDA. The lvt
   channel then sits near zero gate drive and leaks the well into z.
   OUT was 16 to 37 mV off after wake (5500 us, tt, 0.55 V, 0 C,
   schematic). Not kept.
2. The stripe tied to REF, gate on VDDA: 131.7 to 145.5 us there. The
   off channel then joins z to REF, and the mita bench read an output
   resistance of 0.59 Gohm at fast against 1.06 Gohm (schematic). Not
   kept.
3. The stripe tied to z (or ZREF): 131.6 to 148.4 us there, with the
   mita figures of the kept form (schematic). Magic would lump the p+
   of z onto one finger (15.1). Not kept.
4. The gates on VSS with MPRE at W 4 um. The schematic read 145.8 to
   150.7 us at tt, 0.55 V, 0 C and met the row at the twelve crossings
   of 24.1 (58.6 to 203.7 us). Extracted it read 1398 us at tt and
   fast at 0.55 V, 0 C, and slow_lowrc rose from 163.1 to 1398 us at
   REF - 100 mV (2.21 mV at the first check, against 1.63 mV before),
   because the stripe adds its junction to z in BA and the HOLD step of
   effect 2 remained. Kept with attempt 5.
5. MPRE widened, tried in copies of the extracted netlist. At W 16 um
   the bench read 152.6 us at tt and 115.5 us at fast (0.55 V, 0 C),
   but slow_lowrc still read 2.015 mV at the first check. At W 32 um
   slow_lowrc read 162.3 us. Kept at W 32 um.
6. MPRE at W 20 and 24 um, to win back the loop gain at fast (copies
   of the extracted netlists of the CI run of commit c22d3a8). The mita
   bench at fast read 114.5 and 107.4 (96.9 at W 32 um), but the wake
   bench at slow_lowrc read 2.23 and 2.08 mV at the first check with IN
   100 mV below REF (1398 us). Not kept.

24.5 Figures
------------

The table below gives the wake bench at the twelve crossings
(``signoff sim`` with the corners and conditions of ``make
wake-crossings``, commit 37b2082, nominal, mi_ta extracted). Each
corner keeps its locked passives (typical for tt, high for slow, low
for fast). The figure is the worst of the three levels of IN.

======  ============  ============  ============  ============
Corner  0.55 V, 0 C   0.65 V, 0 C   0.55 V, 70 C  0.65 V, 70 C
======  ============  ============  ============  ============
tt      145.8 us      145.1 us      120.7 us      248.4 us
slow    192.3 us      73.0 us       140.8 us      161.9 us
fast    115.9 us      127.5 us      261.1 us      155.1 us
======  ============  ============  ============  ============

At the locked corners slow_lowrc and fast_highrc the same commit reads
259.2 us and 176.5 us, and tt reads 129.6 us. The other crossings of
the failing case read 122.8 us at tt, 0.55 V, 27 C and 137.0 us at tt,
0.6 V, 0 C (``signoff sim``, same commit). In the CI run of commit c22d3a8 the
sleep bench at fast read 4.305 nA and the channel pole 183.6 to
255.4 Hz.

24.6 Faults in CI
-----------------

The CI run of commit c22d3a8 failed on two runs, both of which met
their row before the change.

1. The wake_input transient at tt stopped on a time step too small at
   14.12 ms, at the HOLD edge, which that deck crossed in 1 us steps.
   It now takes the wake bench's 0.5 us windows.
2. In mismatch sample 3 at tt the wake deck found no operating point
   with OUT near IN for IN 100 mV below REF, on either path. A DC sweep
   of IN from REF down showed why: OUT fell faster than IN and reached
   4 mV at REF - 100 mV, because at DC the wells' returns set the gain,
   not the capacitor dividers. A reset and a fresh operating point gave
   the same state (CI run of commit 7bc5098, stopped). Such a level now
   starts from the operating point at REF, and IN steps to its level
   1 us into the transient. In sample 3 OUT then drifts by 0.35 mV/ms
   towards that DC state, is 2.01 mV off at the last check and reads
   5500 us, so wake_mismatch stands in ``signoff/pending``. The same
   sweep with MPRE at four W 1 um devices in place of W 8 um gave the
   same curve, so the wider MPRE does not set it. The extracted devices
   are numbered anew with the layout, and the mismatch draws follow
   that order, so sample 3 is not the draw of the same name before the
   change. The DC gain of the returns was not traced.
3. Copies of a deck run outside ``signoff`` read other figures for the
   same sample (128.34 against 128.79 us at REF), because ``signoff``
   starts ngspice with its own start-up file (``ngbehavior=hsa``).
   Copies must be run with ``SPICE_USERINIT_DIR`` on that file.

24.7 Open items
---------------

- The margins narrowed at the hot corners with IN 100 mV above REF
  (261.1 us at fast, 0.55 V, 70 C, against 101.1 us for the schematic
  of attempt 4) and at slow_lowrc with IN below REF (259.2 us). Neither
  was traced. The wider MPRE moves more charge at the PRE edge, which
  coincides with the HOLD edge.
- The crossings were run once, nominal only. The wake_mismatch samples
  are run at tt alone.
- The dummies' junction in BA stays at twice MB's drain junction, as
  the loop gain needs (18.6), so a step of z at the HOLD edge still
  reaches the wells unequally.
- The stretch row ta_loop_gain now misses at fast as well (96.9), from
  MPRE's load on z (24.3).
- wake_mismatch misses in sample 3 at tt with IN below REF (24.6) and
  stands in ``signoff/pending``.
- In the CI run of commit c22d3a8 selftest_mismatch sample 7 at tt gave
  no value, because the comparator did not fire after the step. It was
  not traced.

25. Well servo at low input levels
==================================

25.1 Failing case
-----------------

Mismatch sample 3 of the wake row at tt found no operating point with
OUT near IN for IN 100 mV below REF (24.6). A DC sweep of IN on a copy
of that run (extracted core of commit e478dba) gave the table below.
OUT followed IN 6.7 mV low at REF, fell further below it as IN fell,
and went to the rail at IN = 0.2 V.

=========  ===========  ============  ============  ============
IN         0.30 V       0.24 V        0.22 V        0.20 V
=========  ===========  ============  ============  ============
OUT - IN   -6.7 mV      -19.7 mV      -40.9 mV      rail
TS1        44.5 mV      12.4 mV       6.6 mV        3.1 mV
=========  ===========  ============  ============  ============

25.2 Cause
----------

At DC the wells take their levels from the servo outputs VRA and VRB,
and the transconductor loop holds BA - BB at whatever the pair's offset
needs (4.2 mV in sample 3). The servo pair MS1 and MS2 has its gates
on OUT and IN. At W 4 um and 0.2 V of gate voltage it needs almost all
of that voltage as Vgs, so its tail node TS1 fell to a few millivolts,
MT1 went deep into triode and the tail current collapsed. The servo's
DC gain fell with it, so OUT had to move further from IN to produce
the same VRA - VRB, until the servo could no longer produce it at all.
The same starving took OUT 21 mV above IN at the slow corner with
nominal devices and IN 100 mV below REF (0.175 V).

25.3 Design
-----------

MS1 and MS2 are W 32 um, and the REF and TSEL pair (MS3 to MS6) is
widened by the same factor to keep its weights. In weak inversion the
pair's gm, and so the servo gain of about 0.37, does not change with
width, but the pair now carries its tail current with a smaller Vgs,
so TS1 stays higher and the tail keeps more of its current. Each
device is drawn as W 8 um units, MS1 and MS2 in the order A B B A A B
B A. Two taps were added to row 3 for the latch-up rule LU.2. The cell
grew from 27922 to 29456 um2, and ``signoff run signoff/mi_ta.toml``
ends SIGNOFF PASS.

25.4 Attempts
-------------

The pair widths were scaled by a factor k in copies of the extracted
netlist of commit e478dba (devices not redrawn), with the same draws
for samples 1 to 20 at tt. The table below gives the worst OUT - IN
over those samples, and the nominal figure at slow.

============================  ==========  ==========  ==========
Case                          k = 1       k = 4       k = 8
============================  ==========  ==========  ==========
tt samples, IN = 0.30 V       20.4 mV     14.4 mV     12.8 mV
tt samples, IN = 0.20 V       rail        20.9 mV     16.0 mV
tt samples, IN = 0.16 V       rail        38.7 mV     23.6 mV
slow, nominal, IN = 0.175 V   21.5 mV     6.9 mV      3.8 mV
============================  ==========  ==========  ==========

k = 1 reached the rail in sample 3 at 0.2 V and in five of the twenty
samples at 0.16 V. Single sweep points that jumped to a far solution
and back (sample 14 at 0.2 V) were left out (4.1, 5.5). k = 8 was kept for its margin below the
input range.

25.5 Interaction with the precharge switch
------------------------------------------

With the servo pairs widened and MPRE still at W 32 um and L 0.15 um,
the wake bench at slow_lowrc read 336.4 us with IN 100 mV below REF
(259.2 us before). Copies of that run with the pair widths scaled
back read 292.4 us at k = 2 and 321.3 us at k = 4. OUT was 1.92 mV off
at the first check against 1.83 mV before, so the slow tail of 24.2
crossed the band later. The servo itself was not the cause. A servo
that holds OUT on IN at this level also takes s lower, because the
DDCC's servo sets s against ZREF from OUT - REF. s sat 40 mV below
ZREF there, MPRE precharged z towards ZREF, and at ss and 0 C it left
z 20 mV above ZREF when HOLD closed. z stepped about 57 mV onto s at the
HOLD edge, and its unequal junctions in BA and BB (24.2) left the
wells 0.5 mV apart. With MPRE at L 0.5 um (section 27) the same copy
read 126.0 us.

26. Self-test transient from a false starting state
===================================================

In the CI run of commit e478dba mismatch sample 7 of selftest_mismatch
at tt gave no value, because TDONE never rose. A copy of that run that
saved every node showed the cause outside the comparator. The
transient's starting state, found on the default path, had RB's joint
at 7.47e10 V, RA's joint at -301 V, z and s at 0.041 V and VDDA drawing
442 uA. The channel never moved, so OUT stayed 31 mV below TAP after
the step and the comparator rightly stayed low. The offset store had
worked (TAP held 1.40 mV above OUT). The same draw started by source
stepping read code 73 (0.80 %), and the false state remained with the
comparator unpowered.

The self-test body now judges the transient's starting state as it
judges the mission-mode operating point (23.6). A start with VDDA
drawing over 20 uA, or with a node of RA, RB or the pair's sources more
than 10 mV outside the rails, is run again by source stepping alone,
and the run quits with an error when that start is false too. A copy
of the failing run with the new body took source stepping and read
code 73 (0.80 %). Thirty samples at tt on the design of commit e478dba
(before this change) fired in 29 cases, with held offsets of -4.80 to
+2.71 mV and code errors of 0.04 to 4.09 %.

27. Precharge switch at L 0.5 um
================================

27.1 Failing case
-----------------

MPRE at W 32 um and L 0.15 um (24.3) loaded z when off. At fast the
mita bench read an output resistance of 0.90 Gohm against 1.10 Gohm
with W 4 um, and the stretch row ta_loop_gain fell from 118.4 to 96.9.

27.2 Cause
----------

A single device was measured in a small deck on the kit models at the
fast operating point of the mita bench (ff, 70 C, gate and body on VSS,
z = ZREF = 0.216 V). One W 8 um device at L 0.15 um conducts 27 pS off,
so MPRE came to about 108 pS. The current it passes into ZREF is
mirrored back onto z, so z sees about twice that. The table below gives
the off conductance of one device against its length (pS).

======  ========  ========  ========  ========  ========  ========
W       L 0.15    L 0.35    L 0.5     L 0.75    L 1       L 2
======  ========  ========  ========  ========  ========  ========
1 um    1.47      0.41      0.42      0.27      0.20      0.08
8 um    27.2      3.45      3.19                1.54
======  ========  ========  ========  ========  ========  ========

In the kit's model the lvt threshold is higher at L 0.15 um than at
L 0.5 um, so the short device is also weak where it must be strong. At
ss, 0 C, with the gate at 0.55 V and the source at 0.2 V, W 8 um
conducts 36 nS at L 0.15 um, 187 nS at L 0.5 um and 230 nS at L 1 um.
At tt and ff the short device is the stronger one (21.9 against
10.9 nA at tt, 0 C and Vds 0.12 V, for W 32 um at L 0.15 um against
W 8 um at L 0.5 um).

27.3 Design
-----------

MPRE is W 24 um at L 0.5 um, drawn as three W 8 um devices in the nfet
row. On the core with the servo pairs of 24 (before 25) the mita bench
read a loop gain of 117.5 at fast (rout 1.087 Gohm), and the wake bench 129.6 us at tt to
191.5 us at slow, with slow_lowrc at 162.8 us against 259.2 us. At tt
and fast, 0.55 V, 0 C it read 145.5 and 115.8 us, and the sleep current
at fast stayed at 4.305 nA (``signoff sim``, nominal, mi_ta extracted).

27.4 Attempts
-------------

The forms below were tried in copies of the extracted netlist with the
MPRE lines swapped, all at L 0.5 um. The wake figure is the worst level
of IN.

============  ==============  ======================  =================
MPRE          Loop gain,      Wake, slow_lowrc        Wake, tt, 0.55 V,
              fast                                    0 C
============  ==============  ======================  =================
W 8 um        119.2           1398 us (2.06 mV)       1398 us (2.60 mV)
W 16 um       119.4           162.2 us (1.58 mV)      150.5 us (1.48 mV)
W 24 um       117.5           162.8 us (1.28 mV)      145.7 us (0.98 mV)
============  ==============  ======================  =================

The error in brackets is OUT's error at the first check, 398 us after
wake. W 8 um is too weak at tt and ss when cold. W 16 um met every row
but with less margin, so W 24 um was kept. A standard-Vt switch has no
rail above VDDA at wake, and the schematic note records that it let z
drift to VDDA.

27.5 Figures
------------

The table below gives the wake bench at the twelve crossings of 24.5
with the servo of 25 and MPRE at L 0.5 um (``signoff sim`` with the
corners and conditions of ``make wake-crossings``, commit 0720f63,
nominal, mi_ta extracted), worst of the three levels of IN.

======  ============  ============  ============  ============
Corner  0.55 V, 0 C   0.65 V, 0 C   0.55 V, 70 C  0.65 V, 70 C
======  ============  ============  ============  ============
tt      145.9 us      145.1 us      120.6 us      224.5 us
slow    191.9 us      72.9 us       140.8 us      161.9 us
fast    116.0 us      127.3 us      249.9 us      118.0 us
======  ============  ============  ============  ============

The clean-clone CI run of commit 0720f63 read the wake row at 129.6 us
at tt to 191.9 us at slow (163.3 us at slow_lowrc), wake_mismatch at
122.6 to 144.4 us in all ten samples, and ta_loop_gain at 114.7 (tt),
92.9 (slow), 120.2 (fast), 75.6 (slow_lowrc) and 96.6 (fast_highrc).

28. Noise measure with a poly body at zero bias
===============================================

The CI run of commit bfd3abe gave no value for the noise row. The
measure adds the noise of each silent poly body from its head, with
the body's resistance read from the operating point as its drop over
its current. With the servo of 25, OUT sits on REF at tt within
0.01 mV, so the DDCC's servo tap RF1 and RF2 (between OUT and REF)
carries almost no current, and the measure stopped on RF2. A body
whose current is below 1 fA, or whose drop is below 1 uV (the solver's
voltage tolerance), now takes the reference poly's body resistance
scaled by its drawn length, which the measure reads from the run's
netlists. The reference and the scaled body must be the same kit
model. On the noise data of that CI run the scaled RF1 body read
0.302 uVrms against 0.3029 uVrms from its own drop over its current,
and the noise bench at tt read 455.1 uVrms (``signoff sim``, commit
b4811e5).
