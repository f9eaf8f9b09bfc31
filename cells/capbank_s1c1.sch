v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank_s1c1.sch} -400 -560 0 0 0.5 0.5 {}
T {C1 bank of S1, switched to out} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=top}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=b0}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=b1}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=b2}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=b3}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=b4}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=b0n}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=b1n}
C {devices/iopin.sym} -400 -260 0 0 {name=p9 lab=b2n}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=b3n}
C {devices/iopin.sym} -400 -220 0 0 {name=p11 lab=b4n}
C {devices/iopin.sym} -400 -200 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CF W=10.138 L=10.138 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=bot}
T {CF 10.138 x 10.138, C(0) less the off plates and wire} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CU0 W=2.739 L=2.739 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=n0}
T {CU0 1 x 2.739 x 2.739, one code step, 6.05% of C(0) with the off plates, C1 outpaces C2 to hold Q} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=bot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MP0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l9 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l11 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l12 sig_type=std_logic lab=bot}
T {MN0 1 x 1/0.15, MP0 1 x 2/0.35, wider gates load the 1 mA follower and lower its loop crossing} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CU1[1:0] W=2.739 L=2.739 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 130 0 0 {name=l14 sig_type=std_logic lab=n1}
T {CU1 2 x 2.739 x 2.739} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l17 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 420 100 0 0 {name=l18 sig_type=std_logic lab=bot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MP1 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 0 {name=l19 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 680 100 0 0 {name=l20 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 720 130 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 100 0 0 {name=l22 sig_type=std_logic lab=bot}
T {MN1 2 x 1/0.15, MP1 2 x 2/0.35} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CU2[3:0] W=2.739 L=2.739 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 sig_type=std_logic lab=n2}
T {CU2 4 x 2.739 x 2.739} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MN2 L=0.15 W=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=bot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MP2 L=0.35 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 720 330 0 0 {name=l31 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=bot}
T {MN2 4 x 1/0.15, MP2 4 x 2/0.35} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CU3[7:0] W=2.739 L=2.739 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 530 0 0 {name=l34 sig_type=std_logic lab=n3}
T {CU3 8 x 2.739 x 2.739} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MN3 L=0.15 W=8 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l35 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l36 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 530 0 0 {name=l37 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 420 500 0 0 {name=l38 sig_type=std_logic lab=bot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 500 0 0 {name=MP3 L=0.35 W=16 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 470 0 0 {name=l39 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 680 500 0 0 {name=l40 sig_type=std_logic lab=b3n}
C {devices/lab_pin.sym} 720 530 0 0 {name=l41 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 720 500 0 0 {name=l42 sig_type=std_logic lab=bot}
T {MN3 8 x 1/0.15, MP3 8 x 2/0.35} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CU4[15:0] W=2.739 L=2.739 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 730 0 0 {name=l44 sig_type=std_logic lab=n4}
T {CU4 16 x 2.739 x 2.739} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MN4 L=0.15 W=16 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 0 {name=l45 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 380 700 0 0 {name=l46 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 420 730 0 0 {name=l47 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 420 700 0 0 {name=l48 sig_type=std_logic lab=bot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=MP4 L=0.35 W=32 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 670 0 0 {name=l49 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 680 700 0 0 {name=l50 sig_type=std_logic lab=b4n}
C {devices/lab_pin.sym} 720 730 0 0 {name=l51 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 720 700 0 0 {name=l52 sig_type=std_logic lab=bot}
T {MN4 16 x 1/0.15, MP4 16 x 2/0.35} 440 650 0 0 0.2 0.2 {}
T {Bodies sit on bot, the output, so the gates keep their overdrive over the swing.} -400 900 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -300 0 0 {name=CW m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l53 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} -280 -350 0 0 0.2 0.2 {}
