v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=VMEAS}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=DIS}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=TG_P0}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=TG_P1}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=TG_P2}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=TG_P3}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=TG_P4}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=TG_P5}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=TG_P6}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=TG_PS}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=TG_N0}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=TG_N1}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=TG_N2}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=TG_N3}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=TG_N4}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=TG_N5}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=TG_N6}
C {devices/ipin.sym} -600 -40 0 0 {name=p19 lab=TG_NS}
C {devices/iopin.sym} -600 -20 0 0 {name=p20 lab=TOP_P0}
C {devices/iopin.sym} -600 0 0 0 {name=p21 lab=TOP_P1}
C {devices/iopin.sym} -600 20 0 0 {name=p22 lab=TOP_P2}
C {devices/iopin.sym} -600 40 0 0 {name=p23 lab=TOP_P3}
C {devices/iopin.sym} -600 60 0 0 {name=p24 lab=TOP_P4}
C {devices/iopin.sym} -600 80 0 0 {name=p25 lab=TOP_P5}
C {devices/iopin.sym} -600 100 0 0 {name=p26 lab=TOP_P6}
C {devices/iopin.sym} -600 120 0 0 {name=p27 lab=TOP_PS}
C {devices/iopin.sym} -600 140 0 0 {name=p28 lab=TOP_N0}
C {devices/iopin.sym} -600 160 0 0 {name=p29 lab=TOP_N1}
C {devices/iopin.sym} -600 180 0 0 {name=p30 lab=TOP_N2}
C {devices/iopin.sym} -600 200 0 0 {name=p31 lab=TOP_N3}
C {devices/iopin.sym} -600 220 0 0 {name=p32 lab=TOP_N4}
C {devices/iopin.sym} -600 240 0 0 {name=p33 lab=TOP_N5}
C {devices/iopin.sym} -600 260 0 0 {name=p34 lab=TOP_N6}
C {devices/iopin.sym} -600 280 0 0 {name=p35 lab=TOP_NS}
C {devices/iopin.sym} -600 300 0 0 {name=p36 lab=BOT_P0}
C {devices/iopin.sym} -600 320 0 0 {name=p37 lab=BOT_P1}
C {devices/iopin.sym} -600 340 0 0 {name=p38 lab=BOT_P2}
C {devices/iopin.sym} -600 360 0 0 {name=p39 lab=BOT_P3}
C {devices/iopin.sym} -600 380 0 0 {name=p40 lab=BOT_P4}
C {devices/iopin.sym} -600 400 0 0 {name=p41 lab=BOT_P5}
C {devices/iopin.sym} -600 420 0 0 {name=p42 lab=BOT_P6}
C {devices/iopin.sym} -600 440 0 0 {name=p43 lab=BOT_PS}
C {devices/iopin.sym} -600 460 0 0 {name=p44 lab=BOT_N0}
C {devices/iopin.sym} -600 480 0 0 {name=p45 lab=BOT_N1}
C {devices/iopin.sym} -600 500 0 0 {name=p46 lab=BOT_N2}
C {devices/iopin.sym} -600 520 0 0 {name=p47 lab=BOT_N3}
C {devices/iopin.sym} -600 540 0 0 {name=p48 lab=BOT_N4}
C {devices/iopin.sym} -600 560 0 0 {name=p49 lab=BOT_N5}
C {devices/iopin.sym} -600 580 0 0 {name=p50 lab=BOT_N6}
C {devices/iopin.sym} -600 600 0 0 {name=p51 lab=BOT_NS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MDIS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=VMEAS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=DIS}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
T {discharge: hv with l 1 um, sub-pa off} -160 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTP0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=TOP_P0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=TG_P0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=VMEAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CP0 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l14 lab=TOP_P0}
C {devices/lab_pin.sym} 0 230 0 1 {name=l15 lab=BOT_P0}
T {unit: 230 ff} 20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MTP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l20 lab=TOP_P1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=TG_P1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l22 lab=VMEAS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l23 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CP1 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l24 lab=TOP_P1}
C {devices/lab_pin.sym} 200 230 0 1 {name=l25 lab=BOT_P1}
T {unit: 230 ff} 220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MTP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l30 lab=TOP_P2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=TG_P2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l32 lab=VMEAS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l33 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CP2 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l34 lab=TOP_P2}
C {devices/lab_pin.sym} 400 230 0 1 {name=l35 lab=BOT_P2}
T {unit: 230 ff} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l40 lab=TOP_P3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=TG_P3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l42 lab=VMEAS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l43 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CP3 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l44 lab=TOP_P3}
C {devices/lab_pin.sym} 600 230 0 1 {name=l45 lab=BOT_P3}
T {unit: 230 ff} 620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MTP4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l50 lab=TOP_P4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l51 lab=TG_P4}
C {devices/lab_pin.sym} 820 30 0 1 {name=l52 lab=VMEAS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l53 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CP4 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l54 lab=TOP_P4}
C {devices/lab_pin.sym} 800 230 0 1 {name=l55 lab=BOT_P4}
T {unit: 230 ff} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MTP5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l60 lab=TOP_P5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l61 lab=TG_P5}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l62 lab=VMEAS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l63 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CP5 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l64 lab=TOP_P5}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l65 lab=BOT_P5}
T {unit: 230 ff} 1020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MTP6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l70 lab=TOP_P6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l71 lab=TG_P6}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l72 lab=VMEAS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l73 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CP6 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l74 lab=TOP_P6}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l75 lab=BOT_P6}
T {unit: 230 ff} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MTPS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l80 lab=TOP_PS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l81 lab=TG_PS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l82 lab=VMEAS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l83 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 1440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CPS model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l84 lab=TOP_PS}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l85 lab=BOT_PS}
T {spare unit: 230 ff} 1420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MTN0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l90 lab=TOP_N0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l91 lab=TG_N0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l92 lab=VMEAS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l93 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 1640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CN0 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l94 lab=TOP_N0}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l95 lab=BOT_N0}
T {unit: 230 ff} 1620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MTN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l100 lab=TOP_N1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l101 lab=TG_N1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l102 lab=VMEAS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l103 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 1840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CN1 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l104 lab=TOP_N1}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l105 lab=BOT_N1}
T {unit: 230 ff} 1820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MTN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l110 lab=TOP_N2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l111 lab=TG_N2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l112 lab=VMEAS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l113 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 2040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CN2 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l114 lab=TOP_N2}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l115 lab=BOT_N2}
T {unit: 230 ff} 2020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MTN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l120 lab=TOP_N3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l121 lab=TG_N3}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l122 lab=VMEAS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l123 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 2240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=CN3 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l124 lab=TOP_N3}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l125 lab=BOT_N3}
T {unit: 230 ff} 2220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MTN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l130 lab=TOP_N4}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l131 lab=TG_N4}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l132 lab=VMEAS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l133 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 2440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=CN4 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l134 lab=TOP_N4}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l135 lab=BOT_N4}
T {unit: 230 ff} 2420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MTN5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l140 lab=TOP_N5}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l141 lab=TG_N5}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l142 lab=VMEAS}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l143 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 2640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 200 0 0 {name=CN5 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l144 lab=TOP_N5}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l145 lab=BOT_N5}
T {unit: 230 ff} 2620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MTN6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l150 lab=TOP_N6}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l151 lab=TG_N6}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l152 lab=VMEAS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l153 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 2840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=CN6 model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l154 lab=TOP_N6}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l155 lab=BOT_N6}
T {unit: 230 ff} 2820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MTNS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l160 lab=TOP_NS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l161 lab=TG_NS}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l162 lab=VMEAS}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l163 lab=VSS}
T {test switch: l 1 um, 0.4 pa off at ff_hot} 3040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=CNS model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l164 lab=TOP_NS}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l165 lab=BOT_NS}
T {spare unit: 230 ff} 3020 200 0 0 0.2 0.2 {}
