* ============================================================================
* core_q193.spice
* Both halves of the Q = 1.932 section, drawn as one cell
* ============================================================================
* The filter ties fb to out and pos to mid on each side. Benches open them.
* C2 at code 0 is the follower's input capacitance alone, and every bank
* steps 4.5% of its code-0 value, so C1/C2 holds over the code. With C2 set
* by the follower, single units for R1 and R2 give the highest Q.
* The unit is 4.15 um long (874 Ohm at tt) rather than 1 kOhm, because the
* drawn cell's wiring slowed the filter by about 14%, which pushed the
* calibrated code to the bottom of its range at the hot corners.

.subckt core_q193 in_p in_n out_p out_n fb_p fb_n mid_p mid_n pos_p pos_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss

* ----------------------------------------------------------------------------
* Positive half
* ----------------------------------------------------------------------------
* R1, 1 unit
xr1_p in_p x_p vss sky130_fd_pr__res_high_po W=2 L=4.15

* R2, 1 unit
xr2_p x_p mid_p vss sky130_fd_pr__res_high_po W=2 L=4.15

* C1 from x to out, C2 from mid to vss
xc1_p x_p out_p b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s3c1
xc2_p mid_p b0 b1 b2 b3 b4 vss capbank_s3c2

* Follower
xbuffer_p pos_p fb_p out_p nbias vdd vss buffer_s3

* ----------------------------------------------------------------------------
* Negative half
* ----------------------------------------------------------------------------
* R1, 1 unit
xr1_n in_n x_n vss sky130_fd_pr__res_high_po W=2 L=4.15

* R2, 1 unit
xr2_n x_n mid_n vss sky130_fd_pr__res_high_po W=2 L=4.15

* C1 from x to out, C2 from mid to vss
xc1_n x_n out_n b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s3c1
xc2_n mid_n b0 b1 b2 b3 b4 vss capbank_s3c2

* Follower
xbuffer_n pos_n fb_n out_n nbias vdd vss buffer_s3

.ends core_q193
