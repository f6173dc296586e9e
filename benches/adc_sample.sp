drowsefe adc_sample: value held by the ADC sampler against OUT, input held
* ==========================================================================
* adc_sample.sp
* ADC sample settling with the input held
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

* ---------------------------------------------------------------- supplies

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8
IISET  iset  0  50n

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VSIG   sig  0  {vdd/2}
XLNA   sig ref in  electrode_lna

* Samples at 0.5, 1.5 and 2.5 ms, each 50 us long after a dump 400 us
* earlier. The third one is measured.
XADC   out vdds 0 samp dump  adc_load
VSAMP  samp  0  PULSE(0 1.8 500u 100n 100n 50u 1m)
VDUMP  dump  0  PULSE(0 1.8 100u 100n 100n 10u 1m)

* ---------------------------------------------------------------- mode pins

VSLEEP sleepsrc  0  0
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
save v(out) v(xadc.hold)
tran 0.2u 2.8m 0 0.2u

let sentinel = 1e3
let tstart = 2.5m
let tend = 2.5501m

* ---------------------------------------------------------------- held value

let out_before = sentinel
let held = sentinel
meas tran out_before find v(out) at=2.499m
meas tran held find v(xadc.hold) at=$&tend
if out_before >= sentinel or held >= sentinel
  echo "adc_sample: OUT or the held value not measured"
  quit 1
end
let adc_sample_error_mv = 1000 * (held - out_before)

* ---------------------------------------------------------------- recovery

* The time constant is the time from the kick until OUT is back within
* 1/e of it, so the slew after the kick counts in full.
let deviation = v(out) - out_before
let kick = sentinel
meas tran kick min deviation from=$&tstart to=$&tend
if kick >= sentinel
  echo "adc_sample: the kick of the sample was not found"
  quit 1
end
let near_kick = 0.95 * kick
let tkick = sentinel
meas tran tkick when deviation=$&near_kick fall=1 from=$&tstart to=$&tend
let level = kick / exp(1)
let trecover = sentinel
meas tran trecover when deviation=$&level rise=1 from=$&tstart to=2.8m
if tkick >= sentinel or trecover >= sentinel
  echo "adc_sample: OUT did not recover from the kick"
  quit 1
end
let recovery_tau_us = (trecover - tstart) / 1u
let overshoot = sentinel
meas tran overshoot max deviation from=$&tstart to=$&tend
if overshoot >= sentinel
  echo "adc_sample: OUT not read in the window"
  quit 1
end
let overshoot_mv = 1000 * overshoot

* Ringing left on OUT 150 us after the sample starts
let late = sentinel
meas tran late find deviation at=2.65m
if late >= sentinel
  echo "adc_sample: OUT not read 150 us after the sample"
  quit 1
end
let out_ring_mv = 1000 * late
let kick_mv = 1000 * kick

echo "adc_sample_error_mv = $&adc_sample_error_mv"
echo "recovery_tau_us = $&recovery_tau_us"
echo "kick_mv = $&kick_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "out_ring_mv = $&out_ring_mv"
quit 0
.endc

.end
