v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
 ddcc.sch   bulk-driven DDCC with Miller output
---------------------------------------------------------------} -200 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=S}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=REF}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=FB}
C {opin.sym} -200 -360 0 0 {name=p6 lab=OUT}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=ZREF}
C {iopin.sym} -200 -280 0 0 {name=p8 lab=IB}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=EN}
C {ipin.sym} -200 -200 0 0 {name=p10 lab=ENB}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=POR}
T {state divider, G = 4} 160 -590 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=CS1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=S}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=WP}
T {0.5 pF unit, four of s} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l3 lab=S}
C {lab_pin.sym} 460 -470 0 0 {name=l4 lab=WP}
T {0.5 pF unit, four of s} 420 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=CS3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l5 lab=S}
C {lab_pin.sym} 720 -470 0 0 {name=l6 lab=WP}
T {0.5 pF unit, four of s} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -500 0 0 {name=CS4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -530 0 0 {name=l7 lab=S}
C {lab_pin.sym} 980 -470 0 0 {name=l8 lab=WP}
T {0.5 pF unit, four of s} 940 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -500 0 0 {name=CR1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 0 {name=l9 lab=REF}
C {lab_pin.sym} 1240 -470 0 0 {name=l10 lab=WP}
T {one unit of REF} 1200 -450 0 0 0.2 0.2 {}
T {feedback divider} 160 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CO1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=WN}
T {one unit of FB, so
OUT swings 4 x s} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -200 0 0 {name=CR2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 0 {name=l13 lab=REF}
C {lab_pin.sym} 460 -170 0 0 {name=l14 lab=WN}
T {0.5 pF unit of REF} 420 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -200 0 0 {name=CR3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 720 -170 0 0 {name=l16 lab=WN}
T {0.5 pF unit of REF} 680 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -200 0 0 {name=CR4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l17 lab=REF}
C {lab_pin.sym} 980 -170 0 0 {name=l18 lab=WN}
T {0.5 pF unit of REF} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -200 0 0 {name=CR5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -230 0 0 {name=l19 lab=REF}
C {lab_pin.sym} 1240 -170 0 0 {name=l20 lab=WN}
T {0.5 pF unit of REF} 1200 -150 0 0 0.2 0.2 {}
T {well returns} 160 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MQ W=32 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 220 130 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 220 70 0 0 {name=l23 lab=QS}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=VDDA}
T {replica, W/L 64: returns at
1/1500 of its 5 nA} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=MQN W=3.6 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 480 70 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 480 130 0 0 {name=l27 lab=FQ}
C {lab_pin.sym} 480 100 0 0 {name=l28 lab=VSS}
T {W/L 0.9 off DN: 5 nA} 420 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MQP W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l29 lab=POR}
C {lab_pin.sym} 740 70 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 740 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l32 lab=VSS}
T {POR turns the returns
fully on} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MFQ W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 1000 70 0 0 {name=l34 lab=FQ}
C {lab_pin.sym} 1000 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l36 lab=VSS}
T {as MF5} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=MPP1 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 1260 130 0 0 {name=l38 lab=WP}
C {lab_pin.sym} 1260 70 0 0 {name=l39 lab=PP}
C {lab_pin.sym} 1260 100 0 0 {name=l40 lab=WP}
T {lvt pseudo-resistor, two in series,
L = 10 halves the return current at fast,
gate on the replica} 1200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MPP2 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 1520 130 0 0 {name=l42 lab=PP}
C {lab_pin.sym} 1520 70 0 0 {name=l43 lab=RP}
C {lab_pin.sym} 1520 100 0 0 {name=l44 lab=WP}
T {second half} 1460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 100 0 0 {name=MPN1 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 100 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1780 130 0 0 {name=l46 lab=WN}
C {lab_pin.sym} 1780 70 0 0 {name=l47 lab=PN}
C {lab_pin.sym} 1780 100 0 0 {name=l48 lab=WN}
T {matched to MPP1} 1720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 100 0 0 {name=MPN2 W=0.42 L=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 100 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 2040 130 0 0 {name=l50 lab=PN}
C {lab_pin.sym} 2040 70 0 0 {name=l51 lab=RN}
C {lab_pin.sym} 2040 100 0 0 {name=l52 lab=WN}
T {matched to MPP2} 1980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 400 0 0 {name=DP model=model__parasitic__diode_pd2nw area=120 perim=44 spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 200 370 0 0 {name=l54 lab=WP}
T {well to substrate, estimated} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 460 400 0 0 {name=DN model=model__parasitic__diode_pd2nw area=120 perim=44 spiceprefix=X}
C {lab_pin.sym} 460 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 460 370 0 0 {name=l56 lab=WN}
T {as DP} 420 450 0 0 0.2 0.2 {}
T {bulk-driven pair} 160 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 700 0 0 {name=RR L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l57 lab=HD}
C {lab_pin.sym} 200 730 0 0 {name=l58 lab=SR}
C {lab_pin.sym} 180 700 0 0 {name=l59 lab=VSS}
T {about 0.22 Mohm, four times RDN
for a quarter of the current} 160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 700 0 0 {name=MR W=16 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 700 0 0 {name=l60 lab=IB}
C {lab_pin.sym} 480 730 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 480 670 0 0 {name=l62 lab=SR}
C {lab_pin.sym} 480 700 0 0 {name=l63 lab=VDDA}
T {quarter of the pair device:
about 140 nA a side at tt} 420 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 700 0 0 {name=RDN L=7.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 670 0 0 {name=l64 lab=HD}
C {lab_pin.sym} 720 730 0 0 {name=l65 lab=SDN}
C {lab_pin.sym} 700 700 0 0 {name=l66 lab=VSS}
T {light degeneration, gm R near 0.2:
more would raise the mirror's noise
referred to the wells} 680 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 700 0 0 {name=RDP L=7.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 670 0 0 {name=l67 lab=HD}
C {lab_pin.sym} 980 730 0 0 {name=l68 lab=SDP}
C {lab_pin.sym} 960 700 0 0 {name=l69 lab=VSS}
T {matched to RDN} 940 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 700 0 0 {name=MDN W=64 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 700 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1260 730 0 0 {name=l71 lab=DN}
C {lab_pin.sym} 1260 670 0 0 {name=l72 lab=SDN}
C {lab_pin.sym} 1260 700 0 0 {name=l73 lab=WN}
T {W/L 32 for low Vsg at slow,
weak inversion; L = 2 holds the
bulk load on the well near 0.4 pF,
so the dividers lose little} 1200 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 700 0 0 {name=MDP W=64 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 1520 730 0 0 {name=l75 lab=DP}
C {lab_pin.sym} 1520 670 0 0 {name=l76 lab=SDP}
C {lab_pin.sym} 1520 700 0 0 {name=l77 lab=WP}
T {matched to MDN} 1460 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 700 0 0 {name=MHD W=16 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 700 0 0 {name=l206 lab=ENB}
C {lab_pin.sym} 1780 730 0 0 {name=l207 lab=HD}
C {lab_pin.sym} 1780 670 0 0 {name=l208 lab=VDDA}
C {lab_pin.sym} 1780 700 0 0 {name=l209 lab=VDDA}
T {header cuts the pair in sleep: with IB near VDDA
the lvt pair still leaks nA at fast and hot into the
drain clamps. lvt with L = 2 leaks little and drops
about 60 mV at slow; a standard pfet dropped 140 mV
there and starved IB under mismatch} 1720 750 0 0 0.2 0.2 {}
T {first-stage loads} 160 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MN5 W=24 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l78 lab=DN}
C {lab_pin.sym} 220 970 0 0 {name=l79 lab=DN}
C {lab_pin.sym} 220 1030 0 0 {name=l80 lab=F5}
C {lab_pin.sym} 220 1000 0 0 {name=l81 lab=VSS}
T {diode load, L 2 keeps DN's pole
far above the loop crossing} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1000 0 0 {name=MN6 W=24 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1000 0 0 {name=l82 lab=DP}
C {lab_pin.sym} 480 970 0 0 {name=l83 lab=DP}
C {lab_pin.sym} 480 1030 0 0 {name=l84 lab=F6}
C {lab_pin.sym} 480 1000 0 0 {name=l85 lab=VSS}
T {diode load, matched to MN5} 420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MF5 W=16 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 740 970 0 0 {name=l87 lab=F5}
C {lab_pin.sym} 740 1030 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l89 lab=VSS}
T {standard Vt footer cuts
the branch in sleep} 680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MF6 W=16 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1000 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1000 970 0 0 {name=l91 lab=F6}
C {lab_pin.sym} 1000 1030 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1000 1000 0 0 {name=l93 lab=VSS}
T {as MF5} 940 1050 0 0 0.2 0.2 {}
T {output stage} 160 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MN9 W=48 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l94 lab=DN}
C {lab_pin.sym} 220 1270 0 0 {name=l95 lab=VB9}
C {lab_pin.sym} 220 1330 0 0 {name=l96 lab=F9}
C {lab_pin.sym} 220 1300 0 0 {name=l97 lab=VSS}
T {twice MN5: with VB9 near VSS at slow
M9 still gets about 60 nA} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MF9 W=8 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1300 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 480 1270 0 0 {name=l99 lab=F9}
C {lab_pin.sym} 480 1330 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l101 lab=VSS}
T {as MF5} 420 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MB9 W=2 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1300 0 0 {name=l102 lab=VB9}
C {lab_pin.sym} 740 1330 0 0 {name=l103 lab=VB9}
C {lab_pin.sym} 740 1270 0 0 {name=l104 lab=VDDA}
C {lab_pin.sym} 740 1300 0 0 {name=l105 lab=VDDA}
T {diode of the pull-up mirror} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1300 0 0 {name=MU9 W=0.42 L=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1300 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 1000 1330 0 0 {name=l107 lab=VB9}
C {lab_pin.sym} 1000 1270 0 0 {name=l108 lab=VDDA}
C {lab_pin.sym} 1000 1300 0 0 {name=l109 lab=VDDA}
T {parks VB9 at VDDA in sleep
so M9 is off} 940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1300 0 0 {name=M9 W=8 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1300 0 0 {name=l110 lab=VB9}
C {lab_pin.sym} 1260 1330 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 1260 1270 0 0 {name=l112 lab=VDDA}
C {lab_pin.sym} 1260 1300 0 0 {name=l113 lab=VDDA}
T {4 x MB9, about 350 nA at tt; W/L 4
because it leaks 0.9 nA in sleep at fast} 1200 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1300 0 0 {name=M10 W=96 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 lab=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l115 lab=OUT}
C {lab_pin.sym} 1520 1330 0 0 {name=l116 lab=F10}
C {lab_pin.sym} 1520 1300 0 0 {name=l117 lab=VSS}
T {W/L 48 keeps X near 0.3 V
at the pull-up current} 1460 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1300 0 0 {name=MF10 W=16 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1300 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 1780 1270 0 0 {name=l119 lab=F10}
C {lab_pin.sym} 1780 1330 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l121 lab=VSS}
T {as MF5} 1720 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1300 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l122 lab=OUT}
C {lab_pin.sym} 2020 1330 0 0 {name=l123 lab=X}
T {Miller capacitor, 0.8 pF: 10 to 39 kHz
loop crossing at 73 deg or more with 3 pF} 1980 1350 0 0 0.2 0.2 {}
T {well servo} 160 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1900 0 0 {name=MO1 W=40 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=l128 lab=TF}
C {lab_pin.sym} 220 1870 0 0 {name=l129 lab=VRP}
C {lab_pin.sym} 220 1930 0 0 {name=l130 lab=T1}
C {lab_pin.sym} 220 1900 0 0 {name=l131 lab=VSS}
T {quarter of FB against REF. W/L 80 keeps
the tails out of triode at slow, where
the inputs sit near 0.25 V} 160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1900 0 0 {name=MO2 W=40 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1900 0 0 {name=l132 lab=REF}
C {lab_pin.sym} 480 1870 0 0 {name=l133 lab=VRN}
C {lab_pin.sym} 480 1930 0 0 {name=l134 lab=T1}
C {lab_pin.sym} 480 1900 0 0 {name=l135 lab=VSS}
T {matched to MO1} 420 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1900 0 0 {name=MT1 W=4 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1900 0 0 {name=l136 lab=TR}
C {lab_pin.sym} 740 1870 0 0 {name=l137 lab=T1}
C {lab_pin.sym} 740 1930 0 0 {name=l138 lab=FT1}
C {lab_pin.sym} 740 1900 0 0 {name=l139 lab=VSS}
T {5 nA, equal to MT2 so both
pairs saturate at the same OUT} 680 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=MFT1 W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1900 0 0 {name=l140 lab=EN}
C {lab_pin.sym} 1000 1870 0 0 {name=l141 lab=FT1}
C {lab_pin.sym} 1000 1930 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1000 1900 0 0 {name=l143 lab=VSS}
T {as MF5} 940 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1900 0 0 {name=MO3 W=40 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1900 0 0 {name=l144 lab=S}
C {lab_pin.sym} 1260 1870 0 0 {name=l145 lab=VRN}
C {lab_pin.sym} 1260 1930 0 0 {name=l146 lab=T2}
C {lab_pin.sym} 1260 1900 0 0 {name=l147 lab=VSS}
T {s against ZREF} 1200 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1900 0 0 {name=MO4 W=40 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1900 0 0 {name=l148 lab=ZS}
C {lab_pin.sym} 1520 1870 0 0 {name=l149 lab=VRP}
C {lab_pin.sym} 1520 1930 0 0 {name=l150 lab=T2}
C {lab_pin.sym} 1520 1900 0 0 {name=l151 lab=VSS}
T {matched to MO3} 1460 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1900 0 0 {name=MT2 W=4 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 1900 0 0 {name=l152 lab=TR}
C {lab_pin.sym} 1780 1870 0 0 {name=l153 lab=T2}
C {lab_pin.sym} 1780 1930 0 0 {name=l154 lab=FT2}
C {lab_pin.sym} 1780 1900 0 0 {name=l155 lab=VSS}
T {as MT1, gm RL near 0.72} 1720 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1900 0 0 {name=MFT2 W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1900 0 0 {name=l156 lab=EN}
C {lab_pin.sym} 2040 1870 0 0 {name=l157 lab=FT2}
C {lab_pin.sym} 2040 1930 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2040 1900 0 0 {name=l159 lab=VSS}
T {as MF5} 1980 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1900 0 0 {name=MZS W=1 L=0.15 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1900 0 0 {name=l222 lab=PORB}
C {lab_pin.sym} 2300 1870 0 0 {name=l223 lab=ZREF}
C {lab_pin.sym} 2300 1930 0 0 {name=l224 lab=ZS}
C {lab_pin.sym} 2300 1900 0 0 {name=l225 lab=VSS}
T {servo input on ZREF
in mission} 2240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 1900 0 0 {name=MZSP W=1 L=0.15 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1900 0 0 {name=l226 lab=POR}
C {lab_pin.sym} 2560 1870 0 0 {name=l227 lab=S}
C {lab_pin.sym} 2560 1930 0 0 {name=l228 lab=ZS}
C {lab_pin.sym} 2560 1900 0 0 {name=l229 lab=VSS}
T {servo input on S at POR: z is held on REF
there, 10 to 20 mV off ZREF, and the wells
would store that difference as an offset} 2500 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 2200 0 0 {name=RL1 L=1750 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2170 0 0 {name=l160 lab=VDDA}
C {lab_pin.sym} 200 2230 0 0 {name=l161 lab=VRP}
C {lab_pin.sym} 180 2200 0 0 {name=l162 lab=VSS}
T {10 Mohm servo load} 160 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 2200 0 0 {name=RL2 L=1750 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 2170 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 460 2230 0 0 {name=l164 lab=VRN}
C {lab_pin.sym} 440 2200 0 0 {name=l165 lab=VSS}
T {matched to RL1} 420 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 100 0 0 {name=MQS W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l166 lab=POR}
C {lab_pin.sym} 2420 70 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 2420 130 0 0 {name=l168 lab=QS}
C {lab_pin.sym} 2420 100 0 0 {name=l169 lab=VDDA}
T {POR cuts the replica diode, so MQP holds the return gates at VSS} 2360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1300 0 0 {name=MPI W=0.42 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l170 lab=POR}
C {lab_pin.sym} 2720 1270 0 0 {name=l171 lab=VDDA}
C {lab_pin.sym} 2720 1330 0 0 {name=l172 lab=PORB}
C {lab_pin.sym} 2720 1300 0 0 {name=l173 lab=VDDA}
T {local POR inverter} 2660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1300 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 1300 0 0 {name=l174 lab=POR}
C {lab_pin.sym} 2980 1270 0 0 {name=l175 lab=PORB}
C {lab_pin.sym} 2980 1330 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 2980 1300 0 0 {name=l177 lab=VSS}
T {local POR inverter} 2920 1350 0 0 0.2 0.2 {}
T {output stage left running at POR: the servo
then closes through the fully-on returns, so the
wells store the amplifier's own balance point} 3200 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4520 1300 0 0 {name=MXS W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 1300 0 0 {name=l198 lab=ENB}
C {lab_pin.sym} 4540 1270 0 0 {name=l199 lab=X}
C {lab_pin.sym} 4540 1330 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 4540 1300 0 0 {name=l201 lab=VSS}
T {keeps M10 off in sleep, so OUT is not
pulled to VSS when the footers return} 4480 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4780 1300 0 0 {name=MDS W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4760 1300 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} 4800 1270 0 0 {name=l203 lab=DN}
C {lab_pin.sym} 4800 1330 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 4800 1300 0 0 {name=l205 lab=VSS}
T {pulls DN low in sleep, as MDPS on DP:
both sides of the pair wake from the same
level, and MN8 and MN9 stay off} 4740 1350 0 0 0.2 0.2 {}
T {resistor node clamps} 160 2490 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 200 2600 0 0 {name=DGSDP model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 200 2630 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 200 2570 0 0 {name=l211 lab=SDP}
T {minimum n+ diode on each resistor node,
reverse-biased by the node's own level (fA).
It bounds the node near -0.7 V, where the
res_xhigh_po model otherwise let the solver
settle near -1e12 V} 160 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 460 2600 0 0 {name=DGSDN model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 460 2630 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 460 2570 0 0 {name=l213 lab=SDN}
T {as DGSDP} 420 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 2600 0 0 {name=DGSR model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 720 2570 0 0 {name=l215 lab=SR}
T {as DGSDP} 680 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 980 2600 0 0 {name=DGHD model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 980 2630 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 980 2570 0 0 {name=l217 lab=HD}
T {as DGSDP} 940 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1240 2600 0 0 {name=DGVRP model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 1240 2630 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1240 2570 0 0 {name=l219 lab=VRP}
T {as DGSDP} 1200 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1500 2600 0 0 {name=DGVRN model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 1500 2630 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 1500 2570 0 0 {name=l221 lab=VRN}
T {as DGSDP} 1460 2650 0 0 0.2 0.2 {}
T {cross-coupled pair} 160 2890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2980 0 0 {name=MCN W=12 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 2980 0 0 {name=l301 lab=DP}
C {lab_pin.sym} 220 2950 0 0 {name=l302 lab=DN}
C {lab_pin.sym} 220 3010 0 0 {name=l303 lab=F5}
C {lab_pin.sym} 220 2980 0 0 {name=l304 lab=VSS}
T {alpha = 0.5 of the diode: the positive
loop gain stays near 0.5} 160 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 2980 0 0 {name=MCP W=12 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2980 0 0 {name=l305 lab=DN}
C {lab_pin.sym} 480 2950 0 0 {name=l306 lab=DP}
C {lab_pin.sym} 480 3010 0 0 {name=l307 lab=F6}
C {lab_pin.sym} 480 2980 0 0 {name=l308 lab=VSS}
T {matched to MCN} 420 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2980 0 0 {name=MDPS W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2980 0 0 {name=l309 lab=ENB}
C {lab_pin.sym} 740 2950 0 0 {name=l310 lab=DP}
C {lab_pin.sym} 740 3010 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 740 2980 0 0 {name=l312 lab=VSS}
T {as MDS on the DP side} 680 3030 0 0 0.2 0.2 {}
T {single-ended conversion} 160 3190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3280 0 0 {name=MN7 W=24 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 3280 0 0 {name=l313 lab=DP}
C {lab_pin.sym} 220 3250 0 0 {name=l314 lab=Y}
C {lab_pin.sym} 220 3310 0 0 {name=l315 lab=F7}
C {lab_pin.sym} 220 3280 0 0 {name=l316 lab=VSS}
T {half a DP diode, L 4
for little DIBL against MN8} 160 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3280 0 0 {name=MF7 W=4 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3280 0 0 {name=l317 lab=EN}
C {lab_pin.sym} 480 3250 0 0 {name=l318 lab=F7}
C {lab_pin.sym} 480 3310 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 480 3280 0 0 {name=l320 lab=VSS}
T {as MF5} 420 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3280 0 0 {name=MP7 W=128 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 3280 0 0 {name=l321 lab=Y}
C {lab_pin.sym} 740 3250 0 0 {name=l322 lab=HD}
C {lab_pin.sym} 740 3310 0 0 {name=l323 lab=Y}
C {lab_pin.sym} 740 3280 0 0 {name=l324 lab=HD}
T {L 4 so that Y and X, far apart at
slow and fast, unbalance the mirror less.
On HD with its own well: MHD cuts it
in sleep, and it has no body bias at slow} 680 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 3280 0 0 {name=MP8 W=128 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 3280 0 0 {name=l325 lab=Y}
C {lab_pin.sym} 1000 3250 0 0 {name=l326 lab=HD}
C {lab_pin.sym} 1000 3310 0 0 {name=l327 lab=X}
C {lab_pin.sym} 1000 3280 0 0 {name=l328 lab=HD}
T {matched to MP7} 940 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 3280 0 0 {name=MN8 W=24 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3280 0 0 {name=l329 lab=DN}
C {lab_pin.sym} 1260 3250 0 0 {name=l330 lab=X}
C {lab_pin.sym} 1260 3310 0 0 {name=l331 lab=F8}
C {lab_pin.sym} 1260 3280 0 0 {name=l332 lab=VSS}
T {half a DN diode, matched to MN7} 1200 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3280 0 0 {name=MF8 W=4 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3280 0 0 {name=l333 lab=EN}
C {lab_pin.sym} 1520 3250 0 0 {name=l334 lab=F8}
C {lab_pin.sym} 1520 3310 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1520 3280 0 0 {name=l336 lab=VSS}
T {as MF5} 1460 3330 0 0 0.2 0.2 {}
T {servo tail reference} 160 3790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3880 0 0 {name=MRC W=4 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 3880 0 0 {name=l337 lab=IB}
C {lab_pin.sym} 220 3850 0 0 {name=l338 lab=SRC}
C {lab_pin.sym} 220 3910 0 0 {name=l339 lab=TR}
C {lab_pin.sym} 220 3880 0 0 {name=l340 lab=VDDA}
T {quarter copy of MR, so the servo
tails do not follow the wells} 160 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 3880 0 0 {name=RRC L=120 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 3850 0 0 {name=l341 lab=HD}
C {lab_pin.sym} 460 3910 0 0 {name=l342 lab=SRC}
C {lab_pin.sym} 440 3880 0 0 {name=l343 lab=VSS}
T {four times RR} 420 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3880 0 0 {name=MTD W=6 L=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 3880 0 0 {name=l344 lab=TR}
C {lab_pin.sym} 740 3850 0 0 {name=l345 lab=TR}
C {lab_pin.sym} 740 3910 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 740 3880 0 0 {name=l347 lab=VSS}
T {tail diode, 7.5 nA at tt} 680 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 980 3880 0 0 {name=DGSRC model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 980 3910 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 980 3850 0 0 {name=l349 lab=SRC}
T {as DGSDP} 940 3930 0 0 0.2 0.2 {}
T {servo tap of FB} 160 3490 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 3580 0 0 {name=RF1 L=2625 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3550 0 0 {name=l350 lab=FB}
C {lab_pin.sym} 200 3610 0 0 {name=l351 lab=TF}
C {lab_pin.sym} 180 3580 0 0 {name=l352 lab=VSS}
T {three units: TF takes a quarter
of FB - REF} 160 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 3580 0 0 {name=RF2 L=875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 3550 0 0 {name=l353 lab=TF}
C {lab_pin.sym} 460 3610 0 0 {name=l354 lab=REF}
C {lab_pin.sym} 440 3580 0 0 {name=l355 lab=VSS}
T {one unit, 5 Mohm} 420 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 3580 0 0 {name=DGTF model=diode_pw2nd_05v5 area=0.25 perim=2 spiceprefix=X}
C {lab_pin.sym} 720 3610 0 0 {name=l356 lab=VSS}
C {lab_pin.sym} 720 3550 0 0 {name=l357 lab=TF}
T {as DGSDP} 680 3630 0 0 0.2 0.2 {}
T {far ends of the returns, open in sleep} 160 4190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4300 0 0 {name=MTGP W=1.68 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4300 0 0 {name=lw1 lab=ENB}
C {lab_pin.sym} 220 4270 0 0 {name=lw2 lab=VRP}
C {lab_pin.sym} 220 4330 0 0 {name=lw3 lab=RP}
C {lab_pin.sym} 220 4300 0 0 {name=lw4 lab=VDDA}
T {standard threshold, 0.2 pA off in sleep} 140 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 4300 0 0 {name=MTNP W=0.42 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 4300 0 0 {name=lw5 lab=EN}
C {lab_pin.sym} 480 4270 0 0 {name=lw6 lab=RP}
C {lab_pin.sym} 480 4330 0 0 {name=lw7 lab=VRP}
C {lab_pin.sym} 480 4300 0 0 {name=lw8 lab=VSS}
T {passes the servo's low levels} 400 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 4300 0 0 {name=MRP W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 4300 0 0 {name=lw9 lab=GR}
C {lab_pin.sym} 740 4270 0 0 {name=lw10 lab=VRP}
C {lab_pin.sym} 740 4330 0 0 {name=lw11 lab=RP}
C {lab_pin.sym} 740 4300 0 0 {name=lw12 lab=VDDA}
T {reset path, wide so RP keeps up with VRP at slow} 660 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 4300 0 0 {name=MTGN W=1.68 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4300 0 0 {name=lw13 lab=ENB}
C {lab_pin.sym} 1000 4270 0 0 {name=lw14 lab=VRN}
C {lab_pin.sym} 1000 4330 0 0 {name=lw15 lab=RN}
C {lab_pin.sym} 1000 4300 0 0 {name=lw16 lab=VDDA}
T {standard threshold, 0.2 pA off in sleep} 920 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 4300 0 0 {name=MTNN W=0.42 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4300 0 0 {name=lw17 lab=EN}
C {lab_pin.sym} 1260 4270 0 0 {name=lw18 lab=RN}
C {lab_pin.sym} 1260 4330 0 0 {name=lw19 lab=VRN}
C {lab_pin.sym} 1260 4300 0 0 {name=lw20 lab=VSS}
T {passes the servo's low levels} 1180 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4300 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 4300 0 0 {name=lw21 lab=GR}
C {lab_pin.sym} 1520 4270 0 0 {name=lw22 lab=VRN}
C {lab_pin.sym} 1520 4330 0 0 {name=lw23 lab=RN}
C {lab_pin.sym} 1520 4300 0 0 {name=lw24 lab=VDDA}
T {reset path, wide so RN keeps up with VRN at slow} 1440 4350 0 0 0.2 0.2 {}
T {reset gate drive, lifted in sleep} 160 4590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4700 0 0 {name=MGRP W=0.42 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 4700 0 0 {name=lw25 lab=POR}
C {lab_pin.sym} 220 4670 0 0 {name=lw26 lab=BST}
C {lab_pin.sym} 220 4730 0 0 {name=lw27 lab=GR}
C {lab_pin.sym} 220 4700 0 0 {name=lw28 lab=BST}
T {lvt, so GR follows BST at slow} 140 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4700 0 0 {name=MGRN W=0.42 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4700 0 0 {name=lw29 lab=POR}
C {lab_pin.sym} 480 4670 0 0 {name=lw30 lab=GR}
C {lab_pin.sym} 480 4730 0 0 {name=lw31 lab=VSS}
C {lab_pin.sym} 480 4700 0 0 {name=lw32 lab=VSS}
T {L 2 for its leakage from the lifted GR} 400 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 4700 0 0 {name=MHBP W=0.42 L=0.35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 4700 0 0 {name=lw33 lab=EN}
C {lab_pin.sym} 740 4670 0 0 {name=lw34 lab=BST}
C {lab_pin.sym} 740 4730 0 0 {name=lw35 lab=HB}
C {lab_pin.sym} 740 4700 0 0 {name=lw36 lab=BST}
T {standard threshold, little drain on BST} 660 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 4700 0 0 {name=MHBN W=0.42 L=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4700 0 0 {name=lw37 lab=EN}
C {lab_pin.sym} 1000 4670 0 0 {name=lw38 lab=HB}
C {lab_pin.sym} 1000 4730 0 0 {name=lw39 lab=VSS}
C {lab_pin.sym} 1000 4700 0 0 {name=lw40 lab=VSS}
T {L 2 for its leakage from the lifted HB} 920 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 4700 0 0 {name=MBPRE W=1 L=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4700 0 0 {name=lw41 lab=HB}
C {lab_pin.sym} 1260 4670 0 0 {name=lw42 lab=VDDA}
C {lab_pin.sym} 1260 4730 0 0 {name=lw43 lab=BST}
C {lab_pin.sym} 1260 4700 0 0 {name=lw44 lab=BST}
T {standard threshold, off once BST is lifted} 1180 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4700 0 0 {name=CBST model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 4670 0 0 {name=lw45 lab=BST}
C {lab_pin.sym} 1500 4730 0 0 {name=lw46 lab=ENB}
T {about 0.4 pF, lifts BST by most of ENB's step} 1440 4750 0 0 0.2 0.2 {}
