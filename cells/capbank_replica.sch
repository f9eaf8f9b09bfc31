v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank_replica.sch} -400 -560 0 0 0.5 0.5 {}
T {Replica bank of the calibrator} -400 -520 0 0 0.3 0.3 {}
T {The law is fitted to the filter's simulated cutoff against code over the corners (make replicafit).} -400 -480 0 0 0.2 0.2 {}
T {Its step is 1/22.1 of C(0) and follows the filter's cutoff, not the banks, because the followers' input} -400 -460 0 0 0.2 0.2 {}
T {and gain error make the filter's cutoff fall faster with the code than 1/C.} -400 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=top}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=b0}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=b1}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=b2}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=b3}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=b4}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CF W=24.170 L=24.170 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=vss}
T {CF 24.170 x 24.170, fixed part of the fitted law, 22.1 steps with parasitics} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CU0 W=5.230 L=5.230 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=n0}
T {CU0 1 x 5.230 x 5.230, one code step} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN0 L=0.15 W=0.430 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MN0 1 x 0.43/0.15, scaled with the unit, Ron C far below the period} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CU1[1:0] W=5.230 L=5.230 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=n1}
T {CU1 2 x 5.230 x 5.230} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.15 W=0.860 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {MN1 2 x 0.43/0.15} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CU2[3:0] W=5.230 L=5.230 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=n2}
T {CU2 4 x 5.230 x 5.230} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=0.15 W=1.720 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {MN2 4 x 0.43/0.15} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CU3[7:0] W=5.230 L=5.230 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 530 0 0 {name=l22 sig_type=std_logic lab=n3}
T {CU3 8 x 5.230 x 5.230} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN3 L=0.15 W=3.440 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l23 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l24 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 530 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MN3 8 x 0.43/0.15} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CU4[15:0] W=5.230 L=5.230 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 730 0 0 {name=l28 sig_type=std_logic lab=n4}
T {CU4 16 x 5.230 x 5.230} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN4 L=0.15 W=6.880 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 0 {name=l29 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 380 700 0 0 {name=l30 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 420 730 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MN4 16 x 0.43/0.15} 440 650 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -300 0 0 {name=CW m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l33 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} -280 -350 0 0 0.2 0.2 {}
