* ============================================================================
* calibrator.spice
* Replica RC timer for the cutoff trim
* ============================================================================

.subckt calibrator clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n
+ cmp vref vdd vss

* ----------------------------------------------------------------------------
* Release and strobe flops
* ----------------------------------------------------------------------------
* Same cell on the same clock, so the window is one period less the
* difference of their clock-to-output delays, and logic delays never enter it.
xrelease clk_buf charge vss vss vdd vdd release release_n
+ sky130_fd_sc_hd__dfxbp_1
xstrobe clk_buf strobe_en vss vss vdd vdd strobe strobe_n
+ sky130_fd_sc_hd__dfxbp_1

* ----------------------------------------------------------------------------
* Replica resistor, eleven filter units
* ----------------------------------------------------------------------------
* Eleven 874 Ohm units (9.6 kOhm) put the replica's fitted bank near one
* period at codes 4 to 20, and share the filter's unit and its head share.
xrr0  vdd  rr1     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr1  rr1  rr2     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr2  rr2  rr3     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr3  rr3  rr4     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr4  rr4  rr5     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr5  rr5  rr6     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr6  rr6  rr7     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr7  rr7  rr8     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr8  rr8  rr9     vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr9  rr9  rr10    vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1
xrr10 rr10 replica vss sky130_fd_pr__res_high_po W=2 L=4.15 mult=1 m=1

* ----------------------------------------------------------------------------
* Replica bank
* ----------------------------------------------------------------------------
* The inverted code lines are not used by a grounded bank.
xbank replica b0 b1 b2 b3 b4 vss capbank_replica

* ----------------------------------------------------------------------------
* Discharge switch
* ----------------------------------------------------------------------------
* Ron of about 40 Ohm leaves 0.4% of VDD on the replica while the resistor
* still pulls it up, and empties code 31 in well under a period.
xdischarge replica release_n vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
+ sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------------
* Threshold, VDD/2 + 0.225 V
* ----------------------------------------------------------------------------
* A leg to vref lowers the threshold's share of the supply as the supply
* rises, so the replica crosses earlier at high supply, where the followers
* raise the filter's cutoff (make replicafit sizes the constant). At 1.8 V
* the threshold is 1.125 V, 0.625 of the supply. All units are alike so the
* ratios hold at every corner. The legs are twice as long as the ratios
* need, so that vref takes 1.5 to 4.5 uA and the output common mode, which
* follows vref, moves by less than 5 mV through a 1 kOhm source. The
* divider draws about 16 uA, and vref must settle before rst_n rises.

* twelve units to vdd, the share of the supply
xrtop0 vdd rtop1 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop1 rtop1 rtop2 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop2 rtop2 rtop3 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop3 rtop3 rtop4 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop4 rtop4 rtop5 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop5 rtop5 rtop6 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop6 rtop6 rtop7 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop7 rtop7 rtop8 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop8 rtop8 rtop9 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop9 rtop9 rtop10 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop10 rtop10 rtop11 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrtop11 rtop11 threshold vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1

* 24 units to vss
xrbottom0 threshold rbottom1 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom1 rbottom1 rbottom2 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom2 rbottom2 rbottom3 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom3 rbottom3 rbottom4 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom4 rbottom4 rbottom5 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom5 rbottom5 rbottom6 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom6 rbottom6 rbottom7 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom7 rbottom7 rbottom8 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom8 rbottom8 rbottom9 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom9 rbottom9 rbottom10 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom10 rbottom10 rbottom11 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom11 rbottom11 rbottom12 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom12 rbottom12 rbottom13 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom13 rbottom13 rbottom14 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom14 rbottom14 rbottom15 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom15 rbottom15 rbottom16 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom16 rbottom16 rbottom17 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom17 rbottom17 rbottom18 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom18 rbottom18 rbottom19 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom19 rbottom19 rbottom20 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom20 rbottom20 rbottom21 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom21 rbottom21 rbottom22 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom22 rbottom22 rbottom23 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrbottom23 rbottom23 vss vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1

* 24 units to vref, the constant of 0.225 V
xrreference0 threshold rreference1 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference1 rreference1 rreference2 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference2 rreference2 rreference3 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference3 rreference3 rreference4 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference4 rreference4 rreference5 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference5 rreference5 rreference6 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference6 rreference6 rreference7 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference7 rreference7 rreference8 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference8 rreference8 rreference9 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference9 rreference9 rreference10 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference10 rreference10 rreference11 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference11 rreference11 rreference12 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference12 rreference12 rreference13 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference13 rreference13 rreference14 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference14 rreference14 rreference15 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference15 rreference15 rreference16 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference16 rreference16 rreference17 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference17 rreference17 rreference18 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference18 rreference18 rreference19 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference19 rreference19 rreference20 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference20 rreference20 rreference21 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference21 rreference21 rreference22 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference22 rreference22 rreference23 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrreference23 rreference23 vref vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1

* 2 pF against kickback
xct0 threshold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xct1 threshold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xct2 threshold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xct3 threshold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
xcomparator replica threshold strobe cmp vdd vss comparator

* ----------------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------------
cwire_replica   replica   vss 10f
cwire_threshold threshold vss 10f
cwire_release   release_n vss 5f
cwire_strobe    strobe    vss 5f

.ends calibrator
