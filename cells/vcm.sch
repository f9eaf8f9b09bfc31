v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm.sch} -400 -560 0 0 0.5 0.5 {}
T {Filters the external common-mode reference} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=vref}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=vss}
T {series resistor} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R0 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R0 2/4.925, 10 filter units, pole near 8 MHz} 20 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=R1 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l4 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 150 -270 0 0 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R1 2/4.925, filter unit} 170 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R2 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l8 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {R2 2/4.925, filter unit} 320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=R3 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l10 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l11 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {R3 2/4.925, filter unit} 470 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R4 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l13 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l14 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {R4 2/4.925, filter unit} 620 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 -300 0 0 {name=R5 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l16 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l17 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {R5 2/4.925, filter unit} 770 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R6 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l19 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l20 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {R6 2/4.925, filter unit} 920 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -300 0 0 {name=R7 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -330 0 0 {name=l22 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1050 -270 0 0 {name=l23 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {R7 2/4.925, filter unit} 1070 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R8 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l25 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l26 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {R8 2/4.925, filter unit} 1220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 -300 0 0 {name=R9 W=2 L=4.925 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -330 0 0 {name=l28 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1350 -270 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {R9 2/4.925, filter unit} 1370 -350 0 0 0.2 0.2 {}
T {decoupling} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {C0 15.7x15.7, 2 pF in four plates} 20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C1 15.7x15.7, same} 220 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {C2 15.7x15.7, same} 420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C3 15.7x15.7, same} 620 -50 0 0 0.2 0.2 {}
T {vcm carries only the gate current of the two 20 kOhm input bias resistors.} 0 160 0 0 0.2 0.2 {}
T {vdd is not used and keeps the port list of the sheet uniform.} 0 180 0 0 0.2 0.2 {}
T {estimated wire load} 0 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 320 0 0 {name=CW0 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 290 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 350 0 0 {name=l40 sig_type=std_logic lab=vss}
