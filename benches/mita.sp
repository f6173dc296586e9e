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

VREF   ref  0  {vdd/2}
VIN    in   0  {vdd/2}  AC 1
VOUT   out  0  {vdd/2}

* z is held at its replica level, and its current is the output.
EZ     zsrc  0  zref 0  1
VZ     zsrc  zac  0  AC 0
VZM    zac  z  0

XTA    vdda 0 in ref out ref z zref ibta en enb pre por ba bb  mi_ta
XDA    0 ba  sky130_fd_pr__model__parasitic__diode_pd2nw  area=420 perim=84
XDB    0 bb  sky130_fd_pr__model__parasitic__diode_pd2nw  area=420 perim=84

.option gmin=1e-15

* The wells sit a few mV below VDDA, as after power-up.
.nodeset v(ba)={vdd - 0.01} v(bb)={vdd - 0.01}
+ v(xta.pa)={vdd - 0.01} v(xta.pb)={vdd - 0.01}

.control
set num_threads=1
op
let pair = @m.xta.xmb.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_na = 1e9 * abs(pair)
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
.endc

.end
