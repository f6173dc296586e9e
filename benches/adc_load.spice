* ==========================================================================
* adc_load.spice
* Sampled input of the next ADC
* ==========================================================================

.subckt adc_load OUT VDDS VSS SAMP DUMP

* complementary sample gate
XMinvp  samp_n  SAMP  VDDS  VDDS  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1  m=1
+ ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nrd=0.345  nrs=0.345  sa=0 sb=0 sd=0
XMinvn  samp_n  SAMP  VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  m=1
+ ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nrd=0.69   nrs=0.69   sa=0 sb=0 sd=0

* transmission gate
XMsn    OUT  SAMP    hold  VSS   sky130_fd_pr__nfet_01v8  W=1  L=0.15  nf=1  m=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
XMsp    OUT  samp_n  hold  VDDS  sky130_fd_pr__pfet_01v8  W=1  L=0.15  nf=1  m=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0

* sampling capacitor, 1 pF
XCs     hold  VSS  sky130_fd_pr__cap_mim_m3_1  W=22.2  L=22.2  MF=1

* dump switch
XMdump  hold  DUMP  VSS  VSS  sky130_fd_pr__nfet_01v8  W=1  L=0.15  nf=1  m=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0

* wiring
Cwire   OUT  VSS  1p

.ends adc_load

* sampler drive, continuous
* Vsamp  samp  0  PULSE(0 1.8 600u 100n 100n 50u 1m)
* Vdump  dump  0  PULSE(0 1.8 100u 100n 100n 10u 1m)
