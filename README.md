<!--
============================================================================
README.md
Assefil filter IP, build, test and sign-off
============================================================================
-->

# Assefil

Assefil is analog IP for SKY130: a fully differential 75 MHz sixth-order
Butterworth low-pass reconstruction filter that trims its own cutoff at
start-up. It sits after a 208 MS/s DAC in the transmit path of a broadband
powerline modem. Each half of the path is three unity-gain Sallen-Key
sections with feedback-linearised follower buffers (an nfet_01v8_lvt
pair, a pfet_01v8 mirror and an nfet_01v8 tail), res_high_po resistors and
cap_mim_m3_1 banks switched by one 5-bit code. A replica RC timed by a
StrongARM comparator and a successive-approximation search in
SystemVerilog pick the code.

The datasheet is doc/datasheet.rst. The design review is
doc/design_review.rst, and the design failures met so far, with cause and
fix, are in doc/notes.rst.

```
            vref --[vcm]-- vcm --20k--+
 inp --(1 nF)-------------------------+--[S1 Q=0.518]--[S2 Q=0.707]--[S3 Q=1.932]-- outp
 inn --(1 nF)-- matched half -------------------------------------------------------- outn
 clk --[gate]--[release and strobe flops]--[replica RC]--[StrongARM]-- cmp --> [cal_sar] --> code[4:0], done
```

## 1 Commands

The Makefile drives everything from the project's root.

| Command | Does |
|---|---|
| `make` | netlists the xschem cells, draws core_q193 and builds the logic's d_cosim library |
| `make typ TONES=19e6,20e6` | whole filter at typical from reset, then two tones; prints IM3 and power |
| `make cal CORNER=ss TEMP=-40` | calibration from reset with the logic in d_cosim; prints the code and the cutoff |
| `make core` | draws the Q = 1.932 section in Magic, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, loop row), then the section and two-tone benches on its extraction |
| `make crossings` | every bench once at 52 crossings of the specification's ranges (every process corner at both supply and temperature ends with the passives low and high, and twelve more), outside CI; CROSSING_BENCHES and CROSSING_OUT narrow it |
| `make crossings-mismatch` | the calibration over eight mismatch samples at the crossings of the highest and the lowest cutoff, outside CI |
| `make codesweep` | the filter's cutoff at every code at tt, slow_cold and slow_hot, outside CI |
| `make replicafit` | cutoff at every code and the replica's crossing at every corner and crossing, then the replica law that centres the cutoff |
| `make test` | builds, runs the script tests and the logic bench, runs `signoff run` on each configuration in signoff/, prints the open items |
| `make plots` | draws doc/plots from the last `signoff run` and `make codesweep` |
| `make logic` | the self-checking bench of cal_sar around the replica model in Icarus; prints `failures` |
| `make reset` | the Icarus reset test of cal_sar, power-up with unknown inputs and a reset in mid-search; prints `unknown_outputs` |
| `make flow` | the kit's stock OpenROAD flow of cal_sar on sky130hd at 52 MHz, then OpenSTA at the slow and fast corners; prints slack and violations |
| `make flowplot` | draws doc/plots/cal_sar_routed.png after `make flow` |
| `make model CORNER=tt` | the real-number model, fitted to block simulations at the corner, against the transistor calibration at that corner; prints both codes and cutoffs and their error |
| `make im3sweep` | the bench model at the five sign-off corners, then IM3 of two tones 1 MHz apart across the band on the model at each, beside the transistors' two-tone at 19/20, 40/41 and 55/56 MHz; writes doc/records/im3sweep.csv with the differences and doc/plots/im3sweep.png |
| `make image` | the bench model at the five sign-off corners, then six tones after a 208 MS/s hold on the model at each; writes doc/records/image.csv, image_spectrum.csv and doc/plots/image.png |

The model (rtl/assefil_*.sv and bench/model/) runs in Icarus Verilog,
which takes real numbers through module ports and has the four-state
logic that the reset test needs, so one simulator serves every
SystemVerilog bench. Verilator builds only the d_cosim library of the
logic.

CORNER takes tt, ss (slow_cold), ff (fast_cold), slow_cold, slow_hot or
fast_cold, and TEMP any value from -40 to 85 C. Another value stops with
the accepted ones.

## 2 Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, xschem, Verilator, Icarus Verilog 13, Yosys, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by default), Magic,
netgen, KLayout, the SKY130 kit under PDK_ROOT (sky130A), GNU make, g++,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. `make plots`, `make im3sweep` and `make image` also need
matplotlib. `.ci/run` installs g++ from Debian's packages where it is
missing and NumPy and pytest from PyPI, or from Debian's packages where
pip cannot install, and stops with a message where another tool is
missing.

## 3 Sign-off and tests

The test command is `make test`, which `.ci/run` calls. It netlists the
cells, draws core_q193, builds the logic, runs the script tests
(`python3 -m pytest tests`), runs the logic bench (`make test-sar`), then
`signoff run signoff/assefil.toml` and `signoff run signoff/core.toml`, and
prints the open items.

`signoff` judges every row of the specification at every corner. Only
SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, the list of open items, which CI
prints. signoff/assefil.toml holds the specification's rows and the
project's own, at the four locked corners and sf_cold, with core_q193 from
its layout, extracted with capacitance only. signoff/core.toml judges the
drawn cell alone (DRC, LVS and its loop). Today the verdict of
assefil.toml is OPEN, because the project's own rows on S3's Q, the
sections' trim range, IM3 at 55 and 56 MHz and the C1 switch resistance
are missed, each after three recorded attempts, the passband rise is
missed with its best figure, and the stretch goals with them.

## 4 Results

The table gives each row at its worst corner from the `signoff run
signoff/assefil.toml` of `make test` in the last `.ci/run` (section 5), at
the four locked corners and sf_cold. S3 is the extracted core_q193
(capacitance only), and S1, S2 and the calibrator are schematics with
junction areas and estimated wire loads. Only the model's row compares the
model (run in Icarus) with the transistors. The datasheet
(doc/datasheet.rst) has every corner, the crossings and the plots.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Calibrated cutoff at typical | 67.5 to 82.5 MHz | 74.18 MHz | tt | met |
| Calibrated cutoff | 67.5 to 82.5 MHz | 73.23 MHz (74.18 at tt) | sf_cold | met |
| Calibrated cutoff over mismatch, 10 samples | 67.5 to 82.5 MHz | 73.49 to 74.47 MHz | tt | met |
| Image attenuation at 148 MHz | at least 20 dB | 31.2 dB | slow_hot | met |
| Droop at 60 MHz | at most 1.5 dB | -0.41 dB (a rise of up to 1.00 dB at fast_cold) | sf_cold | met |
| Noise at 10 MHz | at most 45 nV/rtHz | 29.3 nV/rtHz | slow_hot | met |
| Noise at 10 MHz, stretch | at most 20 nV/rtHz | 29.3 nV/rtHz | slow_hot | missed |
| Cycles from reset to done | at most 80 | 23 | every corner | met |
| IM3, 19 and 20 MHz | at most -45 dBc | -47.9 dBc | sf_cold | met |
| IM3, stretch | at most -55 dBc | -47.9 dBc | sf_cold | missed |
| Power while filtering | at most 24 mW | 21.5 mW | tt | met |
| Loop unity-gain frequency | at least 1 GHz | 1.08 GHz by the loop bench, whose ideal drive at fb reads high; by injection S3's follower at slow_hot is below 1 GHz at the highest codes, which its calibration does not choose | slow_hot | met |
| Loop phase margin | at least 45 deg | 72.4 deg | fast_cold | met |
| Model against transistors, calibrated cutoff | at most 5% | 1.64% (same code at every corner) | slow_cold | met |
| Logic bench failures | 0 | 0 of 20 cases | tt | met |
| Unknown outputs after reset, Icarus | 0 | 0 | tt | met |
| Setup slack, slow and fast, 5% derate | at least 0 ns | 4.989 ns | fast | met |
| Hold slack, slow and fast, 5% derate | at least 0 ns | 0.108 ns | fast | met |
| Routing, antenna and unrouted violations | 0 | 0 | tt | met |

The project's own rows are below, from the same run.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Calibrated cutoff within 5% | 71.25 to 78.75 MHz | 73.23 MHz | sf_cold | met |
| Calibrated cutoff over mismatch at the lowest code | 67.5 to 82.5 MHz | 74.09 to 75.02 MHz | slow_hot | met |
| Comparator offset over mismatch | -15 to 15 mV | -6.46 mV | tt | met |
| Replica crossing code | 2 to 29 | 27.83 | fast_cold | met |
| Headroom of each buffer's input device and tail | at least 150 mV | 164 mV | slow_cold | met |
| Output common mode | 0.85 to 0.95 V | 0.859 V | sf_cold | met |
| Code seen in the AC phase against the chosen code | 0 | 0 | every corner | met |
| Q of S1 at codes 0 and 31 | 0.518 within 5% | 0.529 | slow_cold | met |
| Q of S2 at codes 0 and 31 | 0.707 within 5% | 0.737 | tt | met |
| Q of S3 at codes 0 and 31 | 1.932 within 5% | 1.112 | sf_cold | missed |
| Section settles after a 10 mV step | settled | settled | every corner | met |
| 75 MHz inside each section's trim range | at least 0% | -16.5% | fast_cold | missed |
| Passband rise above the 1 MHz gain, 1 to 60 MHz | at most 0.5 dB | 1.44 dB | fast_cold | missed |
| IM3, 55 and 56 MHz | at most -45 dBc | -37.4 dBc (-44.86 at slow_cold) | sf_cold | missed |
| C1 switch Ron C against 1/w0 | at most 1% | 12.3% | slow_hot | missed |

`signoff run signoff/core.toml` passes on core_q193 alone: no DRC error in
KLayout or Magic, an LVS match, and a loop crossing of at least 1.09 GHz
(slow_hot) on the extraction, taken with fb on an ideal source, a break
that reads the crossing high. Its planted missing via is caught by LVS, and the
planted short of the replica's fixed capacitor by the replica range row.
Every missed or open row stands in signoff/pending with its reason.

The model's records are in doc/records, each with its command and date,
and their plots in doc/plots. The model's figures in them take their
parameters from the bench model at each sign-off corner in the same make
run. The table below gives their worst figures.

| Record | Figure | Worst on the model | Corner |
|---|---|---|---|
| `make im3sweep` | IM3 of two tones 1 MHz apart, 0.25 Vpp each, up to 60 MHz, with the transistors at 19/20, 40/41 and 55/56 MHz | -44.1 dBc at 55 and 56 MHz (transistors -37.7 dBc) | sf_cold |

The im3sweep record was made with the current S3 mirror but before the
threshold with a leg to vref, and not made again. The model now carries
the followers' transfer, a loop gain that falls with frequency, the input
pair's error and the C1 gates' Ron against voltage, and on that record
still reads 2.8 to 6.2 dB better than the transistors at 19 and 20 MHz and
6.4 to 10.3 dB better at 55 and 56 MHz. The image record (`make image`)
was measured on the earlier pfet_01v8_lvt mirror, not rerun, so its
figures are not given here. The datasheet's section 7 has each corner.

## 5 Run times

The last `.ci/run`, on a clean clone of the current design run as `time
env -i PATH="$PATH" HOME=$(mktemp -d) TERM=dumb bash .ci/run` on
2026-12-24, exited 0 in 1429 s (23 min 49 s) of wall time on this
machine's 8 cores, with 153.5 CPU-minutes (151.4 user and 2.1 system).
Nothing else ran on the machine beyond editing. Within it the spec check
of `signoff run signoff/assefil.toml` took 1162 s and its planted faults
169 s, and `signoff run signoff/core.toml` about a minute and a half. The
wall time meets the 30 minutes that CI aims at, and the CPU time is above
the 120 CPU-minutes that would keep CI within its 120 minutes on a
machine of 2 cores. The pending list records it. Each ngspice run uses
one thread. The OpenROAD flow of cal_sar takes about a minute and a half.
