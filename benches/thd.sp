thd distortion of OUT for 200 mVpp at 50 Hz
* ==========================================================================
* thd.sp
* Distortion of OUT for a 50 Hz sine
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

.param fsig  = 50
.param vpeak = 0.1
.param iset  = 50n
.param proof = 0
.csparam fsig  = {fsig}
.csparam proof = {proof}

* ---------------------------------------------------------------- supplies
VDDA    vdda    0       {vdd}
VDDT    vddt    0       0
VDDS    vdds    0       1.8
ISET    iset    0       {iset}

* ---------------------------------------------------------------- reference and signal
VREF    refsrc  0       {vdd/2}
RREF    refsrc  ref     50k
VSIG    sig     ref     SIN(0 {vpeak} {fsig})
XLNA    sig     ref     in      electrode_lna

* ---------------------------------------------------------------- mission controls
VLOW    low     0       0
RSLEEP  low     sleep   10k
RTEST   low     test    10k
RSEL    low     selstep 10k
RTAPRST low     taprst  10k
RTSTEP  ref     tstep   10k

* ---------------------------------------------------------------- channel and load
XDUT    vdda vddt 0 in ref out iset sleep tstep test selstep taprst cmpt drowsefe
XADC    out  vdds 0 samp dump adc_load
VSAMP   samp    0       PULSE(0 1.8 600u 100n 100n 50u 1m)
VDUMP   dump    0       PULSE(0 1.8 100u 100n 100n 10u 1m)

.include "$ROOT/benches/channel_hints.spice"
.include "$ROOT/benches/op_path.spice"

.control
set num_threads=1

* Four periods settle the start, and the last two are analysed.
let tperiod = 1 / fsig
let tstop   = 6 * tperiod
let tmeas   = tstop - 2 * tperiod
let fbase   = fsig / 2

* The operating point is solved on its own first. A false one in the poly
* resistors (nodes near 1e11 V) leaves the transient crawling for tens of
* minutes, so it stops the run.
op
let supply_op = abs(i(vdda))
if supply_op > 20u
  echo "error: false operating point, VDDA draws $&supply_op A"
  quit 1
end

save v(in) v(out) v(xdut.z)
tran 20u $&tstop 0 20u

let missing = 0
let tlast = time[length(time) - 1]
if tlast < tstop - 1u
  echo "error: transient stopped at $&tlast s"
  quit 1
end

* ---------------------------------------------------------------- DC levels
let z_dc = -1
meas tran z_dc avg v(xdut.z) from=$&tmeas to=$&tstop
let out_dc = -1
meas tran out_dc avg v(out) from=$&tmeas to=$&tstop
if z_dc < 0
  echo "error: z level not measured"
  let missing = missing + 1
end
if out_dc < 0
  echo "error: OUT level not measured"
  let missing = missing + 1
end

* ---------------------------------------------------------------- harmonics
* The analysis runs at half the signal frequency to span the last two
* periods, so harmonic k lands in bin 2k and the odd bins are left out.
* The grid is 2.4 us, because the sampler's kicks are about 10 us wide and
* a coarser grid aliases them into the harmonics.
set nfreqs = 19
set fourgridsize = 16384
fourier $&fbase v(out)
let bins = fourier11[1]
if length(bins) < 19
  echo "error: fourier analysis missing"
  quit 1
end
let fundamental = bins[2]
let harmonic_power = 0
let k = 4
while k <= 18
  let harmonic_power = harmonic_power + bins[k] ^ 2
  let k = k + 2
end
if fundamental <= 0
  echo "error: no 50 Hz component at OUT"
  quit 1
end
let thd = 100 * sqrt(harmonic_power) / fundamental
let out_vpp = 2 * fundamental

* ---------------------------------------------------------------- waveforms for the figures
if proof > 0.5
  set wr_vecnames
  wrdata proof_sine.txt v(in) v(out)
end

if missing > 0
  quit 1
end
echo "thd_pct = $&thd"
echo "z_dc_v = $&z_dc"
echo "out_dc_v = $&out_dc"
echo "out_vpp_v = $&out_vpp"
quit 0
.endc
.end
