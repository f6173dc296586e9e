v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
 tap.sch   step divider for the crossing level
---------------------------------------------------------------} -200 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=TSEL}
C {opin.sym} -200 -280 0 0 {name=p7 lab=TAP}
T {divider} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TAP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=TSEL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CA2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=TAP}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=TSEL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CA3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=TAP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=TSEL}
T {Ca, 3 units of 14 x 14 um (0.4 pF each), top plate on TAP} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CB1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=TAP}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CB2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l27 lab=TAP}
C {lab_pin.sym} 100 230 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CB3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l29 lab=TAP}
C {lab_pin.sym} 200 230 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CB4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l31 lab=TAP}
C {lab_pin.sym} 300 230 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CB5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l33 lab=TAP}
C {lab_pin.sym} 400 230 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CB6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l35 lab=TAP}
C {lab_pin.sym} 500 230 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CB7 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l37 lab=TAP}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CB8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l39 lab=TAP}
C {lab_pin.sym} 700 230 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CB9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l41 lab=TAP}
C {lab_pin.sym} 800 230 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CB10 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l120 lab=TAP}
C {lab_pin.sym} 900 230 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CB11 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l122 lab=TAP}
C {lab_pin.sym} 1000 230 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CB12 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l124 lab=TAP}
C {lab_pin.sym} 1100 230 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CB13 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l126 lab=TAP}
C {lab_pin.sym} 1200 230 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CB14 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l128 lab=TAP}
C {lab_pin.sym} 1300 230 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CB15 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l130 lab=TAP}
C {lab_pin.sym} 1400 230 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CB16 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l132 lab=TAP}
C {lab_pin.sym} 1500 230 0 0 {name=l133 lab=VSS}
T {Cb, 16 units} -40 260 0 0 0.2 0.2 {}
T {TAP rises 3/19 of the TSEL step, a quarter of 1 - 1/e less about 1 % for the comparator
input. TSEL weighs a quarter on the transconductor, so OUT steps a quarter of TSEL and
the comparator fires at 1 - 1/e of OUT's own step.} -40 300 0 0 0.2 0.2 {}
