drowsefe wake: output recovery after a 10 ms sleep with the input held
* ==========================================================================
* wake.sp
* Sleep and wake of the channel in mission mode
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

* SLEEP rises at 4 ms and falls at 14 ms. The control section uses the
* same times as literals.
.param tsleep = 4m
.param twake  = 14m
.param tedge  = 1u
.param proof  = 0
.csparam proof = {proof}
.csparam vdd   = {vdd}

* ---------------------------------------------------------------- supplies

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8

* The reference is off in sleep, as the sleep current is specified, and
* returns with SLEEP.
IISET  iset  0  PWL(0 50n {tsleep} 50n {tsleep + tedge} 0 {twake} 0 {twake + tedge} 50n)

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
* The control section moves SIG to 100 mV above and below REF for the
* second and third runs.
VSIG   sig  0  {vdd/2}
XLNA   sig ref in  electrode_lna

* Samples at 0.5 to 3.5 ms, none in sleep, then 400 us after wake and
* every 1 ms. Each dump comes 400 us before its sample.
XADC   out vdds 0 samp dump  adc_load
VSAMP  samp  0  PWL(
+ 0.5m 0  0.5001m 1.8  0.5501m 1.8  0.5502m 0
+ 1.5m 0  1.5001m 1.8  1.5501m 1.8  1.5502m 0
+ 2.5m 0  2.5001m 1.8  2.5501m 1.8  2.5502m 0
+ 3.5m 0  3.5001m 1.8  3.5501m 1.8  3.5502m 0
+ 14.4m 0  14.4001m 1.8  14.4501m 1.8  14.4502m 0
+ 15.4m 0  15.4001m 1.8  15.4501m 1.8  15.4502m 0
+ 16.4m 0  16.4001m 1.8  16.4501m 1.8  16.4502m 0
+ 17.4m 0  17.4001m 1.8  17.4501m 1.8  17.4502m 0
+ 18.4m 0  18.4001m 1.8  18.4501m 1.8  18.4502m 0
+ 19.4m 0  19.4001m 1.8  19.4501m 1.8  19.4502m 0 )
VDUMP  dump  0  PWL(
+ 0.1m 0  0.1001m 1.8  0.1101m 1.8  0.1102m 0
+ 1.1m 0  1.1001m 1.8  1.1101m 1.8  1.1102m 0
+ 2.1m 0  2.1001m 1.8  2.1101m 1.8  2.1102m 0
+ 3.1m 0  3.1001m 1.8  3.1101m 1.8  3.1102m 0
+ 14.0m 0  14.0001m 1.8  14.0101m 1.8  14.0102m 0
+ 15.0m 0  15.0001m 1.8  15.0101m 1.8  15.0102m 0
+ 16.0m 0  16.0001m 1.8  16.0101m 1.8  16.0102m 0
+ 17.0m 0  17.0001m 1.8  17.0101m 1.8  17.0102m 0
+ 18.0m 0  18.0001m 1.8  18.0101m 1.8  18.0102m 0
+ 19.0m 0  19.0001m 1.8  19.0101m 1.8  19.0102m 0 )

* ---------------------------------------------------------------- mode pins

VSLEEP sleepsrc  0  PWL(0 0 {tsleep} 0 {tsleep + tedge} {vdd} {twake} {vdd} {twake + tedge} 0)
RSLEEP sleepsrc  sleep  10k
VTSTEP tstep  0  {vdd/2 + 0.2}
VTEST  test  0  0
VSEL   selstep  0  0
VTAP   taprst  0  0

XDUT vdda vddt 0 in ref out iset sleep tstep test selstep taprst cmpt  drowsefe

.option gmin=1e-15

.include "$ROOT/benches/channel_hints.spice"

* Breakpoints every 0.5 us at sleep entry and from wake to the latest HOLD
* edge. With 1 us steps there the extracted joints of RA and RB ran away in
* two of thirty mismatch runs at tt, and 0.5 us steps over the whole run
* doubled its time.
.include "$ROOT/benches/wake_steps.spice"

.control
set num_threads=1

save v(out) v(in) v(xdut.s) v(xdut.hold) v(sleep)
+ v(xdut.ba) v(xdut.bb) v(xdut.xdd.wp) v(xdut.xdd.wn) i(vdda)

* Every figure starts at a sentinel, because a failed meas keeps it.
let sentinel = 1e3
let tw = 14m
let band = 2m
let checks = vector(6)
let checks[0] = 14.398m
let checks[1] = 15.398m
let checks[2] = 16.398m
let checks[3] = 17.398m
let checks[4] = 18.398m
let checks[5] = 19.398m

* Vectors made before the first analysis sit in the constants plot, which
* every later plot reads and a let updates in place. The worst of the
* three runs is kept there, as the largest magnitude with its sign.
set figures = ( settle_us kick_recovery_us hold_delay_us s_exc_mv s_sleep_mv s_open_mv s_close_mv )
set figures = ( $figures kick_max_mv out_exc_mv ta_ba_exc_mv ta_bb_exc_mv dd_wp_exc_mv dd_wn_exc_mv )
foreach name $figures
  let worst_$name = 0
end

* IN is held at REF, then 100 mV above and below it. Each tran finds its
* own operating point and opens a new plot, which meas then reads.
foreach shift 0 0.1 -0.1
  set settle_name = settle_ref_us
  if $shift > 0
    set settle_name = settle_high_us
  end
  if $shift < 0
    set settle_name = settle_low_us
  end

  * The REF run leaves VSIG as written. An alter to the same value changes
  * the numerics enough that mismatch sample 1 at tt reads its wells 0.7 V
  * off after wake and never settles.
  if $shift ne 0
    let sig_dc = vdd / 2 + $shift
    alter vsig dc = $&sig_dc
  end

  * Dynamic gmin stepping drops the nodesets after its first step and can
  * land on the runaway of the res_xhigh_po model, with VDDA drawing 0.1 to
  * 1 mA or s near VSS, and the transient from there runs past the time-out
  * or settles late. Such a level takes source stepping alone. Each level
  * starts on the default path.
  option noopiter=0 gminsteps=1
  op
  let false_op = (abs(i(vdda)) gt 20u) + (abs(v(out) - v(in)) gt 0.1)
  if false_op > 0
    option noopiter gminsteps=0
    op
    let false_op = (abs(i(vdda)) gt 20u) + (abs(v(out) - v(in)) gt 0.1)
  end

  * With IN off REF the DC solution can have no branch near IN at all,
  * because the wells' returns set the DC gain, not the capacitor
  * dividers (mismatch sample 3 at tt, IN below REF, where OUT rests at
  * 4 mV). Such a level starts from the operating point at REF, and IN
  * steps to its level 1 us into the transient, as on a powered chip.
  set step_in = 0
  if false_op > 0
    let ref_dc = vdd / 2
    alter vsig dc = $&ref_dc
    option noopiter=0 gminsteps=1
    op
    let false_op = (abs(i(vdda)) gt 20u) + (abs(v(out) - v(in)) gt 0.1)
    if false_op > 0
      echo "wake: false operating point on every path, IN $shift V from REF"
      quit 1
    end
    echo "wake: IN steps from REF to its level at 1 us, IN $shift V from REF"
    set step_in = 1
  end

  * Steps above 1 us let the degeneration resistor model run away to a
  * spurious solution near the self-timed HOLD edge, which has no breakpoint.
  if $step_in > 0
    stop when time > 1u
    tran 1u 19.5m 0 1u
    let sig_dc = vdd / 2 + $shift
    alter vsig dc = $&sig_dc
    delete all
    resume
  else
    tran 1u 19.5m 0 1u
  end

  * -------------------------------------------------------------- levels before sleep

  * Read between the last sample's recovery and the sleep edge.
  let out_pre = sentinel
  let s_pre = sentinel
  let ba_pre = sentinel
  let bb_pre = sentinel
  let wp_pre = sentinel
  let wn_pre = sentinel
  meas tran out_pre avg v(out) from=3.7m to=3.99m
  meas tran s_pre avg v(xdut.s) from=3.7m to=3.99m
  meas tran ba_pre avg v(xdut.ba) from=3.7m to=3.99m
  meas tran bb_pre avg v(xdut.bb) from=3.7m to=3.99m
  meas tran wp_pre avg v(xdut.xdd.wp) from=3.7m to=3.99m
  meas tran wn_pre avg v(xdut.xdd.wn) from=3.7m to=3.99m
  if out_pre >= sentinel or s_pre >= sentinel or ba_pre >= sentinel or bb_pre >= sentinel or wp_pre >= sentinel or wn_pre >= sentinel
    echo "wake: a level before sleep was not measured, IN $shift V from REF"
    quit 1
  end

  let error = abs(v(out) - out_pre)

  * -------------------------------------------------------------- settling

  * OUT is judged continuously up to the first sample at 14.4 ms, then
  * 2 us before each later sample. A miss at one check moves the settling
  * time to the next check, and a miss at the last one to the end of the run.
  let settle_us = 0
  let early_max = sentinel
  let early_min = sentinel
  meas tran early_max max error from=14m to=14.398m
  meas tran early_min min error from=14m to=14.398m
  if early_max >= sentinel or early_min >= sentinel
    echo "wake: OUT not read before the first sample, IN $shift V from REF"
    quit 1
  end

  * Without a crossing OUT stays on one side of the band, and the check at
  * 14.398 ms decides.
  if early_max > band and early_min < band
    let tcross = sentinel
    meas tran tcross when error=2m cross=last from=14m to=14.398m
    if tcross >= sentinel
      echo "wake: the last exit from the band was not found, IN $shift V from REF"
      quit 1
    end
    let settle_us = (tcross - tw) / 1u
  end

  let index = 0
  while index < 6
    let when = checks[index]
    let check_error = sentinel
    meas tran check_error find error at=$&when
    if check_error >= sentinel
      echo "wake: OUT not read at a check, IN $shift V from REF"
      quit 1
    end
    if check_error > band
      if index < 5
        let settle_us = (checks[index + 1] - tw) / 1u
      else
        echo "wake: OUT still outside 2 mV at the last check, IN $shift V from REF"
        let settle_us = (19.5m - tw) / 1u
      end
    end
    let index = index + 1
  end

  * -------------------------------------------------------------- first sample

  let kick_recovery_us = 0
  let kick_max = sentinel
  let kick_end = sentinel
  meas tran kick_max max error from=14.4m to=15.3m
  meas tran kick_end find error at=15.3m
  if kick_max >= sentinel or kick_end >= sentinel
    echo "wake: OUT not read after the first sample, IN $shift V from REF"
    quit 1
  end
  * A kick that stays inside the band has no crossing and recovers at once.
  if kick_end > band
    echo "wake: OUT did not return within 2 mV before the second dump, IN $shift V from REF"
    let kick_recovery_us = (15.3m - 14.4m) / 1u
  else
    if kick_max > band
      let tkick = sentinel
      meas tran tkick when error=2m cross=last from=14.4m to=15.3m
      if tkick >= sentinel
        echo "wake: the return after the first sample was not found, IN $shift V from REF"
        quit 1
      end
      let kick_recovery_us = (tkick - 14.4m) / 1u
    end
  end

  * -------------------------------------------------------------- excursions

  * Largest distance from the level before sleep, from the sleep edge to
  * the first sample after wake.
  let dev_s = abs(v(xdut.s) - s_pre)
  let dev_out = abs(v(out) - out_pre)
  let dev_ba = abs(v(xdut.ba) - ba_pre)
  let dev_bb = abs(v(xdut.bb) - bb_pre)
  let dev_wp = abs(v(xdut.xdd.wp) - wp_pre)
  let dev_wn = abs(v(xdut.xdd.wn) - wn_pre)
  let s_exc = sentinel
  let out_exc = sentinel
  let ba_exc = sentinel
  let bb_exc = sentinel
  let wp_exc = sentinel
  let wn_exc = sentinel
  meas tran s_exc max dev_s from=4m to=14.399m
  meas tran out_exc max dev_out from=4m to=14.399m
  meas tran ba_exc max dev_ba from=4m to=14.399m
  meas tran bb_exc max dev_bb from=4m to=14.399m
  meas tran wp_exc max dev_wp from=4m to=14.399m
  meas tran wn_exc max dev_wn from=4m to=14.399m
  if s_exc >= sentinel or out_exc >= sentinel or ba_exc >= sentinel or bb_exc >= sentinel or wp_exc >= sentinel or wn_exc >= sentinel
    echo "wake: an excursion was not measured, IN $shift V from REF"
    quit 1
  end

  let thold = sentinel
  meas tran thold when v(xdut.hold)=0.3 rise=1 from=14m
  if thold >= sentinel
    echo "wake: HOLD never closed after wake, IN $shift V from REF"
    quit 1
  end
  let hold_delay_us = (thold - tw) / 1u

  * s across the sleep, and its steps where HOLD opens and closes
  let s_sleep = sentinel
  let s_open = sentinel
  let s_before_close = sentinel
  let s_after_close = sentinel
  let tbefore = thold - 1u
  let tafter = thold + 3u
  meas tran s_sleep find v(xdut.s) at=13.99m
  meas tran s_open find v(xdut.s) at=4.02m
  meas tran s_before_close find v(xdut.s) at=$&tbefore
  meas tran s_after_close find v(xdut.s) at=$&tafter
  if s_sleep >= sentinel or s_open >= sentinel or s_before_close >= sentinel or s_after_close >= sentinel
    echo "wake: s was not read around the sleep, IN $shift V from REF"
    quit 1
  end
  let s_sleep_mv = 1000 * (s_sleep - s_pre)
  let s_open_mv = 1000 * (s_open - s_pre)
  let s_close_mv = 1000 * (s_after_close - s_before_close)
  let kick_max_mv = 1000 * kick_max

  let s_exc_mv = 1000 * s_exc
  let out_exc_mv = 1000 * out_exc
  let ta_ba_exc_mv = 1000 * ba_exc
  let ta_bb_exc_mv = 1000 * bb_exc
  let dd_wp_exc_mv = 1000 * wp_exc
  let dd_wn_exc_mv = 1000 * wn_exc

  echo "$settle_name = $&settle_us"
  foreach name $figures
    if abs($name) > abs(worst_$name)
      let worst_$name = $name
    end
  end

  if proof > 0.5 and $shift = 0
    set wr_vecnames
    wrdata proof_wake.txt v(sleep) v(out) v(xdut.s)
  end
end

* ---------------------------------------------------------------- worst figures

echo "settle_us = $&worst_settle_us"
echo "kick_recovery_us = $&worst_kick_recovery_us"
echo "hold_delay_us = $&worst_hold_delay_us"
echo "s_exc_mv = $&worst_s_exc_mv"
echo "s_sleep_mv = $&worst_s_sleep_mv"
echo "s_open_mv = $&worst_s_open_mv"
echo "s_close_mv = $&worst_s_close_mv"
echo "kick_max_mv = $&worst_kick_max_mv"
echo "out_exc_mv = $&worst_out_exc_mv"
echo "ta_ba_exc_mv = $&worst_ta_ba_exc_mv"
echo "ta_bb_exc_mv = $&worst_ta_bb_exc_mv"
echo "dd_wp_exc_mv = $&worst_dd_wp_exc_mv"
echo "dd_wn_exc_mv = $&worst_dd_wn_exc_mv"
quit 0
.endc

.end
