v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
 cmp.sch   self-test comparator on VDDA
---------------------------------------------------------------} -200 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=TEST}
C {iopin.sym} -200 -240 0 0 {name=p6 lab=IB}
C {opin.sym} -200 -200 0 0 {name=p7 lab=CMPO}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=TAPRST}
T {bias} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {wide, so IB stays within 0.4 V of VDDA at ss, 0 C} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
T {two units of M1, 50 nA; the lag at the crossing falls with current} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSSI}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {L = 2 um for mirror accuracy} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSSI}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {tail, 50 nA} 560 50 0 0 0.2 0.2 {}
T {first stage} -40 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {W/L 80, so the tail current at ss, 0 C moves less with the common-mode step; L = 1 um passes as much as 2 um at half the gate on TAP} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M6 W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 220 270 0 0 {name=l22 lab=X}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=VSS}
T {matched to M5} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M7 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=D1}
C {lab_pin.sym} 420 330 0 0 {name=l26 lab=X}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VDDA}
T {load, W/L 20, so D1 sits higher and M5 keeps more drain voltage at ss, 0 C} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M8 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=D1}
C {lab_pin.sym} 620 330 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VDDA}
T {load diode on the INP side} 560 350 0 0 0.2 0.2 {}
T {second stage and output} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M9 W=10 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=Z}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VDDA}
T {gate on Z, which stores its own trip level against X; small gate, because Z loads X through C1} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M10 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 220 570 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 220 630 0 0 {name=l39 lab=VSSI}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=VSS}
T {50 nA sink} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 420 630 0 0 {name=l42 lab=CMPO}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=VDDI}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=VDDA}
T {strong, so CMPO rises while M10 is still saturated; fed from VDDI, which M20 cuts in sleep} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 620 570 0 0 {name=l46 lab=CMPO}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=VSS}
T {output inverter, CMPO high when INP > INN} 560 650 0 0 0.2 0.2 {}
T {power-down} -40 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=TEST}
C {lab_pin.sym} 20 870 0 0 {name=l50 lab=VSSI}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
T {footer, standard Vt, gate on the VDDT level} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l53 lab=TEST}
C {lab_pin.sym} 220 930 0 0 {name=l54 lab=X}
C {lab_pin.sym} 220 870 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 220 900 0 0 {name=l56 lab=VDDA}
T {X to VDDA out of test; TEST at VDDT turns it hard off} 160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l57 lab=TEST}
C {lab_pin.sym} 420 930 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 420 870 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=VDDA}
T {Y to VDDA out of test, so M9 has no Vds and CMPO is low} 360 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l79 lab=TEST}
C {lab_pin.sym} 620 870 0 0 {name=l80 lab=VDDA}
C {lab_pin.sym} 620 930 0 0 {name=l81 lab=VDDI}
C {lab_pin.sym} 620 900 0 0 {name=l82 lab=VSS}
T {header for M11, standard Vt, gate on the VDDT level} 560 950 0 0 0.2 0.2 {}
T {offset storage} -40 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l61 lab=TAPRST}
C {lab_pin.sym} 20 1170 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=AZ}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=VSS}
T {closes X onto INN while TAPRST is high, so TAP stores OUT plus the offset; short, so its charge moves TAP less at release} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l65 lab=TAPRST}
C {lab_pin.sym} 220 1170 0 0 {name=l66 lab=AZ}
C {lab_pin.sym} 220 1230 0 0 {name=l67 lab=X}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=VSS}
T {second half of the T switch, short like M16; X swings to the rails while counting} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l69 lab=TAPRST}
C {lab_pin.sym} 420 1230 0 0 {name=l70 lab=AZ}
C {lab_pin.sym} 420 1170 0 0 {name=l71 lab=INP}
C {lab_pin.sym} 420 1200 0 0 {name=l72 lab=VDDA}
T {holds AZ on OUT once released, so M16 leaks with no Vds and Vgs near -0.3 V} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C1 model=cap_mim_m3_1 W=22.1 L=22.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l73 lab=Z}
C {lab_pin.sym} 0 1430 0 0 {name=l74 lab=X}
T {1 pF from X to Z, top plate on Z} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l75 lab=TAPRST}
C {lab_pin.sym} 220 1370 0 0 {name=l76 lab=Y}
C {lab_pin.sym} 220 1430 0 0 {name=l77 lab=Z}
C {lab_pin.sym} 220 1400 0 0 {name=l78 lab=VSS}
T {M9 as a diode while TAPRST is high, so C1 stores the second stage's trip at X's level} 160 1460 0 0 0.2 0.2 {}
