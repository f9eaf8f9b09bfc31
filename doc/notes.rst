.. ============================================================================
.. notes.rst
.. Design failures met so far, with cause and fix
.. ============================================================================

=====================
Assefil design notes
=====================

1. Circuits
===========

1.1 S3 could not reach its Q with equal resistors
-------------------------------------------------

The S3 buffer's simulated gain error (0.045 with its load at tt) and closed-loop
output resistance (43 Ohm) add C1 (Rout + R1 e_A) to the section's damping.
With equal resistors the ceiling 1/sqrt(8 e) is about 1.4, below the 1.932
that S3 needs. S3 now has R2 = 1.5 R1 (2 kOhm and 3 kOhm), which raises the
ceiling for the same buffer. Its Q is still short at the ends of the code
range (note 1.5).

1.2 Output common mode followed the supply
------------------------------------------

A VDD/2 divider put the output common mode at 0.81 V at 1.62 V and 0.99 V
at 1.98 V. The vcm block now filters an external 0.9 V reference (pin
vref) through ten resistor units and 2 pF, and the output common mode is
0.86 to 0.90 V over the corners.

1.3 S3 tail wider than the kit's bins
-------------------------------------

A single 3.4 mA tail device of nfet_01v8 needs a width beyond 1010 um,
where the kit's bins stop. The tail is two matched devices of 952 um.

1.4 Comparator hysteresis from its own load
-------------------------------------------

The NAND latch loads the StrongARM's output nodes xp and xn by an amount
that depends on the decision it holds, which the comparator's sizing notes
put at about 6 mV of hysteresis. Matched output inverters now give both
nodes the same load, and the precharge also resets the internal nodes dp
and dn. The 6 mV figure was not rerun for this note.

1.5 Sections' Q off nominal at the ends of the code range
---------------------------------------------------------

The section bench reads S3's Q as 1.50 to 1.88 and S2's as 0.73 to 0.85
over the corners at codes 0 and 31. S3's C2 is mostly the buffer's input
capacitance, so its bank spans only about 1.5 to 1 while C1 spans 2 to 1,
so C1/C2, and with it the buffer's share of the damping, grows with the code.
The C1 switches of S3 add up to 12% of 1/w0 at the slow corners. This is
not fixed yet. The whole filter meets its cutoff and droop rows at every
corner on the schematic, and the section rows stand in the pending list.

1.6 Diode-side input device in triode at low supply and cold
-------------------------------------------------------------

At sf, 1.62 V and -40 C the L 0.3 pfet_01v8 mirror needs a Vsg of about
1.17 V, so the S1 and S2 followers' diode-side input device had 83 mV
between Vds and Vdsat and left saturation at the signal peak. IM3 read
-35.4 dBc there. The mirror is now L 0.2 and 600 um wide, which takes its
Vsg to 1.07 V and gives 174 mV. IM3 at sf_cold is -48.3 dBc on the
schematic.

1.7 S3 tail short of room at fs and slow cold
---------------------------------------------

With a 280 um pair the S3 tail had 120 mV at fs_cold and 123 mV at
slow_cold, because a slow nfet raises the pair's Vgs and the input arrives
20 to 30 mV below 0.9 V after S1 and S2. The pair is now 800 um in deep
n-well with its body at its source, and the mirror wider. The tail has at
least 161 mV at every corner and crossing. Tying the body to vss instead
fails the tail at fs_cold and doubles the input capacitance.

1.8 Short channels do not buy headroom
--------------------------------------

A pfet_01v8 mirror at L 0.15 has a low Vsg but a gain error of 0.08 to
0.13, and at L 0.18 it adds 0.014 to the gain error for 45 mV of Vsg. An
nfet_01v8_lvt pair at L 0.15 or 0.18 has a higher threshold than at 0.3,
from the reverse short-channel effect, so its tail loses room. Both stay
at the lengths of note 1.6 and 1.7.

1.9 Wider mirror, lower loop crossing
-------------------------------------

The mirror's drain and gate-drain capacitance sit on the follower's output.
At 4.2 mA, a 2000 um mirror crossed 0.1 GHz lower than a 1700 um one.
When the S3 section's larger C1 bank took the loop to 1.09 GHz at
slow_hot, the S3 tail went to 4.5 mA with a 1500 um mirror, which gives
1.36 GHz on the schematic.

1.10 Constant C1/C2 did not give constant Q
-------------------------------------------

Every bank now follows C(code) = C(0) (1 + 0.045 code). The followers'
input capacitance is a share of each C2 that does not grow with the code,
and it raises Q, so on the schematic S3's Q falls from 1.82 at code 0 to
1.22 at code 31 and S2's from 0.96 to 0.62 at tt. The filter's cutoff then
falls faster with the code than 1/C (123 to 44 MHz at tt against 2.395:1
in C), and a replica on the banks' law calibrated to 65.3 to 86.6 MHz
over the corners. The replica's law is now fitted to the filter's
simulated cutoff (note 1.13).

Probes at each section's resonance at tt later showed that the input
capacitance explains little of it in S1 and S2. Their C1/C2, with the
follower's input of 76 and 97 to 99 fF in C2, moves by 5% at most over the
code, worth about 2.5% of Q. The follower's input draws a negative
conductance that grows with the square of the frequency (S1 -15.6 uS at
code 0 and -3.9 uS at code 31, S2 -25.0 and -9.9 uS), and its phase lag
(-4.2 degrees in S1, and a gain of 0.82 at -8.8 degrees in S2's follower
under S3's load) adds to it. Both add a fixed amount to the section's
second-order term, which weighs most where the capacitors are small, so Q
is raised most at the low codes.

1.10.1 Banks that step faster in C1 than in C2
----------------------------------------------

One attempt on S1's and S2's Q, made in a copy with the section bench,
gives the C1 banks a larger step than the C2 banks while C1 C2 at each
end stays near today's. The table below gives the sizes tried.

.. list-table::
   :header-rows: 1

   * - Bank
     - Fixed plate side (um), now and tried
     - Unit side (um), now and tried
     - Step of C(0) a code, now and tried
   * - capbank_s1c1
     - 11.015, 10.138
     - 2.54, 2.739
     - 4.5%, 6.05%
   * - capbank_s1c2
     - 9.384, 10.374
     - 2.469, 2.246
     - 4.5%, 3.6%
   * - capbank_s2c1
     - 10.691, 11.928
     - 2.478, 3.099
     - 4.5%, 5.87%
   * - capbank_s2c2
     - 6.243, 4.774
     - 1.995, 1.549
     - 4.5%, 3.37%

The section bench then read S1's Q as 0.510 to 0.529 and S2's as 0.683 to
0.737 at codes 0 and 31 over the five sign-off corners, inside both rows.
The filter's cutoff at tt moved by 1.0%, 8.2% and 11.5% at codes 0, 16 and
31, so the replica's law must be fitted again (make replicafit) and the
replica bank resized before the banks can change. S2's step overshoot
rose from 9.1% to 13.7% at tt, and the S1 and S2 C1 switches' Ron C from
4.77% and 4.56% to 5.46% and 6.83% at slow_hot. The trim range moved from
-17.3% to -16.5% at sf_cold. The banks were taken into the product once
the replica had been fitted again (note 1.10.2).

1.10.2 The replica fitted to the faster C1 banks
------------------------------------------------

The banks of note 1.10.1 went into the filter with the sizes of its table,
and the replica's law was fitted again (make replicafit) on the filter
with the extracted S3 at the sixteen corners and crossings. The fit gave
alpha -0.21 and beta 1.355, with a worst error of 5.51% when each point's
code is moved 0.2 step either way. The calibrated codes now run 4 to 26,
against 4 to 20 before.

The replica was sized from the law and then corrected once from the
replica bench. The first sizes crossed up to 0.19 step above the law's
codes at the cold corners, and the final ones cross within 0.03 step of
them at all sixteen points. The discharge nfets scale with the unit's
area. The table below gives the replica's sizes.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - CF side (um)
     - 23.896
     - 24.003
   * - CU side (um)
     - 6.083
     - 5.226
   * - Discharge nfet width a unit (um)
     - 0.58
     - 0.43

The table below gives the results at the five sign-off corners with the
extracted S3, from single ``signoff sim signoff/assefil.toml`` runs of the
section, calibration and loop benches and of the calibration bench over
ten mismatch samples at tt and slow_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over the five corners
   * - S1's Q at codes 0 and 31
     - 0.510 to 0.529
   * - S2's Q at codes 0 and 31
     - 0.683 to 0.737
   * - Calibrated cutoff
     - 71.87 to 77.10 MHz
   * - Calibrated cutoff over ten mismatch samples at tt and slow_hot
     - 71.89 to 75.84 MHz
   * - Droop at 60 MHz
     - -1.16 to -0.24 dB
   * - Image attenuation at 148 MHz
     - 30.7 to 33.1 dB
   * - Lowest loop crossing
     - 1.08 GHz, S3 at slow_hot
   * - IM3 at sf_cold
     - -48.2 dBc

Both Q rows and cutoff_centred are now met at the five corners. The three
crossings at 1.98 V with passives high, where cutoff_centred was missed,
read 76.8 to 77.9 MHz. The passband changed shape. With S2's Q raised to
its nominal value and S3's still low, the response at 60 MHz stands up to
1.16 dB above its 1 MHz gain at fast_cold, against 0.02 dB before, and
S2's step overshoot rose to 11.1 to 13.7%. The droop row bounds a fall
only, and no row bounds this peak. On the model (make im3sweep), IM3 of
two tones 1 MHz apart at sf_cold now passes -45 dBc from 35 MHz up, with
-42.8 dBc at worst near 55 MHz, against -45.1 dBc at worst before. The C1
switches' Ron C at slow_hot is 5.46% in S1 and 6.83% in S2, and switch_rc
stays open on S3's 12.3%. The two replica faults were moved to the new
sheet. Under the short bit 4 the calibration at tt chose code 21 and
62.2 MHz, and with CF shorted the replica crosses at code 33.2.

1.11 The S3 input pair sets S3's C2
-----------------------------------

The 800 um pair of note 1.7 has 313 to 378 fF of input capacitance at
75 MHz. Under the bank law C2 cannot fall below it, which cut S3's best Q
on the schematic from 1.58 (280 um pair) to 1.38 at code 12. Resistor
pairs from 1 k/1 k to 1 k/3 k were tried with this buffer, and single
units gave the highest Q. Not fixed. It needs a follower with less input
capacitance, or less gain error and Rout.

1.12 S2's Q follows S3's impedance
----------------------------------

S3's input, near its pole, loads S2's follower. With three-unit resistors
S2 read 1.23, 0.96 and 0.85 at codes 0, 12 and 31. S2 now has four units
and C1/C2 of 1.41, tuned with S3 attached.

1.13 The drawn section slowed the filter
----------------------------------------

The extracted core_q193 carries 0.88 pF on each output (the C1 switches'
deep n-well, the fixed MIMs' edges to x, the mirror), 0.54 pF on x and
0.52 pF on each tail. S3's f0 at code 0 fell from 120.9 to 95.0 MHz and
its Q from 1.81 to 1.22, and the calibrated codes fell to 1 to 15, less
than two steps from the bottom at the hot corners. The resistor unit is
now 4.15 um long (874 Ohm) in the sections, the drawn cell and the
replica, which has eleven units, and the codes run 4 to 20. The replica's
law was fitted again on the extracted cell (make replicafit).

1.14 Transmission-gate width sets the loop crossing
---------------------------------------------------

The C1 switches' channel and well capacitance load the follower's output.
S1 and S2 gates of 3.3 and 6.7 um a unit took the loop to 0.80 GHz at
slow_hot, and S3's of 8 and 16 um to 0.87 GHz. They are 1 and 2 um, and 4
and 8 um a unit. The C1 switch resistance stays above the own row's 1% of
1/w0 (switch_rc), which is open.

Two more attempts were made in a copy, on the schematics at slow_hot.
Gates of pfet_01v8 at L 0.15 in place of pfet_01v8_lvt at L 0.35, at the
same gate capacitance, gave 2.67%, 2.56% and 7.20% in S1, S2 and S3, with
the loop at 1.30 GHz at least, so a transmission gate at 0.9 V does not
reach 1%. C1 has no plate at ground, so the switch cannot move to a bottom
plate. Splitting each unit into two plates of twice the unit in series,
with an nfet between them whose channel sits at vss, gave 0.80%, 0.76%
and 0.83% (measured in a deck of the attempt's own, since bench/switch.sp
reads the transmission gate's node), with the loop at 1.19 GHz. Its
junctions put 0.27 to 0.35 pF from x to vss in S3, and S3's Q fell from
1.15 to 1.84 to 0.99 to 1.34 over four corners, so it was not taken.

1.15 Sections' trim range against 75 MHz
----------------------------------------

The own row section_trim_range asks that 75 MHz lie between each
section's f0 at codes 31 and 0. With S3's Q at 1.11 to 1.25 and, on the
4.5% banks, S2's at 0.54 to 0.64, the cascade's cutoff lies well below the
sections' f0. At fast_cold and code 19, S1 and S2 sat 37% and 45% above
75 MHz and S3 16% above. f0 falls more slowly than 1/C over the code
(2.08, 2.00 and 1.86 to 1 at fast_cold against 2.395 in C), because the
followers' input and the wiring do not step. From code 19 to 31 the
banks lowered S1 and S2 by only 1.25, so they stopped at 82 and 88 MHz
at the cold corners. An ideal-biquad reading of the cascade puts the
sections at about 1.5 times 75 MHz for a 75 MHz cutoff with S2 at 0.6,
about 1.3 times with S2 at 0.707, and at 75 MHz only with S3 at 1.932.

Three attempts were made in a copy on the S1 and S2 banks of the 4.5%
law, with the extracted S3 unchanged and each switch grown with its unit.
The table below gives the least trim margin of the section bench at
fast_cold, sf_cold and slow_hot, and the code at which the filter reaches
75 MHz at fast_cold and slow_hot on the code sweep.

.. list-table::
   :header-rows: 1

   * - Banks
     - Trim margin
     - Codes at 75 MHz
     - Cost
   * - 4.5% a code, before
     - -17.4%
     - 21.4 and 3.4
     - none
   * - 9% a code, C at code 19 held
     - -4.0%
     - 20.9 and 5.5
     - S1's Q at code 0 rises to 0.666
   * - 4.5% a code, S1 1.17 and S2 1.28 times larger
     - +5.0%
     - 15.4 and 0.5
     - no room below slow_hot's code for the replica
   * - S1 C1 12% and C2 6%, S2 9%, C at code 19 1.05 and 1.07 times larger
     - +3.5%
     - 19.6 and 4.0
     - S2's Q 0.60 to 0.69, loops 1.16 and 1.14 GHz at code 31

The last set met the row at the five sign-off corners (least +3.2% at
slow_cold) and at the eleven crossings (least +3.9% at fs_cold), but took
S2's Q out of its row and moved the cutoff by up to 7.3% a code at
slow_hot, against 6.4%. None of the three was taken in. With the banks
of note 1.10.2 the row reads -16.5% at fast_cold, where the calibrated
code is now 25.

A fourth attempt started from the banks of note 1.10.2 and widened the
range of S1 and S2 while holding their Q. The table below gives its
sizes, with each switch grown with its unit.

.. list-table::
   :header-rows: 1

   * - Bank
     - Fixed plate side (um)
     - Unit side (um)
     - Step of C(0) a code
   * - capbank_s1c1
     - 9.487
     - 3.057
     - 7.75%
   * - capbank_s1c2
     - 10.051
     - 2.578
     - 4.75%
   * - capbank_s2c1
     - 12.035
     - 2.972
     - 5.42%
   * - capbank_s2c2
     - 3.922
     - 2.253
     - 6.43%

S2's C2 now steps faster than its C1, because with C1 stepping 9.25% or
10% S3's input raised S2's Q to 0.85 to 0.93 at code 31 as S2's f0 came
near S3's (note 1.12). The replica was fitted again (make replicafit).
Every law near the best gave 6.31% at worst, set by ff, 1.62 V, 85 C with
passives high, which reads 70.3 MHz at code 4 and 75.0 MHz at code 3. The
law with the least error at the five sign-off corners (alpha 1.26, beta
0.695) was sized. At the five corners the section bench then read S1's Q
as 0.506 to 0.532, S2's as 0.689 to 0.737 and a trim margin of at least
+3.0%, and the calibration bench read 73.08 to 78.13 MHz with droop of
-0.10 to 0.44 dB. The loop at slow_hot, headroom at the five corners, the
two-tone bench at tt and sf_cold, the model at tt and ten mismatch
samples at tt and slow_hot held their rows.
At the crossings the calibrated cutoff read 70.27 MHz at that ff point,
outside cutoff_centred, which the banks of note 1.10.2 meet at every
crossing, and S1's Q read 0.4898 there, against 0.4923. With CF shorted
the replica crossed at code 23.4 at tt, so that planted fault would be
caught at the cold corners only. The attempt was not taken.

1.16 S2's Q above its row at 1.98 V
------------------------------------

On the banks of note 1.10.2, make crossings read S2's Q as 0.746 to 0.767
at codes 0 and 31 at the five ss points at 1.98 V, against at most 0.7423,
while the five sign-off corners read 0.683 to 0.737. S1's Q read 0.4923
at ff, 1.62 V and 85 C, just inside its row. S3's Q rises at the same
points (1.22 to 1.31, against 1.11 to 1.25 at the sign-off corners), and
S3's input loads S2's follower (note 1.12), so the supply's effect on the
followers is the likely cause. It was not split by supply alone, and it
is not fixed. The pending list records it under the crossings.

1.17 The supply reaches the cutoff through the followers' gain
---------------------------------------------------------------

At equal process, temperature, passives and code the calibrated cutoff
rose 4 to 5% from 1.62 to 1.98 V, while the replica's crossing stayed put.
The supply was split at ff, -40 C and passives low (fast_cold's point) with
``signoff sim bench/crossings.toml section switch loop codesweep replica
--corner fast_cold --samples 0 --at vdd=1.62,1.8,1.98``. The section bench
then ran with the code lines' high level, the C1 gates' drive, set apart
from the supply (``--at gate=1.62,1.98 --at vdd=1.62,1.98``). Its cascade
of S1, S2 and S3 gave these -3 dB frequencies on the schematic of S1 and
S2 with S3 extracted.

.. list-table::
   :header-rows: 1

   * - Code
     - Gates and followers at 1.62 V
     - Followers at 1.98 V
     - Gates at 1.98 V
     - Both at 1.98 V
   * - 0
     - 129.32 MHz
     - 136.17 MHz
     - 129.40 MHz
     - 136.23 MHz
   * - 31
     - 67.45 MHz
     - 69.86 MHz
     - 68.06 MHz
     - 70.67 MHz

The followers carry 3.6 of the 4.8% at code 31 and all of the 5.3% at
code 0. The C1 gates carry 0.9% at code 31 and nothing at code 0, where
they are off. The sections' f0 at -90 degrees moved only 0.5 to 1.0%. The
rest comes through Q. The followers' gain error fell from 0.052 to 0.045
as the output pfet's Vsd grew from 0.72 to 1.08 V, and S3's Q rose from
1.127 to 1.199 and S2's from 0.689 to 0.723 at code 31. S3's gate Ron at
0.9 V was 631, 315 and 226 Ohm at 1.62, 1.8 and 1.98 V. The filter's
cutoff at every code (codesweep) rose 4.8 to 5.4% over the supply range,
and the replica crossed at 25.93, 25.83 and 25.82.

1.18 A threshold that follows the supply
----------------------------------------

On the grid of make crossings the calibrated cutoff read 70.73 to
77.98 MHz at 28 new points, with every 1.62 V point low and every 1.98 V
point high. cutoff_centred was missed at sf and ff, 1.62 V, -40 C,
passives high (``signoff sim bench/crossings.toml calibration`` at the 28
points).

The threshold divider now has a third leg to the vref pin, so that the
threshold is k VDD + c rather than a fixed share of the supply. Twelve
units go to vdd, 24 to vss and 24 to vref, all W 2 and L 20 res_high_po.
This gives VDD/2 + 0.225 V, 1.125 V at 1.8 V. The share of the supply
falls from 0.639 at 1.62 V to 0.614 at 1.98 V, so the replica crosses
earlier at high supply and the search takes a higher code. The leg goes to
the vref pin and not to vcm, whose resistor would carry the leg's current
into the output common mode.

The constant c is a third parameter of scripts/replica_fit.py. The fit
predicts each point's crossing under a candidate threshold from the run's
own threshold and the slope of its gaps, since the threshold only scales
the time that the replica needs. It keeps the minimax objective, the
truncation and the 0.2 step margin. Ties are broken first on the worst
error at the codes themselves and then on their sum of squares, since the
worst error was held from c of 0.10 to 0.30 V by one 5% step at the lowest
codes. The fit ran on 25 points, the sixteen of before and the cold points
at 1.62 V with passives high and at 1.98 V with passives low. It chose c
0.225 V with a worst error of 4.31%. The replica's fixed plate went from
24.003 to 24.170 um and its unit from 5.226 to 5.230 um, and the built
replica crosses within 0.06 step of the law at all 25 points.

The first divider had six, twelve and twelve units. Its leg took 2.8 to
8.9 uA from vref, which lifted vref through the bench's 1 kOhm source, and
vcm follows vref. At ff, 1.98 V, 85 C, passives low the output common mode
read 0.9515 V, against at most 0.95. Twice the units in every leg keep the
threshold and halve the current, and the same point then read 0.9478 V at
the same code.

Three runs outside CI looked at vref and the supply at tt, each a
calibration in a scratch copy of the bench. With vref at 0.855 and
0.945 V the search chose codes 14 and 12, for 72.59 and 75.57 MHz, against
13 and 74.18 MHz. A 5% error in vref moves the cutoff by about 2%. With the
supply 20 mV low during calibration the code stayed 13. With vref ramped
from 0 V over 50 or 100 ns after rst_n the search chose code 14 and
72.58 MHz, since the pin also charges the bench's 1 nF coupling capacitors
through vcm. The delay that vref needs before rst_n was not found. These
three runs were made with six, twelve and twelve units, on the filter
before note 1.19.

Two other ways to take the supply out of the cutoff were weighed and not
built. A cascoded follower output would hold the output pfet's Vsd, but
there is no room for it at sf_cold and fs_cold. A copy of a follower in
the replica, gated off by done, would draw about 1 mA during calibration.

1.19 IM3 at the band edge
-------------------------

The two-tone bench now measures a second pair, tones at 55 and 56 MHz of
0.25 Vpp differential each, in a window of its own after the first pair,
and the own row im3_band_edge asks for -45 dBc at every corner. On the
filter before this note it read -54.6 dBc at tt and -37.7 dBc at sf_cold,
where IM3 at 19 and 20 MHz read -48.2 dBc. The bench took 7 min 41 s at
tt, against 4 min 32 s before.

The budget below is for sf_cold at 1.62 V, from the headroom bench's
operating point and the least Vds seen over the second window at code 26.
S3's mirror needed 1.10 V, which put M1's drain at 0.52 V under a 0.87 V
input, and the signal at S3's input peaks at 125 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Vds (V)
     - Vdsat (V)
     - Margin at rest (mV)
     - Least margin at the peak (mV)
   * - S3 M1, diode side of the pair
     - 0.239
     - 0.065
     - 174
     - 60
   * - S3 M2, output side of the pair
     - 0.578
     - 0.059
     - 519
     - 518
   * - S3 M4, mirror output
     - 0.761
     - 0.084
     - 677
     - 571
   * - S3 tail
     - 0.279
     - 0.058
     - 221
     - 105
   * - S2 M1
     - 0.251
     - 0.063
     - 189
     - 91
   * - S2 tail
     - 0.298
     - 0.058
     - 240
     - 142
   * - S1 M1
     - 0.237
     - 0.063
     - 174
     - 84
   * - S1 tail
     - 0.312
     - 0.058
     - 253
     - 163

S3's follower sets the figure. In a diagnostic run of a scratch deck with
S3's follower on its own 1.98 V supply IM3 read -45.3 dBc, and with S1's
and S2's on 1.98 V it read -35.3 dBc.

Three attempts were made. A 15% larger S3 tail from the bias cell, with
the S1 and S2 tails narrowed to hold their current, read -37.2 dBc,
because the mirror's Vsg rose with the current. An S3 mirror of
pfet_01v8_lvt at L 0.35 read -45.8 dBc, but its gain error rose from
0.042 to 0.060 and S3's Q fell to 1.06 at slow_hot. An S3 mirror of
pfet_01v8_lvt at L 0.5 and 920 um a side has a Vsg of 0.83 V at sf_cold
and leaves M1 307 mV at the peak. The table below gives its results
against the filter before it, each from the benches at the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - L 0.5 lvt mirror
   * - IM3 at 55 and 56 MHz, sf_cold
     - -37.7 dBc
     - -44.9 dBc
   * - IM3 at 19 and 20 MHz, sf_cold
     - -48.2 dBc
     - -52.1 dBc
   * - S3's Q over the five corners
     - 1.112 to 1.251
     - 1.137 to 1.266
   * - S3's loop crossing at slow_hot
     - 1.08 GHz
     - 1.04 GHz
   * - Cutoff against code at tt
     - none
     - 0.56 to 1.06% higher

The third attempt was taken. It keeps the four guards (the loop above
1 GHz at slow_hot, power at tt, the headroom row and S3's Q) and misses the
row by 0.06 dB at sf_cold. The drawn cell passes DRC and LVS with it
(signoff/core.toml). It also lowers the followers' share of the supply
term. On the codesweep at the 25 fit points the 1.62 V points rose 0.5 to
3.3% at equal code, and the 1.98 V points moved by -0.2 to +1.6%. The
replica was not resized for it. On the built replica the fit's points read
-1.69 to +3.65% from 75 MHz, where a fit for this filter alone would give
c of 0.195 V and 2.38%. im3_band_edge stays in the pending list with its
best figure, -44.90 dBc at sf_cold in CI.

The attempt has costs at the crossings. make crossings read the loop
crossing as 0.98 GHz at fs, 1.62 V, 85 C, passives low, below the
specification's 1 GHz, and the output common mode at 1.98 V and 85 C
above its row (note 1.20). Both stand in the pending list. A shorter
mirror at the same Vsg, between the L 0.35 and L 0.5 attempts, is the
next step, and was not tried.

1.20 Output common mode at 1.98 V and 85 C
------------------------------------------

On the final design make crossings read the output common mode as 0.956
to 0.958 V at ff and fs, 1.98 V, 85 C, with the passives low and high,
against at most 0.95 V. The same points read 0.944 V and less before.
The S3 mirror of note 1.19 has a Vsg near 0.8 V, while the output device
sees VDD - 0.9 V, 1.08 V at 1.98 V. The mismatch of the two Vsd gives the
follower a systematic offset that grows with the supply, about 10 mV
there. The threshold's leg adds about 4 mV through the bench's 1 kOhm
vref source. It is not fixed. A mirror whose diode side sees the output's
Vsd, or a smaller leg current, would take it back inside the row, and the
pending list records it under the crossings.

1.21 S3 mirror back to pfet_01v8
--------------------------------

The S3 follower's mirror of note 1.19 was pfet_01v8_lvt, a device that the
specification does not name. It is again pfet_01v8 at L 0.2, two devices of
750 um on each side. At sf_cold its Vsg is 1.10 V, so M1 keeps 174 mV at
rest and about 49 mV at the peak of the 55 MHz pair. M1 and the tail share
0.145 V of room at the peaks, whatever the pair's Vgs. The loop crosses at
1.08 GHz at slow_hot and at 1.07 GHz or more at all 52 crossings.
im3_band_edge reads -37.5 dBc at sf_cold and stays open.

Three attempts were made within pfet_01v8, each at sf_cold. L 0.18 at
1980 um a side read -42.6 dBc, with the loop at 1.01 GHz and 33 um fingers
that break LU.3. The same with a 500 um pair read -43.7 dBc with the loop at
0.95 GHz. L 0.15 at 1500 um a side read -46.0 dBc, but its gain error of
0.12 took S3's Q to 0.84 to 0.90, the cutoff to 65.0 MHz and the droop to
1.86 dB, so it was not taken. At lengths below 0.19 the kit's generator
draws fingers at a 0.48 um pitch, not 0.475 um, so a shorter mirror needs
max(L, 0.19) + 0.29 in the layout script.

1.22 The passband rose above its 1 MHz gain
-------------------------------------------

The calibrated response stood 0.88 to 1.69 dB above its 1 MHz gain between
1 and 60 MHz at the five sign-off corners, against the own row
passband_rise of 0.5 dB. An ideal cascade with the section bench's f0 and Q
gives 0.01 dB. S3's input loads S2's follower near S3's pole, so S2's gain
in the cascade climbs 1.3 dB at 57 MHz at tt, code 13. With S3 fed through
an ideal buffer in a diagnostic copy, S2 rose 0.33 dB and the filter
0.30 dB. Placement is therefore judged on AC runs of the real circuit at
each corner's 75 MHz code, which reproduce the calibrated rise and cutoff
at every corner (1.210 dB at tt and 1.688 dB at fast_cold).

S1 at five resistor units and S2 at three, with the S1 and S2 banks
resized, read 0 to 0.32 dB at the five corners on the cascade. S2's Q then
falls to 0.654 at code 31 at slow_cold and sf_cold, below its row, because
the C1 gates' Ron weighs more at S2's higher f0. Wider gates raise Q at
code 0 as much as at code 31. The placement was not taken, and
passband_rise stands open.

1.23 Loop crossing read high by the loop bench
----------------------------------------------

The loop bench opens each follower at fb with 1 GH from out and drives fb
through 1 F from the source. fb then sits on an ideal source, so the
pair device's gate and fb's wiring no longer load out, and the crossing
reads high. A diagnostic run of a scratch deck opened S3's positive
follower at slow_hot by voltage and current injection at fb (Middlebrook),
in the whole top level with pos at AC ground and the output load of the
benches. The table below gives both readings.

.. list-table::
   :header-rows: 1

   * - Code
     - Injection at fb
     - Loop bench's break
   * - 4, slow_hot's calibrated code
     - 1.030 GHz
     - 1.189 GHz
   * - 31
     - 0.991 GHz
     - 1.134 GHz

By injection the crossing at slow_hot falls below 1 GHz from code 27 up,
which the calibration does not choose at that corner. At the calibrated
code of each sign-off corner it reads 1.030 GHz or more with at least 78
degrees of margin, and 1.014 GHz at ss, 1.62 V, 85 C with typical passives
and the code held from a start-up at -40 C. At ss, 1.62 V, 85 C with the
passives low, one of the crossings, the calibrated code 22 reads
0.998 GHz. Every loop figure of the project, in CI, in signoff/core.toml and at
the crossings, came from the same break, so none of them showed it. The
loop bench was not changed, and the datasheet and the README now state the
crossing with this narrowing.

The same documents had kept the figures of the pfet_01v8_lvt mirror of
note 1.19 after the mirror went back to pfet_01v8 (note 1.21). IM3 at 19
and 20 MHz at sf_cold read -51.8 dBc there, against -47.9 dBc on the
current design in CI, and IM3 at 55 and 56 MHz -44.9 against -37.4 dBc.
The documents now give the CI run of the current design and withdraw the
figures that were not run again.

2. Benches and logic
====================

2.1 Shared bias carried the test signal
---------------------------------------

The first section bench drove one half of the cascade. The signal reached
the shared nbias through the tail devices and moved the sections' Q by up
to 10%, which the differential filter cancels. The section bench now
drives both halves in antiphase, and each copy in the loop bench has its
own bias, which lowered the loop crossing by about 1% and raised the read
gain error from 0.039 to 0.045 in S3.

2.2 Pole-zero analysis of a section
-----------------------------------

ngspice's ``.pz`` on the closed S3 section reached its iteration limit and
returned poles that meant nothing. Each section's stability is shown by a
10 mV step instead.

2.3 Switch sweep around the wrong common mode
---------------------------------------------

The switch bench first swept around vdd/2, the plan's common mode. The
filter's common mode is the 0.9 V reference, moved by up to 40 mV by the
buffers, so the sweep now runs from 0.735 to 1.025 V.

2.4 Chosen code lost across the reset
-------------------------------------

The calibration bench read the chosen code into a vector of the transient's
plot. After ``reset`` and ``op`` the current plot changed, so the code error
could not be formed and the run failed. The code is now kept in a control
variable before the reset.

2.5 Noise read at one point
---------------------------

A ``.noise`` sweep of one point gives scalars, and indexing one is an error
in ngspice. The bench reads the scalar.

2.6 Comparison operators in control blocks
------------------------------------------

``>`` in a ``let`` of a ``.control`` block is taken as an output
redirection. The benches use ``gt``.

2.7 vlnggen library name and exit status
----------------------------------------

``ngspice vlnggen`` names the library after its first ``.v`` argument and
exits 0 when Verilator fails. The Makefile links the wrapper in as a
``.v`` file and checks that the library was written.

2.8 Logic bench passing on an error
-----------------------------------

The first search bench counted a target as passed unless it saw a failure,
so a run that stopped on an ngspice error passed. It now counts a target
only when every check is seen to hold, and ``sar_failures`` is the number
of runs less the passes.

2.9 Logic pins left unloaded in the whole-circuit benches
---------------------------------------------------------

The calibration and two-tone benches first drove the logic's bridges from
cmp and clk_dig with no load, so the comparator's output stage and the
logic clock buffer saw less than the logic's inputs would give them. Each
pin now carries 5 fF for a flop input and its wire. The tt calibration
gave the same code and cutoff as before.

2.10 Device probes lost in the drawn cell
-----------------------------------------

The extracted core_q193 is flat and renumbers its devices, so a probe such
as @m.xs3.xbuffer_p.xm1 no longer exists once the layout is used. The
headroom and switch benches read the S3 follower and bank from their
schematic netlists, included in the deck on the same DC nodes, which the
capacitance-only extraction leaves unchanged. The switch bench measures a
unit's capacitance by AC rather than by a device probe.

2.11 Shared build folder
------------------------

Exploration runs that several engineers started from one working tree
re-netlisted build/cells from uncommitted cells, which moved each other's
figures. Exploration now runs in a separate checkout.

2.12 Plots drawn from a planted fault's run
-------------------------------------------

The plot script took the first calibration run of each corner under the
sign-off folder, and a planted fault's rerun (faults/NAME/...) sorts ahead
of the product's own (spec/...). In the first plots drawn from the CI
run of the banks of note 1.10.2, the tt curve came from the bit-4 fault's
filter (code 21, 62.2 MHz). The script now skips every run under faults,
and a test covers it.

2.13 Plot script behind the two-window bench
--------------------------------------------

The two-tone bench's log gained a second window, and scripts/measure.py
returns one entry for each window. scripts/plot.py still took the old
pair of tones and start, and make plots stopped on the CI run of the
final design. It now draws the first window, from its start to its stop.
No test covered the plot's reading of the log.

2.14 d_cosim's stored outputs
-----------------------------

d_cosim keeps the last value of each output in event state that it never
initialises, and drops an output's first change when the stale value
happens to equal it. The logic bench returned code 11 for target 12 under
an empty environment. The bench's wrapper now drives every output high and
then low within reset, and make test-sar runs the bench in the caller's and
an empty environment and fails when they differ.

3. Layout
=========

3.1 Interleaved C2 costs Q at code 0
------------------------------------

Interleaving the two halves' C2 units in one array with dummies lengthens
each bottom-plate line to about 350 um. S3's extracted Q at code 0 fell
from 1.28 with mirrored arrays to 1.22. The interleaved array is kept for
matching.

3.2 Possible double count of MIM edge capacitance
-------------------------------------------------

Magic extracts about 8.8 fF from a 9.455 um MIM unit's top-plate edge to
its bottom plate, and the kit's cap_mim_m3_1 model also carries a
perimeter term. The extraction may count that edge twice, which would make
the extracted filter slower than the silicon. It was not resolved, and the
figures keep the extraction as it is.

4. Model
========

4.1 Section outputs updated without a register
----------------------------------------------

In the section model that CI runs, each section sets its output with a
blocking assignment on the step clock, and the next section reads it on
the same edge. The order in which the sections update is therefore left
to the simulator. Icarus gave 76.64 MHz at tt against 77.17 MHz on the
transistors, while the exact continuous-time response of the same
equations gives 77.05 MHz. The fix registers each section's output and
prewarps the trapezoidal step. The make im3sweep run of this section
gave 77.11 MHz at tt and errors of 0.08 to 0.98% over the five corners.

4.2 Section f0 and Q read at the -90 degree point
-------------------------------------------------

The model's sections were first given the f0 and Q that the section bench
reads at each section's -90 degree point. The cascade's cutoff then missed
the transistors' by 5 to 16%, because S3's input and Rout load S2 and bend
S2's response. C1 and C2 are now fitted so that each model section's
whole gain shape matches the transistor section up to twice the cutoff.

4.3 A short replica bit stopped the model bench
-----------------------------------------------

The bench model was run once at tt in a copy with the planted fault that
draws the replica's bit 4 with eight units. The calibrator deck placed the
comparator's turning window on a straight line between the crossings at
codes 0 and 31, found no turning within 1 ns of it, and the bench stopped
without a figure. The transistors chose code 17 there. A straight line
through the two ends cannot hold a bit whose weight is wrong, so the
calibrator deck now measures the replica's crossing at code 0 and at each
single bit, and the model's replica takes one capacitance for each bit.
Each crossing is taken before any strobe, because the comparator's
kickback at a strobe delays a later crossing by 0.35 to 0.5 ns at
slow_hot. Under the same fault at tt the model then chose code 18 and
61.0 MHz against the transistors' 17 and 62.7 MHz, an error of 2.8%. In
the calibrator deck code 18's turning window lies 17 ps inside the
search's window, and the whole-circuit calibration drops it for a reason
that the deck does not hold.

4.4 Distortion in the model
---------------------------

The model's only distortion was each follower's cubic term, fitted to its
DC transfer within 0.15 V. Against the transistors at 19 and 20 MHz it read
3.7 to 8.5 dB too low at four corners, and at 55 and 56 MHz 4 to 15 dB too
low. The model now holds three terms, each fitted at the corner from a
block simulation that the bench model runs.

The terms and their block simulations are listed below.

====================  ==========================================  ==============================
Term                  Model                                       Fitted from
====================  ==========================================  ==============================
Follower transfer     odd terms to the seventh order over 0.2 V,  DC sweep of each follower pair
                      small-signal slope held                     to 0.35 V (bench/model/buffer.sp)
Loop falling          the transfer's excess grows as 1 + s/wp     crossing of each loop at codes
with frequency        with wp = 2 pi fu (1 - K) / K               0 and 31 (bench/loop.sp)
Input pair            extra error of the pair at the loop's       pair current with the output
                      error, input's rate over fu included        held, error to 0.1 V
                                                                  (bench/model/buffer.sp)
C1 switches           series voltage i dRon Cu Cs / C1^2          Ron of each unit gate from 0.5
                                                                  to 1.3 V (bench/model/switch.sp)
====================  ==========================================  ==============================

A free fit of the transfer over 0.3 V traded the small-signal slope
against the cubic term where the headroom bends the sweep's ends. At
sf_cold it left 0.28 mV of error within 0.12 V and read 19 and 20 MHz
7.5 dB too low, so the slope is now held at the sweep's middle and the fit
stops at 0.2 V, which leaves at most 23 uV at any corner.

The differences that make im3sweep recorded are given below, as the model
less the transistors in dB, with S3 extracted in both.

==========  ===========  ===========  ===========
Corner      19/20 MHz    40/41 MHz    55/56 MHz
==========  ===========  ===========  ===========
tt          -6.2         -8.2         -10.3
slow_cold   -4.5         -7.4         -10.1
slow_hot    -6.0         -8.3         -10.3
fast_cold   -5.3         -7.4         -9.8
sf_cold     -2.8         -4.5         -6.4
==========  ===========  ===========  ===========

The model stays below the transistors at every point, by 3 to 6 dB at 19
and 20 MHz and by 6 to 10 dB at 55 and 56 MHz, so the 3 dB aim is met
only at sf_cold at 19 and 20 MHz. From 19 to 55 MHz the model rises by
7 to 12 dB and the transistors by 10 to 15 dB. The pair term reads
-78 dBc and the switch term -81 dBc at tt and 55 MHz alone, and the
transfer term most of the rest. The missing part is not known. The
mirror node's swing and the tail node's junction capacitance, which the
DC sweeps and the small-signal loop do not hold, are the next to test.
The model's cutoff is unchanged, 0.32% from the transistors at tt and
1.98% at slow_cold.
