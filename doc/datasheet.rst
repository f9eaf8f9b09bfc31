.. ============================================================================
.. datasheet.rst
.. Assefil reconstruction filter datasheet
.. ============================================================================

==================================================
Assefil 75 MHz self-trimming reconstruction filter
==================================================

1. Design
=========

Assefil is a fully differential sixth-order Butterworth low-pass filter with
a 75 MHz cutoff on SKY130. It follows a 208 MS/s DAC in the transmit path of
a broadband powerline modem, passes signals up to 60 MHz and cuts the first
image at 148 MHz.

Each half of the differential path is a single-ended cascade of three
unity-gain Sallen-Key sections, designed for Q of 0.518, 0.707 and 1.932,
lowest first. As simulated at the five sign-off corners they reach 0.510 to
0.529, 0.683 to 0.737 and 1.112 to 1.251 (section 5.3). S3 falls short of
its Q for the reason derived in section 5.4, and S1 and S2 are retuned
around it. The two halves are matched, so no common-mode feedback is
needed.
Every section holds two res_high_po resistors, two switched cap_mim_m3_1
banks and one closed-loop unity-gain buffer. The buffer is a
feedback-linearised follower: a source-coupled nfet_01v8_lvt pair with a
pfet_01v8 mirror load and an nfet_01v8 tail, with its output tied to its
inverting input.

At start-up a replica RC, built from the filter's resistor and capacitor
units, is charged for one period of the 52 MHz clock and compared by a
StrongARM comparator with a threshold of VDD/2 + vref/4. The threshold's
share of the supply falls as the supply rises, which follows the rise of
the filter's cutoff with the supply (section 4.2). The replica's law against
the code is fitted to the filter's simulated cutoff (section 4.2). A
successive-approximation search in SystemVerilog sets the shared 5-bit
code bit by bit and raises done. The clock to the calibrator and the logic is then gated off.

The block diagram below shows one half of the path and the calibration
loop.

::

                      vref --[vcm]-- vcm --20k--+
    inp --(1 nF, off chip)----------------------+--[S1]--[S2]--[S3]-- outp
    inn --(1 nF, off chip)-- matched half ---------------------------- outn
                                 code[4:0] to 12 banks, nbias to 6 tails
    ibias --[bias]-- nbias
    clk --[clock gate, done]--+--[release flop]--[replica R and bank]--+
                              |  vdd/2 + vref/4, 2 pF ------------------+--[StrongARM]-- cmp
                              +--[strobe flop]------------------------------------ strobe
    cmp --> [cal_sar] --> code[4:0], charge, strobe_en, done

2. Ports
========

The top cell assefil has the ports below. The calibration logic cal_sar
sits outside the analog top in simulation and drives code, charge,
strobe_en and done from clk_dig and cmp.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - Differential input, AC-coupled through 1 nF off chip, biased at vcm
       through 20 kOhm
   * - outp, outn
     - output
     - Differential output at 0.9 V common mode, for 1 pF to vss and
       20 kOhm across the pair
   * - ibias
     - input
     - Bias current, 100 uA into the pin
   * - vref
     - input
     - 0.9 V common-mode reference and the threshold's constant. It sinks
       1.4 to 4.5 uA from the threshold divider, and must be settled
       before rst_n rises. The benches drive it through 1 kOhm
   * - clk
     - input
     - 52 MHz calibration clock
   * - clk_dig
     - output
     - Gated clock for the calibration logic
   * - code0 to code4
     - input
     - Trim code from the logic
   * - charge, strobe_en
     - input
     - Replica release and comparator strobe enables from the logic
   * - done
     - input
     - End of calibration, gates the clock off
   * - cmp
     - output
     - Comparator decision, high when the replica crossed the threshold
       within one period
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

3. Blocks
=========

The leaf cells are xschem schematics in cells/, netlisted by ``make cells``.
The levels above them are hand-written SPICE in netlist/, and the logic is
SystemVerilog in rtl/. S3, both halves, is the drawn cell core_q193
(section 9), whose schematic is netlist/core_q193.spice with its children
buffer_s3, capbank_s3c1 and capbank_s3c2.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Source
     - Content
   * - buffer
     - xschem
     - Follower of S1 and S2. Pair 200 um at L 0.3, mirror 600 um at L 0.2,
       tail of ten bias diodes (1.0 mA)
   * - buffer_s3
     - xschem, drawn
     - Follower of S3. Pair 800 um at L 0.3 in deep n-well with its body at
       its source, mirror of pfet_01v8, 1500 um a side at L 0.2 in two
       devices, tail of 45 bias diodes (4.5 mA) in three devices
   * - capbank_s1c1 to capbank_s3c2
     - xschem
     - One sheet a bank with bus-named units. C(code) = C(0) (1 + s
       code), counting off plates, switch parasitics and, for C2, the
       follower's input, with the step s in the table below. C1 banks
       switch through lvt transmission gates with bodies on the output
       side, C2 banks at their grounded end
   * - capbank_replica
     - xschem
     - Fixed MIM and five binary-weighted units on the fitted law
   * - comparator
     - xschem
     - StrongARM latch with NAND set-reset output
   * - bias
     - xschem
     - nfet_01v8 diode on ibias, filtered by one resistor unit and 0.85 pF
   * - vcm
     - xschem
     - 10 kOhm and 2 pF filter on the external reference
   * - section_s1, section_s2
     - SPICE
     - One Sallen-Key section each, with the loop ports fb and pos
   * - core_q193
     - SPICE, drawn in Magic
     - Both halves of S3, with the loop ports of each half
   * - filter
     - SPICE
     - Both halves of the cascade and the input bias resistors
   * - calibrator
     - SPICE
     - Release and strobe flops, replica, discharge switch, threshold
       divider of 12, 24 and 24 units to vdd, vss and vref, and comparator
   * - assefil
     - SPICE
     - Filter, calibrator, bias, vcm, clock gate and code drivers
   * - cal_sar
     - SystemVerilog
     - Search from rst_n to done, four cycles a bit

The sections use the resistor units and bank steps below. One unit is
res_high_po of 2 um by 4.15 um, 874 Ohm at tt. The follower's input
capacitance is a share of each C2 that does not scale with the code, and
S3's C2 at code 0 is that input alone (363 to 406 fF over the five
sign-off corners in the loop bench of the last CI run).
S1's and S2's C1 banks step faster than their C2 banks, which holds their
Q over the code against the followers' input (section 5.3).

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 22 16 20

   * - Section
     - Q wanted
     - R1 (units)
     - R2 (units)
     - C1 and C2 step a code
     - Buffer tail (mA)
     - Rout at tt (Ohm)
   * - S1
     - 0.518
     - 4
     - 4
     - 6.05% and 3.6%
     - 1.0
     - 114
   * - S2
     - 0.707
     - 4
     - 4
     - 5.87% and 3.37%
     - 1.0
     - 114
   * - S3
     - 1.932
     - 1
     - 1
     - 4.5% and 4.5%
     - 4.5
     - 26

4. Operation and calibration
============================

4.1 Sequence
------------

The filter passes signal whenever it is biased, and calibration only sets
the code of its banks. After power-up, with ibias, vref and the 52 MHz
clock present, rst_n is held low and then released. vref must be settled
and the supply at its operating value when rst_n rises, since the
threshold follows both. The code is not followed when the supply moves
after done. The logic runs one
trial a bit, from bit 4 down to bit 0, and raises done after the last
decision. done gates the clock off, and the code then stays fixed until
the next reset. The edges below count rising edges of clk after the
release of rst_n.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - Action
   * - 1 and 2
     - The reset synchroniser releases the search
   * - 3
     - The trial bit 4 is set, code 10000
   * - n
     - charge is raised, the replica is still held empty
   * - n + 1
     - The release flop opens the discharge switch and the replica
       charges. strobe_en is raised
   * - n + 2
     - The strobe flop fires the comparator one period after the release.
       strobe_en is lowered
   * - n + 3
     - cmp is read. The trial bit is kept where the replica crossed the
       threshold and cleared where it did not. The next bit is set and
       charge is lowered. After bit 0, done is raised
   * - 23
     - done, with n = 4, 8, 12, 16 and 20 for bits 4 to 0

4.2 Replica law
---------------

The release flop opens the discharge switch on one rising edge and the
strobe flop fires the comparator on the next. Both are the same kit cell
on the same buffered clock, so the logic's delays never enter the charge
window. The replica is eleven resistor units and its own bank. The
threshold divider has 12, 24 and 24 equal units to vdd, vss and vref, with
2 pF against the comparator's kickback, and gives VDD/2 + vref/4, 1.125 V
at 1.8 V. The search takes 23 cycles of the 52 MHz clock from the release
of rst_n to done, and the code then stays fixed.

The replica's charge time is set by its RC and by the threshold's share
of the supply, which is 0.639 at 1.62 V and 0.614 at 1.98 V. The filter's
cutoff at equal code rises 4 to 5% over the supply, mostly through the
followers' gain error and the sections' Q (notes, section 1.17), so the
replica crosses earlier at high supply and the search takes a higher code.
The followers' input capacitance and gain error also make the filter's
cutoff fall faster with the code than the banks' capacitance alone would,
and their share does not follow the R and MIM corners. The replica's law
is therefore fitted to the filter. ``make replicafit`` runs the code sweep
(cutoff at every code) and the replica bench at 25 points, the five
sign-off corners and twenty crossings of section 6, with core_q193
extracted. scripts/replica_fit.py finds the law m' = alpha + beta m of the
replica's crossing code m and the threshold's constant c together, such
that the calibrated cutoff stays nearest 75 MHz at every point, with each
point's code moved 0.2 step either way for offsets. The fit gave alpha
-0.06, beta 1.000 and c 0.230 V, built as 0.225 V, with a worst error of
4.31%. It was made on the filter of section 3, with a threshold divider of
6, 12 and 12 units at the same ratio. The replica's fixed plate is
24.170 um and its unit 5.230 um. It crosses within 0.06 step of the law at all 25
points. The residuals of the built replica at the 25 points were last
measured on the earlier pfet_01v8_lvt mirror, not rerun. Any change to a
section, a buffer, a bank or the drawn cell needs the fit again.

The plot of the filter's cutoff at every code (doc/plots/codes.png, drawn
by ``make plots`` after ``make codesweep``) was measured on the earlier
pfet_01v8_lvt mirror, not rerun, and is not shown here.

5. Results
==========

All figures in this section come from ``signoff run signoff/assefil.toml``
in the last ``.ci/run`` (``make test`` on a clean clone, 2026-12-24) at the
four locked corners and sf_cold. S3 is the extracted core_q193 (capacitance
only). S1, S2, the calibrator and the rest are schematics with junction
areas and estimated wire loads. No figure in this section comes from the
model, whose comparison with the transistors is in section 7.

5.1 Calibration and response
----------------------------

The calibration bench runs the whole circuit from reset with the logic in
d_cosim, then AC and .noise at the chosen code in the same session. It
gives the figures below. Noise is from .noise at the calibrated operating
point with the clock stopped, since ngspice has no periodic noise
analysis.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 10 10 12 12 12 10

   * - Corner
     - Code
     - Cutoff (MHz)
     - Image (dB)
     - Droop (dB)
     - Gain at 1 MHz (dB)
     - Noise (nV/rtHz)
     - Output CM (V)
     - Cycles
   * - tt
     - 13
     - 74.18
     - 32.3
     - -0.68
     - -1.07
     - 24.9
     - 0.904
     - 23
   * - slow_cold
     - 25
     - 75.04
     - 31.6
     - -0.97
     - -1.14
     - 20.0
     - 0.868
     - 23
   * - slow_hot
     - 4
     - 74.76
     - 31.2
     - -0.48
     - -1.09
     - 29.3
     - 0.892
     - 23
   * - fast_cold
     - 27
     - 74.75
     - 32.5
     - -1.00
     - -1.22
     - 20.2
     - 0.918
     - 23
   * - sf_cold
     - 25
     - 73.23
     - 32.2
     - -0.41
     - -1.40
     - 20.2
     - 0.859
     - 23

A negative droop is a rise at 60 MHz above the 1 MHz gain. The passband
stands 1.00 dB high at 60 MHz at fast_cold, and up to 1.44 dB high between
1 and 60 MHz there (own row passband_rise), with S1 and S2 at their full Q
and S3's low (section 5.3).

Over ten mismatch samples at tt the calibrated cutoff lay between 73.49
and 74.47 MHz, and over ten at slow_hot, where the code is lowest and one
step largest, between 74.09 and 75.02 MHz. The comparator's input offset
over ten samples at tt was -6.46 to +3.58 mV.

.. image:: plots/response.png

5.2 Linearity, power and stability
----------------------------------

The two-tone bench calibrates from reset, then applies tones at 19 and
20 MHz of 0.25 Vpp differential each, and after them, in a second window
of the same run, tones at 55 and 56 MHz of the same size. Power is the supply's average while
filtering, with the calibration clock gated off. The loop bench opens each
buffer's loop at fb with pos held at AC ground and the section's network
attached, at codes 0 and 31, and the table gives the lowest of the six
buffers. Headroom is the least Vds - Vdsat of each buffer's diode-side
input device and tail at the operating point.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Corner
     - IM3, 19 and 20 MHz (dBc)
     - IM3, 55 and 56 MHz (dBc)
     - Power (mW)
     - Loop crossing (GHz)
     - Phase margin (deg)
     - Headroom (mV)
     - Replica crossing
   * - tt
     - -70.0
     - -54.7
     - 21.53
     - 1.23
     - 73.0
     - 242
     - 13.46
   * - slow_cold
     - -58.0
     - -44.9
     - 18.26
     - 1.36
     - 73.5
     - 164
     - 25.05
   * - slow_hot
     - -65.0
     - -52.0
     - 19.50
     - 1.08
     - 73.8
     - 218
     - 4.23
   * - fast_cold
     - -74.0
     - -56.8
     - 23.28
     - 1.45
     - 72.4
     - 255
     - 27.83
   * - sf_cold
     - -47.9
     - -37.4
     - 18.95
     - 1.43
     - 73.0
     - 174
     - 24.97

The lowest loop crossing is the S3 follower's at slow_hot with the
extracted cell, at code 31. The loop bench drives fb from an ideal source,
which leaves the follower's own input off its output and reads the
crossing high. Opened with voltage and current injection, S3's follower at
slow_hot falls below 1 GHz at the highest codes, which the calibration
does not choose at that corner (notes, section 1.23). IM3 at 55 and 56 MHz
is the own row im3_band_edge, which reads -37.4 dBc at sf_cold and
-44.86 dBc at slow_cold against -45 dBc (notes, section 1.21).

.. image:: plots/twotone.png

5.3 Rows of the project's own
-----------------------------

The project's own rows, from the same run, are below with their worst
corner. The missed ones stand in signoff/pending with their attempts.

.. list-table::
   :header-rows: 1
   :widths: 34 22 16 14 14

   * - Row
     - Limit
     - Worst
     - Corner
     - Status
   * - Calibrated cutoff within 5% (cutoff_centred)
     - 71.25 to 78.75 MHz
     - 73.23 MHz
     - sf_cold
     - met
   * - Replica crossing code
     - 2 to 29
     - 27.83
     - fast_cold
     - met
   * - Headroom
     - at least 150 mV
     - 164 mV
     - slow_cold
     - met
   * - Output common mode
     - 0.85 to 0.95 V
     - 0.859 V
     - sf_cold
     - met
   * - Code in the AC phase against the chosen code
     - 0
     - 0
     - every corner
     - met
   * - Comparator offset over mismatch
     - -15 to 15 mV
     - -6.46 mV
     - tt
     - met
   * - Q of S1 at codes 0 and 31
     - 0.518 within 5%
     - 0.529
     - slow_cold
     - met
   * - Q of S2 at codes 0 and 31
     - 0.707 within 5%
     - 0.737
     - tt
     - met
   * - Q of S3 at codes 0 and 31
     - 1.932 within 5%
     - 1.112
     - sf_cold
     - missed
   * - Sections settle after a 10 mV step
     - settled
     - settled
     - every corner
     - met
   * - 75 MHz inside each section's trim range
     - at least 0%
     - -16.5%
     - fast_cold
     - missed
   * - Passband rise above the 1 MHz gain, 1 to 60 MHz (passband_rise)
     - at most 0.5 dB
     - 1.44 dB
     - fast_cold
     - missed
   * - IM3 at 55 and 56 MHz (im3_band_edge)
     - at most -45 dBc
     - -37.4 dBc
     - sf_cold
     - missed
   * - C1 switch Ron C against 1/w0
     - at most 1%
     - 12.3%
     - slow_hot
     - missed

The sections' Q is read at the -90 degree point of each section's
response. The followers' input conductance and phase lag add a fixed
term to each section's damping that weighs most where the capacitors are
small, so S1's and S2's C1 banks step faster than their C2 banks, and their
Q then holds within 0.510 to 0.529 and 0.683 to 0.737 over the code and the
corners. S3's Q, 1.112 to 1.251, is capped by its follower's gain error and
input capacitance (section 5.4), and the drawn cell's wiring lowers it
further (section 9). S1 and S2 are tuned so that the cascade meets the
cutoff, droop and image rows with S3 as it is, which puts their own f0 well
above 75 MHz at the calibrated code. The trim-range row, written for
sections each tuned to 75 MHz, is therefore missed at the cold corners,
where the code is 25 to 27. The same tuning lifts the passband above its
1 MHz gain at every corner (notes, section 1.22). The specification's stretch
goals are missed: IM3 -47.9 dBc at sf_cold against -55 dBc, and noise
24.9 nV/rtHz at tt and 29.3 at slow_hot against 20 nV/rtHz.

5.4 Q ceiling of a unity-gain section
-------------------------------------

With a follower of gain K and output resistance Rout, a Sallen-Key
section's damping gains e R1 C1, with e = (1 - K) + Rout/R1. Its Q is then

  Q = sqrt(n r) / ((1 + n) + e r)

with n = R2/R1 and r = C1/C2. Q is highest at r = (1 + n)/e, where it is
sqrt(n/(1 + n)) / (2 sqrt(e)), and C2 cannot fall below the follower's
input capacitance. The table below gives S3's figures at the five
sign-off corners, computed from the parameters that the model bench fitted
to its block runs in the same CI run (schematic followers and extracted
core_q193), with n = 1 and the built ratio at codes 0 and 31. C2 is the
bank's share plus the follower's input.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 10 12 14 12 14

   * - Corner
     - 1 - K
     - Rout (Ohm)
     - Input (fF)
     - e
     - Ceiling
     - C1/C2 for it
     - C1/C2 built
     - Q from the formula
   * - tt
     - 0.0405
     - 26.1
     - 364
     - 0.0703
     - 1.333
     - 28.4
     - 11.6 to 12.6
     - 1.209 to 1.231
   * - slow_cold
     - 0.0426
     - 25.0
     - 376
     - 0.0769
     - 1.275
     - 26.0
     - 11.8 to 12.0
     - 1.181 to 1.185
   * - slow_hot
     - 0.0419
     - 29.9
     - 360
     - 0.0714
     - 1.323
     - 28.0
     - 11.2 to 12.7
     - 1.195 to 1.227
   * - fast_cold
     - 0.0450
     - 22.1
     - 375
     - 0.0751
     - 1.290
     - 26.6
     - 10.3 to 13.7
     - 1.156 to 1.223
   * - sf_cold
     - 0.0521
     - 24.4
     - 401
     - 0.0854
     - 1.210
     - 23.4
     - 9.9 to 12.4
     - 1.105 to 1.152

The ceiling is 1.21 to 1.33, against the 1.932 wanted, and the built ratio
of 10 to 14 gives 1.11 to 1.23 by the formula, close to the section bench's
1.112 to 1.251. Reaching 1.932 needs e below 0.034, less than half of
today's, at a C1/C2 of about 60, which with C2 at the follower's input
takes C1 to about 22 to 24 pF. Any capacitance added to S3's C2 at equal R
lowers its Q further, so where the followers' input share is to shrink,
S1's C2 comes first.

6. Crossings
============

``make crossings`` runs every bench once, outside CI, at the crossings of
the specification's ranges, from bench/crossings.toml, which includes
signoff/assefil.toml (S3 extracted) and adds the points. The grid is every
process corner (tt, ss, ff, sf and fs) at 1.62 and 1.98 V and at -40 and
85 C, with the passives low and high together, 40 points that hold four
sign-off corners. Three points between the corners, eight points that
split the resistors from the capacitors at ss hot and ff cold, and tt make
52. Case 1 of the design review's section 5 (fs, 1.98 V, -40 C, passives
low) is fs_high_supply_cold_low_passives.

On the current design the target was run with CROSSING_BENCHES set to
the loop and headroom benches, and every run at every point gave its
figures. The table below gives the worst figure over the 52 points and
the point where it falls.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Worst over the points
     - Worst point
   * - Loop crossing, loop bench
     - at least 1 GHz
     - 1.072 GHz
     - ss, 1.62 V, 85 C, passives low
   * - Headroom
     - at least 150 mV
     - 160.8 mV
     - fs_cold

The loop bench drives fb from an ideal source, which reads the crossing
high (section 5.2). Opened by voltage and current injection at ss, 1.62 V,
85 C with the passives low, the calibrated code 22 reads 0.998 GHz, below
the specification's 1 GHz, and the pending list records that point.

The calibration, replica, section, switch and mismatch runs at the
crossings were measured on the earlier pfet_01v8_lvt mirror, not rerun,
and their figures are not given here. The two-tone bench was not run at
the crossings. It runs at the five sign-off corners in CI (section 5.2).
The pending list holds what that earlier run found outside the rows, the
output common mode at 1.98 V and 85 C and S1's and S2's Q at some points,
until the run is repeated on the current design.

7. Real-number model
====================

7.1 Equations
-------------

The model is SystemVerilog with real numbers, run in Icarus Verilog. Each
side of each section is rtl/assefil_section.sv, a second-order state-space
update at a fixed step of 1/64 of the 52 MHz clock (0.30 ns) by the
trapezoidal rule, prewarped so that each section's pole frequency is
exact. Each section registers its output, so the order in which the
sections update does not matter. Its f0 and Q follow from R1, R2, the bank
capacitances C1 and C2 at the code, the follower's gain K, its Rout and
its input capacitance, with

  w0 = 1 / sqrt(R1 R2 C1 C2 + (R1 + R2) C2 Rout C1)

  Q = 1 / (w0 ((R1 + R2) C2 + R1 C1 (1 - K) + Rout C1))

Each follower (rtl/assefil_buffer.sv) carries its DC transfer about its
operating point with odd terms to the seventh order, since the even terms
cancel between the halves, and the transfer's excess over K x grows as
1 + s/wp with wp = 2 pi fu (1 - K) / K, where fu is the loop's crossing.
The input pair adds b3 e^3 + b5 e^5 of the loop's error e. The C1 gates
(rtl/assefil_switch.sv) add a voltage i dRon Cu Cs / C1^2 in series with
C1, from the gates' Ron against the voltage across them. The replica
(rtl/assefil_replica.sv) charges its RC against VDD/2 + vref/4 from the
divider's unit counts, between the release and strobe flops' delays, with a capacitance of its
own for each bit, and its comparator carries an offset. The real
rtl/cal_sar.sv runs the search in the model (rtl/assefil_model.sv), and
the model's cutoff is bisected on the amplitude of sines through the
model's time-domain response.

7.2 Agreement with the transistors
----------------------------------

The command bench ``model`` (scripts/model.py) takes every parameter from
block simulations at the same corner in the same run, with the extracted
core_q193. The cascade's AC response at codes 0, 8, 16 and 31 gives C1
and C2 of each section, between which they follow the code linearly. The
buffers' AC runs give K, Rout and the input capacitance, and the
calibrator's transient runs give the replica's crossing at code 0 and at
each single bit, taken before any strobe so that the comparator's kickback
does not enter it, and so each bit's capacitance, the flops' delays and
the comparator's offset. The records of sections 7.3 and 7.4 add the
distortion terms (``--at distortion=1``). The buffers' DC runs then give
the transfer's terms and the pair's error terms, the loop bench gives each
loop's crossing, and a sweep of each C1 gate gives its Ron against
voltage. The same bench then runs the transistor calibration of section 5.
The specification holds the two cutoffs within 5%. The table below is
from the model bench of the last CI run at the five sign-off corners, with
the extracted core_q193 in both the blocks' runs and the transistor
calibration.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 16 18 18

   * - Corner
     - Model code
     - Model cutoff (MHz)
     - Transistor code
     - Transistor cutoff (MHz)
     - Error (%)
   * - tt
     - 13
     - 74.43
     - 13
     - 74.18
     - 0.34
   * - slow_cold
     - 25
     - 76.27
     - 25
     - 75.04
     - 1.64
   * - slow_hot
     - 4
     - 75.38
     - 4
     - 74.76
     - 0.84
   * - fast_cold
     - 27
     - 75.63
     - 27
     - 74.75
     - 1.17
   * - sf_cold
     - 25
     - 74.08
     - 25
     - 73.23
     - 1.16

In the same run the model's calibration and cutoff took 2.7 to 4.4
CPU-seconds at each corner, and the transistor calibration 152 to 185, so
the model ran 42 to 68 times faster. The blocks' own simulations for the
linear parameters, 81 to 98 CPU-seconds, are counted in neither figure.

Before the banks of section 3 took their present steps, the bench was
also run once at the eleven crossings of bench/crossings.toml outside CI,
with ``signoff sim bench/crossings.toml model``. The model chose the
transistors' code at every one and its cutoff lay within 0.24 to 1.25% of
theirs. That run was not repeated on the current design.

7.3 IM3 across the band
-----------------------

``make im3sweep`` runs the bench model at the five sign-off corners for
the model's parameters, then applies two tones 1 MHz apart, 0.25 Vpp
differential each, to the model at each corner, with the lower tone from 2
to 59 MHz. Beside it, the transistors' two-tone bench runs at 19 and
20 MHz, 40 and 41 MHz and 55 and 56 MHz at each corner. The record is
doc/records/im3sweep.csv, with its command, date and each transistor
point's difference from the model. It was made on an earlier filter with
the S3 mirror of section 3 but before the threshold of section 4.2, so its
codes differ from today's at three corners. Its steps were run by hand
with the Makefile's commands, and the record was not made again on the
current design, whose transistor figures at 19 and 20 MHz and at 55 and
56 MHz are in section 5.2.

.. image:: plots/im3sweep.png

The model's distortion now comes from each follower's transfer to the
seventh order, a loop gain that falls with frequency, the input pair's
error and the C1 gates' Ron against voltage (section 7.1). The table below
gives the model, the transistors and their difference in each cell, in
dBc and dB.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 26

   * - Corner
     - Code
     - 19 and 20 MHz
     - 40 and 41 MHz
     - 55 and 56 MHz
   * - tt
     - 13
     - -76.0 / -69.8 / -6.2
     - -69.1 / -60.9 / -8.2
     - -64.9 / -54.6 / -10.3
   * - slow_cold
     - 26
     - -62.4 / -57.9 / -4.5
     - -57.6 / -50.2 / -7.4
     - -54.8 / -44.7 / -10.1
   * - slow_hot
     - 5
     - -70.9 / -64.9 / -6.0
     - -65.4 / -57.1 / -8.3
     - -62.1 / -51.9 / -10.3
   * - fast_cold
     - 25
     - -79.1 / -73.8 / -5.3
     - -72.0 / -64.7 / -7.4
     - -67.1 / -57.3 / -9.8
   * - sf_cold
     - 26
     - -51.0 / -48.2 / -2.8
     - -46.2 / -41.7 / -4.5
     - -44.1 / -37.7 / -6.4

The model reads better than the transistors at every point, by 2.8 to
6.2 dB at 19 and 20 MHz and by 6.4 to 10.3 dB at 55 and 56 MHz, so the
aim of 3 dB is reached only at sf_cold at 19 and 20 MHz. From 19 to 55 MHz
the model rises by 7 to 12 dB and the transistors by 10 to 15 dB. The
missing part is not known (notes, section 4.4). On the transistors IM3
leaves -45 dBc at sf_cold at 40 and 41 MHz (-41.7 dBc) and at 55 and
56 MHz (-37.7 dBc), and at slow_cold at 55 and 56 MHz (-44.7 dBc), on
that design.

7.4 Image after the DAC
-----------------------

``make image`` runs the bench model at the five sign-off corners, then
holds six tones at 10 to 60 MHz, 0.1 Vpp differential each, at 208 MS/s
and applies the held signal to the model at each corner. The record is
doc/records/image.csv, with the spectrum in doc/records/image_spectrum.csv,
and its plot doc/plots/image.png. The image figure is the filter's gain at
10 MHz over its gain at 148 MHz, each read as output over held input in
the same bin, and the record gives it beside the transistors' AC figure
from the same make run's transistor calibration.

The record was measured on the earlier pfet_01v8_lvt mirror, not rerun,
and its figures are not given here. The transistors' attenuation at
148 MHz on the current design is in section 5.1.

8. Calibration logic
====================

cal_sar is 60 cells of sky130_fd_sc_hd (717 um2 after synthesis). It is
verified by three command benches of ``signoff run``, which run at no
analog corner and stand at tt.

``make logic`` (bench/logic_tb.sv) runs twenty copies of cal_sar in Icarus,
each with its own replica model (rtl/assefil_replica.sv) whose resistance
puts the crossing at a chosen code. The cases run from a replica that never
crosses (code 0) to one that always does (code 31), with three exact ties
at codes 16, 1 and 31, two with a comparator offset of plus and minus
15 mV, and three at 1.62 and 1.98 V. The bench's reference takes the expected
code from the replica's equation alone. Each case must end at its code,
raise done within 80 cycles, raise strobe_en only while charge is high and
at least one edge after it with one strobe a bit, and hold code, done and
strobe_en for 40 cycles after done while cmp keeps changing.

``make reset`` (bench/reset_tb.sv) powers two copies of cal_sar up with
rst_n, cmp and clk unknown, one with its clock running and one with its
clock unknown for 160 ns. Reset is asserted at power-up and again with
strobe_en high in the middle of a search, then a whole search runs. cmp
is unknown at power-up and after each reset until its first strobe. Every
output is checked for X and Z at every clock edge and every nanosecond
after reset.

``make flow`` (flow/run) runs the stock OpenROAD flow of the kit on
sky130hd at the 52 MHz clock with CORNERS = slow fast (ss_n40C_1v60 and
ff_n40C_1v95), a hold and setup margin of 0.1 ns and OR_SEED 1, on a
70 by 70 um die. The SDC (flow/cal_sar.sdc) gives each port's delay
against the calibrator's flops and a 5% derate. The script then times the
routed block in OpenSTA with OpenRCX extraction, one corner to a session,
at ss_n40C_1v60 and ss_100C_1v60 with maximum RC and at ff_n40C_1v95 with
minimum RC. The flow's own LVS target fails as installed and is not run,
and no KLayout DRC is run on the flow's GDS.

The results below are from ``signoff sim signoff/assefil.toml logic reset flow --corner tt``, the same benches that ``signoff run`` calls.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Limit
     - Result
   * - Logic bench, failures over 20 cases
     - 0
     - 0
   * - Reset test, unknown outputs over 4029 checks
     - 0
     - 0
   * - Setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 4.989 ns (fast)
   * - Hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.108 ns (fast)
   * - Routing, antenna and unrouted violations
     - 0
     - 0

The worst setup slack is on the bound of 5 ns that the SDC sets on the
asynchronous assertion of rst_n. The synchronous paths keep at least 13.65 ns at slow_cold (cmp into the code).
The routed block is below.

.. image:: plots/cal_sar_routed.png
   :width: 50%

9. Layout
=========

core_q193 holds both halves of S3 and is drawn by layout/core_q193.tcl in
Magic from the kit's device generators, with one size table at the top of
the script. ``signoff run signoff/core.toml`` judges it alone: DRC in
KLayout and in Magic, LVS by netgen against build/cells/core_q193.spice,
extraction of capacitance only, and one row, the positive follower's loop
crossing on the extracted cell at codes 0 and 31 (bench/core_loop.sp).
The cell is 270.5 by 323.6 um (87,334 um2). Its results in the last CI
run are below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, KLayout and Magic
     - no error
   * - LVS, netgen
     - match
   * - Loop crossing, extracted, at least 1 GHz
     - 1.09 GHz at slow_hot, 1.24 at tt, 1.37 at slow_cold and 1.46 at
       fast_cold, with at least 72.5 degrees of phase margin, from a
       break with fb on an ideal source, which reads the crossing high
       (section 5.2)
   * - Planted fault, a missing via2 under a C2 column's strip
     - caught by LVS

The resistors of both halves lie in one row, p and n interdigitated, with
a dummy at each end tied to the guard ring. Each C1 and C2 bank of the two
halves shares one array with the halves' columns side by side and dummy
columns at the ends. The followers' input pair and mirror are single
multi-finger devices with their fingers interleaved, each in its own
guard ring, the pair in deep n-well. Bits 0 to 3 of each bank are
adjacent p and n columns rather than common-centroid, and the
transistors carry no dummy fingers.

The extracted cell carries about 0.88 pF on each output (the C1 switches'
deep n-well, the fixed MIMs' edge to x, the mirror), 0.54 pF on x and
0.52 pF on each tail. It lowers S3's f0 at code 0 by about 20% and its Q
at code 0 from 1.81 to 1.22 against the schematic, which the resistor
unit of 4.15 um and the replica's fit take up.

.. image:: plots/core_q193.png

10. Verification status
=======================

``signoff run signoff/assefil.toml`` ends with SIGNOFF OPEN, and every
failure in it stands in signoff/pending, which CI prints. The four planted
faults that the specification asks for are below, with the check that
catches each in CI.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Planted fault
     - Caught by
     - Configuration
   * - The replica's fixed capacitor with its bottom plate on the top net
     - replica_range
     - assefil.toml
   * - The replica bank's bit 4 drawn with eight units
     - cutoff_typical (62.2 MHz at tt, code 21)
     - assefil.toml
   * - A missing via2 under a C2 column's strip of core_q193
     - LVS
     - core.toml
   * - The kept bit cleared on the wrong comparator level in cal_sar
     - logic_bench
     - assefil.toml

The bit-4 fault is aimed at cutoff_typical, the row at tt alone, since a
fault reruns its row at every corner of that row and the calibration bench
is among the longest. The bench model was also run once at tt under the
bit-4 fault, outside CI. The model chose code 21 and 63.1 MHz against the
transistors' code 21 and 62.2 MHz, so the fault moves the model's figures
with the circuit's.

The open items are these, each in the pending list with its figures.
S3's Q is missed after three attempts. The C1 switch resistance is missed
after three attempts. IM3 at 55 and 56 MHz is missed at sf_cold after
three attempts within pfet_01v8, and at slow_cold by 0.14 dB (design
notes, section 1.21). The sections' trim range is missed after four attempts, the last of
which meets it at the five corners with both Q rows but takes the
calibrated cutoff out of cutoff_centred at one crossing (design notes,
section 1.15). The passband rise is missed, and the one placement that
meets it on the cascade was not taken (design notes, section 1.22). At the
crossings only the loop and headroom benches were run on the current
design, and S3's follower opened by injection reads 0.998 GHz at ss,
1.62 V, 85 C, passives low (section 6). The stretch goals on IM3 and noise
are missed.
