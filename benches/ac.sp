drowsefe ac: pole, in-band gain, high-pass corner and peaking
* ==========================================================================
* ac.sp
* Small-signal response of the channel in mission mode
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"

* signoff drops these copies of the cells that a configuration lists, so
* they serve only where fewer are listed (signoff/mi_ta.toml lists mi_ta)
.include "$ROOT/build/cells/mi_ta.spice"
.include "$ROOT/build/cells/ddcc.spice"
.include "$ROOT/build/cells/bias.spice"
.include "$ROOT/build/cells/step_mux.spice"
.include "$ROOT/build/cells/tap.spice"
.include "$ROOT/build/cells/cmp.spice"
.include "$ROOT/build/cells/lvlshift.spice"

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
VSIG   sig  0  {vdd/2}  AC 1
XLNA   sig ref in  electrode_lna

XADC   out vdds 0 samp dump  adc_load
VSAMP  samp  0  0
VDUMP  dump  0  0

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
.include "$ROOT/benches/op_path.spice"

.control
set num_threads=1

* DC levels
op
let out_offset = 1000 * (v(out) - v(ref))
echo "z_dc_v = $&v(xdut.z)"
echo "zref_dc_v = $&v(xdut.zref)"
echo "out_dc_v = $&v(out)"
echo "out_offset_mv = $&out_offset"

* Sweep from 1 mHz so that the servos' corner and any peaking show.
ac dec 20 1m 10k
let gain = db(v(out) / v(in))
let inband = 999
meas ac inband find gain at=20
if inband > 900
  echo "ac: no gain at 20 Hz"
  quit 1
end
meas ac top max gain
let relative = gain - inband

let pole = -1
meas ac pole when relative=-3 fall=last
meas ac lowest min relative from=1m to=10

if pole < 0
  echo "ac: no -3 dB point above the band"
  quit 1
end
echo "pole_hz = $&pole"
echo "gain_db = $&inband"

* A response within 3 dB down to 1 mHz has its corner below the sweep,
* and the sweep start is printed as its bound.
let hp = frequency[0]
if lowest < -3
  meas ac hp when relative=-3 rise=1
end
echo "hp_corner_hz = $&hp"

let peaking = top - inband
echo "peaking_db = $&peaking"
.endc

.end
