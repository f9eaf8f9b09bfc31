* ============================================================================
* filter.spice
* Both halves of the three-section cascade
* ============================================================================

.subckt filter inp inn outp outn nbias vcm b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss

* Input bias to vcm, 20 units on each side
* 20 kOhm puts the high-pass corner with the outside 1 nF near 8 kHz and
* loses only 0.02 dB against the 50 Ohm source.
xrbp_1 inp rbp_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_2 rbp_1 rbp_2 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_3 rbp_2 rbp_3 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_4 rbp_3 rbp_4 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_5 rbp_4 rbp_5 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_6 rbp_5 rbp_6 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_7 rbp_6 rbp_7 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_8 rbp_7 rbp_8 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_9 rbp_8 rbp_9 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_10 rbp_9 rbp_10 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_11 rbp_10 rbp_11 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_12 rbp_11 rbp_12 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_13 rbp_12 rbp_13 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_14 rbp_13 rbp_14 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_15 rbp_14 rbp_15 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_16 rbp_15 rbp_16 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_17 rbp_16 rbp_17 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_18 rbp_17 rbp_18 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_19 rbp_18 rbp_19 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbp_20 rbp_19 vcm vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_1 inn rbn_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_2 rbn_1 rbn_2 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_3 rbn_2 rbn_3 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_4 rbn_3 rbn_4 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_5 rbn_4 rbn_5 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_6 rbn_5 rbn_6 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_7 rbn_6 rbn_7 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_8 rbn_7 rbn_8 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_9 rbn_8 rbn_9 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_10 rbn_9 rbn_10 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_11 rbn_10 rbn_11 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_12 rbn_11 rbn_12 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_13 rbn_12 rbn_13 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_14 rbn_13 rbn_14 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_15 rbn_14 rbn_15 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_16 rbn_15 rbn_16 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_17 rbn_16 rbn_17 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_18 rbn_17 rbn_18 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_19 rbn_18 rbn_19 vss sky130_fd_pr__res_high_po W=2 L=4.925
xrbn_20 rbn_19 vcm vss sky130_fd_pr__res_high_po W=2 L=4.925

* Positive half
xs1_p inp s1_p s1_p mid1_p mid1_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_p s1_p s2_p s2_p mid2_p mid2_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2

* Negative half
xs1_n inn s1_n s1_n mid1_n mid1_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_n s1_n s2_n s2_n mid2_n mid2_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2

* S3, both halves in the drawn cell
xs3 s2_p s2_n outp outn outp outn mid3_p mid3_n mid3_p mid3_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

.ends filter
