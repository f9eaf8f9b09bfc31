.. ============================================================================
.. design_review.rst
.. Faults found in the plan and what covers them
.. ============================================================================

=====================
Assefil design review
=====================

1. Findings
===========

The plan was reviewed by hand calculation before any design work, and a
second reading of the plan against the specification added three cases
(12 to 14). Each case below held for the plan. The table gives its failing
case, its severity, the fix in the design, and the bench or run that covers
it. Figures are from the schematic, from ``signoff sim signoff/assefil.toml
BENCH --corner CORNER --samples 0`` runs of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The follower's closed-loop output resistance sits in series with C1
       and adds Rout C1 to the damping. With 1 kOhm equal resistors S3 cannot
       reach Q = 1.932, and the cascade cuts off low with dB of droop.
     - breaks cutoff and droop
     - S3 is sized with e = Rout/R1 + e_A from the simulated buffer, with
       R1 = 2 kOhm and R2 = 3 kOhm. S1 and S2 use 5 kOhm resistors so that
       the 1 mA buffers' Rout of about 124 Ohm is a small part of R. The
       sections' Q still misses by up to 22% at the ends of the code range
       (case 13), which is open.
     - loop bench (rout_ohm, gain_error), section bench (f0 and Q of each
       section at codes 0 and 31), cutoff and droop rows
   * - 2
     - An S3 buffer at 1.8 mA crosses unity near 0.9 GHz at slow_hot.
     - breaks unity_gain_bandwidth
     - Buffer current split by load, 1.0 mA in S1 and S2 and 4.5 mA in S3.
       The lowest loop crossing is 1.08 GHz at slow_hot with the extracted
       S3 (CI run).
     - loop bench at every corner
   * - 3
     - Opening the loop at fb alone leaves the positive path through C1 and
       R2 closed, so the margin read there proves nothing.
     - phase_margin proves nothing
     - The buffer's non-inverting input is its own port (pos), held at AC
       ground in the loop bench with the section's network still attached.
     - loop bench, section bench (closed-section stability)
   * - 4
     - A truncating search lands up to one step low.
     - breaks the cutoff budget
     - The plan's fixed capacitor of 29 units, half a step below C(0), was
       replaced by the fitted law of section 4 and the threshold of
       section 6. The fit judges each point at its truncated code moved 0.2
       step either way.
     - replica bench (crossing_code), calibration bench at every corner and
       over mismatch
   * - 5
     - After the transient, ngspice's reset restarts d_cosim at code 0, so
       the AC analysis would run at the reset code.
     - binding rows judged at the wrong code
     - The code lines are driven from parameters in the AC phase, and the
       code that the banks see is read back.
     - own row ac_code (code_error = 0 at every corner)
   * - 6
     - A C1 switch of nfet_01v8 has almost no overdrive at VCM at slow_cold.
     - breaks im3 at slow_cold
     - Transmission gates of nfet_01v8_lvt and pfet_01v8_lvt with bodies
       tied to the bank's bottom plate.
     - switch bench at every corner, twotone at slow_cold (-49.4 dBc). The
       S3 switches reach 11 to 12% of 1/w0 at the slow corners against
       the 1% that the banks were sized for, which is open.
   * - 7
     - The threshold divider has no capacitor, so the comparator kicks it
       by about 110 mV.
     - breaks the cutoff budget
     - 2 pF of MIM on the threshold node. The kickback is 10 to 18 mV over
       the corners.
     - replica bench (kickback_mv), calibration over mismatch
   * - 8
     - The two-tone run with the clock running is too long for CI.
     - breaks the CI budget
     - The clock to the calibrator and the logic is gated off by done.
       One two-tone run takes about 75 s on one thread.
     - CI run time in the README
   * - 9
     - Droop is negative when S3 peaks slightly.
     - none
     - droop_db is printed signed, which signoff accepts for a figure in dB.
       It is -0.35 dB at slow_hot.
     - calibration bench
   * - 10
     - A narrow res_high_po unit mismatches badly through its head
       resistance.
     - breaks the cutoff budget
     - Every resistor unit is 2 um wide.
     - calibration bench over mismatch
   * - 11
     - A second cutoff made by a longer charge window needs more than the
       banks' 1.44 of nominal capacitance.
     - the later mode cannot work as planned
     - A switched doubling of every bank or resistor, planned for when the
       specification is met.
     - none yet
   * - 12
     - The cutoff and loop rows pass on schematic sections, while the
       specification binds them with the extracted S3 section.
     - binding rows judged on the wrong netlist
     - core_q193 is drawn, and its capacitance-only extraction replaces S3
       in every bench of signoff/assefil.toml at every corner and
       mismatch sample. signoff/core.toml judges its DRC and LVS.
     - signoff/core.toml, every row of signoff/assefil.toml
   * - 13
     - S3's Q ceiling assumed a gain error that a single-stage pair cannot
       give. The simulated S3 buffer has a gain error of 0.045 with its load
       and an Rout of 43 Ohm at tt, so the ceiling 1/sqrt(8 e) with equal
       resistors is about 1.4, below 1.932.
     - breaks cutoff and droop
     - Still open. Unequal resistors, then single units with C2 set by the
       follower's input, were tried. S3's Q reads 1.11 to 1.25 on the
       extracted cell. S1 and S2 are tuned so that the cascade meets the
       cutoff, droop and image rows at every corner with S3 as it is.
     - section bench (own row section_q_s3, listed as open), loop bench,
       droop row
   * - 14
     - A VDD/2 divider puts the output common mode at 0.81 to 0.99 V
       against the 0.9 V that the line driver expects.
     - breaks the output common mode
     - The vcm block filters an external 0.9 V reference (pin vref), which
       the benches drive through 1 kOhm. Output common mode is an own row.
     - own row output_common_mode (0.85 to 0.95 V), calibration bench at
       every corner

2. Review of the first filter at the crossings
==============================================

The first whole filter met every binding row at the four locked corners on
the schematic. Its benches were then run at crossings of the
specification's ranges, and the buffers' operating points read from the
loop bench. The table gives each failing case, its fix and what covers it
now. The figures of the fixes are from the schematic unless marked
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At sf, 1.62 V, -40 C, res and cap low, the L 0.3 pfet_01v8 mirror has
       a Vth of 1.13 V, so the mirror node sits at 0.45 to 0.50 V and S1's
       diode-side input device leaves saturation at the 125 mV peak. IM3
       read -35.4 dBc, the calibrated cutoff 64.2 MHz and the droop
       2.21 dB. S3's tail had 123 mV between Vds and Vdsat at slow_cold.
     - breaks im3, cutoff and droop at that crossing
     - Mirrors at L 0.2 and wider, the S3 pair at 800 um in deep n-well with
       its body at its source, the S3 tail at 4.5 mA. Least headroom
       161 mV over the corners and crossings, IM3 -48.3 dBc at sf_cold.
     - own row headroom (at least 150 mV) at every corner, sf_cold as the
       fifth sign-off corner, make crossings
   * - 2
     - The filter's time constant moved by 0.76 to 1.32 over the corners
       and the replica's by 0.70 to 1.36, so the calibrated cutoff ran
       from 70.0 to 79.0 MHz, 3.6% from the row at slow_cold before any
       extraction. S3's Q fell with the code.
     - breaks cutoff at the crossings
     - The replica's law is fitted to the extracted filter's cutoff against
       code at sixteen corners and crossings (section 4). The residual is
       the transistors' share of the filter's time constant, which the
       replica cannot see.
     - rows cutoff, cutoff_mismatch, cutoff_mismatch_low_code and the
       own row cutoff_centred, make replicafit, make crossings
   * - 3
     - A crossing at the other end of the code range calibrated above
       82.5 MHz.
     - breaks cutoff
     - As case 2. On the first fitted law, ss at 1.98 V, 0 C and high
       passives gave 81.6 MHz (section 4, case 1); the law was fitted
       again with that point in the set.
     - make crossings, rows cutoff and cutoff_centred
   * - 4
     - The banks' 2:1 span left the replica crossing at code 1.2 and 30.0
       at the crossings.
     - breaks the code range
     - Banks span 2.4:1 (step 4.5% of C(0)). The replica crosses between
       codes 3.9 and 19.7 over the sixteen points.
     - own row replica_range (2 to 29) at every corner, make crossings
   * - 5
     - The output common mode was 0.853 V at sf, 1.62 V, -40 C.
     - breaks the own row output_common_mode
     - The input devices now stay in saturation there. The common mode is
       0.858 to 0.927 V over the corners and crossings, 8 mV inside the
       row at sf_cold.
     - own row output_common_mode, now also at sf_cold
   * - 6
     - The passband gain at 1 MHz was -0.87 to -1.63 dB, from the three
       followers' gain error in cascade.
     - none, no row limits it
     - The calibration bench prints passband_gain_db for the datasheet.
     - calibration bench

3. Review of the corner-closure change
======================================

The change to the plan (buffers for headroom, banks spanning 2.4:1, S3 with
a real MIM part in C2, the own rows above) was reviewed before design work,
by short simulations on a lone S3 follower and by hand. The table gives its
findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a pfet_01v8 L 0.2, 800 um mirror no S3 pair width gives 150 mV
       to both M1 (146 mV at sf_cold with 280 um) and the tail (139 mV at
       fs_cold with 280 um). Widening the pair moves about 52 mV to the
       tail and takes 30 mV from M1.
     - breaks headroom at sf_cold or fs_cold
     - A 1500 um mirror in two devices a side and an 800 um pair with its
       body at its source, which frees the room. M1 has 263 mV at
       slow_cold and 174 mV (S1) at sf_cold, the tail 161 mV at fs_cold.
     - own row headroom at every corner, make crossings (fs_cold)
   * - 2
     - Adding only the crossing that fails worst leaves the other
       headroom failure unsimulated.
     - a failure never simulated
     - sf_cold is the fifth sign-off corner, and make crossings runs the
       headroom bench at every other crossing, fs_cold among them.
     - make crossings
   * - 3
     - Keeping the follower's input capacitance below 15% of S3's C2 makes
       Q = 1.932 unreachable. At a 15% share the highest Q is 1.79 by a
       10 MHz fit and 0.87 read at -90 degrees.
     - breaks section_q_s3
     - The 15% target was dropped. S3's C2 is the follower's input alone at
       code 0. S3's Q reads 1.22 at code 0 on the extraction, and
       section_q_s3 stays open with its attempts (signoff/pending).
     - section bench, own row section_q_s3 (open)
   * - 4
     - C1 switches sized for 1% of 1/w0 are 13 times wider and take the
       loop crossing at code 31 below 0.5 GHz. The off plate adds a third
       of a unit in series, which shrinks the span.
     - breaks unity_gain_bandwidth
     - The switches keep the loop above 1 GHz, and the off plate is counted
       in each bank's law. The own row switch_rc stays open at 12.3%.
     - loop bench, rows unity_gain_bandwidth and phase_margin, own row
       switch_rc (open)
   * - 5
     - A step constant in capacitance is 4% relative at the low codes, 2%
       after rounding, and with a 2.5% comparator offset it leaves little
       of the 5% of cutoff_centred.
     - cutoff_centred not supported by the budget
     - cutoff_centred stays a row of the project's own at every corner. It
       is open with its best figure.
     - own row cutoff_centred, rows cutoff_mismatch and
       cutoff_mismatch_low_code

4. Review of the fitted replica law
===================================

With the banks on one law, the followers' share of each section made the
filter's cutoff fall faster with the code than the replica's time constant.
The replica's law was changed to m' = alpha + beta m of today's crossing
code m, fitted to the filter's simulated cutoff against code, and the
change was reviewed before the replica was sized. The review worked on the
schematic fit to eleven corners (alpha 2.74, beta 0.725) and five points
between them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A point between the fitted corners truncates a full step low. At ss,
       1.98 V, 0 C and high passives the code is 5 and the cutoff
       81.6 MHz (+8.8%). sf_hot and ss_hot_high_supply cross at nearly the
       same code yet differ by 8% in cutoff there, so no linear law reaches
       5%. The best is about 6.5%.
     - leaves 0.5% on the cutoff row, breaks cutoff_centred
     - The five points joined the fit, and the fit now judges each point
       at its code moved 0.2 step either way. On the extraction the worst
       is 6.6%. cutoff_centred is open. The cure is a follower in the
       replica, or less transistor share in the sections.
     - make replicafit, make crossings (the five points are crossings),
       own row cutoff_centred (open)
   * - 2
     - Corners sit on code edges, so a comparator offset of a few mV moves
       the code. ff_hot_low_supply was 0.03 mV from code 5.
     - medium to high
     - As case 1, the 0.2 step margin covers about 6 mV of offset.
     - rows cutoff_mismatch (tt) and cutoff_mismatch_low_code (slow_hot),
       own row comparator_offset
   * - 3
     - The sizing stated in the change gave alpha 2.77, not 2.74, which put
       ff_hot_low_supply a code low with no mismatch.
     - medium
     - The replica was sized by simulation to the fitted crossings at tt,
       slow_cold and slow_hot (9.91, 19.68 and 3.86 against 9.90, 19.68
       and 3.90).
     - replica bench, calibration bench at every corner
   * - 4
     - The law rests on the sections and the layout as they are, so any
       later change detunes it quietly.
     - medium
     - The fit is product code (scripts/replica_fit.py, make replicafit) and
       the calibration rows at every corner fail when the law no longer
       fits.
     - rows cutoff and cutoff_centred at every corner

5. Review of the filter with S3 drawn
=====================================

The filter that met every binding row at the five sign-off corners with S3
drawn and extracted was run at points outside the project's lists, and
its records were read against the transistors. The table gives each case
found, its fix, and the row or run that covers it. Figures before the fix
are from that filter. Figures after it are from the runs named in the
datasheet's section 6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fs, 1.98 V, -40 C and passives low the calibrated cutoff read
       81.50 MHz at code 19, and 81.23 to 82.10 MHz over eight mismatch
       samples, 0.4 MHz inside the cutoff row. make crossings did not list
       the point.
     - leaves 0.4 MHz on the cutoff row, breaks cutoff_centred
     - The threshold follows the supply (section 6), the replica's law is
       fitted at this point among 25, and the S3 follower's mirror moved to
       pfet_01v8_lvt at L 0.5. The point is named in the Makefile (CASE_ONE)
       and reads 75.32 MHz at code 28 (make crossings). Over eight samples
       it read 74.52 to 76.57 MHz on the filter before the S3 mirror.
     - make crossings, make crossings-mismatch, own row cutoff_centred
   * - 2
     - At equal process, temperature, passives and code the cutoff rose 4
       to 5% from 1.62 to 1.98 V, and the replica, built to ignore the
       supply, returned the same code. Every cutoff_centred miss on record
       was at 1.98 V.
     - breaks cutoff_centred
     - The supply was split (notes, section 1.17). The followers carry 3.6
       of the 4.8% at fast_cold and code 31 through their gain error and
       the sections' Q, the C1 gates 0.9%. The threshold now has a share of
       the supply that falls as the supply rises, and the longer S3 mirror
       lowers the followers' share (notes, sections 1.18 and 1.19).
     - section bench with the gates' drive set apart (gate parameter),
       make crossings, own row cutoff_centred
   * - 3
     - The search truncates, and all five sign-off corners calibrated 0 to
       1 step above 75 MHz.
     - medium
     - The review of section 6 (case 7) found the spread came from the
       supply, not from the truncation. The fit keeps its minimax of the
       truncated code with a 0.2 step margin, and prints each point's
       distance from its continuous 75 MHz code. On the built replica and
       the final filter it runs from -0.84 to +1.56 steps over the 25 fit
       points, +0.10 on average, so the crossings do not sit half a step
       above at every point.
     - make replicafit, own row cutoff_centred
   * - 4
     - IM3 of two tones at 55 and 56 MHz, 0.25 Vpp each, read -41.1 dBc at
       sf_cold, 8 to 12 dB worse than at 19 and 20 MHz. S3's mirror left its
       input device's drain at 0.52 V under a 0.9 V gate.
     - the mission's notches up to 60 MHz
     - Own row im3_band_edge, measured in a second window of the two-tone
       bench after the same calibration. The S3 mirror moved to
       pfet_01v8_lvt at L 0.5, 920 um a side, whose Vsg of 0.83 V at
       sf_cold gives the input device 435 mV of room. The row reads
       -44.9 dBc at sf_cold (CI) and stays open after three attempts.
       The mirror costs loop crossing, 0.98 GHz at fs, 1.62 V, 85 C,
       passives low, which is listed.
     - own row im3_band_edge at every corner (pending)
   * - 5
     - The model read IM3 4 to 15 dB better than the transistors near 55 MHz
       and 3.7 to 8.5 dB better at 19 and 20 MHz, since its only
       distortion was each follower's static cubic.
     - the record understated IM3
     - The model now carries each follower's transfer to the seventh order,
       a loop gain that falls with frequency, the input pair's error and
       the C1 gates' Ron against voltage, each fitted from a block run. The
       model still reads better than the transistors, by 2.8 to 10.3 dB
       (datasheet, section 7.3).
     - make im3sweep, with the transistors at three tone pairs in its CSV
   * - 6
     - The passband stood up to 1.04 dB above an ideal sixth-order
       Butterworth, and the attenuation at 148 MHz was 25.9 to 30.0 dB
       against 35.4 dB. S3's Q was 1.11 to 1.25.
     - no row, own row section_q_s3 open
     - None in the circuit. The datasheet derives S3's Q ceiling from the
       simulated gain error, Rout and input capacitance (section 5.4).
     - own row section_q_s3 (pending), image row
   * - 7
     - The datasheet's section 1 gave the sections' Q as 0.518, 0.707 and
       1.932, the plan's values.
     - wrong document
     - Section 1 gives the Q as simulated at the five corners.
     - none
   * - 8
     - The loop bench drives fb from an ideal source and reads high. By
       injection S3's follower at slow_hot is under 1 GHz from code 27.
     - medium
     - Claims narrowed. Cases 1, 2 and 4's mirror is pfet_01v8 again.
     - notes, section 1.23

6. Review of the supply-tracking threshold
==========================================

The change gives the threshold divider a third leg to vref, so that the
threshold is k VDD + c, fits c with the replica's law and widens make
crossings. It was reviewed before design work, by hand and by three short
runs. The scratch calibrator had legs of 5, 10 and 13 units to vdd, vss and
vref (k 0.531, c 0.184 V). The built one has 12, 24 and 24 units (k 0.5,
c 0.225 V). The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vcm carries no DC current today, so it equals vref. A leg tied to vcm
       would carry 3.7 to 8.7 uA through the vcm block's 10 kOhm and lift
       the output common mode by 37 to 87 mV.
     - breaks output_common_mode
     - The leg is tied to the vref pin, and the calibrator's port list
       names vref.
     - own row output_common_mode at every corner, make crossings
   * - 2
     - At the pin the leg's current flows into the reference's source and
       lifts vref and the output common mode. With six, twelve and twelve
       units the output common mode read 0.9515 V at ff, 1.98 V, 85 C and
       passives low, against at most 0.95.
     - breaks output_common_mode at one crossing
     - The legs are twice as long, 12, 24 and 24 units, which halves the
       current to 1.4 to 4.5 uA at the same threshold. The datasheet states
       the current and the source resistance used (1 kOhm).
     - own row output_common_mode, make crossings
   * - 3
     - The benches drive vref settled from the operating point, and a late
       vref lowers the threshold for the first decisions.
     - breaks cutoff when vref lags rst_n
     - With vref ramped from 0 V over 50 or 100 ns at tt the search chose
       code 14 and 72.58 MHz, against 13 and 74.18 MHz. The datasheet
       requires vref settled before rst_n rises. The delay needed was not
       found.
     - calibration runs with a vref ramp, outside CI (notes, section 1.18)
   * - 4
     - c is a quarter of vref, so an error in vref moves the threshold.
     - low to medium, no row
     - With vref at 0.855 and 0.945 V at tt the search chose codes 14 and
       12 (72.59 and 75.57 MHz). The datasheet states that 5% of vref
       costs about 2% of cutoff.
     - calibration runs at tt, outside CI
   * - 5
     - The cutoff moves only 0.70 to 0.77 of the replica's window, so a
       coefficient equal to the filter's 4 to 5% corrects only part of it.
     - medium
     - c is a third parameter of scripts/replica_fit.py, fitted with alpha
       and beta. The threshold only scales the window, so each point's
       crossing under a candidate threshold follows from its own run.
     - make replicafit, rows cutoff and cutoff_centred, make crossings
   * - 6
     - One c cannot serve every corner, since the filter's supply shift
       differs by corner.
     - low
     - The fit prints each point's residual. On the final filter the
       built replica gives -1.69 to +3.65% at the 25 fit points.
     - make replicafit, own row cutoff_centred
   * - 7
     - The fit is already minimax over truncated codes, and the spread was
       the supply split, not truncation.
     - medium
     - The minimax, truncation and margin are kept, and each point's
       distance from its continuous 75 MHz code is printed.
     - make replicafit
   * - 8
     - At 1.98 V and cold the crossings rise about one code, towards the
       row's 29. Over ten samples at tt the comparator's offset has a
       sigma of 4.67 mV. Three sigma is about one step at the top code, so
       ss, 1.98 V, -40 C, passives low (28.36) could reach about 29.6 over
       mismatch, past the row's 29 but inside the search's 31.
     - medium, open
     - The fixed part was not moved, since that point needs code 28.71 for
       75 MHz. The row is judged without mismatch and is met.
     - own row replica_range at every corner and crossing
   * - 9
     - The model's calibrator deck took its crossings at 12/19 of the
       supply and found no turning at 1.62 V with the leg.
     - breaks model_agreement
     - The deck reads the threshold node at each crossing and strobe, the
       model takes the threshold from it, and rtl/assefil_replica.sv
       computes it from the unit counts and vref.
     - model_agreement at every corner
   * - 10
     - The logic bench placed three cases exactly at 12/19 of 1.8 V.
     - breaks logic_bench
     - One threshold function in rtl/assefil_replica.sv serves the model
       and the bench's reference, with cases at 1.62 and 1.98 V beside
       1.8 V. sar_keep_inverted is still caught.
     - logic_bench, fault sar_keep_inverted
   * - 11
     - Both replica faults patch lines that carry the bank's sizes.
     - breaks CI
     - Both patches were made again on the new sizes and rerun. With CF
       shorted the replica crosses at 33.73 at tt, and under the short bit
       4 the calibration chose code 21 and 62.24 MHz.
     - fault runs of replica_plate_shorted and replica_msb_short
   * - 12
     - With the leg the code follows VDD at the release of rst_n, and a
       supply that moves after done is not followed.
     - low, a new requirement
     - With the supply 20 mV low during calibration at tt the code stayed
       13. The datasheet requires the supply at its operating value at
       rst_n.
     - calibration run at tt, outside CI
   * - 13
     - The extra units add mismatch to the threshold, about 1.0 mV of
       sigma against 1.1 mV before, by hand.
     - none
     - None.
     - cutoff_mismatch and cutoff_mismatch_low_code
   * - 14
     - The replica bench's offset comparator sat at 12/19 of VDD, 15 to
       21 mV from the new threshold.
     - low
     - Its inputs sit at the threshold that the unit counts give.
     - own row comparator_offset
   * - 15
     - The grid of 40 points dropped four of the sixteen fit points and
       had no point with resistors and capacitors on opposite sides.
     - medium
     - make crossings keeps tt and the three points between corners and
       adds eight points that split the passives at ss hot and ff cold at
       both supply ends, 52 in all.
     - make crossings
   * - 16
     - The plan gave no cost for the alternatives. A cascoded follower
       output needs room that sf_cold and fs_cold lack. A follower copy in
       the replica, gated off by done, costs about 1 mA during calibration.
     - none, a plan choice
     - Neither was built.
     - none

7. Changes to the plan
======================

The design differs from the plan in the places below, each for a reason
shown by simulation or by the cases above.

* The common-mode reference is external (case 14).
* The banks span 2.4:1 rather than 2:1 (section 2, case 4), and the
  replica's law is fitted to the filter's cutoff rather than to the banks'
  capacitance (section 4).
* The S1 and S2 followers use L 0.2 mirrors, and the S3 follower an
  800 um pair in deep n-well at 4.5 mA with a pfet_01v8 mirror of
  1500 um a side at L 0.2, for headroom and its loop with the drawn cell
  (section 3, case 1). Power at tt is 21.5 mW.
* S1 and S2 use four resistor units, S3 one, of 874 Ohm each, and S3's C2
  at code 0 is the follower's input alone (section 3, case 3).
* sf_cold is a fifth sign-off corner (section 2, case 1).
* The threshold is VDD/2 + 0.225 V from a divider with a leg to vref,
  rather than 12/19 of the supply (section 6).
