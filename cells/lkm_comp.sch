v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=flag}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias diode, large gate steadies bias} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPI l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=o1}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=VDD}
T {inverter bias, about 0.75 window} 210 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=o1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {cascode, minimum overlap from in to o1} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MNI l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=VSS}
T {sets the threshold of in, hv keeps it above 0.3 V} 710 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=o1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=f1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSS}
T {clamp stack, short for the higher vt} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=f1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=o1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=f2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
T {three in series hold 100 C leakage to pA} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MNF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l25 lab=f2}
C {devices/lab_pin.sym} 230 200 0 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 270 230 0 0 {name=l27 lab=in}
C {devices/lab_pin.sym} 270 200 0 0 {name=l28 lab=VSS}
T {clamp stack, sources into in} 210 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPF l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=o1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=VDD}
T {clamp, long, well at vdd cuts its leakage} 460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MPS l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 730 200 0 0 {name=l34 lab=bias}
C {devices/lab_pin.sym} 770 230 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 770 200 0 0 {name=l36 lab=VDD}
T {schmitt bias, 0.7 of MPI} 710 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MCS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 230 400 0 0 {name=l46 lab=o1}
C {devices/lab_pin.sym} 270 430 0 0 {name=l47 lab=m2}
C {devices/lab_pin.sym} 270 400 0 0 {name=l48 lab=VSS}
T {cascode, small kickback onto o1} 210 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MNS l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l50 lab=o1}
C {devices/lab_pin.sym} 520 430 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 0 {name=l52 lab=VSS}
T {falling threshold, density 2.85x below MNI} 460 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l53 lab=m2}
C {devices/lab_pin.sym} 730 400 0 0 {name=l54 lab=sf}
C {devices/lab_pin.sym} 770 430 0 0 {name=l55 lab=k}
C {devices/lab_pin.sym} 770 400 0 0 {name=l56 lab=VSS}
T {hysteresis: switches MNX in while sf is high, the stage's only feedback} 710 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNX l=0.5u w=3.7u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 lab=k}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 lab=o1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 lab=VSS}
T {rising threshold with MNS, density 16x below} 960 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPT l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=bias}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 lab=sf}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 lab=VDD}
T {latch inverter bias, 0.7 of MPI} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 600 0 0 {name=MNT l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l65 lab=sf}
C {devices/lab_pin.sym} 230 600 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 270 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 270 600 0 0 {name=l68 lab=VSS}
T {latch inverter, hv for low leakage at 100 C} 210 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 520 630 0 0 {name=l71 lab=enb}
C {devices/lab_pin.sym} 520 600 0 0 {name=l72 lab=VDD}
T {enable inverter, minimum} 460 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} 730 600 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 770 630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 770 600 0 0 {name=l76 lab=VSS}
T {enable inverter, minimum} 710 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l79 lab=y}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l80 lab=VDD}
T {nor, minimum} 960 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=sf}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=flag}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=VDD}
T {nor, minimum keeps supply steps small} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 770 0 0 {name=l85 lab=flag}
C {devices/lab_pin.sym} 230 800 0 0 {name=l86 lab=sf}
C {devices/lab_pin.sym} 270 830 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 270 800 0 0 {name=l88 lab=VSS}
T {nor, 10 fF in under 1 ns} 210 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l89 lab=flag}
C {devices/lab_pin.sym} 480 800 0 0 {name=l90 lab=enb}
C {devices/lab_pin.sym} 520 830 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l92 lab=VSS}
T {nor, holds flag low when disabled} 460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 800 0 0 {name=MNR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 770 0 0 {name=l111 lab=s}
C {devices/lab_pin.sym} 730 800 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 770 830 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 770 800 0 0 {name=l114 lab=VSS}
T {reset, holds s low when disabled, hv for low leakage at 100 C} 710 850 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l93 lab=in}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l94 lab=VSS}
T {wire load} 20 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 1000 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 970 0 0 {name=l95 lab=o1}
C {devices/lab_pin.sym} 250 1030 0 0 {name=l96 lab=VSS}
T {wire load} 270 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1000 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 970 0 0 {name=l97 lab=s}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l98 lab=VSS}
T {wire load} 520 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 1000 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 970 0 0 {name=l99 lab=sf}
C {devices/lab_pin.sym} 750 1030 0 0 {name=l100 lab=VSS}
T {wire load} 770 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1000 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l101 lab=k}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l102 lab=VSS}
T {wire load} 1020 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l103 lab=m1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l104 lab=VSS}
T {wire load} 20 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 1200 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l105 lab=m2}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l106 lab=VSS}
T {wire load} 270 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1200 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l107 lab=y}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l108 lab=VSS}
T {wire load} 520 1240 0 0 0.15 0.15 {}
