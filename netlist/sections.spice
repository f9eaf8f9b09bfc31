* ============================================================================
* sections.spice
* Sallen-Key sections S1 and S2 of one half
* ============================================================================
* The filter ties fb to out and pos to mid. Benches open them.

* ----------------------------------------------------------------------------
* S1, Q = 0.518
* ----------------------------------------------------------------------------
* R1 is four units on chip plus the 50 Ohm source, which the C values assume.
* A unit is 2 um by 4.15 um, 874 Ohm at tt, as in S3 and the replica.
* Four units keep the follower's input capacitance near a third of C2 at
* code 0. A larger share of C2 raises Q at the low codes.
.subckt section_s1 in out fb mid pos nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss

* R1, 4 units
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_4 r1_3 x vss sky130_fd_pr__res_high_po W=2 L=4.15

* R2, 4 units
xr2_1 x r2_1 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_4 r2_3 mid vss sky130_fd_pr__res_high_po W=2 L=4.15

* C1 from x to out, C2 from mid to vss
xc1 x out b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s1c1
xc2 mid b0 b1 b2 b3 b4 vss capbank_s1c2

* Follower
xbuffer pos fb out nbias vdd vss buffer

.ends section_s1

* ----------------------------------------------------------------------------
* S2, Q = 0.707
* ----------------------------------------------------------------------------
* Same resistors and buffer as S1. C1/C2 is set with S3 attached, because
* S3's input near its pole loads this follower and raises S2's Q.
.subckt section_s2 in out fb mid pos nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss

* R1, 4 units
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr1_4 r1_3 x vss sky130_fd_pr__res_high_po W=2 L=4.15

* R2, 4 units
xr2_1 x r2_1 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=2 L=4.15
xr2_4 r2_3 mid vss sky130_fd_pr__res_high_po W=2 L=4.15

* C1 from x to out, C2 from mid to vss
xc1 x out b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss capbank_s2c1
xc2 mid b0 b1 b2 b3 b4 vss capbank_s2c2

* Follower
xbuffer pos fb out nbias vdd vss buffer

.ends section_s2
