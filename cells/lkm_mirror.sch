v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM0}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=dm}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ifl}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=nhi}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=nnom}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=nlo}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=bhi}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=bnom}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=blo}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l4 lab=EN}
T {minimum static inverter} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 620 830 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l8 lab=EN}
T {minimum static inverter} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MS l=2.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l9 lab=dm}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l12 lab=g}
T {sense input, area for 3.5% against the copy} 1260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MF l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l13 lab=g}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l16 lab=dm}
T {follower holds dm near 0.2 v, own well} 1860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MFB l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l18 lab=g}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l20 lab=vcp}
T {follower bias near 2x sense, slow through vcp} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MGOFF l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l24 lab=enb}
T {hv, no leakage off g} 3060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MRF l=9u w=14.4u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l25 lab=rf}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l28 lab=IREF}
T {iref/2, reference fingers} 3660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=MRFS l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 770 0 0 {name=l29 lab=vpf}
C {devices/lab_pin.sym} 4220 830 0 0 {name=l30 lab=rf}
C {devices/lab_pin.sym} 4220 800 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l32 lab=EN}
T {enable switch} 4260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPF l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l34 lab=vpf}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l36 lab=vpf}
T {floor mirror} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1050 0 0 {name=MPF2 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l38 lab=g}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l40 lab=vpf}
T {floor of iref charges g at enable} 660 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1050 0 0 {name=MPFU l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l42 lab=vpf}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l44 lab=EN}
T {long for low leakage} 1260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1050 0 0 {name=MN2 l=2.5u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1020 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l48 lab=g}
T {four sense units} 1860 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1050 0 0 {name=MN2C l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l49 lab=vp}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l50 lab=s2}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l52 lab=vcs}
T {cascode for 40 ua at the top} 2460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1050 0 0 {name=MA l=0.5u w=1.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1020 0 0 {name=l53 lab=g}
C {devices/lab_pin.sym} 3020 1080 0 0 {name=l54 lab=vcs}
C {devices/lab_pin.sym} 3020 1050 0 0 {name=l55 lab=g}
C {devices/lab_pin.sym} 2980 1050 0 0 {name=l56 lab=s2}
T {replica of the follower sets s2 to dm} 3060 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1050 0 0 {name=MAL l=2.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1020 0 0 {name=l57 lab=vcs}
C {devices/lab_pin.sym} 3620 1080 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3620 1050 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3580 1050 0 0 {name=l60 lab=g}
T {half a sense unit, below the follower share} 3660 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1050 0 0 {name=MP0 l=2.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1020 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 4220 1080 0 0 {name=l62 lab=a0}
C {devices/lab_pin.sym} 4220 1050 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 4180 1050 0 0 {name=l64 lab=vp}
T {four copy units shorten the vp time constant} 4260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPC0 l=0.3u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l65 lab=a0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l66 lab=vp}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l68 lab=vcp}
T {four cascode units} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MVPU l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l70 lab=vp}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l72 lab=EN}
T {holds the copies off, long for low leakage} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MCHI l=2.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l74 lab=ahi}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l76 lab=vp}
T {area for 1.2% against the diode} 1260 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MCCHI l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l77 lab=ahi}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l78 lab=nhi}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l80 lab=vcp}
T {small drain keeps the node light} 1860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MCNOM l=2.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l82 lab=anom}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l84 lab=vp}
T {area for 1.2% against the diode} 2460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1300 0 0 {name=MCCNOM l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1270 0 0 {name=l85 lab=anom}
C {devices/lab_pin.sym} 3020 1330 0 0 {name=l86 lab=nnom}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l88 lab=vcp}
T {small drain keeps the node light} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1300 0 0 {name=MCLO l=2.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1270 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3620 1330 0 0 {name=l90 lab=alo}
C {devices/lab_pin.sym} 3620 1300 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l92 lab=vp}
T {area for 1.2% against the diode} 3660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1300 0 0 {name=MCCLO l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1270 0 0 {name=l93 lab=alo}
C {devices/lab_pin.sym} 4220 1330 0 0 {name=l94 lab=nlo}
C {devices/lab_pin.sym} 4220 1300 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 4180 1300 0 0 {name=l96 lab=vcp}
T {small drain keeps the node light} 4260 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=MQ l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l97 lab=vcp}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l100 lab=g}
T {quarter of the sense current} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1550 0 0 {name=MQB l=1u w=5.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l102 lab=vcp}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l104 lab=vcp}
T {hv threshold leaves 0.2 v across the copies} 660 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1550 0 0 {name=MDC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1520 0 0 {name=l105 lab=IREF}
C {devices/lab_pin.sym} 1220 1580 0 0 {name=l106 lab=sd}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l108 lab=IREF}
T {cascode at the window cascode density} 1260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1550 0 0 {name=MD0 l=9u w=115.2u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1520 0 0 {name=l109 lab=sd}
C {devices/lab_pin.sym} 1820 1580 0 0 {name=l110 lab=md1}
C {devices/lab_pin.sym} 1820 1550 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1780 1550 0 0 {name=l112 lab=IREF}
T {40 units, w/l 3.2 for the leakage rule} 1860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1550 0 0 {name=MD1 l=9u w=115.2u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1520 0 0 {name=l113 lab=md1}
C {devices/lab_pin.sym} 2420 1580 0 0 {name=l114 lab=md2}
C {devices/lab_pin.sym} 2420 1550 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2380 1550 0 0 {name=l116 lab=IREF}
T {40 units, w/l 3.2 for the leakage rule} 2460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1550 0 0 {name=MD2 l=9u w=115.2u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1520 0 0 {name=l117 lab=md2}
C {devices/lab_pin.sym} 3020 1580 0 0 {name=l118 lab=md3}
C {devices/lab_pin.sym} 3020 1550 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2980 1550 0 0 {name=l120 lab=IREF}
T {40 units, w/l 3.2 for the leakage rule} 3060 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1550 0 0 {name=MD3 l=9u w=115.2u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1520 0 0 {name=l121 lab=md3}
C {devices/lab_pin.sym} 3620 1580 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 3620 1550 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 3580 1550 0 0 {name=l124 lab=IREF}
T {40 units, w/l 3.2 for the leakage rule} 3660 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1550 0 0 {name=MWHI_0 l=9u w=112.32u ng=234 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1520 0 0 {name=l125 lab=thi}
C {devices/lab_pin.sym} 4220 1580 0 0 {name=l126 lab=whis1}
C {devices/lab_pin.sym} 4220 1550 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4180 1550 0 0 {name=l128 lab=IREF}
T {9/12 of 52 units, reference fingers} 4260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MWHI_1 l=9u w=112.32u ng=234 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l129 lab=whis1}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l130 lab=whis2}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l132 lab=IREF}
T {9/12 of 52 units, reference fingers} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MWHI_2 l=9u w=112.32u ng=234 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l133 lab=whis2}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l134 lab=whis3}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l136 lab=IREF}
T {9/12 of 52 units, reference fingers} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MWHI_3 l=9u w=112.32u ng=234 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l137 lab=whis3}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l140 lab=IREF}
T {9/12 of 52 units, reference fingers} 1260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MWHI2_0 l=9u w=49.92u ng=104 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l141 lab=thi2}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l142 lab=whi2s1}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l144 lab=IREF}
T {4/12 of 52 units, reference fingers} 1860 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MWHI2_1 l=9u w=49.92u ng=104 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l145 lab=whi2s1}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l146 lab=whi2s2}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l148 lab=IREF}
T {4/12 of 52 units, reference fingers} 2460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1800 0 0 {name=MWHI2_2 l=9u w=49.92u ng=104 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l149 lab=whi2s2}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l150 lab=whi2s3}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l152 lab=IREF}
T {4/12 of 52 units, reference fingers} 3060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1800 0 0 {name=MWHI2_3 l=9u w=49.92u ng=104 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1770 0 0 {name=l153 lab=whi2s3}
C {devices/lab_pin.sym} 3620 1830 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 3620 1800 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l156 lab=IREF}
T {4/12 of 52 units, reference fingers} 3660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1800 0 0 {name=MWHI1_0 l=9u w=24.96u ng=52 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1770 0 0 {name=l157 lab=thi1}
C {devices/lab_pin.sym} 4220 1830 0 0 {name=l158 lab=whi1s1}
C {devices/lab_pin.sym} 4220 1800 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l160 lab=IREF}
T {2/12 of 52 units, reference fingers} 4260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2050 0 0 {name=MWHI1_1 l=9u w=24.96u ng=52 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l161 lab=whi1s1}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l162 lab=whi1s2}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l164 lab=IREF}
T {2/12 of 52 units, reference fingers} 60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2050 0 0 {name=MWHI1_2 l=9u w=24.96u ng=52 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l165 lab=whi1s2}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l166 lab=whi1s3}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l168 lab=IREF}
T {2/12 of 52 units, reference fingers} 660 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2050 0 0 {name=MWHI1_3 l=9u w=24.96u ng=52 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2020 0 0 {name=l169 lab=whi1s3}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1180 2050 0 0 {name=l172 lab=IREF}
T {2/12 of 52 units, reference fingers} 1260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2050 0 0 {name=MWHI0_0 l=9u w=12.48u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2020 0 0 {name=l173 lab=thi0}
C {devices/lab_pin.sym} 1820 2080 0 0 {name=l174 lab=whi0s1}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1780 2050 0 0 {name=l176 lab=IREF}
T {1/12 of 52 units, reference fingers} 1860 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2050 0 0 {name=MWHI0_1 l=9u w=12.48u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2020 0 0 {name=l177 lab=whi0s1}
C {devices/lab_pin.sym} 2420 2080 0 0 {name=l178 lab=whi0s2}
C {devices/lab_pin.sym} 2420 2050 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2380 2050 0 0 {name=l180 lab=IREF}
T {1/12 of 52 units, reference fingers} 2460 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2050 0 0 {name=MWHI0_2 l=9u w=12.48u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2020 0 0 {name=l181 lab=whi0s2}
C {devices/lab_pin.sym} 3020 2080 0 0 {name=l182 lab=whi0s3}
C {devices/lab_pin.sym} 3020 2050 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2980 2050 0 0 {name=l184 lab=IREF}
T {1/12 of 52 units, reference fingers} 3060 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2050 0 0 {name=MWHI0_3 l=9u w=12.48u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 2020 0 0 {name=l185 lab=whi0s3}
C {devices/lab_pin.sym} 3620 2080 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 3620 2050 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 3580 2050 0 0 {name=l188 lab=IREF}
T {1/12 of 52 units, reference fingers} 3660 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2050 0 0 {name=MSWHI2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2020 0 0 {name=l189 lab=thi}
C {devices/lab_pin.sym} 4220 2080 0 0 {name=l190 lab=thi2}
C {devices/lab_pin.sym} 4220 2050 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 4180 2050 0 0 {name=l192 lab=TRIM2}
T {hv trim switch, w for 20 mv at 5 ua} 4260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=MSWHI1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l193 lab=thi}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l194 lab=thi1}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l196 lab=TRIM1}
T {hv trim switch, w for 20 mv at 5 ua} 60 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2300 0 0 {name=MSWHI0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l197 lab=thi}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l198 lab=thi0}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l200 lab=TRIM0}
T {hv trim switch, w for 20 mv at 5 ua} 660 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=MWCHI l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l201 lab=nhi}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l202 lab=thi}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l204 lab=vcn}
T {cascode at the diode cascode density} 1260 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2300 0 0 {name=MWNOM_0 l=9u w=86.4u ng=180 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2270 0 0 {name=l205 lab=tnom}
C {devices/lab_pin.sym} 1820 2330 0 0 {name=l206 lab=wnoms1}
C {devices/lab_pin.sym} 1820 2300 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=l208 lab=IREF}
T {9/12 of 40 units, reference fingers} 1860 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2300 0 0 {name=MWNOM_1 l=9u w=86.4u ng=180 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l209 lab=wnoms1}
C {devices/lab_pin.sym} 2420 2330 0 0 {name=l210 lab=wnoms2}
C {devices/lab_pin.sym} 2420 2300 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l212 lab=IREF}
T {9/12 of 40 units, reference fingers} 2460 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2300 0 0 {name=MWNOM_2 l=9u w=86.4u ng=180 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2270 0 0 {name=l213 lab=wnoms2}
C {devices/lab_pin.sym} 3020 2330 0 0 {name=l214 lab=wnoms3}
C {devices/lab_pin.sym} 3020 2300 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2980 2300 0 0 {name=l216 lab=IREF}
T {9/12 of 40 units, reference fingers} 3060 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2300 0 0 {name=MWNOM_3 l=9u w=86.4u ng=180 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 2270 0 0 {name=l217 lab=wnoms3}
C {devices/lab_pin.sym} 3620 2330 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 3620 2300 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3580 2300 0 0 {name=l220 lab=IREF}
T {9/12 of 40 units, reference fingers} 3660 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2300 0 0 {name=MWNOM2_0 l=9u w=38.4u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2270 0 0 {name=l221 lab=tnom2}
C {devices/lab_pin.sym} 4220 2330 0 0 {name=l222 lab=wnom2s1}
C {devices/lab_pin.sym} 4220 2300 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 4180 2300 0 0 {name=l224 lab=IREF}
T {4/12 of 40 units, reference fingers} 4260 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2550 0 0 {name=MWNOM2_1 l=9u w=38.4u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l225 lab=wnom2s1}
C {devices/lab_pin.sym} 20 2580 0 0 {name=l226 lab=wnom2s2}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l228 lab=IREF}
T {4/12 of 40 units, reference fingers} 60 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2550 0 0 {name=MWNOM2_2 l=9u w=38.4u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l229 lab=wnom2s2}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l230 lab=wnom2s3}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l232 lab=IREF}
T {4/12 of 40 units, reference fingers} 660 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2550 0 0 {name=MWNOM2_3 l=9u w=38.4u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2520 0 0 {name=l233 lab=wnom2s3}
C {devices/lab_pin.sym} 1220 2580 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1220 2550 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1180 2550 0 0 {name=l236 lab=IREF}
T {4/12 of 40 units, reference fingers} 1260 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2550 0 0 {name=MWNOM1_0 l=9u w=19.2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2520 0 0 {name=l237 lab=tnom1}
C {devices/lab_pin.sym} 1820 2580 0 0 {name=l238 lab=wnom1s1}
C {devices/lab_pin.sym} 1820 2550 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1780 2550 0 0 {name=l240 lab=IREF}
T {2/12 of 40 units, reference fingers} 1860 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2550 0 0 {name=MWNOM1_1 l=9u w=19.2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2520 0 0 {name=l241 lab=wnom1s1}
C {devices/lab_pin.sym} 2420 2580 0 0 {name=l242 lab=wnom1s2}
C {devices/lab_pin.sym} 2420 2550 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2380 2550 0 0 {name=l244 lab=IREF}
T {2/12 of 40 units, reference fingers} 2460 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2550 0 0 {name=MWNOM1_2 l=9u w=19.2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2520 0 0 {name=l245 lab=wnom1s2}
C {devices/lab_pin.sym} 3020 2580 0 0 {name=l246 lab=wnom1s3}
C {devices/lab_pin.sym} 3020 2550 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2980 2550 0 0 {name=l248 lab=IREF}
T {2/12 of 40 units, reference fingers} 3060 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2550 0 0 {name=MWNOM1_3 l=9u w=19.2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 2520 0 0 {name=l249 lab=wnom1s3}
C {devices/lab_pin.sym} 3620 2580 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 3620 2550 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 3580 2550 0 0 {name=l252 lab=IREF}
T {2/12 of 40 units, reference fingers} 3660 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2550 0 0 {name=MWNOM0_0 l=9u w=9.6u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2520 0 0 {name=l253 lab=tnom0}
C {devices/lab_pin.sym} 4220 2580 0 0 {name=l254 lab=wnom0s1}
C {devices/lab_pin.sym} 4220 2550 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 4180 2550 0 0 {name=l256 lab=IREF}
T {1/12 of 40 units, reference fingers} 4260 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MWNOM0_1 l=9u w=9.6u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l257 lab=wnom0s1}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l258 lab=wnom0s2}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l260 lab=IREF}
T {1/12 of 40 units, reference fingers} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2800 0 0 {name=MWNOM0_2 l=9u w=9.6u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l261 lab=wnom0s2}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l262 lab=wnom0s3}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l264 lab=IREF}
T {1/12 of 40 units, reference fingers} 660 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2800 0 0 {name=MWNOM0_3 l=9u w=9.6u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l265 lab=wnom0s3}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l268 lab=IREF}
T {1/12 of 40 units, reference fingers} 1260 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2800 0 0 {name=MSWNOM2 l=1u w=3.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2770 0 0 {name=l269 lab=tnom}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=l270 lab=tnom2}
C {devices/lab_pin.sym} 1820 2800 0 0 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l272 lab=TRIM2}
T {hv trim switch, w for 20 mv at 5 ua} 1860 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2800 0 0 {name=MSWNOM1 l=1u w=1.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2770 0 0 {name=l273 lab=tnom}
C {devices/lab_pin.sym} 2420 2830 0 0 {name=l274 lab=tnom1}
C {devices/lab_pin.sym} 2420 2800 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l276 lab=TRIM1}
T {hv trim switch, w for 20 mv at 5 ua} 2460 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2800 0 0 {name=MSWNOM0 l=1u w=0.77u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2770 0 0 {name=l277 lab=tnom}
C {devices/lab_pin.sym} 3020 2830 0 0 {name=l278 lab=tnom0}
C {devices/lab_pin.sym} 3020 2800 0 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 2980 2800 0 0 {name=l280 lab=TRIM0}
T {hv trim switch, w for 20 mv at 5 ua} 3060 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2800 0 0 {name=MWCNOM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 2770 0 0 {name=l281 lab=nnom}
C {devices/lab_pin.sym} 3620 2830 0 0 {name=l282 lab=tnom}
C {devices/lab_pin.sym} 3620 2800 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 3580 2800 0 0 {name=l284 lab=vcn}
T {cascode at the diode cascode density} 3660 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2800 0 0 {name=MWLO_0 l=9u w=64.8u ng=135 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2770 0 0 {name=l285 lab=tlo}
C {devices/lab_pin.sym} 4220 2830 0 0 {name=l286 lab=wlos1}
C {devices/lab_pin.sym} 4220 2800 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 4180 2800 0 0 {name=l288 lab=IREF}
T {9/12 of 30 units, reference fingers} 4260 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3050 0 0 {name=MWLO_1 l=9u w=64.8u ng=135 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3020 0 0 {name=l289 lab=wlos1}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l290 lab=wlos2}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l291 lab=VSS}
C {devices/lab_pin.sym} -20 3050 0 0 {name=l292 lab=IREF}
T {9/12 of 30 units, reference fingers} 60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3050 0 0 {name=MWLO_2 l=9u w=64.8u ng=135 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3020 0 0 {name=l293 lab=wlos2}
C {devices/lab_pin.sym} 620 3080 0 0 {name=l294 lab=wlos3}
C {devices/lab_pin.sym} 620 3050 0 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 580 3050 0 0 {name=l296 lab=IREF}
T {9/12 of 30 units, reference fingers} 660 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3050 0 0 {name=MWLO_3 l=9u w=64.8u ng=135 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3020 0 0 {name=l297 lab=wlos3}
C {devices/lab_pin.sym} 1220 3080 0 0 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 1220 3050 0 0 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1180 3050 0 0 {name=l300 lab=IREF}
T {9/12 of 30 units, reference fingers} 1260 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3050 0 0 {name=MWLO2_0 l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3020 0 0 {name=l301 lab=tlo2}
C {devices/lab_pin.sym} 1820 3080 0 0 {name=l302 lab=wlo2s1}
C {devices/lab_pin.sym} 1820 3050 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1780 3050 0 0 {name=l304 lab=IREF}
T {4/12 of 30 units, reference fingers} 1860 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3050 0 0 {name=MWLO2_1 l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3020 0 0 {name=l305 lab=wlo2s1}
C {devices/lab_pin.sym} 2420 3080 0 0 {name=l306 lab=wlo2s2}
C {devices/lab_pin.sym} 2420 3050 0 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 2380 3050 0 0 {name=l308 lab=IREF}
T {4/12 of 30 units, reference fingers} 2460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3050 0 0 {name=MWLO2_2 l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 3020 0 0 {name=l309 lab=wlo2s2}
C {devices/lab_pin.sym} 3020 3080 0 0 {name=l310 lab=wlo2s3}
C {devices/lab_pin.sym} 3020 3050 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2980 3050 0 0 {name=l312 lab=IREF}
T {4/12 of 30 units, reference fingers} 3060 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 3050 0 0 {name=MWLO2_3 l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 3020 0 0 {name=l313 lab=wlo2s3}
C {devices/lab_pin.sym} 3620 3080 0 0 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 3620 3050 0 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 3580 3050 0 0 {name=l316 lab=IREF}
T {4/12 of 30 units, reference fingers} 3660 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3050 0 0 {name=MWLO1_0 l=9u w=14.4u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3020 0 0 {name=l317 lab=tlo1}
C {devices/lab_pin.sym} 4220 3080 0 0 {name=l318 lab=wlo1s1}
C {devices/lab_pin.sym} 4220 3050 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 4180 3050 0 0 {name=l320 lab=IREF}
T {2/12 of 30 units, reference fingers} 4260 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=MWLO1_1 l=9u w=14.4u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l321 lab=wlo1s1}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l322 lab=wlo1s2}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l324 lab=IREF}
T {2/12 of 30 units, reference fingers} 60 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3300 0 0 {name=MWLO1_2 l=9u w=14.4u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l325 lab=wlo1s2}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l326 lab=wlo1s3}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l328 lab=IREF}
T {2/12 of 30 units, reference fingers} 660 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3300 0 0 {name=MWLO1_3 l=9u w=14.4u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l329 lab=wlo1s3}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l332 lab=IREF}
T {2/12 of 30 units, reference fingers} 1260 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3300 0 0 {name=MWLO0_0 l=9u w=7.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3270 0 0 {name=l333 lab=tlo0}
C {devices/lab_pin.sym} 1820 3330 0 0 {name=l334 lab=wlo0s1}
C {devices/lab_pin.sym} 1820 3300 0 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l336 lab=IREF}
T {1/12 of 30 units, reference fingers} 1860 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3300 0 0 {name=MWLO0_1 l=9u w=7.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3270 0 0 {name=l337 lab=wlo0s1}
C {devices/lab_pin.sym} 2420 3330 0 0 {name=l338 lab=wlo0s2}
C {devices/lab_pin.sym} 2420 3300 0 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 2380 3300 0 0 {name=l340 lab=IREF}
T {1/12 of 30 units, reference fingers} 2460 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3300 0 0 {name=MWLO0_2 l=9u w=7.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 3270 0 0 {name=l341 lab=wlo0s2}
C {devices/lab_pin.sym} 3020 3330 0 0 {name=l342 lab=wlo0s3}
C {devices/lab_pin.sym} 3020 3300 0 0 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 2980 3300 0 0 {name=l344 lab=IREF}
T {1/12 of 30 units, reference fingers} 3060 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 3300 0 0 {name=MWLO0_3 l=9u w=7.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 3270 0 0 {name=l345 lab=wlo0s3}
C {devices/lab_pin.sym} 3620 3330 0 0 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 3620 3300 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 3580 3300 0 0 {name=l348 lab=IREF}
T {1/12 of 30 units, reference fingers} 3660 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3300 0 0 {name=MSWLO2 l=1u w=2.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3270 0 0 {name=l349 lab=tlo}
C {devices/lab_pin.sym} 4220 3330 0 0 {name=l350 lab=tlo2}
C {devices/lab_pin.sym} 4220 3300 0 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 4180 3300 0 0 {name=l352 lab=TRIM2}
T {hv trim switch, w for 20 mv at 5 ua} 4260 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3550 0 0 {name=MSWLO1 l=1u w=1.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l353 lab=tlo}
C {devices/lab_pin.sym} 20 3580 0 0 {name=l354 lab=tlo1}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l355 lab=VSS}
C {devices/lab_pin.sym} -20 3550 0 0 {name=l356 lab=TRIM1}
T {hv trim switch, w for 20 mv at 5 ua} 60 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3550 0 0 {name=MSWLO0 l=1u w=0.58u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l357 lab=tlo}
C {devices/lab_pin.sym} 620 3580 0 0 {name=l358 lab=tlo0}
C {devices/lab_pin.sym} 620 3550 0 0 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l360 lab=TRIM0}
T {hv trim switch, w for 20 mv at 5 ua} 660 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3550 0 0 {name=MWCLO l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3520 0 0 {name=l361 lab=nlo}
C {devices/lab_pin.sym} 1220 3580 0 0 {name=l362 lab=tlo}
C {devices/lab_pin.sym} 1220 3550 0 0 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 1180 3550 0 0 {name=l364 lab=vcn}
T {cascode at the diode cascode density} 1260 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3550 0 0 {name=MTGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3520 0 0 {name=l365 lab=vcn}
C {devices/lab_pin.sym} 1820 3580 0 0 {name=l366 lab=IREF}
C {devices/lab_pin.sym} 1820 3550 0 0 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 1780 3550 0 0 {name=l368 lab=EN}
T {pass gate} 1860 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3550 0 0 {name=MTGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3520 0 0 {name=l369 lab=IREF}
C {devices/lab_pin.sym} 2420 3580 0 0 {name=l370 lab=vcn}
C {devices/lab_pin.sym} 2420 3550 0 0 {name=l371 lab=VDD}
C {devices/lab_pin.sym} 2380 3550 0 0 {name=l372 lab=enb}
T {pass gate} 2460 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3550 0 0 {name=MVCNOFF l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 3520 0 0 {name=l373 lab=vcn}
C {devices/lab_pin.sym} 3020 3580 0 0 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 3020 3550 0 0 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 2980 3550 0 0 {name=l376 lab=enb}
T {hv and long, its leakage would load iref} 3060 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 3550 0 0 {name=MBHI l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 3520 0 0 {name=l377 lab=xbhi}
C {devices/lab_pin.sym} 3620 3580 0 0 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 3620 3550 0 0 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 3580 3550 0 0 {name=l380 lab=IREF}
T {iref, one segment at the diode w/l} 3660 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3550 0 0 {name=MSBHI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3520 0 0 {name=l381 lab=bhi}
C {devices/lab_pin.sym} 4220 3580 0 0 {name=l382 lab=xbhi}
C {devices/lab_pin.sym} 4220 3550 0 0 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 4180 3550 0 0 {name=l384 lab=EN}
T {enable switch} 4260 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3800 0 0 {name=MBNOM l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l385 lab=xbnom}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l387 lab=VSS}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l388 lab=IREF}
T {iref, one segment at the diode w/l} 60 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3800 0 0 {name=MSBNOM l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3770 0 0 {name=l389 lab=bnom}
C {devices/lab_pin.sym} 620 3830 0 0 {name=l390 lab=xbnom}
C {devices/lab_pin.sym} 620 3800 0 0 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l392 lab=EN}
T {enable switch} 660 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3800 0 0 {name=MBLO l=9u w=28.8u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3770 0 0 {name=l393 lab=xblo}
C {devices/lab_pin.sym} 1220 3830 0 0 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 1220 3800 0 0 {name=l395 lab=VSS}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l396 lab=IREF}
T {iref, one segment at the diode w/l} 1260 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3800 0 0 {name=MSBLO l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3770 0 0 {name=l397 lab=blo}
C {devices/lab_pin.sym} 1820 3830 0 0 {name=l398 lab=xblo}
C {devices/lab_pin.sym} 1820 3800 0 0 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 1780 3800 0 0 {name=l400 lab=EN}
T {enable switch} 1860 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3800 0 0 {name=MFL l=9u w=1.44u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3770 0 0 {name=l401 lab=xfl}
C {devices/lab_pin.sym} 2420 3830 0 0 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 2420 3800 0 0 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 2380 3800 0 0 {name=l404 lab=IREF}
T {iref/20, one segment} 2460 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3800 0 0 {name=MSFL l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 3770 0 0 {name=l405 lab=ifl}
C {devices/lab_pin.sym} 3020 3830 0 0 {name=l406 lab=xfl}
C {devices/lab_pin.sym} 3020 3800 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 2980 3800 0 0 {name=l408 lab=EN}
T {enable switch} 3060 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4250 0 0 {name=CVCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4220 0 0 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 0 4280 0 0 {name=l410 lab=vcp}
T {150 ff keeps the follower bias slower than its loop} 40 4230 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 4220 0 0 {name=l411 lab=dm}
C {devices/lab_pin.sym} 600 4280 0 0 {name=l412 lab=VSS}
T {wire load} 630 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 4250 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 4220 0 0 {name=l413 lab=g}
C {devices/lab_pin.sym} 900 4280 0 0 {name=l414 lab=VSS}
T {wire load} 930 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4250 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 4220 0 0 {name=l415 lab=vp}
C {devices/lab_pin.sym} 1200 4280 0 0 {name=l416 lab=VSS}
T {wire load} 1230 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4250 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 4220 0 0 {name=l417 lab=vcs}
C {devices/lab_pin.sym} 1500 4280 0 0 {name=l418 lab=VSS}
T {wire load} 1530 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4250 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 4220 0 0 {name=l419 lab=s2}
C {devices/lab_pin.sym} 1800 4280 0 0 {name=l420 lab=VSS}
T {wire load} 1830 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 4250 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 4220 0 0 {name=l421 lab=vcp}
C {devices/lab_pin.sym} 2100 4280 0 0 {name=l422 lab=VSS}
T {wire load} 2130 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 4250 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 4220 0 0 {name=l423 lab=IREF}
C {devices/lab_pin.sym} 2400 4280 0 0 {name=l424 lab=VSS}
T {wire load} 2430 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 4250 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2700 4220 0 0 {name=l425 lab=vcn}
C {devices/lab_pin.sym} 2700 4280 0 0 {name=l426 lab=VSS}
T {wire load} 2730 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 4250 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 4220 0 0 {name=l427 lab=sd}
C {devices/lab_pin.sym} 3000 4280 0 0 {name=l428 lab=VSS}
T {wire load} 3030 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 4250 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3300 4220 0 0 {name=l429 lab=thi}
C {devices/lab_pin.sym} 3300 4280 0 0 {name=l430 lab=VSS}
T {wire load} 3330 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 4250 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3600 4220 0 0 {name=l431 lab=tnom}
C {devices/lab_pin.sym} 3600 4280 0 0 {name=l432 lab=VSS}
T {wire load} 3630 4240 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 4250 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3900 4220 0 0 {name=l433 lab=tlo}
C {devices/lab_pin.sym} 3900 4280 0 0 {name=l434 lab=VSS}
T {wire load} 3930 4240 0 0 0.2 0.2 {}
