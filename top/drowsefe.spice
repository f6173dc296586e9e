* ==========================================================================
* drowsefe.spice
* drowsefe channel top level
* ==========================================================================

.subckt drowsefe VDDA VDDT VSS IN REF OUT ISET SLEEP TSTEP TEST SELSTEP TAPRST CMPT

* ---------------------------------------------------------------- bias and modes

XBIAS  VDDA VSS ISET SLEEP TEST ibta ibdd ibcmp en enb por hold pre  bias

* ---------------------------------------------------------------- filter

XMUX   VDDA VDDT VSS REF TSTEP SELSTEP tsel  step_mux
XTA    VDDA VSS IN tsel OUT REF z zref ibta en enb pre por ba bb  mi_ta

* TA well junctions
* Sized from the drawn pair wells of each input. They sit here because the
* drawn core has no device for them, so LVS of mi_ta could not match them.
* They carry the junction leakage. Their capacitance is also in the
* extraction of mi_ta (the well's area and edge to VSS), so it would be
* counted twice with mi_ta extracted.
XDA    VSS ba  sky130_fd_pr__model__parasitic__diode_pd2nw  area=877.4 perim=303.2
XDB    VSS bb  sky130_fd_pr__model__parasitic__diode_pd2nw  area=877.4 perim=303.2
XDD    VDDA VSS s REF OUT OUT zref ibdd en enb por  ddcc

* hold switch
* A transmission gate, because z sits near 0.33 V at the slow corner,
* where an nfet alone has 0.22 V of gate drive and puts a zero below the
* pole. The pfet carries the current there and the nfet at the fast corner.
XHOLDN  z hold s VSS   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XHOLDP  z holdb s VDDA  sky130_fd_pr__pfet_01v8_lvt  W=10 L=0.35 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* hold gate driver, boosted in sleep
* With its gate at VDDA the lvt pfet leaks 10 to 50 pA from z (held on
* REF) into s at ff and 70 C. In sleep its gate is lifted 0.5 to 0.6 V
* above VDDA, which cuts that to about 0.1 pA. XBPRE precharges BOOST to
* VDDA while HOLDB is low, and CBOOST lifts it when ENB rises at sleep
* entry, together with the fall of HOLD. ENB falls at wake about 100 us
* before HOLD rises, so HOLD switches the inverter from a BOOST near VDDA.
* The inverter pfet sits in the well of BOOST, so no junction opens when
* BOOST rises above VDDA. It has a standard threshold, so that with HOLD
* high it lets little current from BOOST to VSS.
XHINVP  holdb hold boost boost  sky130_fd_pr__pfet_01v8  W=0.42 L=0.35 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* L 2 because its drain holds about 1.1 V in sleep, where a short device
* leaks through drain-induced barrier lowering. Longer would load HOLD.
XHINVN  holdb hold VSS VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=2 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* Precharge of BOOST. Standard threshold and gate on HOLDB, so it is off
* at zero gate drive once BOOST is lifted (0.2 pA at ff, 70 C).
XBPRE   VDDA holdb boost boost  sky130_fd_pr__pfet_01v8  W=0.42 L=1 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* About sixteen times the rest of BOOST and HOLDB, so the lift is near
* VDDA and the 10 ms of sleep lower BOOST by only about 30 mV. With a
* quarter of this, BOOST came back at wake 0.1 V under VDDA, and in the
* wake window, where z sits on ZREF up to 45 mV from s, the hold pfet
* moved s by up to 1 mV.
XCBOOST boost enb  sky130_fd_pr__cap_mim_m3_1  W=20 L=20 MF=1

* output park
* The DDCC's output stage is off in sleep, so OUT is parked on IN, where
* the loop holds it at DC. Parked on REF, OUT stepped by IN - REF at sleep
* entry, BB took that step through its OUT units while BA kept its level,
* and the two wells leaked apart through the sleep. The nfet carries the
* park at low levels and the pfet at high ones. The nfet is wide because
* the DDCC's feedback divider draws (OUT - REF) / 20 Mohm through it.
XPARKN  OUT enb IN VSS  sky130_fd_pr__nfet_01v8_lvt  W=16 L=0.15 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
XPARKP  OUT en IN VDDA  sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* C1, 42 units of 1 pF
XC1_01  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_02  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_03  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_04  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_05  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_06  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_07  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_08  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_09  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_10  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_11  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_12  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_13  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_14  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_15  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_16  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_17  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_18  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_19  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_20  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_21  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_22  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_23  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_24  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_25  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_26  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_27  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_28  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_29  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_30  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_31  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_32  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_33  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_34  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_35  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_36  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_37  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_38  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_39  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_40  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_41  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1
XC1_42  s VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1 L=22.1 MF=1

* ---------------------------------------------------------------- self-test

XTAP   VDDA VDDT VSS tsel tap  tap
XCMP   VDDA VSS OUT tap TEST ibcmp cmpo TAPRST  cmp
XLS    VDDA VDDT VSS cmpo CMPT  lvlshift

* ---------------------------------------------------------------- wire loads

* Estimates for a 300 um by 250 um floorplan, about 0.1 fF/um of
* minimum-width metal 2 plus the pin capacitance of the far block. z,
* zref, ibta and pre go once the channel simulates mi_ta extracted, since
* their wiring is then in its extraction.
CWIN    IN     VSS  30f
CWREF   REF    VSS  60f
CWOUT   OUT    VSS  60f
CWTSEL  tsel   VSS  20f
CWS     s      VSS  20f
CWTAP   tap    VSS  10f
CWCMP   cmpo   VSS  10f
CWIBDD  ibdd   VSS  20f
CWIBC   ibcmp  VSS  30f
CWEN    en     VSS  40f
CWENB   enb    VSS  20f
CWPOR   por    VSS  30f
CWHOLD  hold   VSS  10f
CWHOLDB holdb  VSS  5f
CWBOOST boost  VSS  5f

.ends drowsefe
