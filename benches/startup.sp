drowsefe startup: VDDA current from a 100 us supply ramp against the operating point
* ==========================================================================
* startup.sp
* Power-up of the channel from a supply ramp
* ==========================================================================

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"

.param tramp = 100u

* ---------------------------------------------------------------- supplies

* The operating point takes the DC value, the transient the ramp.
VDDA   vdda  0  DC {vdd}  PWL(0 0 {tramp} {vdd})
VDDT   vddt  0  0
VDDS   vdds  0  1.8
IISET  iset  0  50n

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VSIG   sig  0  {vdd/2}
XLNA   sig ref in  electrode_lna

* The sampler is held off, because each sample's charge would read as a
* step in the supply current.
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

* The reference operating point starts from the hinted state, the
* one a power-up reaches. The ramp itself starts from 0 V (uic).
.include "$ROOT/benches/channel_hints.spice"
.include "$ROOT/benches/op_path.spice"

* The DDCC's return far ends. Without these one sample at tt found its
* operating point on the transconductor's spurious state (BA at 1.44 V).
* They are not in channel_hints.spice, because there they sent the
* extracted core's ac deck at fast and 0.55 V to a spurious solution.
.nodeset v(xdut.xdd.rp)={vdd - 0.01} v(xdut.xdd.rn)={vdd - 0.01}

* ---------------------------------------------------------------- power-up state

* With uic the simulator takes the .nodeset hints as the initial state,
* which would start the wells near VDDA and OUT on REF. Every hinted node
* is set to 0 V here instead, and a new hint needs its entry here too.
.ic v(xdut.ba)=0 v(xdut.bb)=0 v(xdut.xta.pa)=0 v(xdut.xta.pb)=0
+ v(xdut.xdd.wp)=0 v(xdut.xdd.wn)=0 v(xdut.xdd.pp)=0 v(xdut.xdd.pn)=0
+ v(xdut.z)=0 v(xdut.zref)=0 v(xdut.s)=0 v(out)=0
+ v(xdut.xta.sa)=0 v(xdut.xta.sb)=0 v(xdut.xta.sr)=0 v(xdut.xta.sn)=0
+ v(xdut.xdd.sdp)=0 v(xdut.xdd.sdn)=0 v(xdut.xdd.sr)=0 v(xdut.xdd.hd)=0
+ v(xdut.xdd.rp)=0 v(xdut.xdd.rn)=0

.control
set num_threads=1

* ---------------------------------------------------------------- reference

op
let iop = -i(vdda)
let ba_op = v(xdut.ba)
let bb_op = v(xdut.bb)
let wp_op = v(xdut.xdd.wp)
let wn_op = v(xdut.xdd.wn)
if iop <= 0
  echo "startup: no supply current at the operating point"
  quit 1
end
set iop_text = "$&iop"
set ba_text = "$&ba_op"
set bb_text = "$&bb_op"
set wp_text = "$&wp_op"
set wn_text = "$&wn_op"

* ---------------------------------------------------------------- ramp

* The transient starts with every node at 0 V, as a power-up does; the
* operating point above only gives the reference current.

save i(vdda) v(vdda) v(out) v(ref) v(xdut.ba) v(xdut.bb) v(xdut.xdd.wp) v(xdut.xdd.wn)
tran 1u 2m 0 1u uic

let iop = $iop_text
let error = abs(-i(vdda) - iop) / iop

* A hint that reached the transient shows as a node far from 0 V at the
* first time point (the hints are 0.275 V or more).
let start_sum = abs(v(out)[0]) + abs(v(xdut.ba)[0]) + abs(v(xdut.bb)[0])
let start_sum = start_sum + abs(v(xdut.xdd.wp)[0]) + abs(v(xdut.xdd.wn)[0])
if start_sum > 0.05
  echo "startup: the transient did not start from 0 V"
  quit 1
end

* Every figure starts at a sentinel, because a failed meas keeps it.
let missing = 0
let sentinel = 1e3

let final_error = sentinel
meas tran final_error find error at=2m
if final_error >= sentinel
  echo "startup: supply current not measured"
  quit 1
end

* The last exit from the 10 % band is the start-up time. A run that ends
* outside the band prints its own length, as a bound.
if final_error > 0.1
  echo "startup: VDDA current still outside 10 % of the operating point at 2 ms"
  let startup_us = 2000
else
  let tlast = sentinel
  meas tran tlast when error=0.1 cross=last
  if tlast >= sentinel
    echo "startup: band crossing not found"
    quit 1
  end
  let startup_us = tlast / 1u
end

* ---------------------------------------------------------------- levels at 1 ms

let ba = sentinel
let bb = sentinel
let wp = sentinel
let wn = sentinel
let outref = sentinel
meas tran ba find v(xdut.ba) at=1m
meas tran bb find v(xdut.bb) at=1m
meas tran wp find v(xdut.xdd.wp) at=1m
meas tran wn find v(xdut.xdd.wn) at=1m
let offset = v(out) - v(ref)
meas tran outref find offset at=1m
if ba >= sentinel or bb >= sentinel or wp >= sentinel or wn >= sentinel or outref >= sentinel
  echo "startup: a level at 1 ms was not measured"
  quit 1
end

let ta_ba_err_mv = 1000 * (ba - $ba_text)
let ta_bb_err_mv = 1000 * (bb - $bb_text)
let dd_wp_err_mv = 1000 * (wp - $wp_text)
let dd_wn_err_mv = 1000 * (wn - $wn_text)
let out_minus_ref_mv = 1000 * outref
let iop_na = iop / 1n

echo "startup_us = $&startup_us"
echo "iop_na = $&iop_na"
echo "ta_ba_v = $&ba"
echo "ta_bb_v = $&bb"
echo "dd_wp_v = $&wp"
echo "dd_wn_v = $&wn"
echo "ta_ba_err_mv = $&ta_ba_err_mv"
echo "ta_bb_err_mv = $&ta_bb_err_mv"
echo "dd_wp_err_mv = $&dd_wp_err_mv"
echo "dd_wn_err_mv = $&dd_wn_err_mv"
echo "out_minus_ref_mv = $&out_minus_ref_mv"
quit 0
.endc

.end
