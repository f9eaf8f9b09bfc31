v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch} -400 -560 0 0 0.5 0.5 {}
T {Bias reference for the six buffer tails} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=ibias}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.35 W=56 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode, 100 uA, two 28 um fingers} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=R1 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -200 30 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -220 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {filter, one 1 kOhm unit} -160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 70 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -400 130 0 0 {name=l9 sig_type=std_logic lab=vss}
T {filter, 0.85 pF, pole near 30 MHz with the tail gates} -360 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=CW0 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 170 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 230 0 0 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load, ibias} 330 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 200 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 420 170 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l13 sig_type=std_logic lab=vss}
T {estimated wire load, nbias} 450 190 0 0 0.2 0.2 {}
T {M1 is a plain diode on ibias. nbias is the same node behind R1 and C1.} -400 -300 0 0 0.2 0.2 {}
T {The filter sits outside the diode loop, so it cannot ring with it.} -400 -280 0 0 0.2 0.2 {}
T {Every tail is an integer number of diodes, in 28 um fingers at L 0.35.} -400 -260 0 0 0.2 0.2 {}
