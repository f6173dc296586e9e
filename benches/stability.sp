drowsefe stability: DDCC loop gain broken at its feedback input
* ==========================================================================
* stability.sp
* Phase margin of the DDCC's own feedback loop
* ==========================================================================

.include "$ROOT/benches/adc_load.spice"

* ---------------------------------------------------------------- supplies and bias

VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
VDDS   vdds  0  1.8
IISET  iset  0  50n
VSLEEP sleep  0  0
VTEST  test  0  0

XBIAS  vdda 0 iset sleep test ibta ibdd ibcmp en enb por hold pre  bias
XLTA   ibta ibta vdda vdda  sky130_fd_pr__pfet_01v8_lvt  W=80 L=8 nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0

* ---------------------------------------------------------------- DDCC

VREF   refsrc  0  {vdd/2}
RREF   refsrc  ref  50k
VZREF  zref  0  {vdd/2 - 0.03}

* The TA's place at DC: s is steered until OUT sits at REF, through an
* inductor that opens at AC, where C1 alone holds s.
* The steering is clipped to the supply, because an unclipped one found
* a false solution with s below VSS at slow_lowrc.
BSERVO sdc 0  V = max(0.05, min({vdd} - 0.05, {vdd/2 - 0.01} + 20 * (v(ref) - v(out))))
LSERVO sdc s  1e9
XC1    s 0  sky130_fd_pr__cap_mim_m3_1  W=158 L=158 MF=1

* The loop opens at FB for AC and stays closed at DC through the inductor.
XDD    vdda 0 s ref fb out zref ibdd en enb por  ddcc
LBREAK out fb  1e9
CINJ   inj fb  1
VINJ   inj 0  0  AC 1

* ---------------------------------------------------------------- OUT load

* TA feedback unit, tap divider, comparator input, ADC input and wiring
XCTA   out bb  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
CBB    bb  0  2p
RBB    bb  ref  1e12
XTAP   vdda vddt 0 ref tap  tap
CCMP   out 0  20f
CWIRE  out 0  60f
XADC   out vdds 0 0 0  adc_load

.option gmin=1e-15

* The wells sit a few mV below VDDA, as after power-up.
.nodeset v(xdd.wp)={vdd - 0.01} v(xdd.wn)={vdd - 0.01}
+ v(xdd.pp)={vdd - 0.01} v(xdd.pn)={vdd - 0.01} v(out)={vdd/2}

.control
set num_threads=1
set units=degrees
op
echo "out_dc_v = $&v(out)"
echo "s_dc_v = $&v(s)"

ac dec 40 1 10meg
let loop = -v(out) / v(fb)
let loop_db = db(loop)
let loop_phase = cph(loop)
let crossing = -1
meas ac crossing when loop_db=0 fall=1
if crossing < 0
  echo "stability: loop gain never crosses 0 dB"
  quit 1
end
meas ac phase_at_crossing find loop_phase at=crossing

* The unwrapped phase can start a whole turn away from the lag, so it is
* brought into one turn first.
let lag = phase_at_crossing
while lag > 0
  let lag = lag - 360
end
while lag <= -360
  let lag = lag + 360
end
let margin = 180 + lag
echo "unity_hz = $&crossing"
echo "pm_deg = $&margin"
.endc

.end
