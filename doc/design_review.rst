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
     - Buffer current split by load, 1.0 mA in S1 and S2 and 3.4 mA in S3.
       The lowest loop crossing is 1.31 GHz at slow_hot.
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
     - The replica's fixed capacitor is 29 units, half a step below C(0).
       The replica crosses one period at code 12.51 at tt.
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
     - Not built yet. When core_q193 is drawn, its extraction replaces S3 in
       the calibration and loop benches at every corner and mismatch sample,
       and the run fails where the extraction is missing.
     - open item core_q193 in the pending list
   * - 13
     - S3's Q ceiling assumed a gain error that a single-stage pair cannot
       give. The simulated S3 buffer has a gain error of 0.045 with its load
       and an Rout of 43 Ohm at tt, so the ceiling 1/sqrt(8 e) with equal
       resistors is about 1.4, below 1.932.
     - breaks cutoff and droop
     - R2 = 1.5 R1 in S3, which raises the ceiling. Still open. The section
       bench reads S3's Q as 1.50 to 1.88 over the corners at codes 0 and
       31, short of 1.932. The whole filter still meets the cutoff and
       droop rows at every corner on the schematic.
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

2. Changes to the plan
======================

The design differs from the plan in four places, each for a reason shown
by simulation or by the cases above. The common-mode reference is external
(case 14). S3 uses unequal resistors (case 13). S1 and S2 run at 5 kOhm
rather than 1 kOhm, which raises the resistor noise to 31 nV/rtHz at tt,
inside the noise row and above its stretch goal. The S3 tail is two
1.7 mA devices, because the kit's nfet_01v8 bins stop at a width of
1010 um.
