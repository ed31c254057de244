v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VNW}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=vg}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=d1}
C {devices/iopin.sym} -400 140 0 0 {name=p7 lab=d2}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=ifl}
T {pair mirror} 0 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=ND1 w=75u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p9 lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=p10 lab=d1}
C {devices/lab_pin.sym} 20 230 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=p12 lab=VSS}
T {w/l 150 keeps d1 at 0.40 v with 2.1 ua, fast, 100 c} 40 130 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=ND2 w=75u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=p13 lab=d2}
C {devices/lab_pin.sym} 240 200 0 0 {name=p14 lab=d1}
C {devices/lab_pin.sym} 280 230 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=p16 lab=VSS}
T {copy of the m1 current, compared with m2 at d2} 300 130 0 0 0.12 0.12 {}
T {leakage leg and bias} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M3[49:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=p17 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=p19 lab=vd3}
C {devices/lab_pin.sym} 20 500 0 0 {name=p20 lab=VNW}
T {50 units like m2, a third of its current for the bias} 40 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MC3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 470 0 0 {name=p21 lab=vd3}
C {devices/lab_pin.sym} 240 500 0 0 {name=p22 lab=t2}
C {devices/lab_pin.sym} 280 530 0 0 {name=p23 lab=d3}
C {devices/lab_pin.sym} 280 500 0 0 {name=p24 lab=VNW}
T {gate at t2, not vcas, so the bias leg cannot feed vcas back on itself} 300 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=N3S w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=p25 lab=nl}
C {devices/lab_pin.sym} 500 500 0 0 {name=p26 lab=EN}
C {devices/lab_pin.sym} 540 530 0 0 {name=p27 lab=d3}
C {devices/lab_pin.sym} 540 500 0 0 {name=p28 lab=VSS}
T {enable switch} 560 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 500 0 0 {name=NL w=25u l=0.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=p29 lab=nl}
C {devices/lab_pin.sym} 760 500 0 0 {name=p30 lab=nl}
C {devices/lab_pin.sym} 800 530 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 800 500 0 0 {name=p32 lab=VSS}
T {a third of nd1 at the same density} 820 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 500 0 0 {name=NB w=25u l=0.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=p33 lab=nbd}
C {devices/lab_pin.sym} 1020 500 0 0 {name=p34 lab=nl}
C {devices/lab_pin.sym} 1060 530 0 0 {name=p35 lab=VSS}
C {devices/lab_pin.sym} 1060 500 0 0 {name=p36 lab=VSS}
T {equal to nl, a third of the pair current into pb} 1080 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=NBS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=p37 lab=pb}
C {devices/lab_pin.sym} 1280 500 0 0 {name=p38 lab=EN}
C {devices/lab_pin.sym} 1320 530 0 0 {name=p39 lab=nbd}
C {devices/lab_pin.sym} 1320 500 0 0 {name=p40 lab=VSS}
T {enable switch} 1340 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=PB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 0 {name=p41 lab=VDD}
C {devices/lab_pin.sym} 1540 500 0 0 {name=p42 lab=pb}
C {devices/lab_pin.sym} 1580 530 0 0 {name=p43 lab=pb}
C {devices/lab_pin.sym} 1580 500 0 0 {name=p44 lab=VDD}
T {bias diode} 1600 430 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 500 0 0 {name=PFL w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 470 0 0 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 1800 500 0 0 {name=p46 lab=ifl}
C {devices/lab_pin.sym} 1840 530 0 0 {name=p47 lab=ifl}
C {devices/lab_pin.sym} 1840 500 0 0 {name=p48 lab=VDD}
T {floor diode, the mirror sinks iref/20 from ifl} 1860 430 0 0 0.12 0.12 {}
T {amplifier} 0 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=PTA w=48u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=p49 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=p50 lab=pb}
C {devices/lab_pin.sym} 20 830 0 0 {name=p51 lab=tail}
C {devices/lab_pin.sym} 20 800 0 0 {name=p52 lab=VDD}
T {12 units of pb, a tail of four pair currents} 40 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=PTB w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=p53 lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=p54 lab=ifl}
C {devices/lab_pin.sym} 280 830 0 0 {name=p55 lab=tail}
C {devices/lab_pin.sym} 280 800 0 0 {name=p56 lab=VDD}
T {two units of the floor} 300 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=PI1 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=p57 lab=tail}
C {devices/lab_pin.sym} 500 800 0 0 {name=p58 lab=d1}
C {devices/lab_pin.sym} 540 830 0 0 {name=p59 lab=x1}
C {devices/lab_pin.sym} 540 800 0 0 {name=p60 lab=VDD}
T {thick oxide, so no gate current reaches d1} 560 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=PI2 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=p61 lab=tail}
C {devices/lab_pin.sym} 760 800 0 0 {name=p62 lab=d2}
C {devices/lab_pin.sym} 800 830 0 0 {name=p63 lab=x2}
C {devices/lab_pin.sym} 800 800 0 0 {name=p64 lab=VDD}
T {equal to pi1} 820 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=NA w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=p65 lab=x1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=p66 lab=x1}
C {devices/lab_pin.sym} 1060 830 0 0 {name=p67 lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 0 {name=p68 lab=VSS}
T {load diode} 1080 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=NBX w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=p69 lab=x2}
C {devices/lab_pin.sym} 1280 800 0 0 {name=p70 lab=x2}
C {devices/lab_pin.sym} 1320 830 0 0 {name=p71 lab=VSS}
C {devices/lab_pin.sym} 1320 800 0 0 {name=p72 lab=VSS}
T {equal to na} 1340 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=NAO w=30u l=1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 0 {name=p73 lab=o}
C {devices/lab_pin.sym} 1540 800 0 0 {name=p74 lab=x1}
C {devices/lab_pin.sym} 1580 830 0 0 {name=p75 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=p76 lab=VSS}
T {three times na} 1600 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 800 0 0 {name=NBO w=30u l=1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 0 {name=p77 lab=pc}
C {devices/lab_pin.sym} 1800 800 0 0 {name=p78 lab=x2}
C {devices/lab_pin.sym} 1840 830 0 0 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 1840 800 0 0 {name=p80 lab=VSS}
T {three times nbx} 1860 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=PC w=12u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=p81 lab=VDD}
C {devices/lab_pin.sym} 2060 800 0 0 {name=p82 lab=pc}
C {devices/lab_pin.sym} 2100 830 0 0 {name=p83 lab=pc}
C {devices/lab_pin.sym} 2100 800 0 0 {name=p84 lab=VDD}
T {w/l 48 and short, so its pole stays far above the loop} 2120 730 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=PCO w=12u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 770 0 0 {name=p85 lab=VDD}
C {devices/lab_pin.sym} 2320 800 0 0 {name=p86 lab=pc}
C {devices/lab_pin.sym} 2360 830 0 0 {name=p87 lab=o}
C {devices/lab_pin.sym} 2360 800 0 0 {name=p88 lab=VDD}
T {equal to pc} 2380 730 0 0 0.12 0.12 {}
T {output follower} 0 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=PF w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=p89 lab=vg}
C {devices/lab_pin.sym} -20 1100 0 0 {name=p90 lab=o}
C {devices/lab_pin.sym} 20 1130 0 0 {name=p91 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=p92 lab=VDD}
T {follower lifts o so that pco keeps its drain voltage} 40 1030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=PFA w=24u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 0 0 {name=p93 lab=VDD}
C {devices/lab_pin.sym} 240 1100 0 0 {name=p94 lab=pb}
C {devices/lab_pin.sym} 280 1130 0 0 {name=p95 lab=vg}
C {devices/lab_pin.sym} 280 1100 0 0 {name=p96 lab=VDD}
T {six units of pb, twice the pair current} 300 1030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=PFB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=p97 lab=VDD}
C {devices/lab_pin.sym} 500 1100 0 0 {name=p98 lab=ifl}
C {devices/lab_pin.sym} 540 1130 0 0 {name=p99 lab=vg}
C {devices/lab_pin.sym} 540 1100 0 0 {name=p100 lab=VDD}
T {one unit of the floor} 560 1030 0 0 0.12 0.12 {}
T {enable} 0 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=PEN w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=p101 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p102 lab=EN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=p103 lab=vg}
C {devices/lab_pin.sym} 20 1400 0 0 {name=p104 lab=VDD}
T {holds vg at vdd when en is low} 40 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=PENO w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 0 {name=p105 lab=VDD}
C {devices/lab_pin.sym} 240 1400 0 0 {name=p106 lab=EN}
C {devices/lab_pin.sym} 280 1430 0 0 {name=p107 lab=o}
C {devices/lab_pin.sym} 280 1400 0 0 {name=p108 lab=VDD}
T {holds o at vdd when en is low} 300 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=NEQ w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=p109 lab=d2}
C {devices/lab_pin.sym} 500 1400 0 0 {name=p110 lab=ENB}
C {devices/lab_pin.sym} 540 1430 0 0 {name=p111 lab=d1}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p112 lab=VSS}
T {ties d2 to d1 when en is low} 560 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=PBU w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 0 {name=p113 lab=VDD}
C {devices/lab_pin.sym} 760 1400 0 0 {name=p114 lab=EN}
C {devices/lab_pin.sym} 800 1430 0 0 {name=p115 lab=pb}
C {devices/lab_pin.sym} 800 1400 0 0 {name=p116 lab=VDD}
T {removes the pair bias when en is low} 820 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=NXD w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=p117 lab=nx}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=p118 lab=ENB}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=p119 lab=VSS}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=p120 lab=VSS}
T {removes the vdr amplifier bias when en is low} 1080 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=PINV w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=p121 lab=VDD}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=p122 lab=EN}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=p123 lab=ENB}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=p124 lab=VDD}
T {en inverter} 1340 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=NINV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=p125 lab=ENB}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=p126 lab=EN}
C {devices/lab_pin.sym} 1580 1430 0 0 {name=p127 lab=VSS}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=p128 lab=VSS}
T {en inverter} 1600 1330 0 0 0.12 0.12 {}
T {compensation} 0 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CM model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1670 0 0 {name=p129 lab=o}
C {devices/lab_pin.sym} 0 1730 0 0 {name=p130 lab=d2}
T {0.34 pf, at least 57 deg at every corner, start-up under 350 us} 40 1630 0 0 0.12 0.12 {}
T {vdr divider} 0 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=PDS w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=p131 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p132 lab=ENB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=p133 lab=t12}
C {devices/lab_pin.sym} 20 2000 0 0 {name=p134 lab=VDD}
T {divider switch, 1 um long for low leakage} 40 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2000 0 0 {name=NTD w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 0 {name=p135 lab=t12}
C {devices/lab_pin.sym} 240 2000 0 0 {name=p136 lab=ENB}
C {devices/lab_pin.sym} 280 2030 0 0 {name=p137 lab=VSS}
C {devices/lab_pin.sym} 280 2000 0 0 {name=p138 lab=VSS}
T {empties the divider when en is low} 300 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=PV12 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=p139 lab=t12}
C {devices/lab_pin.sym} 500 2000 0 0 {name=p140 lab=t11}
C {devices/lab_pin.sym} 540 2030 0 0 {name=p141 lab=t11}
C {devices/lab_pin.sym} 540 2000 0 0 {name=p142 lab=t12}
T {twelve equal diodes in their own wells, t5 is 5/12 of vdd} 560 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=PV11 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 0 {name=p143 lab=t11}
C {devices/lab_pin.sym} 760 2000 0 0 {name=p144 lab=t10}
C {devices/lab_pin.sym} 800 2030 0 0 {name=p145 lab=t10}
C {devices/lab_pin.sym} 800 2000 0 0 {name=p146 lab=t11}
T {equal to pv12} 820 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=PV10 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=p147 lab=t10}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=p148 lab=t9}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=p149 lab=t9}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=p150 lab=t10}
T {equal to pv12} 1080 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=PV9 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1970 0 0 {name=p151 lab=t9}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=p152 lab=t8}
C {devices/lab_pin.sym} 1320 2030 0 0 {name=p153 lab=t8}
C {devices/lab_pin.sym} 1320 2000 0 0 {name=p154 lab=t9}
T {equal to pv12} 1340 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2000 0 0 {name=PV8 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1970 0 0 {name=p155 lab=t8}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=p156 lab=t7}
C {devices/lab_pin.sym} 1580 2030 0 0 {name=p157 lab=t7}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=p158 lab=t8}
T {equal to pv12} 1600 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=PV7 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1970 0 0 {name=p159 lab=t7}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=p160 lab=t6}
C {devices/lab_pin.sym} 1840 2030 0 0 {name=p161 lab=t6}
C {devices/lab_pin.sym} 1840 2000 0 0 {name=p162 lab=t7}
T {equal to pv12} 1860 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2000 0 0 {name=PV6 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=p163 lab=t6}
C {devices/lab_pin.sym} 2060 2000 0 0 {name=p164 lab=t5}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=p165 lab=t5}
C {devices/lab_pin.sym} 2100 2000 0 0 {name=p166 lab=t6}
T {equal to pv12} 2120 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2000 0 0 {name=PV5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1970 0 0 {name=p167 lab=t5}
C {devices/lab_pin.sym} 2320 2000 0 0 {name=p168 lab=t4}
C {devices/lab_pin.sym} 2360 2030 0 0 {name=p169 lab=t4}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=p170 lab=t5}
T {equal to pv12} 2380 1930 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=PV4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=p171 lab=t4}
C {devices/lab_pin.sym} -20 2300 0 0 {name=p172 lab=t3}
C {devices/lab_pin.sym} 20 2330 0 0 {name=p173 lab=t3}
C {devices/lab_pin.sym} 20 2300 0 0 {name=p174 lab=t4}
T {equal to pv12} 40 2230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2300 0 0 {name=PV3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2270 0 0 {name=p175 lab=t3}
C {devices/lab_pin.sym} 240 2300 0 0 {name=p176 lab=t2}
C {devices/lab_pin.sym} 280 2330 0 0 {name=p177 lab=t2}
C {devices/lab_pin.sym} 280 2300 0 0 {name=p178 lab=t3}
T {equal to pv12} 300 2230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2300 0 0 {name=PV2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2270 0 0 {name=p179 lab=t2}
C {devices/lab_pin.sym} 500 2300 0 0 {name=p180 lab=t1}
C {devices/lab_pin.sym} 540 2330 0 0 {name=p181 lab=t1}
C {devices/lab_pin.sym} 540 2300 0 0 {name=p182 lab=t2}
T {equal to pv12} 560 2230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2300 0 0 {name=PV1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2270 0 0 {name=p183 lab=t1}
C {devices/lab_pin.sym} 760 2300 0 0 {name=p184 lab=VSS}
C {devices/lab_pin.sym} 800 2330 0 0 {name=p185 lab=VSS}
C {devices/lab_pin.sym} 800 2300 0 0 {name=p186 lab=t1}
T {equal to pv12} 820 2230 0 0 0.12 0.12 {}
T {vdr amplifier} 0 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=PXA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=p187 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=p188 lab=pb}
C {devices/lab_pin.sym} 20 2630 0 0 {name=p189 lab=nx}
C {devices/lab_pin.sym} 20 2600 0 0 {name=p190 lab=VDD}
T {one unit of pb} 40 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2600 0 0 {name=PXB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2570 0 0 {name=p191 lab=VDD}
C {devices/lab_pin.sym} 240 2600 0 0 {name=p192 lab=ifl}
C {devices/lab_pin.sym} 280 2630 0 0 {name=p193 lab=nx}
C {devices/lab_pin.sym} 280 2600 0 0 {name=p194 lab=VDD}
T {one unit of the floor} 300 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2600 0 0 {name=NX w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 0 {name=p195 lab=nx}
C {devices/lab_pin.sym} 500 2600 0 0 {name=p196 lab=nx}
C {devices/lab_pin.sym} 540 2630 0 0 {name=p197 lab=VSS}
C {devices/lab_pin.sym} 540 2600 0 0 {name=p198 lab=VSS}
T {bias diode} 560 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2600 0 0 {name=NT2 w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 0 {name=p199 lab=tail2}
C {devices/lab_pin.sym} 760 2600 0 0 {name=p200 lab=nx}
C {devices/lab_pin.sym} 800 2630 0 0 {name=p201 lab=VSS}
C {devices/lab_pin.sym} 800 2600 0 0 {name=p202 lab=VSS}
T {tail, equal to nx} 820 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=NV1 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2570 0 0 {name=p203 lab=c1v}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=p204 lab=t5}
C {devices/lab_pin.sym} 1060 2630 0 0 {name=p205 lab=tail2}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=p206 lab=VSS}
T {4 um long against barrier lowering} 1080 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=NV2 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2570 0 0 {name=p207 lab=c2v}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=p208 lab=r}
C {devices/lab_pin.sym} 1320 2630 0 0 {name=p209 lab=tail2}
C {devices/lab_pin.sym} 1320 2600 0 0 {name=p210 lab=VSS}
T {equal to nv1} 1340 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=NVC1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 2570 0 0 {name=p211 lab=ml2}
C {devices/lab_pin.sym} 1540 2600 0 0 {name=p212 lab=t6}
C {devices/lab_pin.sym} 1580 2630 0 0 {name=p213 lab=c1v}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=p214 lab=VSS}
T {cascode at t6 holds both input drains at one voltage} 1600 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=NVC2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 2570 0 0 {name=p215 lab=rg}
C {devices/lab_pin.sym} 1800 2600 0 0 {name=p216 lab=t6}
C {devices/lab_pin.sym} 1840 2630 0 0 {name=p217 lab=c2v}
C {devices/lab_pin.sym} 1840 2600 0 0 {name=p218 lab=VSS}
T {equal to nvc1} 1860 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2600 0 0 {name=PV1L w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 2570 0 0 {name=p219 lab=VDD}
C {devices/lab_pin.sym} 2060 2600 0 0 {name=p220 lab=ml2}
C {devices/lab_pin.sym} 2100 2630 0 0 {name=p221 lab=ml2}
C {devices/lab_pin.sym} 2100 2600 0 0 {name=p222 lab=VDD}
T {4 um long load} 2120 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2600 0 0 {name=PV2L w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 2570 0 0 {name=p223 lab=VDD}
C {devices/lab_pin.sym} 2320 2600 0 0 {name=p224 lab=ml2}
C {devices/lab_pin.sym} 2360 2630 0 0 {name=p225 lab=rg}
C {devices/lab_pin.sym} 2360 2600 0 0 {name=p226 lab=VDD}
T {equal to pv1l} 2380 2530 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=NF w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=p227 lab=VDD}
C {devices/lab_pin.sym} -20 2900 0 0 {name=p228 lab=rg}
C {devices/lab_pin.sym} 20 2930 0 0 {name=p229 lab=r}
C {devices/lab_pin.sym} 20 2900 0 0 {name=p230 lab=VSS}
T {narrow and long, so rg stays clear of the input pair} 40 2830 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2900 0 0 {name=NBL w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2870 0 0 {name=p231 lab=r}
C {devices/lab_pin.sym} 240 2900 0 0 {name=p232 lab=nx}
C {devices/lab_pin.sym} 280 2930 0 0 {name=p233 lab=VSS}
C {devices/lab_pin.sym} 280 2900 0 0 {name=p234 lab=VSS}
T {keeps nf conducting at the floor} 300 2830 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2900 0 0 {name=NRG w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2870 0 0 {name=p235 lab=rg}
C {devices/lab_pin.sym} 500 2900 0 0 {name=p236 lab=ENB}
C {devices/lab_pin.sym} 540 2930 0 0 {name=p237 lab=VSS}
C {devices/lab_pin.sym} 540 2900 0 0 {name=p238 lab=VSS}
T {holds nf off when en is low} 560 2830 0 0 0.12 0.12 {}
T {replica cascode} 0 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=PR w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=p239 lab=r}
C {devices/lab_pin.sym} -20 3200 0 0 {name=p240 lab=vcas}
C {devices/lab_pin.sym} 20 3230 0 0 {name=p241 lab=vcas}
C {devices/lab_pin.sym} 20 3200 0 0 {name=p242 lab=VNW}
T {replica cascode, size and current of mc1} 40 3130 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3200 0 0 {name=NR w=75u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3170 0 0 {name=p243 lab=nrd}
C {devices/lab_pin.sym} 240 3200 0 0 {name=p244 lab=nl}
C {devices/lab_pin.sym} 280 3230 0 0 {name=p245 lab=VSS}
C {devices/lab_pin.sym} 280 3200 0 0 {name=p246 lab=VSS}
T {three times nl, the pair current} 300 3130 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=NRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3170 0 0 {name=p247 lab=vcas}
C {devices/lab_pin.sym} 500 3200 0 0 {name=p248 lab=EN}
C {devices/lab_pin.sym} 540 3230 0 0 {name=p249 lab=nrd}
C {devices/lab_pin.sym} 540 3200 0 0 {name=p250 lab=VSS}
T {enable switch} 560 3130 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3200 0 0 {name=NCL w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 3170 0 0 {name=p251 lab=vcas}
C {devices/lab_pin.sym} 760 3200 0 0 {name=p252 lab=ENB}
C {devices/lab_pin.sym} 800 3230 0 0 {name=p253 lab=VSS}
C {devices/lab_pin.sym} 800 3200 0 0 {name=p254 lab=VSS}
T {holds vcas low when en is low} 820 3130 0 0 0.12 0.12 {}
T {estimated wire loads} 0 3490 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 3570 0 0 {name=p255 lab=d1}
C {devices/lab_pin.sym} 0 3630 0 0 {name=p256 lab=VSS}
C {devices/capa.sym} 200 3600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 3570 0 0 {name=p257 lab=d2}
C {devices/lab_pin.sym} 200 3630 0 0 {name=p258 lab=VSS}
C {devices/capa.sym} 400 3600 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 3570 0 0 {name=p259 lab=vg}
C {devices/lab_pin.sym} 400 3630 0 0 {name=p260 lab=VSS}
C {devices/capa.sym} 600 3600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 3570 0 0 {name=p261 lab=vcas}
C {devices/lab_pin.sym} 600 3630 0 0 {name=p262 lab=VSS}
C {devices/capa.sym} 800 3600 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 3570 0 0 {name=p263 lab=ifl}
C {devices/lab_pin.sym} 800 3630 0 0 {name=p264 lab=VSS}
C {devices/capa.sym} 1000 3600 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 3570 0 0 {name=p265 lab=r}
C {devices/lab_pin.sym} 1000 3630 0 0 {name=p266 lab=VSS}
C {devices/capa.sym} 1200 3600 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=p267 lab=pb}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=p268 lab=VSS}
C {devices/capa.sym} 1400 3600 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 3570 0 0 {name=p269 lab=tail}
C {devices/lab_pin.sym} 1400 3630 0 0 {name=p270 lab=VSS}
C {devices/capa.sym} 1600 3600 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 3570 0 0 {name=p271 lab=x1}
C {devices/lab_pin.sym} 1600 3630 0 0 {name=p272 lab=VSS}
C {devices/capa.sym} 1800 3600 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 3570 0 0 {name=p273 lab=x2}
C {devices/lab_pin.sym} 1800 3630 0 0 {name=p274 lab=VSS}
C {devices/capa.sym} 2000 3600 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 3570 0 0 {name=p275 lab=pc}
C {devices/lab_pin.sym} 2000 3630 0 0 {name=p276 lab=VSS}
C {devices/capa.sym} 2200 3600 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 3570 0 0 {name=p277 lab=rg}
C {devices/lab_pin.sym} 2200 3630 0 0 {name=p278 lab=VSS}
C {devices/capa.sym} 2400 3600 0 0 {name=CW13 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 3570 0 0 {name=p279 lab=nx}
C {devices/lab_pin.sym} 2400 3630 0 0 {name=p280 lab=VSS}
C {devices/capa.sym} 2600 3600 0 0 {name=CW14 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 3570 0 0 {name=p281 lab=o}
C {devices/lab_pin.sym} 2600 3630 0 0 {name=p282 lab=VSS}
C {devices/capa.sym} 2800 3600 0 0 {name=CW15 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 3570 0 0 {name=p283 lab=nl}
C {devices/lab_pin.sym} 2800 3630 0 0 {name=p284 lab=VSS}
C {devices/capa.sym} 3000 3600 0 0 {name=CW16 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 3570 0 0 {name=p285 lab=vd3}
C {devices/lab_pin.sym} 3000 3630 0 0 {name=p286 lab=VSS}
