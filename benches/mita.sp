drowsefe mita: transconductor Gm, output resistance and loop gain
* ==========================================================================
* mita.sp
* Open-loop figures of the bulk-driven transconductor
* ==========================================================================



VDDA   vdda  0  {vdd}
VDDT   vddt  0  0
IISET  iset  0  50n
VSLEEP sleep  0  0
VTEST  test  0  0

XBIAS  vdda 0 iset sleep test ibta ibdd ibcmp en enb por hold pre  bias
XLDD   ibdd ibdd vdda vdda  sky130_fd_pr__pfet_01v8_lvt  W=16 L=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* ---------------------------------------------------------------- transconductor

* IN carries 200 mVpp at 50 Hz in the transient, and OUT the response of
* an ideal 250 Hz pole to it, so the pair works as it does in the channel.
* OUT's lag is a delay rather than a phase, which would offset the
* operating point.
.param fsig  = 50
.param vpeak = 0.1
.param fpole = 250
.param ratio = {fsig / fpole}
.param hmag  = {1 / sqrt(1 + ratio * ratio)}
.param tlag  = {atan(ratio) / (6.28318531 * fsig)}
.csparam fsig  = {fsig}
.csparam vpeak = {vpeak}
.csparam tstop = {6 / fsig}

VREF   ref   0     {vdd/2}
VIN    inb   0     {vdd/2}  AC 1
VSIN   in    inb   SIN(0 {vpeak} {fsig} 0 0 0)
VOUT   outb  0     {vdd/2}
VOSIN  out   outb  SIN(0 {vpeak * hmag} {fsig} {tlag} 0)

* z is held at its replica level, and its current is the output.
EZ     zsrc  0  zref 0  1
VZ     zsrc  zac  0  AC 0
VZM    zac  z  0

XTA    vdda 0 in ref out ref z zref ibta en enb pre por ba bb  mi_ta
XDA    0 ba  sky130_fd_pr__model__parasitic__diode_pd2nw  area=877.4 perim=303.2
XDB    0 bb  sky130_fd_pr__model__parasitic__diode_pd2nw  area=877.4 perim=303.2

* pair current replica
* The extraction renumbers MB, so its current is read from a copy of RB,
* its source resistor, with HA and SB buffered across it.
EHA    hacopy  0  xta.ha  0  1
ESB    sbcopy  0  xta.sb  0  1
VRBM   hacopy  rbtop  0
XRBC1  rbmid  rbtop   0  sky130_fd_pr__res_xhigh_po_0p35  L=87.5 mult=1
XRBC2  sbcopy rbmid   0  sky130_fd_pr__res_xhigh_po_0p35  L=87.5 mult=1

.option gmin=1e-15

* The wells sit a few mV below VDDA, as after power-up.
.nodeset v(ba)={vdd - 0.01} v(bb)={vdd - 0.01}
+ v(xta.pa)={vdd - 0.01} v(xta.pb)={vdd - 0.01}

.control
set num_threads=1
op
let pair_na = 1e9 * abs(i(vrbm))
if pair_na < 0.01
  echo "error: no current in the RB copy"
  quit 1
end
echo "pair_na = $&pair_na"
echo "zref_v = $&v(zref)"

* Gm from IN with the divider in place
ac lin 1 10 10
let gm_ns = 1e9 * mag(i(vzm)) / mag(v(in))
echo "gm_ns = $&gm_ns"
set gm_value = "$&gm_ns"

* Rout with IN quiet and z driven
alter vin ac = 0
alter vz ac = 1
ac lin 1 1 1
let rout = mag(v(z)) / mag(i(vzm))
let rout_gohm = rout / 1e9
echo "rout_gohm = $&rout_gohm"

* G = 4, the DDCC weight of s against OUT
let loop_gain = 4 * $gm_value * 1e-9 * rout
echo "loop_gain = $&loop_gain"

* ---------------------------------------------------------------- distortion

* Four periods settle the wells, and the last two are analysed at half
* the signal frequency, so harmonic k lands in bin 2k.
alter vz ac = 0
save i(vzm)
tran 20u $&tstop 0 20u
let tlast = time[length(time) - 1]
if tlast < tstop - 1u
  echo "error: transient stopped at $&tlast s"
  quit 1
end

set nfreqs = 19
set fourgridsize = 16384
let fbase = fsig / 2
fourier $&fbase i(vzm)
let bins = fourier11[1]
if length(bins) < 19
  echo "error: fourier analysis missing"
  quit 1
end
let fundamental = bins[2]
if fundamental <= 0
  echo "error: no 50 Hz current at z"
  quit 1
end
let harmonic_power = 0
let k = 4
while k <= 18
  let harmonic_power = harmonic_power + bins[k] ^ 2
  let k = k + 2
end
let thd = 100 * sqrt(harmonic_power) / fundamental
let second = 100 * bins[4] / fundamental
let third = 100 * bins[6] / fundamental
let iz_pk_na = 1e9 * fundamental
let share = 100 * sqrt(harmonic_power) / ($gm_value * 1e-9 * vpeak)

echo "thd_pct = $&thd"
echo "second_pct = $&second"
echo "third_pct = $&third"
echo "iz_pk_na = $&iz_pk_na"
echo "in_share_pct = $&share"
quit 0
.endc

.end
