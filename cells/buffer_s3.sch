v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_s3.sch} -400 -560 0 0 0.5 0.5 {}
T {Unity-gain follower for section S3} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=in}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=fb}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.3 W=800 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=tail}
T {pair, 800 um puts the tail 160 mV above Vdsat at fs_cold and slow_cold} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=0.3 W=800 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 sig_type=std_logic lab=tail}
T {matched to M1} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=0.2 W=750 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror half, L 0.2 for gain error, 1500 um a side for a Vsg of 1.10 V at sf_cold} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=0.2 W=750 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {matched to M3 and M7} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M7 L=0.2 W=750 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {parallel with M3, a device stops at 1010 um} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M8 L=0.2 W=750 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {parallel with M4} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=0.35 W=840 nf=30 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail third, 15 bias diodes, 1.5 mA, for a 1.3 GHz loop at slow_hot} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M6 L=0.35 W=840 nf=30 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matched to M5} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M9 L=0.35 W=840 nf=30 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matched to M5} 1060 380 0 0 0.2 0.2 {}
T {Input capacitance is part of C2 in S3, and gain error and Rout set its Q ceiling.} -400 -300 0 0 0.2 0.2 {}
T {The mirror's Vsg at sf, 1.62 V, -40 C sets M1's drain, and the pair's Vgs at fs, -40 C} -400 -280 0 0 0.2 0.2 {}
T {sets the tail's drain. A wide L 0.2 mirror and a wide pair leave 150 mV plus margin to both.} -400 -260 0 0 0.2 0.2 {}
T {The pair body is tied to its source (deep n-well), which gives the tail 40 mV more room.} -400 -240 0 0 0.2 0.2 {}
T {Tail and mirror are split because the kit bins stop at W = 1010 um.} -400 -220 0 0 0.2 0.2 {}
T {No wire loads here, since the drawn cell core_q193 gives its own.} -400 -200 0 0 0.2 0.2 {}
