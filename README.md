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

The table gives the binding rows at the worst of the four corners, on the
schematic, from `signoff sim signoff/assefil.toml BENCH --corner CORNER
--samples 0`. The datasheet has every corner.

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| Calibrated cutoff | 67.5 to 82.5 MHz | 70.0 and 79.0 MHz | slow_cold, slow_hot |
| Image at 148 MHz | at least 20 dB | 34.8 dB | slow_hot |
| Droop at 60 MHz | at most 1.5 dB | 0.97 dB | slow_cold |
| IM3, 19 and 20 MHz | at most -45 dBc | -49.4 dBc | slow_cold |
| Noise at 10 MHz | at most 45 nV/rtHz | 37.0 nV/rtHz | slow_hot |
| Power at 1.8 V | at most 24 mW | 17.6 mW | tt |
| Calibration time | at most 80 cycles | 23 cycles | every corner |
| Loop crossing | at least 1 GHz | 1.31 GHz | slow_hot |
| Phase margin | at least 45 deg | 76.9 deg | fast_cold |

## 5 Run times

One calibration run takes about 25 s and one two-tone run about 75 s on
one thread of this machine. The whole CI run time is printed by
`.ci/run` on its last line.
