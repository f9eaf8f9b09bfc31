v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch} -400 -560 0 0 0.5 0.5 {}
T {StrongARM latch with NAND set-reset output} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=clk}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=vss}
T {input pair and tail} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {M1 10/0.6, offset under 5 mV} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {M2 10/0.6, matches M1} 440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M0 4/0.15, fast decision} 240 -150 0 0 0.2 0.2 {}
T {cross-coupled latch} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M3 2/0.3, regeneration} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {M4 2/0.3, matches M3} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l23 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {M5 2/0.3, regeneration} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {M6 2/0.3, matches M5} 440 350 0 0 0.2 0.2 {}
T {precharge with clk low} 800 -440 0 0 0.2 0.2 {}
T {Resetting dp and dn as well clears the last decision, so no hysteresis.} 800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l31 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {M7 1/0.15, precharge in half a period} 840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l35 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M8 1/0.15, matches M7} 1140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l39 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {M9 1/0.15, precharge in half a period} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l43 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {M10 1/0.15, matches M9} 1140 -150 0 0 0.2 0.2 {}
T {output buffers} 1700 -440 0 0 0.2 0.2 {}
T {The buffers give xp and xn the same load whatever the latch holds, which would otherwise add 6 mV of hysteresis.} 1700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l46 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l47 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {M19 1/0.15, minimum} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l49 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l50 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M20 0.5/0.15, minimum} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l54 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l55 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {M21 1/0.15, minimum} 2040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l57 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l58 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M22 0.5/0.15, minimum} 2040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l62 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l63 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {M23 1/0.15, matches M19} 2340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l65 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l66 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {M24 0.5/0.15, matches M20} 2340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l70 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {M25 1/0.15, matches M21} 2640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l73 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l74 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {M26 0.5/0.15, matches M22} 2640 -150 0 0 0.2 0.2 {}
T {NAND latch, holds while clk is low} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l78 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {M11 1/0.15, minimum} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l82 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {M12 1/0.15, minimum} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 400 0 0 {name=l86 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 920 430 0 0 {name=l87 sig_type=std_logic lab=mida}
C {devices/lab_pin.sym} 920 400 0 0 {name=l88 sig_type=std_logic lab=vss}
T {M13 1/0.15, minimum} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l89 sig_type=std_logic lab=mida}
C {devices/lab_pin.sym} 880 600 0 0 {name=l90 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {M14 1/0.15, minimum} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l94 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l95 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {M15 1/0.15, minimum} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l98 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l99 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {M16 1/0.15, minimum} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l101 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l102 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l103 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {M17 1/0.15, minimum} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l105 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M18 1/0.15, minimum} 1440 550 0 0 0.2 0.2 {}
T {estimated wire load} -300 700 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 800 0 0 {name=CW0 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 770 0 0 {name=l109 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -300 830 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 800 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 770 0 0 {name=l111 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -200 830 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} -100 800 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -100 770 0 0 {name=l113 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -100 830 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l115 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 800 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 100 770 0 0 {name=l117 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 100 830 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l119 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 200 830 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 800 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 770 0 0 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 830 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 770 0 0 {name=l123 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 400 830 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 800 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 770 0 0 {name=l125 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 830 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l127 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l128 sig_type=std_logic lab=vss}
