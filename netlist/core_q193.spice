* ============================================================================
* core_q193.spice
* Both halves of the Q = 1.932 section, drawn as one cell
* ============================================================================
* The filter ties fb to out and pos to mid on each side. Benches open them.
* R2 is 1.5 R1. The buffer's Rout and gain error add C1 (Rout + R1 e) to the
* damping, and with equal resistors the section cannot reach its Q with margin.

.subckt core_q193 in_p in_n out_p out_n fb_p fb_n mid_p mid_n pos_p pos_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss

* ----------------------------------------------------------------------------
* Positive half
* ----------------------------------------------------------------------------
* R1, 2 units
xr1_p_1 in_p r1_p_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr1_p_2 r1_p_1 x_p vss sky130_fd_pr__res_high_po W=2 L=4.925

* R2, 3 units
xr2_p_1 x_p r2_p_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr2_p_2 r2_p_1 r2_p_2 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr2_p_3 r2_p_2 mid_p vss sky130_fd_pr__res_high_po W=2 L=4.925

* C1 from x to out, C2 from mid to vss
xc1_p x_p out_p b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s3c1
xc2_p mid_p b0 b1 b2 b3 b4 vss capbank_s3c2

* Follower
xbuffer_p pos_p fb_p out_p nbias vdd vss buffer_s3

* ----------------------------------------------------------------------------
* Negative half
* ----------------------------------------------------------------------------
* R1, 2 units
xr1_n_1 in_n r1_n_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr1_n_2 r1_n_1 x_n vss sky130_fd_pr__res_high_po W=2 L=4.925

* R2, 3 units
xr2_n_1 x_n r2_n_1 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr2_n_2 r2_n_1 r2_n_2 vss sky130_fd_pr__res_high_po W=2 L=4.925
xr2_n_3 r2_n_2 mid_n vss sky130_fd_pr__res_high_po W=2 L=4.925

* C1 from x to out, C2 from mid to vss
xc1_n x_n out_n b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s3c1
xc2_n mid_n b0 b1 b2 b3 b4 vss capbank_s3c2

* Follower
xbuffer_n pos_n fb_n out_n nbias vdd vss buffer_s3

.ends core_q193
