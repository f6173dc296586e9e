drowsefe wake_input: output after a 10 ms sleep in which the input moved by 50 mV
* ==========================================================================
* wake_input.sp
* Wake of the channel after an input step during sleep
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

* SLEEP rises at 4 ms and falls at 14 ms. The control section uses the
* same times as literals.
.param tsleep = 4m
.param twake  = 14m
.param tedge  = 1u
.param tinput = 9m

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
VSIG   sig  0  PWL(0 {vdd/2} {tinput} {vdd/2} {tinput + tedge} {vdd/2 + 0.05})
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

.control
set num_threads=1
save v(out) v(in)

* Steps above 1 us let the degeneration resistor model run away to a
* spurious solution near the self-timed HOLD edge, which has no breakpoint.
tran 1u 19.5m 0 1u

* Every figure starts at a sentinel, because a failed meas keeps it.
let sentinel = 1e3
let tw = 14m
let band = 2m

* ---------------------------------------------------------------- target

let out_pre = sentinel
let in_pre = sentinel
let in_post = sentinel
meas tran out_pre avg v(out) from=3.7m to=3.99m
meas tran in_pre avg v(in) from=3.7m to=3.99m
meas tran in_post avg v(in) from=13.5m to=13.99m
if out_pre >= sentinel or in_pre >= sentinel or in_post >= sentinel
  echo "wake_input: a level before wake was not measured"
  quit 1
end

let target = out_pre + in_post - in_pre
let error = abs(v(out) - target)

* ---------------------------------------------------------------- following

* Judged as in the wake bench: continuously up to the first sample,
* then 2 us before each later sample.
* A crossing is looked for only where OUT was both outside and inside the
* band, because a meas that finds nothing marks the whole run as failed.
let follow_us = 0
let early_max = sentinel
let early_min = sentinel
meas tran early_max max error from=14m to=14.398m
meas tran early_min min error from=14m to=14.398m
if early_max >= sentinel or early_min >= sentinel
  echo "wake_input: OUT not read before the first sample"
  quit 1
end
if early_max > band and early_min < band
  let tcross = sentinel
  meas tran tcross when error=2m cross=last from=14m to=14.398m
  if tcross >= sentinel
    echo "wake_input: the last exit from the band was not found"
    quit 1
  end
  let follow_us = (tcross - tw) / 1u
end
if early_min >= band
  let follow_us = (14.398m - tw) / 1u
end

let checks = vector(6)
let checks[0] = 14.398m
let checks[1] = 15.398m
let checks[2] = 16.398m
let checks[3] = 17.398m
let checks[4] = 18.398m
let checks[5] = 19.398m
let index = 0
let last_error = sentinel
while index < 6
  let when = checks[index]
  let check_error = sentinel
  meas tran check_error find error at=$&when
  if check_error >= sentinel
    echo "wake_input: OUT not read at a check"
    quit 1
  end
  if check_error > band
    if index < 5
      let follow_us = (checks[index + 1] - tw) / 1u
    else
      echo "wake_input: OUT still more than 2 mV from its target at the last check"
      let follow_us = (19.5m - tw) / 1u
    end
  end
  let last_error = check_error
  let index = index + 1
end

let wake_follow_us = follow_us
let in_step_mv = 1000 * (in_post - in_pre)
let final_error_mv = 1000 * last_error

echo "wake_follow_us = $&wake_follow_us"
echo "in_step_mv = $&in_step_mv"
echo "final_error_mv = $&final_error_mv"
quit 0
.endc

.end
