# drowsefe

drowsefe is the band-limiting stage of an ECG and EMG channel on SKY130. It
is a first-order gm-C low-pass with a 250 Hz pole, built from one
multiple-input voltage differencing differential amplifier (VDDDA): a
bulk-driven pfet transconductor and a differential difference current
conveyor (DDCC). It runs from 0.55 to 0.65 V, draws well under 1.5 uW, holds
its state through sleep and wakes within 300 us. In test mode a 200 mV step
on the spare input is timed by an on-chip comparator and a counter in the
1.8 V test domain, which gives a production tester a code for the pole.

```
               electrode + LNA                      sampled ADC input
                     |                                      ^
                     v                                      |
   IN  ----->+----------------+  z   hold   s   +--------+  |
   TSEL ---->|     mi_ta      |----o/ o----+--->|  ddcc  |--+--> OUT
   OUT ----->| bulk-driven    |            |    | gain 4 |  |
   REF ----->| multi-input TA |          C1 42 pF +--------+  |
             +----------------+            |                 |
                     ^                    VSS                |
   ISET -->  bias: mirrors, POR, wake timer, HOLD, PRE       |
   SLEEP ->                                                  |
                                                             |
   TSTEP -> step_mux -> TSEL        tap (C divider) <--------+
                                         |
                                        cmp -> lvlshift -> CMPT
                                                             |
   TCK, TRST_N, TSTART (1.8 V) -> selftest_counter <---------+
                                   -> TCODE[7:0], TDONE
```

## 1. Results

The table below gives every binding row of the specification with its
limit, the figure at the typical corner (tt, 0.6 V, 27 C) and the worst
of the five locked corners. Every figure comes from the CI run of
`signoff run signoff/drowsefe.toml` on commit 0720f63, bench by bench as
named. The transconductor core mi_ta is extracted from its drawn layout,
and every other block is a schematic netlist with junction areas,
estimated wire loads and well diodes. ISET sinks 50 nA, and the pole
scales with this current. Rows marked pending stand in
`signoff/pending`.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Pole, 0.55 and 0.65 V | 162.5 to 337.5 Hz | 218.1 and 225.2 Hz | 187.3 Hz at slow, 0.55 V | ac |
| THD, 200 mVpp at 50 Hz | at most 1 % | 0.19 % | 0.63 % at fast | thd |
| THD, 10 mismatch samples at tt | at most 1 % | 0.17 to 0.22 % | | thd |
| Input noise, 0.5 Hz to 1 kHz, poly bodies included | at most 500 uVrms | 455.1 uVrms | | noise |
| Wake after a 10 ms sleep, IN held at REF and at REF +- 100 mV | at most 300 us | 129.6 us | 191.9 us at slow | wake |
| Wake, 10 mismatch samples at tt, the same three IN levels | at most 300 us | 122.6 to 144.4 us | | wake |
| Sleep current at fast | at most 5 nA | | 4.33 nA | sleep |
| Power | at most 1.5 uW | 0.701 uW | | power |
| Self-test code against the AC pole, from a discharged TAP | within 10 % | 0.66 % | 5.30 % at slow | selftest |
| Passband gain at 20 Hz | within 0.3 dB | +0.045 dB | +0.123 dB at fast | ac |
| High-pass corner | at most 0.5 Hz | below 1 mHz | below 1 mHz | ac |
| Step, 3 ms after 100 mV | 97 to 103 % | 99.47 % | | step |
| DDCC phase margin | at least 45 deg | 80.1 deg | 69.9 deg at slow_lowrc | stability |
| Peaking, 1 mHz to 10 kHz | at most 1 dB | 0.019 dB | 0.094 dB at fast | ac |
| Start-up from 0 V with a 100 us ramp, VDDA current within 10 % of its operating point | at most 1000 us | 385.1 us | 621.3 us at slow | startup |
| Model pole against the transistors | within 5 % | not built | | none |

The start-up row times the VDDA current alone. OUT is not yet on its
operating point then: at 1 ms it is still outside 50 mV of REF in 4 of
50 samples, all at tt, and the own row startup_out_ref below is unmet.

The wake row is also judged at 0.55 V and 0 C with typical and fast
devices (own row wake_cold_low_supply below). The table below gives the
wake bench at the crossings of 0.55 and 0.65 V with 0 and 70 C, each
corner with its locked passives, worst of the three IN levels
(`signoff sim` with the conditions of `make wake-crossings`, commit
0720f63, mi_ta extracted).

| Corner | 0.55 V, 0 C | 0.65 V, 0 C | 0.55 V, 70 C | 0.65 V, 70 C |
|---|---|---|---|---|
| tt | 145.9 us | 145.1 us | 120.6 us | 224.5 us |
| slow | 191.9 us | 72.9 us | 140.8 us | 161.9 us |
| fast | 116.0 us | 127.3 us | 249.9 us | 118.0 us |

A tester turns TCODE into the pole as 1/(2 pi (TCODE - 1.5) T), with
T = 10 us for the 100 kHz tester clock on TCK; the 1.5 counts are the
counter's latency, and the self-test rows use this formula. The
self-test rows start from a discharged TAP, with TEST asserted from
the start of the run, and the tester must raise TSTART at least 1.5 ms
after it releases TRST_N, which it holds low for the first 100 us. The
selftest bench runs exactly this sequence with REF through 50 kohm, and
selftest_ref_10k with 10 kohm. Their store of TAP settles within 0.1 mV
of its held level 367 us after TEST at slow, the longest of the five
corners (tap_store_us of the selftest bench; 364 us with 10 kohm).

The drawn core mi_ta is judged on its own in `signoff/mi_ta.toml`, which
ends SIGNOFF PASS in the same CI run: zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, and the channel's
pole with mi_ta extracted from 187.3 Hz (slow, 0.55 V) to 255.6 Hz
(fast, 0.65 V), 218.1 and 225.2 Hz at tt. The cell is 29444 um2.

![mi_ta layout](doc/figures/mi_ta_layout.png)

The project adds its own rows, listed in the table below with their CI
figures. Stretch rows are printed and gate nothing.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| adc_sample_error_mv, held sample against OUT, IN held | within 1 mV | -0.265 to +0.360 mV | adc_sample |
| adc_recovery_tau, OUT after the sampler's kick | at most 12 us | 0.62 to 4.17 us | adc_sample |
| startup_out_ref, OUT - REF at 1 ms from 0 V, 10 samples a corner | within 50 mV | -97.2 to +48.1 mV, 4 of 50 outside, all at tt (pending) | startup |
| wake_input_excess, follow time after a 50 mV move in sleep less tau ln 25 | at most 300 us | -268.1 us at fast to 47.1 us at slow | wake_input |
| wake_cold_low_supply, wake at 0.55 V and 0 C with typical and fast devices | at most 300 us | 145.9 us at tt, 116.0 us at fast | wake |
| selftest_ref_10k, self-test with REF through 10 kohm | within 10 % | 0.09 % at tt to 5.06 % at slow_lowrc | selftest_ref_10k |
| selftest_shifter_cross, self-test at slow with VDDT 1.98 V | within 10 % | 5.30 % | selftest |
| selftest_mismatch (stretch), 10 samples at tt | within 10 % | 0.20 to 2.83 % | selftest |
| ddcc_alpha, ddcc_positive_loop_gain (stretch) | 0.4 to 0.6, below 1 | 0.496 to 0.502, 0.466 to 0.483 | ddcc |
| ddcc_servo_monotonic (stretch), servo output over +-250 mV | 1 | 1 at every corner | ddcc |
| ta_thd, ddcc_thd (stretch), each amplifier alone | 2.5 %, 0.5 % | up to 2.30 % and 0.54 % at fast | mita, ddcc |

OUT follows IN through the output park while the channel sleeps. The
negative wake_input_excess figures (tt, fast, slow_lowrc and
fast_highrc) come from OUT ending above IN's new level, which brings it
into the 2 mV band early. That offset read 0.6 to 1.2 mV at tt, fast and
fast_highrc before the well servo change of design notes 25 and was not
measured again.

Rows that miss at any corner, records not yet made and parts not built
yet are listed in `signoff/pending`, which CI prints at the end of every
run.

## 2. Requirements

The project needs these tools on PATH, as installed on the design machines:

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row; only `SIGNOFF PASS`, its last line, is signed off |
| ngspice 45 with XSPICE | every bench; `vlnggen` builds the counter model for `d_cosim` |
| Verilator | the counter inside the self-test bench |
| Icarus Verilog | builds the counter for stand-alone simulation |
| xschem | netlists the leaf cells in batch |
| Magic, Netgen and KLayout | draw mi_ta (`layout/mi_ta.tcl`); `signoff` runs DRC, LVS and extraction with them |
| sky130A under `$PDK_ROOT` | device models and symbols |
| Python 3 with numpy, pytest and matplotlib | measurement code, its tests and the proof figures |

The self-test bench runs the counter as a Verilator model through
`d_cosim`, because a compiled Icarus design runs only once in an ngspice
session and the bench needs an AC analysis and a transient.

## 3. Running

Two commands do the whole set-up on a fresh machine and run everything:

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages, netlists the cells, builds the counter, draws mi_ta, runs the measurement tests and `signoff run` on `signoff/drowsefe.toml` and `signoff/mi_ta.toml`, then prints `signoff/pending` and the wall time |
| `.ci/run proof` | the same set-up, then the proof at tt: the 100 mV step, the 200 mVpp 50 Hz sine and the sleep-wake cycle, each as a PNG in `doc/figures/` |

While working, one bench at one corner is run with
`signoff sim signoff/drowsefe.toml BENCH --corner tt`. Two records are
kept outside CI, and their results are written into the design notes:

| Command | What it does |
|---|---|
| `make mismatch` | thd, wake and selftest on 100 fixed-seed samples at tt, log in `build/mismatch.log` |
| `make crossings` | the mita, ddcc, bias, ac and selftest benches at the locked corners with the temperature crossed, at 0.55 and 0.65 V |
| `make wake-crossings` | the wake bench at 0.55 and 0.65 V and at 0 and 70 C for tt, slow and fast, log in `build/wake-crossings.log` |
| `make layout-png` | the picture of the drawn core in `doc/figures/` |
| `make wake-steps` | writes `benches/wake_steps.spice`, the wake bench's breakpoints at sleep entry and wake |

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: mi_ta, ddcc, bias, step_mux, tap, cmp, lvlshift |
| `top/` | hand-written channel netlist with C1, the hold switch, the output park and wire loads |
| `rtl/` | self-test counter in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks, the electrode-plus-LNA source and the ADC load |
| `measure/` | Python measurement code used by the benches' post scripts |
| `layout/` | Magic script that draws mi_ta, and the script for its picture |
| `scripts/` | the proof figures and the generator of the wake bench's breakpoints |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code, test inputs and the planted faults |
| `doc/` | design notes, the design review table and the proof figures |

## 5. Proof figures

The figures below come from `make proof`, the proof step of
`.ci/run proof`, at tt with mi_ta extracted (commit a286e63).

![100 mV step](doc/figures/step.png)
![200 mVpp sine at 50 Hz](doc/figures/sine.png)
![sleep and wake](doc/figures/wake.png)
