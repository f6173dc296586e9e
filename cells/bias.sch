v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
 bias.sch   ISET mirrors, sleep gating, reset and wake timer
---------------------------------------------------------------} -600 -640 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ISET}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=SLEEP}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=TEST}
C {iopin.sym} -600 -240 0 0 {name=p6 lab=IBTA}
C {iopin.sym} -600 -200 0 0 {name=p7 lab=IBDD}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=IBCMP}
C {opin.sym} -600 -120 0 0 {name=p9 lab=EN}
C {opin.sym} -600 -80 0 0 {name=p10 lab=ENB}
C {opin.sym} -600 -40 0 0 {name=p11 lab=POR}
C {opin.sym} -600 0 0 0 {name=p12 lab=HOLD}
C {opin.sym} -600 40 0 0 {name=p13 lab=PRE}
T {reference} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ISET}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ISET}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {8 units of 8/8; L = 8 because shorter lvt mirrors drift 10 to 25 % over the corners} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=M2 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=ISET}
C {lab_pin.sym} 180 30 0 0 {name=l6 lab=ISET}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M3 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=ISET}
C {lab_pin.sym} 340 30 0 0 {name=l10 lab=ISET}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M4 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l13 lab=ISET}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=ISET}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M5 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=ISET}
C {lab_pin.sym} 660 30 0 0 {name=l18 lab=ISET}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=ISET}
C {lab_pin.sym} 820 30 0 0 {name=l22 lab=ISET}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M7 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=ISET}
C {lab_pin.sym} 980 30 0 0 {name=l26 lab=ISET}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M8 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l29 lab=ISET}
C {lab_pin.sym} 1140 30 0 0 {name=l30 lab=ISET}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M9 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l33 lab=ISET}
C {lab_pin.sym} 1420 30 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDDA}
T {2 units, 12.5 nA into the nfet diode for a quick restart} 1440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M10 W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l37 lab=ISET}
C {lab_pin.sym} 1580 30 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1580 -30 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1820 30 0 0 {name=l42 lab=ISET}
C {lab_pin.sym} 1820 -30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l44 lab=VDDA}
T {holds ISET at VDDA in sleep, so M9 and M10 are off} 1840 20 0 0 0.2 0.2 {}
T {nfet mirror} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M12 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 20 290 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 20 350 0 0 {name=l47 lab=NS}
C {lab_pin.sym} 20 320 0 0 {name=l48 lab=VSS}
T {diode, 2 units of 2/8; L = 8 holds the ratio within 10 % from 0.15 to 0.6 V at the outputs, W = 2 keeps NB light for the restart} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 320 0 0 {name=M13 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 320 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 180 290 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 180 350 0 0 {name=l51 lab=NS}
C {lab_pin.sym} 180 320 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 320 0 0 {name=M14 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 340 290 0 0 {name=l54 lab=IBTA}
C {lab_pin.sym} 340 350 0 0 {name=l55 lab=NS}
C {lab_pin.sym} 340 320 0 0 {name=l56 lab=VSS}
T {IBTA, 4 units, 25 nA} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=M15 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 320 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 500 290 0 0 {name=l58 lab=IBTA}
C {lab_pin.sym} 500 350 0 0 {name=l59 lab=NS}
C {lab_pin.sym} 500 320 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 320 0 0 {name=M16 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 660 290 0 0 {name=l62 lab=IBTA}
C {lab_pin.sym} 660 350 0 0 {name=l63 lab=NS}
C {lab_pin.sym} 660 320 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=M17 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 320 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 820 290 0 0 {name=l66 lab=IBTA}
C {lab_pin.sym} 820 350 0 0 {name=l67 lab=NS}
C {lab_pin.sym} 820 320 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=M18 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 320 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 980 290 0 0 {name=l70 lab=IBDD}
C {lab_pin.sym} 980 350 0 0 {name=l71 lab=NS}
C {lab_pin.sym} 980 320 0 0 {name=l72 lab=VSS}
T {IBDD, 4 units, 25 nA} 1000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 320 0 0 {name=M19 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 1140 290 0 0 {name=l74 lab=IBDD}
C {lab_pin.sym} 1140 350 0 0 {name=l75 lab=NS}
C {lab_pin.sym} 1140 320 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 320 0 0 {name=M20 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 320 0 0 {name=l77 lab=NB}
C {lab_pin.sym} 1300 290 0 0 {name=l78 lab=IBDD}
C {lab_pin.sym} 1300 350 0 0 {name=l79 lab=NS}
C {lab_pin.sym} 1300 320 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 320 0 0 {name=M21 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 1460 290 0 0 {name=l82 lab=IBDD}
C {lab_pin.sym} 1460 350 0 0 {name=l83 lab=NS}
C {lab_pin.sym} 1460 320 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 320 0 0 {name=M22 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 320 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 1620 290 0 0 {name=l86 lab=IBCMP}
C {lab_pin.sym} 1620 350 0 0 {name=l87 lab=NT}
C {lab_pin.sym} 1620 320 0 0 {name=l88 lab=VSS}
T {IBCMP, 4 units, 25 nA in test} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 320 0 0 {name=M23 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 320 0 0 {name=l89 lab=NB}
C {lab_pin.sym} 1780 290 0 0 {name=l90 lab=IBCMP}
C {lab_pin.sym} 1780 350 0 0 {name=l91 lab=NT}
C {lab_pin.sym} 1780 320 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 320 0 0 {name=M24 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 320 0 0 {name=l93 lab=NB}
C {lab_pin.sym} 1940 290 0 0 {name=l94 lab=IBCMP}
C {lab_pin.sym} 1940 350 0 0 {name=l95 lab=NT}
C {lab_pin.sym} 1940 320 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 320 0 0 {name=M25 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 320 0 0 {name=l97 lab=NB}
C {lab_pin.sym} 2100 290 0 0 {name=l98 lab=IBCMP}
C {lab_pin.sym} 2100 350 0 0 {name=l99 lab=NT}
C {lab_pin.sym} 2100 320 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 320 0 0 {name=M26 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 320 0 0 {name=l101 lab=NB}
C {lab_pin.sym} 2260 290 0 0 {name=l102 lab=WT}
C {lab_pin.sym} 2260 350 0 0 {name=l103 lab=NS}
C {lab_pin.sym} 2260 320 0 0 {name=l104 lab=VSS}
T {wake ramp, one unit} 2280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 320 0 0 {name=M27 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 320 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 2420 290 0 0 {name=l106 lab=CP}
C {lab_pin.sym} 2420 350 0 0 {name=l107 lab=NR}
C {lab_pin.sym} 2420 320 0 0 {name=l108 lab=VSS}
T {reset ramp, one unit} 2440 340 0 0 0.2 0.2 {}
T {sleep switches} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M28 W=5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l110 lab=NS}
C {lab_pin.sym} 20 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l112 lab=VSS}
T {shared footer, W/L 10 for a few mV at ss, 0.55 V; the diode shares it, so its drop cancels} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l113 lab=TEST}
C {lab_pin.sym} 420 570 0 0 {name=l114 lab=NT}
C {lab_pin.sym} 420 630 0 0 {name=l115 lab=NS}
C {lab_pin.sym} 420 600 0 0 {name=l116 lab=VSS}
T {comparator branch, gate on VDDT} 440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 820 570 0 0 {name=l118 lab=NR}
C {lab_pin.sym} 820 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l120 lab=VSS}
T {own footer, so CP cannot charge from NS in sleep} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M31 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l121 lab=NBC}
C {lab_pin.sym} 1220 570 0 0 {name=l122 lab=NB}
C {lab_pin.sym} 1220 630 0 0 {name=l123 lab=NS}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=VSS}
T {Ties NB to NS in sleep, so the leakage of M9 and M10 meets the footer. Released a few us after the footer turns on, so NB restarts from 0 and the outputs do not overshoot.} 1240 620 0 0 0.2 0.2 {}
T {timers} 1800 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 320 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l125 lab=WT}
C {lab_pin.sym} 1800 350 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 320 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 290 0 0 {name=l127 lab=WT}
C {lab_pin.sym} 1960 350 0 0 {name=l128 lab=VSS}
T {2.2 pF, about 100 us at 6.25 nA over VDDA / 2} 1980 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 320 0 0 {name=C3 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 290 0 0 {name=l129 lab=CP}
C {lab_pin.sym} 2200 350 0 0 {name=l130 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 320 0 0 {name=C4 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 2360 290 0 0 {name=l131 lab=CP}
C {lab_pin.sym} 2360 350 0 0 {name=l132 lab=VDDA}
T {Reset width with M27, 36 x 36 um and 42 x 42 um: about 280 us at tt and 440 us at slow, long enough for the
well returns, the C1 precharge and the DDCC servo to settle. CP is tied to VDDA, so it rises with the supply and stays low through sleep.} 2380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M32 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 1820 630 0 0 {name=l134 lab=WT}
C {lab_pin.sym} 1820 570 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 1820 600 0 0 {name=l136 lab=VDDA}
T {rearms the wake timer in sleep; long, because its leakage subtracts from the ramp} 1840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M33 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l137 lab=WD}
C {lab_pin.sym} 2020 570 0 0 {name=l138 lab=WT}
C {lab_pin.sym} 2020 630 0 0 {name=l139 lab=NS}
C {lab_pin.sym} 2020 600 0 0 {name=l140 lab=VSS}
T {Positive feedback once WD starts to rise, so HOLD does not wait on a slow trip. Its source is on NS, so it cannot fight M32 in sleep.} 2040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=M34 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l141 lab=PY}
C {lab_pin.sym} 2420 570 0 0 {name=l142 lab=CP}
C {lab_pin.sym} 2420 630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l144 lab=VSS}
T {same for the reset, and holds CP low through sleep} 2440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l145 lab=POR}
C {lab_pin.sym} 2220 570 0 0 {name=l146 lab=WT}
C {lab_pin.sym} 2220 630 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l148 lab=VSS}
T {discharges WT during reset, so HOLD stays high once POR falls} 2240 620 0 0 0.2 0.2 {}
T {logic} 0 760 0 0 0.3 0.3 {}
T {Logic nfets are lvt for speed at ss, 0 C, 0.55 V. Those that are off in sleep leak only a few pA.} 0 830 0 0 0.2 0.2 {}
T {Pull-ups that are off in sleep are 0.42/8 (0.42/4 on EN, for its load), because an off lvt pfet leaks about 1 nA per square at ff, 70 C. Other gates are minimum size.} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M36 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l149 lab=SLEEP}
C {lab_pin.sym} 20 930 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 20 870 0 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 20 900 0 0 {name=l152 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M37 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l153 lab=SLEEP}
C {lab_pin.sym} 20 1070 0 0 {name=l154 lab=EN}
C {lab_pin.sym} 20 1130 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=M38 W=0.84 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l157 lab=EN}
C {lab_pin.sym} 220 930 0 0 {name=l158 lab=ENB}
C {lab_pin.sym} 220 870 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 220 900 0 0 {name=l160 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=M39 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l161 lab=EN}
C {lab_pin.sym} 220 1070 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} 220 1130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M40 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l165 lab=CP}
C {lab_pin.sym} 420 930 0 0 {name=l166 lab=PY}
C {lab_pin.sym} 420 870 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 420 900 0 0 {name=l168 lab=VDDA}
T {lvt pair, so the trip stays within 50 mV of VDDA / 2 at every corner} 440 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=M41 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l169 lab=CP}
C {lab_pin.sym} 420 1070 0 0 {name=l170 lab=PY}
C {lab_pin.sym} 420 1130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=M42 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l173 lab=PY}
C {lab_pin.sym} 620 930 0 0 {name=l174 lab=POR}
C {lab_pin.sym} 620 870 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 620 900 0 0 {name=l176 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=M43 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l177 lab=PY}
C {lab_pin.sym} 620 1070 0 0 {name=l178 lab=POR}
C {lab_pin.sym} 620 1130 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=M44 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l181 lab=SLEEP}
C {lab_pin.sym} 820 780 0 0 {name=l182 lab=VT}
C {lab_pin.sym} 820 720 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 820 750 0 0 {name=l184 lab=VDDA}
T {Supply of the WT trip stage, off in sleep. It caps the leakage of the wide M45 to its own 40 pA.} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M45 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l185 lab=WT}
C {lab_pin.sym} 820 930 0 0 {name=l186 lab=WD}
C {lab_pin.sym} 820 870 0 0 {name=l187 lab=VT}
C {lab_pin.sym} 820 900 0 0 {name=l188 lab=VDDA}
T {wide lvt trip stage, so WD slews in a few us at ss, 0 C} 840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=M46 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l189 lab=WT}
C {lab_pin.sym} 820 1070 0 0 {name=l190 lab=WD}
C {lab_pin.sym} 820 1130 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l192 lab=VSS}
T {half of M45, for a trip near VDDA / 2} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=M47 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l193 lab=WD}
C {lab_pin.sym} 1020 930 0 0 {name=l194 lab=WDB}
C {lab_pin.sym} 1020 870 0 0 {name=l195 lab=VDDA}
C {lab_pin.sym} 1020 900 0 0 {name=l196 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=M48 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=l197 lab=WD}
C {lab_pin.sym} 1020 1070 0 0 {name=l198 lab=WDB}
C {lab_pin.sym} 1020 1130 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M49 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l201 lab=HOLDB}
C {lab_pin.sym} 1220 930 0 0 {name=l202 lab=HOLD}
C {lab_pin.sym} 1220 870 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 1220 900 0 0 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=M50 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l205 lab=HOLDB}
C {lab_pin.sym} 1220 1070 0 0 {name=l206 lab=HOLD}
C {lab_pin.sym} 1220 1130 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=M51 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l209 lab=PREB}
C {lab_pin.sym} 1420 930 0 0 {name=l210 lab=PRE}
C {lab_pin.sym} 1420 870 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 1420 900 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=M52 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 0 {name=l213 lab=PREB}
C {lab_pin.sym} 1420 1070 0 0 {name=l214 lab=PRE}
C {lab_pin.sym} 1420 1130 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1420 1100 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=M53 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l217 lab=EN}
C {lab_pin.sym} 1620 930 0 0 {name=l218 lab=NBC}
C {lab_pin.sym} 1620 870 0 0 {name=l219 lab=VDDA}
C {lab_pin.sym} 1620 900 0 0 {name=l220 lab=VDDA}
T {NB clamp release, delayed by the long pull-down and C5} 1640 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1100 0 0 {name=M54 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=l221 lab=EN}
C {lab_pin.sym} 1620 1070 0 0 {name=l222 lab=NBC}
C {lab_pin.sym} 1620 1130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=C5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l225 lab=NBC}
C {lab_pin.sym} 1800 1130 0 0 {name=l226 lab=VSS}
T {HOLD = EN and (WD or POR)} 0 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M55 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=EN}
C {lab_pin.sym} 20 1430 0 0 {name=l228 lab=HOLDB}
C {lab_pin.sym} 20 1370 0 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=l230 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=M56 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l231 lab=WD}
C {lab_pin.sym} 220 1430 0 0 {name=l232 lab=H2}
C {lab_pin.sym} 220 1370 0 0 {name=l233 lab=VDDA}
C {lab_pin.sym} 220 1400 0 0 {name=l234 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1550 0 0 {name=M57 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1550 0 0 {name=l235 lab=POR}
C {lab_pin.sym} 220 1580 0 0 {name=l236 lab=HOLDB}
C {lab_pin.sym} 220 1520 0 0 {name=l237 lab=H2}
C {lab_pin.sym} 220 1550 0 0 {name=l238 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1750 0 0 {name=M58 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l239 lab=EN}
C {lab_pin.sym} 20 1720 0 0 {name=l240 lab=HOLDB}
C {lab_pin.sym} 20 1780 0 0 {name=l241 lab=H1}
C {lab_pin.sym} 20 1750 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M59 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l243 lab=WD}
C {lab_pin.sym} 20 1870 0 0 {name=l244 lab=H1}
C {lab_pin.sym} 20 1930 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1900 0 0 {name=M60 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=l247 lab=POR}
C {lab_pin.sym} 220 1870 0 0 {name=l248 lab=H1}
C {lab_pin.sym} 220 1930 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 220 1900 0 0 {name=l250 lab=VSS}
T {PRE = POR or (EN and not WD)} 600 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=M61 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l251 lab=POR}
C {lab_pin.sym} 620 1430 0 0 {name=l252 lab=P2}
C {lab_pin.sym} 620 1370 0 0 {name=l253 lab=VDDA}
C {lab_pin.sym} 620 1400 0 0 {name=l254 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1550 0 0 {name=M62 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1550 0 0 {name=l255 lab=EN}
C {lab_pin.sym} 620 1580 0 0 {name=l256 lab=PREB}
C {lab_pin.sym} 620 1520 0 0 {name=l257 lab=P2}
C {lab_pin.sym} 620 1550 0 0 {name=l258 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1550 0 0 {name=M63 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1550 0 0 {name=l259 lab=WDB}
C {lab_pin.sym} 820 1580 0 0 {name=l260 lab=PREB}
C {lab_pin.sym} 820 1520 0 0 {name=l261 lab=P2}
C {lab_pin.sym} 820 1550 0 0 {name=l262 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1750 0 0 {name=M64 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1750 0 0 {name=l263 lab=POR}
C {lab_pin.sym} 820 1720 0 0 {name=l264 lab=PREB}
C {lab_pin.sym} 820 1780 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 820 1750 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1750 0 0 {name=M65 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=l267 lab=EN}
C {lab_pin.sym} 620 1720 0 0 {name=l268 lab=PREB}
C {lab_pin.sym} 620 1780 0 0 {name=l269 lab=P1}
C {lab_pin.sym} 620 1750 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1900 0 0 {name=M66 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l271 lab=WDB}
C {lab_pin.sym} 620 1870 0 0 {name=l272 lab=P1}
C {lab_pin.sym} 620 1930 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 620 1900 0 0 {name=l274 lab=VSS}
