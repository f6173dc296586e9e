* ==========================================================================
* noise.cir
* Known-answer noise totals for the measurement tests
* ==========================================================================
* Divider R1 = 1k, R2 = 3k: R1 gives 75 % of the output noise power and R2
* 25 %. The two poly copies follow the kit's poly resistor: XP1 has its
* voltage-dependent body, which ngspice makes a silent behavioural source,
* and XP2 a linear body that makes noise.
* XP3 drives R3 = 1meg, so its silent body must be recovered from its head:
* referred to V1 it makes sqrt(4 k T Rbody 1000 Hz). XH, 100 ohm heads on
* 0.1 V, is the reference head.
* tests/conftest.py runs this deck in a scratch folder for every test run.

.subckt polyres r0 r1
rend1   r0  t1  100
rbody   t1  t2  r = {1meg * (1 + 1e-3 * abs(v(t1, t2)))}
rend2   t2  r1  100
.ends polyres

.subckt polylin r0 r1
rend1   r0  t1  100
rbody   t1  t2  1meg
rend2   t2  r1  100
.ends polylin

.option savecurrents

V1      in      0       DC 0.5 AC 1
R1      in      out     1k
R2      out     0       3k
XP1     in      p1      polyres
XP2     in      p2      polylin
R1P     p1      0       1meg
C2      p2      0       1p
XP3     in      p3      polyres
R3      p3      0       1meg
VH      h       0       0.1
XH      h       0       polyres

.control
set num_threads=1
set filetype = ascii
op
write noise_op.raw
noise v(out) V1 lin 2 1 1001 1
setplot noise2
write noise_totals.raw
noise v(p3) V1 lin 2 1 1001 1
setplot noise4
write noise_poly.raw
.endc
.end
