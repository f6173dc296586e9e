drowsefe sleep: VDDA current in sleep with ISET off and the test domain unpowered
* ==========================================================================
* sleep.sp
* Supply current of the sleeping channel
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

.param tsleep = 0.5m
.param tend   = 6.5m
.param tedge  = 1u

* ---------------------------------------------------------------- supplies

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8
IISET  iset  0  PWL(0 50n {tsleep} 50n {tsleep + tedge} 0)

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VSIG   sig  0  {vdd/2}
XLNA   sig ref in  electrode_lna

* The sampler is idle, as it stops while SLEEP is high.
XADC   out vdds 0 samp dump  adc_load
VSAMP  samp  0  0
VDUMP  dump  0  0

* ---------------------------------------------------------------- mode pins

VSLEEP sleepsrc  0  PWL(0 0 {tsleep} 0 {tsleep + tedge} {vdd})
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

* footers of every switched branch
save i(vdda) v(sleep)
+ @m.xdut.xbias.xm28.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xm30.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmfq.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmf5.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmf6.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmf9.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmf10.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmft1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdd.xmft2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcmp.xm13.msky130_fd_pr__nfet_01v8[id]
tran 1u 6.5m 0 1u

* Every figure starts at a sentinel, because a failed meas keeps it.
let missing = 0
let sentinel = 1e3

* ---------------------------------------------------------------- total

let ivdda = sentinel
meas tran ivdda avg i(vdda) from=5.5m to=6.5m
if ivdda >= sentinel
  echo "sleep: VDDA current not measured"
  let missing = missing + 1
end
let sleep_na = -ivdda / 1n

* ---------------------------------------------------------------- branches

* Each sum is the drain current of the block's sleep footers. The
* transconductor's footers are not read, because its extraction renumbers
* them and no named net carries their current alone.
let foot_bias = @m.xdut.xbias.xm28.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xbias.xm30.msky130_fd_pr__nfet_01v8[id]
let foot_dd = @m.xdut.xdd.xmfq.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmf5.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmf6.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmf9.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmf10.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmft1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xdd.xmft2.msky130_fd_pr__nfet_01v8[id]
let foot_cmp = @m.xdut.xcmp.xm13.msky130_fd_pr__nfet_01v8[id]

let ibias = sentinel
let idd = sentinel
let icmp = sentinel
meas tran ibias avg foot_bias from=5.5m to=6.5m
meas tran idd avg foot_dd from=5.5m to=6.5m
meas tran icmp avg foot_cmp from=5.5m to=6.5m
if ibias >= sentinel or idd >= sentinel or icmp >= sentinel
  echo "sleep: a branch current was not measured"
  let missing = missing + 1
end

let bias_branches_na = ibias / 1n
let ddcc_branches_na = idd / 1n
let cmp_branch_na = icmp / 1n

* The rest is the transconductor, the logic gates, the junctions and the
* pins (REF, IN, OUT), which share the one VDDA pin and cannot be told
* apart here. The n-well to substrate junction is not in the transistor
* model at all.
let ta_and_other_na = sleep_na - bias_branches_na - ddcc_branches_na - cmp_branch_na

if missing > 0
  quit 1
end

echo "sleep_na = $&sleep_na"
echo "bias_branches_na = $&bias_branches_na"
echo "ddcc_branches_na = $&ddcc_branches_na"
echo "cmp_branch_na = $&cmp_branch_na"
echo "ta_and_other_na = $&ta_and_other_na"
quit 0
.endc

.end
