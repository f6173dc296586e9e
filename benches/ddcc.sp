drowsefe ddcc: positive feedback, well servo and distortion of the DDCC alone
* ==========================================================================
* ddcc.sp
* DDCC block: first stage, servo and distortion
* ==========================================================================

.include "$ROOT/benches/adc_load.spice"

.param fsig  = 50
.param speak = 0.025
.csparam fsig = {fsig}

* ---------------------------------------------------------------- supplies and bias

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8
VSLEEP sleep  0  0
VTEST  test  0  0

* Each DDCC copy has its own bias block, because IBDD feeds one diode.
IISET  iset  0  50n
XBIAS  vdda 0 iset sleep test ibta ibdd ibcmp en enb por hold pre  bias
XLTA   ibta ibta vdda vdda  sky130_fd_pr__pfet_01v8_lvt  W=80 L=8 nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0

IISET2 iset2  0  50n
XBIAS2 vdda 0 iset2 sleep test ibta2 ibdd2 ibcmp2 en2 enb2 por2 hold2 pre2  bias
XLTA2  ibta2 ibta2 vdda vdda  sky130_fd_pr__pfet_01v8_lvt  W=80 L=8 nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VZREF  zref  0  {vdd/2 - 0.03}

* ---------------------------------------------------------------- closed-loop copy

* s carries the sine on the TA's replica level, and FB is OUT.
VSDC   sdc  0  {vdd/2 - 0.03}
VSIN   s  sdc  DC 0 AC 1 SIN(0 {speak} {fsig})
XDD    vdda 0 s ref out out zref ibdd en enb por  ddcc

* TA feedback unit, tap divider, comparator input, ADC input and wiring
XCTA   out bb  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
CBB    bb  0  2p
RBB    bb  ref  1e12
XTAP   vdda vddt 0 ref tap  tap
CCMP   out 0  20f
CWIRE  out 0  60f
XADC   out vdds 0 0 0  adc_load

* ---------------------------------------------------------------- servo copy

* FB is swept on its own here, so the servo is seen with OUT on a rail
* and s held off its level, as in a lost operating point.
VS2    s2  0  {vdd/2 - 0.03}
VFB2   fb2  0  {vdd/2}
XSV    vdda 0 s2 ref fb2 out2 zref ibdd2 en2 enb2 por2  ddcc
CWIRE2 out2 0  1p

.option gmin=1e-15

.nodeset v(xdd.wp)={vdd - 0.01} v(xdd.wn)={vdd - 0.01}
+ v(xdd.pp)={vdd - 0.01} v(xdd.pn)={vdd - 0.01} v(out)={vdd/2}
+ v(xsv.wp)={vdd - 0.01} v(xsv.wn)={vdd - 0.01}
+ v(xsv.pp)={vdd - 0.01} v(xsv.pn)={vdd - 0.01}

.control
set num_threads=1
set fsig_text = "$&fsig"

* ---------------------------------------------------------------- positive feedback

op
let ref_op = v(ref)
let zref_op = v(zref)
let out_offset_mv = 1000 * (v(out) - v(ref))

let id_dn = @m.xdd.xmn5.msky130_fd_pr__nfet_01v8_lvt[id]
let id_dp = @m.xdd.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
let id_cn = @m.xdd.xmcn.msky130_fd_pr__nfet_01v8_lvt[id]
let id_cp = @m.xdd.xmcp.msky130_fd_pr__nfet_01v8_lvt[id]
let id_out = @m.xdd.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
if id_dn <= 0 or id_dp <= 0 or id_cn <= 0 or id_cp <= 0
  echo "ddcc: a first-stage load carries no current"
  quit 1
end
let alpha = (id_cn / id_dn + id_cp / id_dp) / 2

* Conductance at each load node without the cross device's gm. The
* half-circuit loop gain is the geometric mean of the two half-loops,
* and the pair latches when it reaches one.
let g_dn = @m.xdd.xmn5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdd.xmn5.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdd.xmcn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdd.xmdn.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_dp = @m.xdd.xmn6.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdd.xmn6.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdd.xmcp.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdd.xmdp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_cn = @m.xdd.xmcn.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_cp = @m.xdd.xmcp.msky130_fd_pr__nfet_01v8_lvt[gm]
if g_dn <= 0 or g_dp <= 0 or gm_cn <= 0 or gm_cp <= 0
  echo "ddcc: load conductances not read"
  quit 1
end
let positive_loop_gain = sqrt(gm_cn * gm_cp / (g_dn * g_dp))
let branch_na = (id_dn + id_cn + id_dp + id_cp) / 2 / 1n
let out_stage_na = id_out / 1n

* Each analysis opens a new plot, so the figures travel as variables.
set ref_text = "$&ref_op"
set zref_text = "$&zref_op"
set results = ( "alpha = $&alpha" "positive_loop_gain = $&positive_loop_gain" )
set results = ( $results "branch_na = $&branch_na" "out_stage_na = $&out_stage_na" )
set results = ( $results "out_offset_mv = $&out_offset_mv" )

* ---------------------------------------------------------------- first-stage gain

ac lin 1 1k 1k
let stage1 = abs((v(xdd.dp) - v(xdd.dn)) / (v(xdd.wp) - v(xdd.wn)))
let stage1_gain = stage1
if stage1_gain <= 0
  echo "ddcc: first-stage gain not measured"
  quit 1
end
set results = ( $results "stage1_gain = $&stage1_gain" )

* ---------------------------------------------------------------- servo sweep

* Servo output against OUT - REF with s on its level, then with s 51 mV
* below it, where the earlier servo held OUT on VSS.
let ref_op = $ref_text
let zref_op = $zref_text
let fb_lo = ref_op - 0.25
let fb_hi = ref_op + 0.25
let s_low = zref_op - 0.051
set fb_lo_text = "$&fb_lo"
set fb_hi_text = "$&fb_hi"
set s_low_text = "$&s_low"

alter vs2 dc = $zref_text
dc vfb2 $fb_lo_text $fb_hi_text 5m
let servo = v(xsv.vrp) - v(xsv.vrn)
let points = length(servo)
if points < 101
  echo "ddcc: servo sweep incomplete"
  quit 1
end

* A sweep point can land on the runaway of the res_xhigh_po model, with HD
* hundreds of volts off the rails. No circuit state does that, so such a
* sweep fails rather than reading as a servo that is not monotonic.
let rail_hi = vecmax(v(vdda)) + 0.1
if vecmax(v(xsv.hd)) > rail_hi or vecmin(v(xsv.hd)) < -0.1 or vecmax(abs(servo)) > rail_hi
  echo "ddcc: the servo sweep with s on its level found a spurious solution"
  quit 1
end
let servo_monotonic = 1
let index = 1
while index < points
  if servo[index] >= servo[index - 1]
    let servo_monotonic = 0
  end
  let index = index + 1
end
let servo_lo_mv = 1000 * servo[0]
let servo_hi_mv = 1000 * servo[points - 1]
set results = ( $results "servo_lo_mv = $&servo_lo_mv" "servo_hi_mv = $&servo_hi_mv" )
set monotonic_text = "$&servo_monotonic"

alter vs2 dc = $s_low_text
dc vfb2 $fb_lo_text $fb_hi_text 5m
let servo_low = v(xsv.vrp) - v(xsv.vrn)
let servo_monotonic = $monotonic_text
let points = length(servo_low)
if points < 101
  echo "ddcc: servo sweep incomplete"
  quit 1
end
let rail_hi = vecmax(v(vdda)) + 0.1
if vecmax(v(xsv.hd)) > rail_hi or vecmin(v(xsv.hd)) < -0.1 or vecmax(abs(servo_low)) > rail_hi
  echo "ddcc: the servo sweep with s low found a spurious solution"
  quit 1
end
let index = 1
while index < points
  if servo_low[index] >= servo_low[index - 1]
    let servo_monotonic = 0
  end
  let index = index + 1
end

* A servo that never balances within the sweep reads the sweep's end.
let fb_zero = 1e3
meas dc fb_zero when servo_low=0
let ref_op = $ref_text
if fb_zero >= 1e3
  echo "ddcc: servo with s 51 mV low never balances within 250 mV of REF"
  let servo_zero_mv = -250
else
  let servo_zero_mv = 1000 * (fb_zero - ref_op)
end
set results = ( $results "servo_monotonic = $&servo_monotonic" "servo_zero_mv = $&servo_zero_mv" )

* ---------------------------------------------------------------- distortion

let fsig = $fsig_text
let tperiod = 1 / fsig
let tstop   = 6 * tperiod
let tmeas   = tstop - 2 * tperiod
let fbase   = fsig / 2
set fbase_text = "$&fbase"
set tstop_text = "$&tstop"
save v(out) v(s)
tran 50u $&tstop 0 50u
let tlast = time[length(time) - 1]
let tstop = $tstop_text
if tlast < tstop - 1u
  echo "ddcc: transient stopped at $&tlast s"
  quit 1
end

* Harmonic k of the signal lands in bin 2k of the half-frequency analysis.
set nfreqs = 19
set fourgridsize = 16384
fourier $fbase_text v(out)
let bins = fourier11[1]
if length(bins) < 19
  echo "ddcc: fourier analysis missing"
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
  echo "ddcc: no 50 Hz component at OUT"
  quit 1
end
let ddcc_thd_pct = 100 * sqrt(harmonic_power) / fundamental
let ddcc_out_vpp = 2 * fundamental

set results = ( $results "ddcc_thd_pct = $&ddcc_thd_pct" "ddcc_out_vpp = $&ddcc_out_vpp" )
foreach line $results
  echo "$line"
end
quit 0
.endc

.end
