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
lowest first. As simulated at the five sign-off corners they reach
0.510 to 0.529, 0.699 to 0.740 and 1.137 to 1.266 (section 5.3). S3 falls short of its
Q for the reason derived in section 5.4, and S1 and S2 are retuned around
it. The two halves are matched, so no common-mode feedback is needed.
Every section holds two res_high_po resistors, two switched cap_mim_m3_1
banks and one closed-loop unity-gain buffer. The buffer is a
feedback-linearised follower: a source-coupled nfet_01v8_lvt pair with a
pfet mirror load (pfet_01v8 in S1 and S2, pfet_01v8_lvt in S3) and an
nfet_01v8 tail, with its output tied to its inverting input.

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
       its source, mirror of pfet_01v8_lvt 920 um a side at L 0.5, tail of
       45 bias diodes (4.5 mA) in three devices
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
S3's C2 at code 0 is that input alone (313 to 378 fF over the corners).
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
     - 115
   * - S2
     - 0.707
     - 4
     - 4
     - 5.87% and 3.37%
     - 1.0
     - 115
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
4.31% on the filter before the S3 mirror of section 3. The replica's fixed
plate is 24.170 um and its unit 5.230 um. It crosses within 0.06 step of
the law at all 25 points. On the final filter the same replica puts the
25 points at -1.69 to +3.65% from 75 MHz, and the crossings sit -0.84 to
+1.56 steps from each point's continuous 75 MHz code, +0.10 on average.
A fit on the final filter alone would give c of 0.195 V and 2.38%, and was
not built. Any change to a section, a buffer, a bank or the drawn cell
needs the fit again.

The plot below shows the filter's cutoff at every code at tt and at the
two slow corners, with the code that the calibration chose, from the
code sweep of the last ``make replicafit`` and the ``signoff run`` of
section 5 (extracted core_q193).

.. image:: plots/codes.png

5. Results
==========

All figures in this section come from ``signoff run signoff/assefil.toml``
(the run that ``make test`` makes, run in CI on a clean clone) at the four
locked corners and sf_cold. S3 is the extracted core_q193 (capacitance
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
     - 74.72
     - 32.4
     - -0.81
     - -1.05
     - 24.8
     - 0.915
     - 23
   * - slow_cold
     - 25
     - 75.51
     - 31.5
     - -1.04
     - -1.13
     - 20.0
     - 0.878
     - 23
   * - slow_hot
     - 4
     - 75.12
     - 31.3
     - -0.52
     - -1.09
     - 29.3
     - 0.901
     - 23
   * - fast_cold
     - 27
     - 75.95
     - 32.5
     - -1.40
     - -1.14
     - 20.2
     - 0.930
     - 23
   * - sf_cold
     - 25
     - 75.05
     - 31.8
     - -0.81
     - -1.32
     - 20.2
     - 0.870
     - 23

A negative droop is a rise at 60 MHz above the 1 MHz gain. The passband
stands up to 1.40 dB high at 60 MHz at fast_cold, with S1 and S2 at their
full Q and S3's low (section 5.3).

Over ten mismatch samples at tt the calibrated cutoff lay between 74.32
and 75.01 MHz, and over ten at slow_hot, where the code is lowest and one
step largest, between 74.78 and 75.44 MHz. The comparator's input offset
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
     - -70.2
     - -54.8
     - 21.57
     - 1.17
     - 74.7
     - 247
     - 13.46
   * - slow_cold
     - -60.5
     - -49.1
     - 18.31
     - 1.38
     - 74.3
     - 172
     - 25.05
   * - slow_hot
     - -65.8
     - -53.3
     - 19.53
     - 1.04
     - 75.5
     - 224
     - 4.23
   * - fast_cold
     - -74.1
     - -56.4
     - 23.34
     - 1.37
     - 73.6
     - 255
     - 27.83
   * - sf_cold
     - -51.8
     - -44.9
     - 18.99
     - 1.47
     - 72.8
     - 174
     - 24.97

The lowest loop crossing is the S3 follower's at slow_hot with the
extracted cell, 4% above the specification's 1 GHz. IM3 at 55 and 56 MHz
is the own row im3_band_edge, which misses its -45 dBc by 0.1 dB at
sf_cold (notes, section 1.19).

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
     - 75.95 MHz
     - fast_cold
     - met
   * - Replica crossing code
     - 2 to 29
     - 27.83
     - fast_cold
     - met
   * - Headroom
     - at least 150 mV
     - 172 mV
     - slow_cold
     - met
   * - Output common mode
     - 0.85 to 0.95 V
     - 0.870 V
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
     - 0.740
     - tt
     - met
   * - Q of S3 at codes 0 and 31
     - 1.932 within 5%
     - 1.137
     - slow_cold
     - missed
   * - Sections settle after a 10 mV step
     - settled
     - settled
     - every corner
     - met
   * - 75 MHz inside each section's trim range
     - at least 0%
     - -16.0%
     - slow_cold
     - missed
   * - IM3 at 55 and 56 MHz (im3_band_edge)
     - at most -45 dBc
     - -44.9 dBc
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
small, so S1's and S2's C1 banks step faster than their C2 banks, and
their Q then holds within 0.510 to 0.529 and 0.699 to 0.740 over the code
and the corners. S3's Q, 1.137 to 1.266, is capped by its follower's gain
error and input capacitance (section 5.4), and the drawn cell's wiring
lowers it further (section 9). S1 and S2 are tuned so that the cascade
meets the cutoff, droop and image rows with S3 as it is, which puts their
own f0 well above 75 MHz at the calibrated code. The trim-range row,
written for sections each tuned to 75 MHz, is therefore missed at the cold
corners, where the code is 25 to 27. The specification's stretch goals are
missed: IM3 -51.8 dBc at sf_cold against -55 dBc, and noise 24.8 nV/rtHz
at tt and 29.3 at slow_hot against 20 nV/rtHz.

5.4 Q ceiling of a unity-gain section
-------------------------------------

With a follower of gain K and output resistance Rout, a Sallen-Key
section's damping gains e R1 C1, with e = (1 - K) + Rout/R1. Its Q is then

  Q = sqrt(n r) / ((1 + n) + e r)

with n = R2/R1 and r = C1/C2. Q is highest at r = (1 + n)/e, where it is
sqrt(n/(1 + n)) / (2 sqrt(e)), and C2 cannot fall below the follower's
input capacitance. The table below gives S3's figures at the five
sign-off corners, from the bench model's block runs on the final design
(``signoff sim signoff/assefil.toml model --corner tt,slow_cold,slow_hot,
fast_cold,sf_cold --samples 0``, schematic followers and extracted
core_q193), with n = 1. C2 is the bank's share plus the follower's input.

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
     - 0.0384
     - 25.5
     - 367
     - 0.0675
     - 1.361
     - 29.6
     - 12.2 to 12.7
     - 1.237 to 1.247
   * - slow_cold
     - 0.0413
     - 24.1
     - 376
     - 0.0744
     - 1.296
     - 26.9
     - 11.6 to 12.5
     - 1.189 to 1.207
   * - slow_hot
     - 0.0416
     - 29.4
     - 364
     - 0.0706
     - 1.331
     - 28.3
     - 11.2 to 13.1
     - 1.198 to 1.238
   * - fast_cold
     - 0.0364
     - 21.6
     - 376
     - 0.0657
     - 1.379
     - 30.4
     - 11.2 to 13.8
     - 1.223 to 1.278
   * - sf_cold
     - 0.0435
     - 23.3
     - 381
     - 0.0754
     - 1.288
     - 26.5
     - 10.5 to 12.3
     - 1.160 to 1.198

The ceiling is 1.29 to 1.38, against the 1.932 wanted, and the built
ratio of 10 to 14 gives 1.16 to 1.28 by the formula, close to the section
bench's 1.137 to 1.266. Reaching 1.932 needs e below 0.034, half of today's,
at a C1/C2 of about 60, which with C2 at the follower's input takes C1 to
about 22 pF. Any capacitance added to S3's C2 at equal R lowers its Q
further, so where the followers' input share is to shrink, S1's C2 comes
first.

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

The session ran the target in two parts on the final design,
``make crossings CROSSING_BENCHES="calibration replica" JOBS=5`` and
``make crossings CROSSING_BENCHES="section headroom switch loop" JOBS=8``,
each with its own CROSSING_OUT. The two-tone bench was not run at the
crossings. It runs at the five sign-off corners in CI (section 5.2). The
table below gives the calibration and the replica at every point, sorted
as the Makefile lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 22 6 9 9 8 8 8

   * - Point
     - Process, supply, temperature, passives
     - Code
     - Replica crossing
     - Cutoff (MHz)
     - Droop (dB)
     - Image (dB)
     - Output common mode (V)
   * - tt
     - tt, 1.8 V, 27 C, typical
     - 13
     - 13.46
     - 74.72
     - -0.81
     - 32.4
     - 0.915
   * - tt_low_supply_cold_low_passives
     - tt, 1.62 V, -40 C, low
     - 25
     - 24.76
     - 75.75
     - -1.10
     - 31.6
     - 0.881
   * - tt_low_supply_cold_high_passives
     - tt, 1.62 V, -40 C, high
     - 5
     - 5.34
     - 76.22
     - -0.20
     - 29.5
     - 0.881
   * - tt_low_supply_hot_low_passives
     - tt, 1.62 V, 85 C, low
     - 22
     - 22.45
     - 75.02
     - -1.29
     - 32.8
     - 0.907
   * - tt_low_supply_hot_high_passives
     - tt, 1.62 V, 85 C, high
     - 4
     - 4.09
     - 74.50
     - -0.35
     - 31.5
     - 0.906
   * - tt_high_supply_cold_low_passives
     - tt, 1.98 V, -40 C, low
     - 28
     - 27.97
     - 75.25
     - -1.47
     - 33.1
     - 0.923
   * - tt_high_supply_cold_high_passives
     - tt, 1.98 V, -40 C, high
     - 7
     - 7.26
     - 75.42
     - -0.52
     - 31.5
     - 0.922
   * - tt_high_supply_hot_low_passives
     - tt, 1.98 V, 85 C, low
     - 25
     - 25.57
     - 73.75
     - -1.55
     - 34.8
     - 0.947
   * - tt_high_supply_hot_high_passives
     - tt, 1.98 V, 85 C, high
     - 5
     - 5.84
     - 74.75
     - -0.69
     - 32.3
     - 0.947
   * - slow_cold
     - ss, 1.62 V, -40 C, low
     - 25
     - 25.05
     - 75.51
     - -1.04
     - 31.5
     - 0.878
   * - ss_low_supply_cold_high_passives
     - ss, 1.62 V, -40 C, high
     - 5
     - 5.49
     - 76.56
     - -0.30
     - 29.4
     - 0.878
   * - ss_low_supply_hot_low_passives
     - ss, 1.62 V, 85 C, low
     - 22
     - 22.72
     - 75.17
     - -1.33
     - 32.6
     - 0.901
   * - slow_hot
     - ss, 1.62 V, 85 C, high
     - 4
     - 4.23
     - 75.12
     - -0.52
     - 31.3
     - 0.901
   * - ss_high_supply_cold_low_passives
     - ss, 1.98 V, -40 C, low
     - 28
     - 28.37
     - 75.72
     - -1.59
     - 32.9
     - 0.917
   * - ss_cold_high_supply_high_passives
     - ss, 1.98 V, -40 C, high
     - 7
     - 7.41
     - 76.14
     - -0.69
     - 31.3
     - 0.916
   * - ss_high_supply_hot_low_passives
     - ss, 1.98 V, 85 C, low
     - 25
     - 25.83
     - 74.18
     - -1.69
     - 34.5
     - 0.940
   * - ss_hot_high_supply
     - ss, 1.98 V, 85 C, high
     - 5
     - 5.97
     - 75.51
     - -0.91
     - 32.1
     - 0.939
   * - ff_cold_low_supply
     - ff, 1.62 V, -40 C, low
     - 24
     - 24.49
     - 76.49
     - -1.05
     - 31.0
     - 0.884
   * - ff_low_supply_cold_high_passives
     - ff, 1.62 V, -40 C, high
     - 5
     - 5.19
     - 75.33
     - -0.01
     - 29.8
     - 0.884
   * - ff_hot_low_supply_low_passives
     - ff, 1.62 V, 85 C, low
     - 22
     - 22.28
     - 74.49
     - -1.12
     - 33.1
     - 0.913
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, high
     - 4
     - 4.00
     - 73.52
     - -0.10
     - 31.9
     - 0.913
   * - fast_cold
     - ff, 1.98 V, -40 C, low
     - 27
     - 27.83
     - 75.95
     - -1.40
     - 32.5
     - 0.930
   * - ff_high_supply_cold_high_passives
     - ff, 1.98 V, -40 C, high
     - 7
     - 7.13
     - 74.39
     - -0.25
     - 31.8
     - 0.929
   * - ff_high_supply_hot_low_passives
     - ff, 1.98 V, 85 C, low
     - 25
     - 25.38
     - 73.15
     - -1.32
     - 35.1
     - 0.958
   * - ff_high_supply_hot_high_passives
     - ff, 1.98 V, 85 C, high
     - 5
     - 5.73
     - 73.75
     - -0.40
     - 32.7
     - 0.957
   * - sf_cold
     - sf, 1.62 V, -40 C, low
     - 25
     - 24.97
     - 75.05
     - -0.81
     - 31.8
     - 0.870
   * - sf_low_supply_cold_high_passives
     - sf, 1.62 V, -40 C, high
     - 5
     - 5.54
     - 75.11
     - 0.07
     - 29.7
     - 0.870
   * - sf_low_supply_hot_low_passives
     - sf, 1.62 V, 85 C, low
     - 22
     - 22.54
     - 74.61
     - -1.08
     - 32.7
     - 0.897
   * - sf_hot
     - sf, 1.62 V, 85 C, high
     - 4
     - 4.16
     - 73.91
     - -0.16
     - 31.5
     - 0.896
   * - sf_high_supply_cold_low_passives
     - sf, 1.98 V, -40 C, low
     - 28
     - 28.04
     - 75.04
     - -1.30
     - 33.0
     - 0.914
   * - sf_high_supply_cold_high_passives
     - sf, 1.98 V, -40 C, high
     - 7
     - 7.18
     - 75.14
     - -0.38
     - 31.4
     - 0.913
   * - sf_high_supply_hot_low_passives
     - sf, 1.98 V, 85 C, low
     - 25
     - 25.61
     - 73.59
     - -1.40
     - 34.6
     - 0.939
   * - sf_high_supply_hot_high_passives
     - sf, 1.98 V, 85 C, high
     - 5
     - 5.87
     - 74.53
     - -0.57
     - 32.2
     - 0.938
   * - fs_cold
     - fs, 1.62 V, -40 C, low
     - 25
     - 24.65
     - 75.89
     - -1.25
     - 31.8
     - 0.892
   * - fs_low_supply_cold_high_passives
     - fs, 1.62 V, -40 C, high
     - 5
     - 5.26
     - 76.58
     - -0.35
     - 29.6
     - 0.891
   * - fs_low_supply_hot_low_passives
     - fs, 1.62 V, 85 C, low
     - 22
     - 22.38
     - 75.08
     - -1.42
     - 33.0
     - 0.917
   * - fs_hot
     - fs, 1.62 V, 85 C, high
     - 4
     - 4.03
     - 74.73
     - -0.50
     - 31.7
     - 0.917
   * - fs_high_supply_cold_low_passives
     - fs, 1.98 V, -40 C, low
     - 28
     - 27.92
     - 75.32
     - -1.61
     - 33.3
     - 0.931
   * - fs_high_supply_cold_high_passives
     - fs, 1.98 V, -40 C, high
     - 7
     - 7.09
     - 75.53
     - -0.62
     - 31.7
     - 0.930
   * - fs_high_supply_hot_low_passives
     - fs, 1.98 V, 85 C, low
     - 25
     - 25.52
     - 73.78
     - -1.68
     - 35.0
     - 0.956
   * - fs_high_supply_hot_high_passives
     - fs, 1.98 V, 85 C, high
     - 5
     - 5.79
     - 74.84
     - -0.80
     - 32.6
     - 0.955
   * - ss_minus20_high_supply_high_passives
     - ss, 1.98 V, -20 C, high
     - 7
     - 7.23
     - 75.61
     - -0.72
     - 31.8
     - 0.920
   * - ss_0_high_supply_high_passives
     - ss, 1.98 V, 0 C, high
     - 7
     - 6.90
     - 75.00
     - -0.72
     - 32.4
     - 0.923
   * - ss_hot_high_supply_typical_passives
     - ss, 1.98 V, 85 C, typical
     - 13
     - 13.74
     - 73.73
     - -1.05
     - 33.9
     - 0.940
   * - ss_low_supply_hot_high_resistors_low_capacitors
     - ss, 1.62 V, 85 C, R high, C low
     - 11
     - 11.47
     - 73.83
     - -0.61
     - 32.1
     - 0.901
   * - ss_low_supply_hot_low_resistors_high_capacitors
     - ss, 1.62 V, 85 C, R low, C high
     - 12
     - 12.58
     - 74.52
     - -0.77
     - 32.6
     - 0.901
   * - ss_high_supply_hot_high_resistors_low_capacitors
     - ss, 1.98 V, 85 C, R high, C low
     - 13
     - 13.82
     - 73.33
     - -0.93
     - 33.6
     - 0.939
   * - ss_high_supply_hot_low_resistors_high_capacitors
     - ss, 1.98 V, 85 C, R low, C high
     - 14
     - 14.89
     - 73.92
     - -1.12
     - 34.4
     - 0.940
   * - ff_low_supply_cold_high_resistors_low_capacitors
     - ff, 1.62 V, -40 C, R high, C low
     - 12
     - 12.79
     - 74.59
     - -0.18
     - 30.3
     - 0.884
   * - ff_low_supply_cold_low_resistors_high_capacitors
     - ff, 1.62 V, -40 C, R low, C high
     - 14
     - 13.87
     - 74.88
     - -0.42
     - 31.7
     - 0.884
   * - ff_high_supply_cold_high_resistors_low_capacitors
     - ff, 1.98 V, -40 C, R high, C low
     - 15
     - 15.38
     - 73.80
     - -0.51
     - 32.3
     - 0.929
   * - ff_high_supply_cold_low_resistors_high_capacitors
     - ff, 1.98 V, -40 C, R low, C high
     - 16
     - 16.38
     - 74.27
     - -0.71
     - 33.3
     - 0.930


The calibrated cutoff lies between 73.15 MHz (ff, 1.98 V, 85 C, passives
low) and 76.58 MHz (fs, 1.62 V, -40 C, passives high) at all 52 points,
inside cutoff_centred, and case 1 reads 75.32 MHz at code 28. Before the
threshold of section 4.2 the same grid read 70.73 to 77.98 MHz at its 28
new points, and case 1 81.50 MHz on an earlier filter. The replica crosses
at 4.00 to 28.37, inside replica_range. Image attenuation is at least
29.4 dB, noise at most 29.6 nV/rtHz and the droop row holds, with the
passband up to 1.69 dB above its 1 MHz gain at 60 MHz (ss, 1.98 V, 85 C,
passives low). The output common mode leaves its own row at the four ff
and fs points at 1.98 V and 85 C, 0.956 to 0.958 V against at most
0.95 V. The S3 mirror of section 3 raised it there by about 10 mV, and the
threshold's leg lifts vref by about 4 mV through the bench's 1 kOhm. The
pending list records it.

The calibration ran over eight mismatch samples (seed 11) at the points
of the highest and the lowest cutoff, with ``make crossings-mismatch``.
At the highest, fs, 1.62 V, -40 C, passives high, the cutoff read 76.20
to 77.20 MHz, and at the lowest, ff, 1.98 V, 85 C, passives low, 72.79 to
73.67 MHz, every sample at the nominal code (5 and 25). Both stay inside
cutoff_centred and the cutoff row. Case 1 was run over eight samples on
the filter before the S3 mirror, 74.52 to 76.57 MHz at codes 27 and 28.

The block benches at the 52 points give the figures below, as ranges over
the points with the point of the worst figure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Range over the points
     - Worst point
   * - Loop crossing
     - at least 1 GHz
     - 0.98 to 2.21 GHz
     - fs, 1.62 V, 85 C, passives low
   * - Phase margin
     - at least 45 deg
     - 72.1 to 96.5 deg
     - sf, 1.98 V, -40 C, passives high
   * - Headroom
     - at least 150 mV
     - 171 mV and more
     - fs_cold
   * - Q of S1
     - 0.4921 to 0.5439
     - 0.482 to 0.553
     - ff, 1.62 V, -40 C, passives high
   * - Q of S2
     - 0.6717 to 0.7423
     - 0.680 to 0.814
     - ss, 1.98 V, 85 C, R low, C high
   * - Q of S3
     - 1.835 to 2.028
     - 1.101 to 1.368
     - ss, 1.62 V, 85 C, R low, C high
   * - Trim range
     - at least 0%
     - -16.0 to +39.9%
     - slow_cold
   * - C1 switch Ron C
     - at most 1%
     - 0.75 to 14.8%
     - ss, 1.62 V, -40 C, passives high

The loop crossing falls to 0.98 GHz at fs, 1.62 V, 85 C, passives low,
below the specification's 1 GHz, where the S3 mirror at L 0.5 slows the
S3 follower (notes, section 1.19). At ff, 1.98 V, -40 C, R low and C high
the loop bench had not finished after 30 minutes in this run, which ran
at the lowest priority beside CI, so that point has no loop figure. S2's
Q leaves its own row at 37 of 104 readings, mostly at 1.98 V, and S1's at
8, at 1.62 V and cold with the passives high. Settling holds at every
point. The pending list records these under the crossings.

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
buffers' AC and DC runs give K, Rout, the input capacitance, the
transfer's terms and the pair's error terms, the loop bench gives each
loop's crossing, a sweep of each C1 gate gives its Ron against voltage, and
the calibrator's transient runs give the replica's crossing at code 0 and
at each single bit, taken before any strobe so that the comparator's
kickback does not enter it, and so each bit's capacitance, the flops'
delays and the comparator's offset. The
same bench then runs the transistor calibration of section 5. The
specification holds the two cutoffs within 5%. The table below is from
the bench's run at the five sign-off corners on the final design, the
first step of ``make im3sweep`` (``signoff sim signoff/assefil.toml model
--corner tt,slow_cold,slow_hot,fast_cold,sf_cold -j 3 --samples 0``), with
the extracted core_q193 in both the blocks' runs and the transistor
calibration. The final CI run's figures are in the README.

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
     - 74.96
     - 13
     - 74.72
     - 0.32
   * - slow_cold
     - 25
     - 76.74
     - 25
     - 75.51
     - 1.63
   * - slow_hot
     - 4
     - 75.73
     - 4
     - 75.12
     - 0.80
   * - fast_cold
     - 27
     - 76.88
     - 27
     - 75.95
     - 1.23
   * - sf_cold
     - 25
     - 76.01
     - 25
     - 75.05
     - 1.27

In the same run the model's calibration and cutoff took 2.6 to 3.4
CPU-seconds at each corner, and the transistor calibration 122 to 146, so
the model ran 43 to 54 times faster. The blocks' own simulations for the
parameters, 238 to 642 CPU-seconds since the distortion terms added the
loop and switch sweeps, are counted in neither figure.

Before the banks of section 3 took their present steps, the bench was
also run once at the eleven crossings of bench/crossings.toml outside CI,
with ``signoff sim bench/crossings.toml model``. The model chose the
transistors' code at every one and its cutoff lay within 0.24 to 1.25% of
theirs. That run was not repeated on the final design.

7.3 IM3 across the band
-----------------------

``make im3sweep`` runs the bench model at the five sign-off corners for
the model's parameters, then applies two tones 1 MHz apart, 0.25 Vpp
differential each, to the model at each corner, with the lower tone from 2
to 59 MHz. Beside it, the transistors' two-tone bench runs at 19 and
20 MHz, 40 and 41 MHz and 55 and 56 MHz at each corner. The record is
doc/records/im3sweep.csv, with its command, date and each transistor
point's difference from the model. It was made on the design before the
S3 mirror of section 3 and the threshold of section 4.2. Its steps were run
by hand with the Makefile's commands, and the record was not made again
on the final design, whose transistor figures at 19 and 20 MHz and at 55
and 56 MHz are in section 5.2.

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
made on the final design with ``make image RECORD_JOBS=2``. The image
figure is the filter's gain at 10 MHz over its gain at 148 MHz, each read
as output over held input in the same bin. The table below gives it beside
the transistors' AC figure from the same make run's transistor
calibration.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 22 26

   * - Corner
     - Code
     - Image, model (dB)
     - Image, transistors AC (dB)
     - Image at the output against 60 MHz (dBc)
   * - tt
     - 13
     - 33.56
     - 32.39
     - -41.46
   * - slow_cold
     - 25
     - 32.76
     - 31.49
     - -40.86
   * - slow_hot
     - 4
     - 32.15
     - 31.28
     - -39.93
   * - fast_cold
     - 27
     - 33.39
     - 32.48
     - -41.79
   * - sf_cold
     - 25
     - 32.91
     - 31.77
     - -40.82

The model reads 0.87 to 1.27 dB more attenuation than the transistors, and
every corner meets the specification's 20 dB. The first image at the
output is 39.93 dB or more below its tone (slow_hot), with the hold's sinc
included.

.. image:: plots/image.png

8. Calibration logic
====================

cal_sar is 60 cells of sky130_fd_sc_hd (717 um2 after synthesis). It is
verified by three command benches of ``signoff run``, which run at no
analog corner and stand at tt.

``make logic`` (bench/logic_tb.sv) runs seventeen copies of cal_sar in
Icarus, each with its own replica model (rtl/assefil_replica.sv) whose
resistance puts the crossing at a chosen code. The cases run from a
replica that never crosses (code 0) to one that always does (code 31),
with three exact ties at codes 16, 1 and 31 and two with a comparator
offset of plus and minus 15 mV. The bench's reference takes the expected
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
   * - Logic bench, failures over 17 cases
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
The cell is 270.5 by 323.6 um (87,334 um2). Its results are below.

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
       fast_cold, with at least 72.5 degrees of phase margin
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
after three attempts. The sections' trim range is missed after four
attempts, the last of which meets it at the five corners with both Q rows
but takes the calibrated cutoff out of cutoff_centred at one crossing
(design notes, section 1.15). At the crossings, S2's Q leaves its own
row at the five ss points at 1.98 V. The stretch goals on IM3 and noise
are missed.
