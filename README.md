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
sections with feedback-linearised follower buffers, res_high_po resistors
and cap_mim_m3_1 banks switched by one 5-bit code. A replica RC timed by a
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
| `make` | netlists the xschem cells and builds the logic's d_cosim library |
| `make typ TONES=19e6,20e6` | whole filter at typical from reset, then two tones; prints IM3 and power |
| `make cal CORNER=ss TEMP=-40` | calibration from reset with the logic in d_cosim; prints the code and the cutoff |
| `make test` | builds, runs the script tests and the logic bench, runs `signoff run`, prints the open items |
| `make plots` | draws doc/plots from the last `signoff run` |
| `make core`, `make model`, `make im3sweep`, `make image` | not built yet; they exit 1 |

CORNER takes tt, ss (slow_cold), ff (fast_cold), slow_cold, slow_hot or
fast_cold, and TEMP any value from -40 to 85 C. Another value stops with
the accepted ones.

## 2 Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, xschem, Verilator, the SKY130 kit under PDK_ROOT (sky130A), GNU
make, g++, Python 3 with NumPy and pytest, and `signoff`, the project's
sign-off command. `make plots` also needs matplotlib. `.ci/run` installs
g++ from Debian's packages where it is missing and NumPy and pytest from
PyPI, and stops with a message where another tool is missing.

## 3 Sign-off and tests

The test command is `make test`, which `.ci/run` calls. It netlists the
cells, builds the logic, runs the measurement script tests
(`python3 -m pytest tests`), runs the logic bench (`make test-sar`) and
then `signoff run signoff/assefil.toml`, and prints the open items.

`signoff` judges every row of the specification at every corner. Only
SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, the list of open items, which CI
prints. Today the verdict is OPEN, because the drawn section, the model,
the logic's flow and benches, and the planted faults are not built yet,
and because the project's own rows on each section's Q, its trim range and
the C1 switch resistance are missed.

## 4 Results

The table gives each row at its worst corner from the `signoff run
signoff/assefil.toml` that `.ci/run` made on a clean clone. Every figure
is on the schematic, with junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout. The
datasheet has every corner, and its plots are in doc/plots.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Calibrated cutoff at typical | 67.5 to 82.5 MHz | 74.8 MHz | tt | met |
| Calibrated cutoff | 67.5 to 82.5 MHz | 70.0 MHz (79.0 at slow_hot) | slow_cold | met |
| Calibrated cutoff over mismatch, 10 samples | 67.5 to 82.5 MHz | 74.5 MHz | tt | met |
| Image attenuation at 148 MHz | at least 20 dB | 34.8 dB | slow_hot | met |
| Droop at 60 MHz | at most 1.5 dB | 0.97 dB | slow_cold | met |
| Noise at 10 MHz | at most 45 nV/rtHz | 37.0 nV/rtHz | slow_hot | met |
| Noise at 10 MHz, stretch | at most 20 nV/rtHz | 37.0 nV/rtHz | slow_hot | missed |
| Cycles from reset to done | at most 80 | 23 | every corner | met |
| IM3, 19 and 20 MHz | at most -45 dBc | -49.4 dBc | slow_cold | met |
| IM3, stretch | at most -55 dBc | -49.4 dBc | slow_cold | missed |
| Power while filtering | at most 24 mW | 17.6 mW | tt | met |
| Loop unity-gain frequency | at least 1 GHz | 1.31 GHz | slow_hot | met |
| Loop phase margin | at least 45 deg | 76.9 deg | fast_cold | met |
| Model against transistors | at most 5% | not built | | open |
| Logic bench, reset test, slack, routing | | not built | | open |

The project's own rows are below, from the same run.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Code seen in the AC phase against the chosen code | 0 | 0 | every corner | met |
| Output common mode | 0.85 to 0.95 V | 0.862 V | slow_cold | met |
| Replica crossing code | 0.5 to 30.5 | 30.2 | slow_cold | met |
| Q of S1 at codes 0 and 31 | 0.518 within 5% | 0.569 | slow_cold | missed |
| Q of S2 at codes 0 and 31 | 0.707 within 5% | 0.846 | tt | missed |
| Q of S3 at codes 0 and 31 | 1.932 within 5% | 1.499 | slow_hot | missed |
| Section settles after a 10 mV step | settled | settled | every corner | met |
| 75 MHz inside each section's trim range | at least 0% | -4.1% | fast_cold | missed |
| C1 switch Ron C against 1/w0 | at most 1% | 12.2% | slow_hot | missed |

Every missed or open row stands in signoff/pending with its reason.

## 5 Run times

The whole of `.ci/run` took 138 s on this machine's 8 cores, and 12.9
CPU-minutes in all. Within it, the signoff run took 119 s. Each
whole-circuit transient runs on one thread. A calibration run, with its AC
and noise analyses, took 27 to 31 s, and a two-tone run 57 to 65 s, read
from the run folders of the same CI run.
