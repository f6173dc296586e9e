noise input-referred noise of the channel from 0.5 Hz to 1 kHz
* ==========================================================================
* noise.sp
* Input-referred noise of the channel
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

* KLU gives wrong .noise results, so the sparse solver is forced.
.option sparse

.param iset = 50n

* ---------------------------------------------------------------- supplies
VDDA    vdda    0       {vdd}
VDDT    vddt    0       0
VDDS    vdds    0       1.8
ISET    iset    0       {iset}

* ---------------------------------------------------------------- reference and signal
VREF    refsrc  0       {vdd/2}
RREF    refsrc  ref     50k
VSIG    sig     ref     DC 0 AC 1
XLNA    sig     ref     in      electrode_lna

* ---------------------------------------------------------------- mission controls
VLOW    low     0       0
RSLEEP  low     sleep   10k
RTEST   low     test    10k
RSEL    low     selstep 10k
RTAPRST low     taprst  10k
RTSTEP  ref     tstep   10k

* ---------------------------------------------------------------- channel and load
* The sampler is held open, so OUT sees its wiring and the off gate.
XDUT    vdda vddt 0 in ref out iset sleep tstep test selstep taprst cmpt drowsefe
XADC    out  vdds 0 samp dump adc_load
VSAMP   samp    0       0
VDUMP   dump    0       0

* ---------------------------------------------------------------- poly head reference
* The kit's poly bodies are silent in .noise, so their thermal noise is
* scaled from their heads by the post script. This unit outside the
* channel gives the head resistance at the corner.
.option savecurrents
VRHEAD  rhead   0       0.1
XRHEAD  rhead   0       0       sky130_fd_pr__res_xhigh_po_0p35  L=10  mult=1

.include "$ROOT/benches/channel_hints.spice"

.control
set num_threads=1

op
set filetype = ascii
write noise_op.raw
let z_op   = v(xdut.z)
let out_op = v(out)
let supply_op = abs(i(vdda))
if supply_op > 20u
  echo "error: false operating point, VDDA draws $&supply_op A"
  quit 1
end

* ngspice integrates a coarse grid high (10 % at 20 points a decade), so
* the sweep is dense. One summary a point lists each device's total.
noise v(out) vsig dec 1000 0.5 1k 1

* ---------------------------------------------------------------- totals
setplot noise2
set filetype = ascii
write noise_totals.raw
let in_noise = -1
let out_noise = -1
if length(inoise_total) = 1
  let in_noise = inoise_total
  let out_noise = onoise_total
end
if in_noise <= 0
  echo "error: inoise_total missing"
  quit 1
end

* The post script adds the poly bodies and prints the judged total.
let out_noise_uvrms = out_noise / 1u
echo "out_noise_devices_uvrms = $&out_noise_uvrms"
echo "z_op_v = $&op1.z_op"
echo "out_op_v = $&op1.out_op"
quit 0
.endc
.end
