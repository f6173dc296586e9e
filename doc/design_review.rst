======================
drowsefe design review
======================

The plan of the channel was reviewed before design work, a second
review added six cases, and the first release was reviewed at its
landing. This table keeps each finding with its failing
case, its severity, the fix as built and the run that covers it. A run
named here is a bench of ``signoff/drowsefe.toml``; "not yet" means that
no run shows the finding closed, and the reason is given. Figures are
schematic simulations unless a row says otherwise.

1. Findings of the plan review
==============================

The first table holds findings R1 to R13. R1 to R10 are serious and R11
to R13 minor.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - TA current guessed from hand estimates put the pole anywhere from
       100 Hz to 1.3 kHz.
     - serious
     - The pair current (half of IBTA, 13 to 16 nA a side) and C1 (42 pF)
       were set from the ac bench on the whole channel.
     - mita prints Gm and the pair current, ac prints pole_hz, at every
       corner.
   * - R2
     - A plain TA output gave a loop gain near 7, so a gain of -1.2 dB,
       a step of 87.5 % and a late self-test code.
     - serious
     - Cascoded nfet mirror at z and G = 4 in the DDCC. A = G Gm Rout is
       62.6 to 64.8 at the slow corners, 96.5 at tt and 119 to 129 at the
       fast ones (CI), which misses the plan's target of 100 at slow and
       tt. The gain error stays within 0.05 dB because the
       well servos keep the loop an integrator down to DC.
     - mita prints loop_gain (own row ta_loop_gain), ac prints gain_db,
       step prints step_gain_pct, selftest prints code_error_pct.
   * - R3
     - z and OUT set by a bare gate-source voltage moved 120 to 140 mV
       over the corners.
     - serious
     - The DDCC's servo holds s (and z) at the replica ZREF of the TA's
       output stack, and the TA's servo holds OUT at IN at DC.
     - ac prints z_dc_v and out_offset_mv at every corner (own rows
       z_level and out_offset).
   * - R4
     - A one-sided 1 nA hold could not sink the TA's offset current.
     - serious
     - The well servo acts in both directions and has the full swing of
       the wells.
     - thd and wake with 10 mismatch samples print z for each sample.
   * - R5
     - A slow servo against the AC-coupled feedback peaked 2 to 8 dB
       near 0.05 Hz.
     - serious
     - The servos are proportional and compare the same sums as the
       dividers, so the wells see one flat path from DC upward and no
       resonance forms.
     - ac prints peaking_db and hp_corner_hz from 1 mHz at every corner.
   * - R6
     - Wells that start near 0 V recover through the pseudo-resistors in
       seconds.
     - serious
     - POR closes a stacked lvt switch across every well return and
       holds z on its replica.
     - startup prints startup_us against the operating-point current and
       the wells at 1 ms.
   * - R7
     - In sleep the output and hold devices kept conducting and dragged
       the wells.
     - serious
     - Standard-threshold footers in every branch, the hold
       transmission gate between z and s, the CS pull-up parked off.
     - wake prints the largest excursion of s, OUT and each well.
   * - R8
     - Gate-gated lvt mirrors leak about 3.6 nA at fast.
     - serious
     - A standard-threshold series switch in every branch, the bias
       lines of both amplifiers parked at VDDA, and a long lvt header
       over the DDCC pair, whose drains are clamped in sleep.
     - sleep at fast prints sleep_na: 4.10 nA (CI, schematic).
   * - R9
     - The ADC sampler's kick decided the wake figure.
     - serious
     - The bench's sampler stops in sleep and takes its first sample
       400 us after SLEEP falls; the kick recovery is printed apart.
     - wake. The sampler phase was also moved 200 us earlier, outside
       CI, in copies of the ten tt decks of the wake bench (first sample
       200 us after wake, schematic). Before the DDCC was rescaled, seven
       of ten samples settled within 2 mV in 175 to 196 us and three were
       still outside 2 mV at that first sample. On the present design all
       ten settle in 72.7 to 82.9 us and recover from the first sample's
       kick in 31 to 37 us, the same as in the bench's own phase.
   * - R10
     - The pole's extremes come from passives against transistors, which
       the plan's corners never paired.
     - serious
     - The lock holds slow_lowrc and fast_highrc, and the pole is run at
       0.55 V and 0.65 V at each.
     - ac at every corner and both supplies.
   * - R11
     - Charge injection at the TAP release can stop the counter at 1 to
       3 counts.
     - minor
     - The counter takes only a rising synchronised comparator after a
       low, and ignores it for the first four counts.
     - selftest; the counter's own bench is not yet built.
   * - R12
     - The noise budget left out the DDCC and the TA's loads.
     - minor
     - Every device is in the .noise run. The DDCC mirror turned out to
       dominate, and the DDCC first stage was rescaled (design notes 3.5).
       The kit's res_xhigh_po resistors are silent in .noise, and their
       thermal noise is estimated by hand.
     - noise prints the input-referred total and the count of silent
       resistors.
   * - R13
     - Smaller arithmetic (power sum, quantisation, TAP droop).
     - minor
     - Budgets are taken from runs, not from the plan.
     - power, selftest.

2. Cases of the second review
=============================

The second table holds the six cases added later, with how each stands.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - C1
     - A fast z servo at wake stores the correction for an input that
       moved in sleep, and OUT recovers over a second.
     - serious
     - No servo state is stored. PRE holds z on ZREF until the hold
       switch closes, and the servos stay proportional.
     - wake_input (own row wake_input_excess, R22): IN moves by 50 mV
       during sleep. The excess over tau ln 25 is met at tt (279.5 us)
       and missed at the other corners, up to 3467 us at fast (pending).
   * - C2
     - The wake figure stopped at 400 us, before a slow drift appears.
     - serious
     - The wake bench runs 5 ms awake and judges OUT before every sample
       to the end.
     - wake.
   * - C3
     - The power-on reset leaves OUT undefined.
     - serious
     - During POR the wells are pulled to their returns, a W 40 um nfet
       shorts OUT to REF, the DDCC's servo compares s with itself, and
       the output stage is held off, so the feedback wells store REF as
       the balance point (design notes 6.3). The transconductor's own
       balance point is not yet stored by the reset.
     - startup prints OUT minus REF at 1 ms over ten mismatch samples,
       held by the own row startup_out_ref (within 50 mV): -43.5 to
       +30.7 mV at tt. Single-corner runs outside CI miss at slow and
       slow_lowrc (sample 10, down to -86 mV).
   * - C4
     - A stale synchroniser value stops the counter near count 2.
     - serious
     - The counter ignores the comparator for the first four counts.
     - selftest; the counter bench is not yet built.
   * - C5
     - The level shifter is never run at low VDDA with high VDDT.
     - serious
     - Sized at ss, 0 C, VDDA 0.55 V and VDDT 1.98 V.
     - Own row selftest_shifter_cross: selftest at slow with VDDT
       1.98 V reads 0.67 % (CI, schematic).
   * - C6
     - Well-to-substrate leakage is missing from the model and the plan.
     - serious
     - A kit diode (estimated area and perimeter) on every
       quasi-floating well; the returns are sized with it present. The
       kit has no substrate-to-n-well diode model, so the p+ to n-well
       diode pd2nw stands in for the well's junction.
     - ac, wake and startup run with the diodes in place.

3. Findings of the first release's review
=========================================

The first release was reviewed at its landing, with single benches rerun
at every corner. Findings R14 to R21 are serious and R22 and R23 minor.
Figures are from ``signoff run signoff/drowsefe.toml`` (CI run at commit
a286e63, and at commit 3ebe162 for wake and wake_input), where mi_ta
runs extracted from its drawn layout and every other block as
schematic, and each row names the bench. Rows that still miss stand in
``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R14
     - THD and wake were judged on ten samples at tt only, so nominal
       THD of 1.59 % at fast_highrc and wake of 5500 us at fast never
       showed in CI.
     - serious
     - The lock judges thd and wake on nominal devices at every corner,
       and thd_mismatch and wake_mismatch on ten samples at tt.
     - thd and wake at all five corners in CI. THD reads 0.15 to 0.62 %
       and wake 117.2 to 194.7 us with IN at REF and REF +- 100 mV
       (nominal, mi_ta extracted).
   * - R15
     - The lvt returns conduct exponentially with the well's swing, so
       THD reached 2.19 % at fast and sleep moved the wells 60 to 90 mV.
     - serious
     - Transconductor: the reference devices MR and MSN sit half in each
       well, so the pair current no longer follows the wells' common
       mode, and the far end of each return floats in sleep through
       standard pfets (design notes 8.2 to 8.4). The return gates sit on
       Q, because gate nodes that followed the well failed with their
       drawn wiring (14). DDCC: the far end of each return joins its
       servo node through a transmission gate that opens in sleep, and a
       reset path with a lifted gate charges the wells during POR (design
       notes 20). The hold switch's pfet has its gate lifted above VDDA in
       sleep (17).
     - thd at every corner (met). ta_thd and ddcc_thd print each
       amplifier's own THD (2.27 % and 0.54 % at fast, the second over its
       stretch target). wake at every corner (met, 117.2 to 194.7 us).
   * - R16
     - z clamped to REF while s sat 43 mV away, so the hold gate moved
       s by 12 mV in sleep.
     - serious
     - Headers MHA over the pair and MHR over its reference (lvt, W 12
       um, L 2 um each) cut the sleep current, but MHA still passes
       0.73 nA into the pair at ff and 70 C, so MZCL and MZRCL still hold
       z and ZREF on REF in sleep (8.5, 15). The hold pfet's lifted gate
       keeps s within 1.2 mV in sleep at fast (17, 20). Not closed.
     - wake at fast and fast_highrc prints s_sleep_mv; sleep at fast
       reads 4.42 nA with mi_ta extracted.
   * - R17
     - The 200 mV test step left the TA's linear range, and the tap had
       been moved to 0.543 of the step to hide it.
     - serious
     - TSEL holds one quarter unit of BA's eight, so OUT steps about
       50 mV, and the tap (3 units against 16) rises 1 - 1/e of OUT's
       step. The comparator stores its own offset while TAPRST is high
       (design notes 13).
     - selftest at all five corners (0.37 % at tt, 6.70 % at worst).
       selftest_mismatch on ten samples at tt (0.25 to 3.02 %). The
       step-size sweep at tt (design notes 8.6) crosses at 101.2 to
       103.3 % of the AC time constant.
   * - R18
     - The sampled value was off by up to -27.7 mV at slow with a 10 us
       window, and OUT rang after each sample.
     - serious
     - The sampler closes for 50 us. The DDCC's output stage was
       rebuilt with a second stage and more current (design notes 9),
       and note 3.1 now gives the Miller capacitor as 0.8 pF.
     - Own rows adc_sample_error_mv (0.008 to 0.615 mV) and
       adc_recovery_tau (0.58 to 3.92 us) at every corner. stability
       reads 73.4 to 84.4 deg.
   * - R19
     - The servo's s pair outweighed the FB pair, and sample 8 at
       slow_lowrc held OUT at 4.7 mV.
     - serious
     - Equal tails, the FB pair fed from a 4:1 tap of OUT, and tails
       taken from a copy of IB (design notes 9.3 to 9.5).
     - ddcc prints servo_monotonic over +-250 mV, which reads 1 at every
       corner and at the crossing ff, 0 C, passives high, 0.55 V, and the
       sweep now fails on a spurious solution (16.5). startup_out_ref runs
       ten samples at every corner from a true 0 V start (16.3) and
       misses at tt, slow, slow_lowrc and fast_highrc, 17 of 50 outside
       (pending).
   * - R20
     - The DDCC had no partial positive feedback, because a cross-coupled
       pair across the mirror latched.
     - serious
     - A cross-coupled pair of half the width across two diode loads,
       with the devices mirrored from DN re-ratioed (design notes 9.1).
     - ddcc prints alpha (0.496 to 0.504) and the positive loop gain
       (0.466 to 0.483 nominal, and on ten samples at tt as own row
       ddcc_positive_loop_gain_mismatch). stability at every corner.
   * - R21
     - The poly resistors were silent in .noise, so the judged figure
       left out about 140 uVrms.
     - serious
     - Each poly body's noise is scaled from its head's .noise result by
       the ratio of their resistances from the operating point (design
       notes 11.1).
     - noise at tt: 443.4 uVrms in all, 132.0 uVrms of it from 14 poly
       bodies.
   * - R22
     - An input moved 50 mV in sleep cannot be followed within 300 us by
       any first-order filter.
     - minor
     - The own row wake_input_excess judges the time to follow less tau
       ln 25, with tau from the AC pole in the same deck, outside the
       sampler's windows (design notes 11.2).
     - wake_input at every corner: met, -271.2 to 154.7 us (design
       notes 22.5).
   * - R23
     - THD, step, settling and the self-test error are measured in the
       decks, while tested Python code for them is used by no bench.
     - minor
     - Not yet. The noise and moved-input figures now come from the
       Python measurement code. thd, step, wake and selftest still
       measure in their decks.
     - not yet

4. Findings after the second release
====================================

The findings below came from the project's own runs after the second
release.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - W1
     - IN held 100 mV off REF left OUT 8 to 19 mV off after wake at the
       fast corners.
     - serious
     - OUT parked on IN in sleep, CBOOST quadrupled (design notes 22).
     - wake, IN at REF and REF +- 100 mV.
   * - S1
     - From a discharged TAP the code read 11.0 % long at slow_lowrc,
       the comparator firing late at ss, 0 C.
     - minor
     - Wider input pair, stronger output inverter behind a header,
       shorter switches (design notes 23).
     - selftest and selftest_ref_10k, five corners.
   * - D1
     - The README named neither the start-up row's quantity, the ISET
       current nor the conversion of TCODE into a pole.
     - minor
     - README section 1 states all three.
     - none; documents only.
   * - W2
     - At 0.55 V and 0 C, OUT stayed 2 to 3 mV off for milliseconds
       after wake (4398 us at tt, 2398 us at fast).
     - serious
     - Drain dummies' gates on VSS, MPRE at W 32 um (design notes 24).
     - wake_cold_low_supply; make wake-crossings.
   * - W3
     - Mismatch sample 3 at tt had no operating point with OUT near IN
       for IN 100 mV below REF, so OUT drifted after wake (5500 us).
     - serious
     - Well servo pairs widened eightfold (design notes 25).
     - wake_mismatch; ac prints out_offset_mv.
   * - S2
     - selftest_mismatch sample 7 at tt gave no value, because the
       transient started from a false solution of the extracted core.
     - minor
     - The self-test body checks the transient's starting state and
       takes source stepping after a false one (design notes 26).
     - selftest_mismatch, ten samples at tt.
   * - W4
     - MPRE at W 32 um and L 0.15 um lowered the TA's output resistance
       at fast, and the loop gain there fell to 96.9.
     - minor
     - MPRE at W 24 um and L 0.5 um (design notes 27).
     - mita prints loop_gain (own row ta_loop_gain); wake at the five
       corners and wake_cold_low_supply.
