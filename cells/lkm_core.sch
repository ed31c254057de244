v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VNW}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vg}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=d1}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=d2}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=dm}
T {pair} 0 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1[14:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p7 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=p8 lab=vg}
C {devices/lab_pin.sym} 20 230 0 0 {name=p9 lab=vd1}
C {devices/lab_pin.sym} 20 200 0 0 {name=p10 lab=VNW}
T {15 units at vg, a tenth of m2, so vdd - vg is one decade of slope} 40 130 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M2[149:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 240 200 0 0 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 280 230 0 0 {name=p13 lab=vd2}
C {devices/lab_pin.sym} 280 200 0 0 {name=p14 lab=VNW}
T {150 units with the gate at vdd like the replica} 300 130 0 0 0.12 0.12 {}
T {monitor} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MM[69:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=p15 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=p16 lab=vg}
C {devices/lab_pin.sym} 20 530 0 0 {name=p17 lab=vdm}
C {devices/lab_pin.sym} 20 500 0 0 {name=p18 lab=VNW}
T {70 units, 9.8 ua at fast, 100 c, vnw 1.2 v} 40 430 0 0 0.12 0.12 {}
T {tunnelling dummies} 0 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MD[30:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=p19 lab=vd1}
C {devices/lab_pin.sym} -20 800 0 0 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=p21 lab=vd1}
C {devices/lab_pin.sym} 20 800 0 0 {name=p22 lab=VNW}
T {gate at vdd, 62 edges here and 88 in mdd tunnel like the 150 drain edges of m2} 40 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MDD[21:0] w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=p23 lab=vd1}
C {devices/lab_pin.sym} 240 800 0 0 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 280 830 0 0 {name=p25 lab=vd1}
C {devices/lab_pin.sym} 280 800 0 0 {name=p26 lab=VNW}
T {two fingers share a drain, less diffusion per edge sets the well capacitance of vd1 to that of vd2} 300 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MJ w=5.14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=p27 lab=vd1}
C {devices/lab_pin.sym} 500 800 0 0 {name=p28 lab=vd1}
C {devices/lab_pin.sym} 540 830 0 0 {name=p29 lab=vd1}
C {devices/lab_pin.sym} 540 800 0 0 {name=p30 lab=VNW}
T {gate on vd1, no tunnelling, 10.3 um of junction edge is 15/70 of the two sides of mcm} 560 730 0 0 0.12 0.12 {}
T {cascodes} 0 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MC1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=p31 lab=vd1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=p32 lab=vcas}
C {devices/lab_pin.sym} 20 1130 0 0 {name=p33 lab=d1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=p34 lab=VNW}
T {cascode at the core length, 6 um for the pair current} 40 1030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=MC2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 0 0 {name=p35 lab=vd2}
C {devices/lab_pin.sym} 240 1100 0 0 {name=p36 lab=vcas}
C {devices/lab_pin.sym} 280 1130 0 0 {name=p37 lab=d2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=p38 lab=VNW}
T {equal to mc1} 300 1030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MCM w=24u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=p39 lab=vdm}
C {devices/lab_pin.sym} 500 1100 0 0 {name=p40 lab=vcas}
C {devices/lab_pin.sym} 540 1130 0 0 {name=p41 lab=dm}
C {devices/lab_pin.sym} 540 1100 0 0 {name=p42 lab=VNW}
T {24 um, 6/7 of the width that matches mc1, keeps vdm within 50 mv at slow, vnw 1.8 v} 560 1030 0 0 0.12 0.12 {}
