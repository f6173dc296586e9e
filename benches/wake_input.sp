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
VSIG   sig  0  PWL(0 {vdd/2} {tinput} {vdd/2} {tinput + tedge} {vdd/2 + 0.05}) AC 1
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

* The wake bench's time-step windows, since this deck sleeps over the same
* 4 to 14 ms. With 1 us steps at the HOLD edge the solver can stop on a
* time step too small.
.include "$ROOT/benches/wake_steps.spice"

.control
set num_threads=1

* The AC pole at this corner gives the first-order time to follow.
ac dec 50 10 2k
let response = v(out) / v(in)
wrdata wake_input_ac.txt response

save v(out) v(in) v(samp)

* Steps above 1 us let the degeneration resistor model run away to a
* spurious solution near the self-timed HOLD edge, which has no breakpoint.
tran 1u 19.5m 0 1u
wrdata wake_input_tran.txt v(out) v(in) v(samp)
quit 0
.endc

.end
