* ==========================================================================
* selftest_body.spice
* Self-test circuit, analyses and figures
* ==========================================================================

* The deck that includes this file sets ref_resistance, the tester's
* source resistance on REF.

.include "$ROOT/top/drowsefe.spice"
.include "$ROOT/benches/electrode_lna.spice"
.include "$ROOT/benches/adc_load.spice"
.include "$ROOT/benches/counter_cosim.spice"

* The counter runs as a Verilator model. A compiled Icarus design runs only
* once in an ngspice session, and this deck needs a second analysis.
.model counter_model d_cosim simulation="$ROOT/build/rtl/selftest_counter.so" delay=10n

.option gmin=1e-15

.include "$ROOT/benches/channel_hints.spice"

* The DDCC's return far ends. Without these one mismatch sample at tt
* found an operating point with OUT 100 mV above REF, and its transient
* crawled. They are not in channel_hints.spice, because there they sent
* the extracted core's ac deck at fast and 0.55 V to a spurious solution.
.nodeset v(xdut.xdd.rp)={vdd - 0.01} v(xdut.xdd.rn)={vdd - 0.01}

* The joints of RA and RB in the extracted core, which the schematic does
* not have. Without them mismatch sample 7 at tt found an operating point
* with both joints near 7e10 V, and its transient ran past the time-out.
* The joints sit halfway down RA and RB, 8 to 13 mV below VDDA at every
* corner.
.nodeset v(xdut.xta.ra_1)={vdd - 0.01} v(xdut.xta.rb_1)={vdd - 0.01}

* ---------------------------------------------------------------- settings

.param tck_period = 10u
.param tck_edge   = 10n
.param ctl_edge   = 1u
.param t_trst     = 100u
.param t_start    = 1.6m

* ---------------------------------------------------------------- supplies

VVDDA  vdda  0  {vdd}
VVDDT  vddt  0  {vddt}
VVDDS  vdds  0  1.8
IISET  iset  0  50n

* ---------------------------------------------------------------- source and load

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  {ref_resistance}
VSIG   sig  0  DC {vdd/2} AC 1
XLNA   sig  ref  in  electrode_lna

* The sampler stays idle through the measurement, because a sample kicks OUT
* by tens of mV while the counter waits for the crossing.
XADC   out  vdds  0  0  0  adc_load

* ---------------------------------------------------------------- controls

VSLEEP sleepsrc  0  0
RSLEEP sleepsrc  sleep  10k
VTEST  testsrc   0  {vddt}
RTEST  testsrc   test  10k
VTSTEP tstepsrc  0  {vdd/2 + 0.2}
RTSTEP tstepsrc  tstep  10k

VTCK   tcksrc  0  PULSE(0 {vddt} {tck_period/2} {tck_edge} {tck_edge}
+                       {tck_period/2 - tck_edge} {tck_period})
RTCK   tcksrc  tck  10k
VTRST  trstsrc  0  PWL(0 0 {t_trst} 0 {t_trst + ctl_edge} {vddt})
RTRST  trstsrc  trst_n  10k
VSTART startsrc  0  PWL(0 0 {t_start} 0 {t_start + ctl_edge} {vddt})
RSTART startsrc  tstart  10k

* ---------------------------------------------------------------- circuit

* TAP starts discharged, as on a chip, so the store runs from the tester's
* reset and not from the operating point.
.ic v(xdut.tap)=0.05

XDUT   vdda vddt 0 in ref out iset sleep tstep test selstep taprst cmpt drowsefe
XCNT   vddt 0 tck trst_n tstart cmpt selstep taprst tdone
+      tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7 counter_cosim

.control
set num_threads=1
let missing = 0

* counter latency in counts and tester clock period
let latency = 1.5
let period  = 10u

* ---------------------------------------------------------------- AC pole

* mission state: test domain off
let vddt_on = @vvddt[dc]
alter vvddt dc=0
alter vtest dc=0
save v(in) v(out)
foreach node ha hr sa sb sn sr vra vrb ra_1 rb_1 rn_1 rn_2 rn_3
  save v(xdut.xta.$node)
end
foreach string rl1_ rl2_
  let joint = 1
  while joint < 20
    save v(xdut.xta.$string$&joint)
    let joint = joint + 1
  end
end

* The mission-mode operating point is found by source stepping alone. Gmin
* stepping keeps the nodesets only for its first step, and on the steps
* after it mismatch samples 3 and 6 at tt left a resistor string of the
* extracted core at kilovolts, a spurious solution of the res_xhigh_po
* model. With the supplies ramped from zero every node follows the rails.
* The ac analysis repeats the operating point on the same path.
option noopiter gminsteps=0
op

* resistor strings of the extracted core within the rails
let upper = @vvdda[dc] + 10m
let lower = -10m
let stray = 0
foreach node ha hr sa sb sn sr vra vrb ra_1 rb_1 rn_1 rn_2 rn_3
  let level = v(xdut.xta.$node)
  let outside = (level gt upper) + (level lt lower)
  if outside > 0
    echo "error: xdut.xta.$node at $&level V in the mission-mode operating point"
    let stray = stray + 1
  end
end
foreach string rl1_ rl2_
  let joint = 1
  while joint < 20
    let level = v(xdut.xta.$string$&joint)
    let outside = (level gt upper) + (level lt lower)
    if outside > 0
      echo "error: xdut.xta.$string$&joint at $&level V in the mission-mode operating point"
      let stray = stray + 1
    end
    let joint = joint + 1
  end
end
if stray > 0
  quit 1
end

ac dec 50 1 10k
let gain_db = vdb(out) - vdb(in)
let inband = 1000
meas ac inband find gain_db at=10
let relative = gain_db - inband
let pole_ac_hz = -1
meas ac pole_ac_hz when relative=-3 fall=last
if pole_ac_hz <= 0
  echo "error: AC pole not found"
  let missing = missing + 1
end
set pole_value = "$&pole_ac_hz"
set missing_value = "$&missing"

* ---------------------------------------------------------------- test run

* default operating-point path and probes for the transient
option noopiter=0 gminsteps=1
delete all
alter vvddt dc=$&vddt_on
alter vtest dc=$&vddt_on
save v(vddt) v(out) v(selstep) v(cmpt) v(tdone) v(xdut.tap) v(tstart)
+ v(tcode0) v(tcode1) v(tcode2) v(tcode3) v(tcode4) v(tcode5) v(tcode6) v(tcode7)
+ i(vvdda) v(xdut.xta.ha) v(xdut.xta.sa) v(xdut.xta.sb) v(xdut.xta.ra_1) v(xdut.xta.rb_1)
tran 0.1u 3.3m 0 1u

* The default path can leave a string of the extracted core at kilovolts
* in the starting state (mismatch sample 7 at tt drew 442 uA), and the
* channel then never moves. Such a start is run again by source stepping.
let upper = @vvdda[dc] + 10m
let lower = -10m
let start_stray = 0
foreach node ha sa sb ra_1 rb_1
  let level = v(xdut.xta.$node)[0]
  let start_stray = start_stray + (level gt upper) + (level lt lower)
end
let start_stray = start_stray + (abs(i(vvdda)[0]) gt 20u)
if start_stray > 0
  echo "note: false starting state on the default path, source stepping"
  option noopiter gminsteps=0
  tran 0.1u 3.3m 0 1u
  let start_stray = 0
  foreach node ha sa sb ra_1 rb_1
    let level = v(xdut.xta.$node)[0]
    let start_stray = start_stray + (level gt upper) + (level lt lower)
  end
  let start_stray = start_stray + (abs(i(vvdda)[0]) gt 20u)
  if start_stray > 0
    echo "error: false starting state on both paths"
    quit 1
  end
end
let missing = $missing_value

let vhalf = 0.5 * v(vddt)[0]
let t_step = -1
meas tran t_step when v(selstep)=vhalf rise=1
let t_done = -1
meas tran t_done when v(tdone)=vhalf rise=1
if t_step < 0
  echo "error: SELSTEP never rose"
  let missing = missing + 1
end
if t_done < 0
  echo "error: TDONE never rose"
  let missing = missing + 1
end
let t_tstart = -1
meas tran t_tstart when v(tstart)=vhalf rise=1
if t_tstart < 0
  echo "error: TSTART never rose"
  let missing = missing + 1
end

* code, read bit by bit once TDONE is up
let code = 0
let weight = 1
let bit = 0
let t_read = t_done + 1u
while bit < 8
  let level = -1
  meas tran level find v(tcode$&bit) at=t_read
  if level < 0
    echo "error: TCODE$&bit not read"
    let missing = missing + 1
  end
  if level > vhalf
    let code = code + weight
  end
  let weight = 2 * weight
  let bit = bit + 1
end

* TAP where the comparator decides, after the counter's blanking window
let t_blank = t_step + 4 * period
let tap_at_cross_v = -1
meas tran tap_at_cross_v find v(xdut.tap) when v(cmpt)=vhalf rise=1 from=t_blank
if tap_at_cross_v < 0
  echo "error: no comparator crossing after the step"
  let missing = missing + 1
end

* Each mV of comparator offset moves the code by about 5 % with the
* 50 mV step on OUT, so OUT - TAP at the edge is printed.
let out_at_cross_v = -1
meas tran out_at_cross_v find v(out) when v(cmpt)=vhalf rise=1 from=t_blank
if out_at_cross_v < 0
  echo "error: OUT not read at the comparator edge"
  let missing = missing + 1
end

* OUT - TAP once TAP is released, just before the step. The comparator
* stores its offset on TAP while TAPRST is high, so the offset left at the
* edge is the difference of the two margins.
let t_held = t_step - 1u
let tap_held_v = -1
meas tran tap_held_v find v(xdut.tap) at=t_held
let out_held_v = -1
meas tran out_held_v find v(out) at=t_held
if tap_held_v < 0
  echo "error: TAP not read before the step"
  let missing = missing + 1
end
if out_held_v < 0
  echo "error: OUT not read before the step"
  let missing = missing + 1
end

* offset store from the discharged TAP
let t_before = t_tstart - 1u
let tap_before_v = -1
meas tran tap_before_v find v(xdut.tap) at=t_before
let out_before_v = -1
meas tran out_before_v find v(out) at=t_before
if tap_before_v < 0
  echo "error: TAP not read before TSTART"
  let missing = missing + 1
end
if out_before_v < 0
  echo "error: OUT not read before TSTART"
  let missing = missing + 1
end

if missing > 0
  quit 1
end

* ---------------------------------------------------------------- figures

let pole_ac_hz = $pole_value
let pole_code_hz = 1 / (2 * pi * (code - latency) * period)
let code_error_pct = 100 * abs(pole_code_hz - pole_ac_hz) / pole_ac_hz

echo "pole_ac_hz = $&pole_ac_hz"
echo "code = $&code"
echo "pole_code_hz = $&pole_code_hz"
echo "code_error_pct = $&code_error_pct"
echo "tap_at_cross_v = $&tap_at_cross_v"
let cross_margin_mv = 1000 * (out_at_cross_v - tap_at_cross_v)
echo "cross_margin_mv = $&cross_margin_mv"
let held_margin_mv = 1000 * (out_held_v - tap_held_v)
echo "held_margin_mv = $&held_margin_mv"
let cmp_offset_mv = cross_margin_mv - held_margin_mv
echo "cmp_offset_mv = $&cmp_offset_mv"

* The store ends at the last sample more than 0.1 mV from the stored
* margin, so the figure is interpolated between that sample and the next.
let drift = abs(v(out) - v(xdut.tap) - (out_before_v - tap_before_v))
let outside = (drift gt 0.1m) * (time lt t_before)
let sample = vector(length(time))
let last = vecmax(outside * sample)
let next = last + 1
let drift_last = drift[$&last]
let drift_next = drift[$&next]
let time_last = time[$&last]
let time_next = time[$&next]
let tap_store_s = time_last + (time_next - time_last) * (drift_last - 0.1m) / (drift_last - drift_next)
let tap_store_us = 1e6 * tap_store_s
echo "tap_store_us = $&tap_store_us"
quit 0
.endc
