drowsefe step: settled gain of a 100 mV input step
* ==========================================================================
* step.sp
* Step response of the channel in mission mode
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

.param tstep = 2m
.param proof = 0
.csparam proof = {proof}

* ---------------------------------------------------------------- supplies

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8
IISET  iset  0  50n

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VSIG   sig  0  PWL(0 {vdd/2} {tstep} {vdd/2} {tstep + 1u} {vdd/2 + 0.1})
XLNA   sig ref in  electrode_lna

* The sampler runs at 1 kS/s, half a period away from the step.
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
save v(in) v(out) v(xdut.z)
tran 2u 6m

* Both levels are read just before a sample, away from its kick.
let before = -1
let after = -1
meas tran before avg v(out) from=1.40m to=1.49m
meas tran after avg v(out) from=5.40m to=5.49m
meas tran in_before avg v(in) from=1.40m to=1.49m
meas tran in_after avg v(in) from=5.40m to=5.49m
if before < 0 or after < 0
  echo "step: output level missing"
  quit 1
end
let gain_pct = 100 * (after - before) / (in_after - in_before)
echo "step_gain_pct = $&gain_pct"

if proof > 0.5
  set wr_vecnames
  wrdata proof_step.txt v(in) v(out)
end
.endc

.end
