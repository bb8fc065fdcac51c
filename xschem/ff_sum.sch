v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=XP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=XN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=V1P}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=V1N}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=V2P}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=V2N}
C {devices/opin.sym} -300 -600 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -300 -560 0 0 {name=p10 lab=OUTN}
C {devices/ipin.sym} -400 -280 0 0 {name=p11 lab=VCM}
C {devices/ipin.sym} -400 -240 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -400 -200 0 0 {name=p13 lab=P1B}
C {devices/ipin.sym} -400 -160 0 0 {name=p14 lab=P2}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=P2B}
T {positive side} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CXP model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=bxp}
T {x: 100 ff unit} 20 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=CV1AP model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l4 lab=bv1p}
T {v1: first of two units} 220 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CV1BP model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l6 lab=bv1p}
T {v1: second unit} 420 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CV2P model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l8 lab=bv2p}
T {v2: 100 ff unit} 620 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MXNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 lab=P1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l10 lab=XP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l12 lab=bxp}
T {sample: mid-rail at ss_cold, settles in phase 1} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MXPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 lab=P1B}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l14 lab=XP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l16 lab=bxp}
T {sample: upper half of range} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MV1NP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 lab=P1}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l18 lab=V1P}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l20 lab=bv1p}
T {sample} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MV1PP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l21 lab=P1B}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l22 lab=V1P}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l24 lab=bv1p}
T {sample} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MV2NP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l25 lab=P1}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l26 lab=V2P}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l28 lab=bv2p}
T {sample} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MV2PP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l29 lab=P1B}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l30 lab=V2P}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l32 lab=bv2p}
T {sample} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MRXNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l33 lab=P2}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l34 lab=bxp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l36 lab=VCM}
T {reset: 200 ff at mid-rail, ss_cold} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MRXPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l37 lab=P2B}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l38 lab=bxp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l40 lab=VCM}
T {reset} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MRV1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l41 lab=P2}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l42 lab=bv1p}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l44 lab=VCM}
T {reset} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MRV1PP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l45 lab=P2B}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l46 lab=bv1p}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l48 lab=VCM}
T {reset} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MRV2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l49 lab=P2}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l50 lab=bv2p}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l52 lab=VCM}
T {reset} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MRV2PP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l53 lab=P2B}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l54 lab=bv2p}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l56 lab=VCM}
T {reset} 440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MROUTNP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l57 lab=P2}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l58 lab=OUTP}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l60 lab=VCM}
T {top reset: 400 ff plus seven comparator inputs} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MROUTPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l61 lab=P2B}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l62 lab=OUTP}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l64 lab=VCM}
T {top reset} 640 -100 0 0 0.2 0.2 {}
T {negative side} 1000 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CXN model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l66 lab=bxn}
T {x: 100 ff unit} 1020 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CV1AN model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l67 lab=OUTN}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l68 lab=bv1n}
T {v1: first of two units} 1220 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=CV1BN model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l70 lab=bv1n}
T {v1: second unit} 1420 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=CV2N model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l72 lab=bv2n}
T {v2: 100 ff unit} 1620 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MXNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l73 lab=P1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l74 lab=XN}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l76 lab=bxn}
T {sample: mid-rail at ss_cold, settles in phase 1} 1040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MXPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l77 lab=P1B}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l78 lab=XN}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l80 lab=bxn}
T {sample: upper half of range} 1040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MV1NN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l81 lab=P1}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l82 lab=V1N}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l84 lab=bv1n}
T {sample} 1240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MV1PN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l85 lab=P1B}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l86 lab=V1N}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l88 lab=bv1n}
T {sample} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MV2NN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l89 lab=P1}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l90 lab=V2N}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l92 lab=bv2n}
T {sample} 1440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MV2PN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l93 lab=P1B}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l94 lab=V2N}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l96 lab=bv2n}
T {sample} 1440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MRXNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l97 lab=P2}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l98 lab=bxn}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l100 lab=VCM}
T {reset: 200 ff at mid-rail, ss_cold} 1040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=MRXPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l101 lab=P2B}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l102 lab=bxn}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l104 lab=VCM}
T {reset} 1040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MRV1NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l105 lab=P2}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l106 lab=bv1n}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l108 lab=VCM}
T {reset} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MRV1PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l109 lab=P2B}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l110 lab=bv1n}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l112 lab=VCM}
T {reset} 1240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MRV2NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l113 lab=P2}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l114 lab=bv2n}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l116 lab=VCM}
T {reset} 1440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -50 0 0 {name=MRV2PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l117 lab=P2B}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l118 lab=bv2n}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l120 lab=VCM}
T {reset} 1440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=MROUTNN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l121 lab=P2}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l122 lab=OUTN}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l124 lab=VCM}
T {top reset: 400 ff plus seven comparator inputs} 1640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -50 0 0 {name=MROUTPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l125 lab=P2B}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l128 lab=VCM}
T {top reset} 1640 -100 0 0 0.2 0.2 {}
