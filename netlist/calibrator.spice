* ============================================================================
* calibrator.spice
* Replica RC timer for the cutoff trim
* ============================================================================

.subckt calibrator clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n
+ cmp vdd vss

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
* Threshold, 12/19 of VDD
* ----------------------------------------------------------------------------
* Long units keep the divider near 25 uA, and all nineteen are alike so the
* ratio holds at every corner.
xrt0  vdd rt1       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt1  rt1 rt2       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt2  rt2 rt3       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt3  rt3 rt4       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt4  rt4 rt5       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt5  rt5 rt6       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrt6  rt6 threshold vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb0  threshold rb1 vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb1  rb1 rb2       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb2  rb2 rb3       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb3  rb3 rb4       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb4  rb4 rb5       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb5  rb5 rb6       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb6  rb6 rb7       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb7  rb7 rb8       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb8  rb8 rb9       vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb9  rb9 rb10      vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb10 rb10 rb11     vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1
xrb11 rb11 vss      vss sky130_fd_pr__res_high_po W=2 L=20 mult=1 m=1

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
