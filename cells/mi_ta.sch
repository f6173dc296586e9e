v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
 mi_ta.sch   multiple-input bulk-driven transconductor
---------------------------------------------------------------} -200 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=IN}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=TSEL}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=REF}
C {opin.sym} -200 -320 0 0 {name=p7 lab=Z}
C {opin.sym} -200 -280 0 0 {name=p8 lab=ZREF}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=IB}
C {ipin.sym} -200 -200 0 0 {name=p10 lab=EN}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=ENB}
C {ipin.sym} -200 -120 0 0 {name=p12 lab=PRE}
C {ipin.sym} -200 -80 0 0 {name=p13 lab=POR}
C {iopin.sym} -200 -40 0 0 {name=p14 lab=BA}
C {iopin.sym} -200 0 0 0 {name=p15 lab=BB}
T {input dividers} 160 -590 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=CI1 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l301 lab=IN}
C {lab_pin.sym} 200 -470 0 0 {name=l302 lab=BA}
T {0.26 pF quarter unit, four of IN on BA} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -500 0 0 {name=CI2 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l303 lab=IN}
C {lab_pin.sym} 460 -470 0 0 {name=l304 lab=BA}
T {as CI1} 420 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=CI3 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l305 lab=IN}
C {lab_pin.sym} 720 -470 0 0 {name=l306 lab=BA}
T {as CI1} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -500 0 0 {name=CI4 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -530 0 0 {name=l307 lab=IN}
C {lab_pin.sym} 980 -470 0 0 {name=l308 lab=BA}
T {as CI1} 940 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -500 0 0 {name=CT1 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 0 {name=l309 lab=TSEL}
C {lab_pin.sym} 1240 -470 0 0 {name=l310 lab=BA}
T {one quarter of TSEL, so the test step
moves OUT by a quarter of its size} 1200 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -500 0 0 {name=CR1 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 0 {name=l311 lab=REF}
C {lab_pin.sym} 1500 -470 0 0 {name=l312 lab=BA}
T {three quarters of REF fill BA's
sum to two units, as BB's} 1460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -500 0 0 {name=CR2 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -530 0 0 {name=l313 lab=REF}
C {lab_pin.sym} 1760 -470 0 0 {name=l314 lab=BA}
T {as CR1} 1720 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -500 0 0 {name=CR3 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l315 lab=REF}
C {lab_pin.sym} 2020 -470 0 0 {name=l316 lab=BA}
T {as CR1} 1980 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -500 0 0 {name=CO1 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -530 0 0 {name=l317 lab=OUT}
C {lab_pin.sym} 2280 -470 0 0 {name=l318 lab=BB}
T {four of OUT on BB} 2240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -500 0 0 {name=CO2 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2540 -530 0 0 {name=l319 lab=OUT}
C {lab_pin.sym} 2540 -470 0 0 {name=l320 lab=BB}
T {as CO1} 2500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -500 0 0 {name=CO3 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -530 0 0 {name=l321 lab=OUT}
C {lab_pin.sym} 2800 -470 0 0 {name=l322 lab=BB}
T {as CO1} 2760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -500 0 0 {name=CO4 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3060 -530 0 0 {name=l323 lab=OUT}
C {lab_pin.sym} 3060 -470 0 0 {name=l324 lab=BB}
T {as CO1} 3020 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -500 0 0 {name=CS1 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 0 {name=l325 lab=REF}
C {lab_pin.sym} 3320 -470 0 0 {name=l326 lab=BB}
T {four of REF on BB} 3280 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 -530 0 0 {name=l327 lab=REF}
C {lab_pin.sym} 3580 -470 0 0 {name=l328 lab=BB}
T {as CS1} 3540 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 -500 0 0 {name=CS3 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 -530 0 0 {name=l329 lab=REF}
C {lab_pin.sym} 3840 -470 0 0 {name=l330 lab=BB}
T {as CS1} 3800 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -500 0 0 {name=CS4 model=cap_mim_m3_1 W=11.05 L=11.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -530 0 0 {name=l331 lab=REF}
C {lab_pin.sym} 4100 -470 0 0 {name=l332 lab=BB}
T {as CS1} 4060 -450 0 0 0.2 0.2 {}
T {well returns} 160 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MQ W=32 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=QS}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDDA}
T {replica, W/L 64 against 0.021 for the
series returns: they run near 1/3000 of
its 5 nA, Gohms at every corner} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -200 0 0 {name=MQN W=2 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -200 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 480 -230 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 480 -170 0 0 {name=l15 lab=FQ}
C {lab_pin.sym} 480 -200 0 0 {name=l16 lab=VSS}
T {twice MND: 5 nA} 420 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MQP W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l17 lab=POR}
C {lab_pin.sym} 740 -230 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 740 -170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 740 -200 0 0 {name=l20 lab=VSS}
T {POR pulls the gates low: the
returns turn fully on and
charge the wells at power-up} 680 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=MFQ W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -200 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1000 -230 0 0 {name=l22 lab=FQ}
C {lab_pin.sym} 1000 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1000 -200 0 0 {name=l24 lab=VSS}
T {as MFA} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -200 0 0 {name=MPA1 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 1260 -170 0 0 {name=l26 lab=BA}
C {lab_pin.sym} 1260 -230 0 0 {name=l27 lab=PA}
C {lab_pin.sym} 1260 -200 0 0 {name=l28 lab=BA}
T {two lvt in series, L = 10, gate on Q. A gate
node that followed the midpoint lowered THD but
floated on its drawn wiring after the ADC kick.
Longer returns left the slow operating point
with forward-biased wells} 1200 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MPA2 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 1520 -170 0 0 {name=l30 lab=PA}
C {lab_pin.sym} 1520 -230 0 0 {name=l31 lab=XA}
C {lab_pin.sym} 1520 -200 0 0 {name=l32 lab=BA}
T {second half of the return} 1460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -200 0 0 {name=MPB1 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -200 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 1780 -170 0 0 {name=l34 lab=BB}
C {lab_pin.sym} 1780 -230 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 1780 -200 0 0 {name=l36 lab=BB}
T {matched to MPA1} 1720 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -200 0 0 {name=MPB2 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -200 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 2040 -170 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 2040 -230 0 0 {name=l39 lab=XB}
C {lab_pin.sym} 2040 -200 0 0 {name=l40 lab=BB}
T {matched to MPA2} 1980 -150 0 0 0.2 0.2 {}
T {bulk-driven pair} 160 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 400 0 0 {name=RR L=87.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=HR}
C {lab_pin.sym} 200 430 0 0 {name=l46 lab=SR}
C {lab_pin.sym} 180 400 0 0 {name=l47 lab=VSS}
T {half of RA: the reference runs
at twice the pair current. Fed from
its own header MHR} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MRA W=32 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 480 430 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 480 370 0 0 {name=l50 lab=SR}
C {lab_pin.sym} 480 400 0 0 {name=l51 lab=BA}
T {half of the reference, in BA's well. IB then
follows the wells' common mode, so the non-tailed
pair keeps its current while both wells swing} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 400 0 0 {name=RA L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l52 lab=HA}
C {lab_pin.sym} 720 430 0 0 {name=l53 lab=SA}
C {lab_pin.sym} 700 400 0 0 {name=l54 lab=VSS}
T {about 1.3 Mohm: with the common mode taken
out by the reference in the wells, light
degeneration keeps Gm near 16 nS at tt} 680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 400 0 0 {name=RB L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l55 lab=HA}
C {lab_pin.sym} 980 430 0 0 {name=l56 lab=SB}
C {lab_pin.sym} 960 400 0 0 {name=l57 lab=VSS}
T {matched to RA} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MA W=32 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 1260 430 0 0 {name=l59 lab=ZREF}
C {lab_pin.sym} 1260 370 0 0 {name=l60 lab=SA}
C {lab_pin.sym} 1260 400 0 0 {name=l61 lab=BA}
T {256 um2 for offset and flicker,
weak inversion at 10 nA} 1200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MB W=32 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=Z}
C {lab_pin.sym} 1520 370 0 0 {name=l64 lab=SB}
C {lab_pin.sym} 1520 400 0 0 {name=l65 lab=BB}
T {matched to MA} 1460 450 0 0 0.2 0.2 {}
T {drain dummies} 160 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MDMA W=64 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * W + 8 * 0.29'"
as="'W * 0.145'" ps="'W + 4 * 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 220 730 0 0 {name=l67 lab=Z}
C {lab_pin.sym} 220 670 0 0 {name=l68 lab=ZDA}
C {lab_pin.sym} 220 700 0 0 {name=l69 lab=BA}
T {two fingers a well with z outside: z reaches
BA through two junctions of MB's width. The
middle stripe is a net of its own (ZDA), so
Magic keeps each junction at its size. The gate on
VSS holds the channel on, so the stripe follows
z at once; off, it drifted tens of mV after
wake at 0 C and pulled BA through its junction} 160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 700 0 0 {name=MDMB W=64 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * W + 8 * 0.29'"
as="'W * 0.145'" ps="'W + 4 * 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 700 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 480 730 0 0 {name=l71 lab=ZREF}
C {lab_pin.sym} 480 670 0 0 {name=l72 lab=ZDB}
C {lab_pin.sym} 480 700 0 0 {name=l73 lab=BB}
T {twin on BB, drain on the
quiet ZREF, so both wells
carry the same capacitance} 420 750 0 0 0.2 0.2 {}
T {cascoded mirror} 160 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MNAC W=20 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 220 970 0 0 {name=l75 lab=ZREF}
C {lab_pin.sym} 220 1030 0 0 {name=l76 lab=CA}
C {lab_pin.sym} 220 1000 0 0 {name=l77 lab=VSS}
T {cascode lifts Rout for the
loop gain A} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1000 0 0 {name=MNBC W=20 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1000 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 480 970 0 0 {name=l79 lab=Z}
C {lab_pin.sym} 480 1030 0 0 {name=l80 lab=CB}
C {lab_pin.sym} 480 1000 0 0 {name=l81 lab=VSS}
T {matched to MNAC} 420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=MNA W=20 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l82 lab=ZREF}
C {lab_pin.sym} 740 970 0 0 {name=l83 lab=CA}
C {lab_pin.sym} 740 1030 0 0 {name=l84 lab=FA}
C {lab_pin.sym} 740 1000 0 0 {name=l85 lab=VSS}
T {L = 8 for mirror match and
flicker} 680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1000 0 0 {name=MNB W=20 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1000 0 0 {name=l86 lab=ZREF}
C {lab_pin.sym} 1000 970 0 0 {name=l87 lab=CB}
C {lab_pin.sym} 1000 1030 0 0 {name=l88 lab=FB}
C {lab_pin.sym} 1000 1000 0 0 {name=l89 lab=VSS}
T {matched to MNA} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MFA W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1000 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1260 970 0 0 {name=l91 lab=FA}
C {lab_pin.sym} 1260 1030 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1260 1000 0 0 {name=l93 lab=VSS}
T {standard Vt footer cuts the
branch in sleep} 1200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MFB W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1520 970 0 0 {name=l95 lab=FB}
C {lab_pin.sym} 1520 1030 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l97 lab=VSS}
T {as MFA} 1460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1000 0 0 {name=MPRE W=24 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 1000 0 0 {name=l98 lab=PRE}
C {lab_pin.sym} 1780 970 0 0 {name=l99 lab=Z}
C {lab_pin.sym} 1780 1030 0 0 {name=l100 lab=ZREF}
C {lab_pin.sym} 1780 1000 0 0 {name=l101 lab=VSS}
T {lvt at L 0.5, drawn as three W 8 um devices.
It holds z on ZREF until HOLD closes, with
0.25 V of gate drive at 0.55 V and 0 C. At
L 0.15 the lvt threshold is higher, so the
switch needed W 32 um, and off it cut the
TA's Rout at fast from 1.10 to 0.90 Gohm.
At L 0.5 it carries more at ss and 0 C and
leaks a tenth as much at ff and 70 C. W 8 um
left OUT 2.6 mV off at tt, 0.55 V, 0 C, and
W 16 um 1.5 mV. A standard Vt switch let z
drift to VDDA} 1720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1000 0 0 {name=MZCL W=4 L=0.15 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1000 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2040 970 0 0 {name=l103 lab=Z}
C {lab_pin.sym} 2040 1030 0 0 {name=l104 lab=REF}
C {lab_pin.sym} 2040 1000 0 0 {name=l105 lab=VSS}
T {holds z on REF in sleep. Even behind MHA the lvt pair
leaks 0.7 nA into z and ZREF at ff, 70 C. Without the
clamps s moved 126 mV through the hold gate in the
wake bench at fast} 1980 1050 0 0 0.2 0.2 {}
T {cascode bias} 160 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1300 0 0 {name=RN L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 200 1330 0 0 {name=l107 lab=SN}
C {lab_pin.sym} 180 1300 0 0 {name=l108 lab=VSS}
T {2.6 Mohm, kept when RA was halved} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1300 0 0 {name=MSNA W=4 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1300 0 0 {name=l109 lab=IB}
C {lab_pin.sym} 480 1330 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 480 1270 0 0 {name=l111 lab=SN}
C {lab_pin.sym} 480 1300 0 0 {name=l112 lab=BA}
T {quarter width in BA's well, as MRA, so NB
keeps about 2.5 nA as IB follows the wells} 420 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1300 0 0 {name=MND W=1 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1300 0 0 {name=l113 lab=NB}
C {lab_pin.sym} 740 1270 0 0 {name=l114 lab=NB}
C {lab_pin.sym} 740 1330 0 0 {name=l115 lab=FN}
C {lab_pin.sym} 740 1300 0 0 {name=l116 lab=VSS}
T {weak diode puts NB one
saturation voltage above CA} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=MFN W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1300 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 1000 1270 0 0 {name=l118 lab=FN}
C {lab_pin.sym} 1000 1330 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1000 1300 0 0 {name=l120 lab=VSS}
T {as MFA} 940 1350 0 0 0.2 0.2 {}
T {well servo} 160 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MS1 W=32 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 220 1570 0 0 {name=l122 lab=VRA}
C {lab_pin.sym} 220 1630 0 0 {name=l123 lab=TS1}
C {lab_pin.sym} 220 1600 0 0 {name=l124 lab=VSS}
T {OUT side: the returns carry
the sums of the dividers, so
the well sees IN - OUT at DC too.
W 32 keeps the DC gain with IN
100 mV below REF at ss, 0.55 V,
where MT1 is in triode} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1600 0 0 {name=MS2 W=32 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1600 0 0 {name=l125 lab=IN}
C {lab_pin.sym} 480 1570 0 0 {name=l126 lab=VRB}
C {lab_pin.sym} 480 1630 0 0 {name=l127 lab=TS1}
C {lab_pin.sym} 480 1600 0 0 {name=l128 lab=VSS}
T {IN side} 420 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MT1 W=1 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1600 0 0 {name=l129 lab=NB}
C {lab_pin.sym} 740 1570 0 0 {name=l130 lab=TS1}
C {lab_pin.sym} 740 1630 0 0 {name=l131 lab=FT1}
C {lab_pin.sym} 740 1600 0 0 {name=l132 lab=VSS}
T {about 2.5 nA: gm RL near
the divider ratio 0.37} 680 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MFT1 W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1600 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 1000 1570 0 0 {name=l134 lab=FT1}
C {lab_pin.sym} 1000 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1000 1600 0 0 {name=l136 lab=VSS}
T {as MFA} 940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1600 0 0 {name=MS3 W=8 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1600 0 0 {name=l137 lab=REF}
C {lab_pin.sym} 1260 1570 0 0 {name=l138 lab=VRA}
C {lab_pin.sym} 1260 1630 0 0 {name=l139 lab=TS2}
C {lab_pin.sym} 1260 1600 0 0 {name=l140 lab=VSS}
T {REF side, a quarter of MS1} 1200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MS4 W=8 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1600 0 0 {name=l141 lab=TSEL}
C {lab_pin.sym} 1520 1570 0 0 {name=l142 lab=VRB}
C {lab_pin.sym} 1520 1630 0 0 {name=l143 lab=TS2}
C {lab_pin.sym} 1520 1600 0 0 {name=l144 lab=VSS}
T {TSEL side, a quarter of MS2} 1460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1600 0 0 {name=MT2 W=1 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 1600 0 0 {name=l145 lab=NB}
C {lab_pin.sym} 1780 1570 0 0 {name=l146 lab=TS2}
C {lab_pin.sym} 1780 1630 0 0 {name=l147 lab=FT2}
C {lab_pin.sym} 1780 1600 0 0 {name=l148 lab=VSS}
T {as MT1} 1720 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=MFT2 W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1600 0 0 {name=l149 lab=EN}
C {lab_pin.sym} 2040 1570 0 0 {name=l150 lab=FT2}
C {lab_pin.sym} 2040 1630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2040 1600 0 0 {name=l152 lab=VSS}
T {as MFA} 1980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1900 0 0 {name=RL1 L=1750 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1870 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 200 1930 0 0 {name=l154 lab=VRA}
C {lab_pin.sym} 180 1900 0 0 {name=l155 lab=VSS}
T {10 Mohm load} 160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 1900 0 0 {name=RL2 L=1750 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1870 0 0 {name=l156 lab=VDDA}
C {lab_pin.sym} 460 1930 0 0 {name=l157 lab=VRB}
C {lab_pin.sym} 440 1900 0 0 {name=l158 lab=VSS}
T {matched to RL1} 420 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MQS W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l159 lab=POR}
C {lab_pin.sym} 2420 -230 0 0 {name=l160 lab=VDDA}
C {lab_pin.sym} 2420 -170 0 0 {name=l161 lab=QS}
C {lab_pin.sym} 2420 -200 0 0 {name=l162 lab=VDDA}
T {POR cuts the replica diode, so MQP holds the return gates at VSS} 2360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MZCP W=20 L=0.15 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1000 0 0 {name=l163 lab=POR}
C {lab_pin.sym} 2420 970 0 0 {name=l164 lab=Z}
C {lab_pin.sym} 2420 1030 0 0 {name=l165 lab=REF}
C {lab_pin.sym} 2420 1000 0 0 {name=l166 lab=VSS}
T {POR charges C1 to REF through the closed hold
switch: 0.3 V on 41 pF within the reset} 2360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MUI W=0.42 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l167 lab=EN}
C {lab_pin.sym} 2420 430 0 0 {name=l168 lab=IB}
C {lab_pin.sym} 2420 370 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 2420 400 0 0 {name=l170 lab=VDDA}
T {parks IB at VDDA in sleep, so MA, MB and MSN stop
at once and z does not rise while IB decays; minimum
width, it only has to outrun the diode MR} 2360 450 0 0 0.2 0.2 {}
T {resistor node clamps} 160 2190 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 200 2300 0 0 {name=DGSA model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 200 2330 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 200 2270 0 0 {name=l172 lab=SA}
T {minimum n+ diode on each resistor node,
reverse-biased by the node's own level (fA).
It bounds the node near -0.7 V, where the
res_xhigh_po model otherwise let the solver
settle near -1e12 V} 160 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 460 2300 0 0 {name=DGSB model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 460 2330 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 460 2270 0 0 {name=l174 lab=SB}
T {as DGSA} 420 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 2300 0 0 {name=DGSR model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 720 2330 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 720 2270 0 0 {name=l176 lab=SR}
T {as DGSA} 680 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 980 2300 0 0 {name=DGSN model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 980 2330 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 980 2270 0 0 {name=l178 lab=SN}
T {as DGSA} 940 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1240 2300 0 0 {name=DGVRA model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 1240 2330 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1240 2270 0 0 {name=l180 lab=VRA}
T {as DGSA} 1200 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1500 2300 0 0 {name=DGVRB model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 1500 2330 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1500 2270 0 0 {name=l182 lab=VRB}
T {as DGSA} 1460 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -200 0 0 {name=MSWA1 W=0.42 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -200 0 0 {name=l333 lab=ENB}
C {lab_pin.sym} 2680 -230 0 0 {name=l334 lab=XA}
C {lab_pin.sym} 2680 -170 0 0 {name=l335 lab=VRA}
C {lab_pin.sym} 2680 -200 0 0 {name=l336 lab=VDDA}
T {standard Vt, minimum size: 0.2 pA off at
ff, 70 C, and near 0.3 Gohm on at ss, 0 C,
far below the return it feeds. The far end
floats with the well in sleep} 2620 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -200 0 0 {name=MSWA2 W=0.42 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -200 0 0 {name=l337 lab=ENB}
C {lab_pin.sym} 2940 -230 0 0 {name=l338 lab=XA}
C {lab_pin.sym} 2940 -170 0 0 {name=l339 lab=VRA}
C {lab_pin.sym} 2940 -200 0 0 {name=l340 lab=VDDA}
T {second finger: twice the
charging current at power-up} 2880 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -200 0 0 {name=MSWB1 W=0.42 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -200 0 0 {name=l341 lab=ENB}
C {lab_pin.sym} 3200 -230 0 0 {name=l342 lab=XB}
C {lab_pin.sym} 3200 -170 0 0 {name=l343 lab=VRB}
C {lab_pin.sym} 3200 -200 0 0 {name=l344 lab=VDDA}
T {matched to MSWA1} 3140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -200 0 0 {name=MSWB2 W=0.42 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -200 0 0 {name=l345 lab=ENB}
C {lab_pin.sym} 3460 -230 0 0 {name=l346 lab=XB}
C {lab_pin.sym} 3460 -170 0 0 {name=l347 lab=VRB}
C {lab_pin.sym} 3460 -200 0 0 {name=l348 lab=VDDA}
T {matched to MSWA2} 3400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 400 0 0 {name=MHA W=12 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 400 0 0 {name=l349 lab=ENB}
C {lab_pin.sym} 2680 370 0 0 {name=l350 lab=VDDA}
C {lab_pin.sym} 2680 430 0 0 {name=l351 lab=HA}
C {lab_pin.sym} 2680 400 0 0 {name=l352 lab=VDDA}
T {header over the pair. MR has its own header MHR
of the same size and current, so both drop 5.5 mV
at ss, 0 C, 0.55 V. With one shared header, MR fed
the pair from MUI in sleep (0.68 nA at ff, 70 C).
W 8 and 10 um left the solver in a false state at
slow_lowrc in the channel ac bench} 2620 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 400 0 0 {name=MHR W=12 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3160 400 0 0 {name=l373 lab=ENB}
C {lab_pin.sym} 3200 370 0 0 {name=l374 lab=VDDA}
C {lab_pin.sym} 3200 430 0 0 {name=l375 lab=HR}
C {lab_pin.sym} 3200 400 0 0 {name=l376 lab=VDDA}
T {header of the reference, matched to MHA. In sleep
RR and MR have no path to the pair, so HR rises
to VDDA and MR stops} 3140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1000 0 0 {name=MZRCL W=4 L=0.15 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 1000 0 0 {name=l353 lab=ENB}
C {lab_pin.sym} 2680 970 0 0 {name=l354 lab=ZREF}
C {lab_pin.sym} 2680 1030 0 0 {name=l355 lab=REF}
C {lab_pin.sym} 2680 1000 0 0 {name=l356 lab=VSS}
T {holds ZREF with z, so the drains of MDMA
and MDMB keep equal levels in both wells
through sleep} 2620 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1600 0 0 {name=MS5 W=24 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1600 0 0 {name=l357 lab=REF}
C {lab_pin.sym} 2300 1570 0 0 {name=l358 lab=VRA}
C {lab_pin.sym} 2300 1630 0 0 {name=l359 lab=TS2}
C {lab_pin.sym} 2300 1600 0 0 {name=l360 lab=VSS}
T {takes three quarters of MT2 on REF
to both sides, so TSEL weighs a
quarter as on the divider} 2240 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 1600 0 0 {name=MS6 W=24 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1600 0 0 {name=l361 lab=REF}
C {lab_pin.sym} 2560 1570 0 0 {name=l362 lab=VRB}
C {lab_pin.sym} 2560 1630 0 0 {name=l363 lab=TS2}
C {lab_pin.sym} 2560 1600 0 0 {name=l364 lab=VSS}
T {matched to MS5} 2500 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 400 0 0 {name=MRB W=32 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 400 0 0 {name=l365 lab=IB}
C {lab_pin.sym} 2940 370 0 0 {name=l366 lab=SR}
C {lab_pin.sym} 2940 430 0 0 {name=l367 lab=IB}
C {lab_pin.sym} 2940 400 0 0 {name=l368 lab=BB}
T {other half of the reference, in BB's well} 2880 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1300 0 0 {name=MSNB W=4 L=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 1300 0 0 {name=l369 lab=IB}
C {lab_pin.sym} 2680 1270 0 0 {name=l370 lab=SN}
C {lab_pin.sym} 2680 1330 0 0 {name=l371 lab=NB}
C {lab_pin.sym} 2680 1300 0 0 {name=l372 lab=BB}
T {other half of MSN's width, in BB's well} 2620 1350 0 0 0.2 0.2 {}
