drowsefe power: VDDA power in mission mode with the test blocks off
* ==========================================================================
* power.sp
* Supply power of the channel in mission mode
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

* The sampler runs, because its charge is drawn from OUT.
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
save i(vdda) v(vdda) @iiset[current] v(out)
tran 2u 4m 0 2u

* Every figure starts at a sentinel, because a failed meas keeps it.
let missing = 0
let sentinel = 1e3

let ivdda = sentinel
let vsupply = sentinel
let iiset = sentinel
meas tran ivdda avg i(vdda) from=3m to=4m
meas tran vsupply avg v(vdda) from=3m to=4m
meas tran iiset avg @iiset[current] from=3m to=4m
if ivdda >= sentinel or vsupply >= sentinel or iiset >= sentinel
  echo "power: supply or ISET current not measured"
  quit 1
end

* The ISET pin's current reaches it from VDDA through the reference
* diode, so it is already part of the VDDA current and is not added again.
let vdda_na = -ivdda / 1n
let iset_na = iiset / 1n
let core_na = vdda_na - iset_na
let power_uw = vsupply * vdda_na / 1000

echo "power_uw = $&power_uw"
echo "vdda_na = $&vdda_na"
echo "iset_na = $&iset_na"
echo "core_na = $&core_na"
quit 0
.endc

.end
