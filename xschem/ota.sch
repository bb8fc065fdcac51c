v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -900 -310 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -900 -280 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -900 -250 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -900 -220 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -900 -190 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -900 -160 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -900 -130 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} -900 -100 0 0 {name=p11 lab=P2}
C {devices/ipin.sym} -900 -70 0 0 {name=p12 lab=P2B}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit finger of tail and sinks, 10 ua} -40 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {tail: 20 unit fingers, 200 ua} 160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=x1p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {input: long l for gain, tail headroom} 360 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=x1n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {input: matched to M2} 560 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {sink, fixed part: 24 units of 4u} 760 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {sink, fixed part: matched to M4} 960 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M26 l=1u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l125 lab=OUTP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l126 lab=vctl}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l128 lab=VSS}
T {sink, cmfb part: 11 units, +-30% authority} 1160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M27 l=1u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l129 lab=OUTN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l130 lab=vctl}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l132 lab=VSS}
T {sink, cmfb part: matched to M26} 1360 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l25 lab=x1p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=cm1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 lab=VDD}
T {load: 100 ua, sets stage-2 mirror} -40 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l29 lab=x1n}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l30 lab=cm1}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l32 lab=VDD}
T {load: matched to M6} 160 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M8 l=0.5u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l34 lab=x1p}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l36 lab=VDD}
T {second stage: 3.5x load, 350 ua} 360 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M9 l=0.5u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l38 lab=x1n}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l40 lab=VDD}
T {second stage: matched to M8} 560 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=780e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l41 lab=x1p}
C {devices/lab_pin.sym} 0 430 0 0 {name=l42 lab=cm1}
T {cm sense: 400 k, well above ro} -40 460 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5e-6 l=780e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l43 lab=x1n}
C {devices/lab_pin.sym} 200 430 0 0 {name=l44 lab=cm1}
T {cm sense: matched to R1} 160 460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l133 lab=x1p}
C {devices/lab_pin.sym} 0 630 0 0 {name=l134 lab=cm1}
T {cm bypass of R1: no cm peaking at 5 mhz} -40 660 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l135 lab=x1n}
C {devices/lab_pin.sym} 200 630 0 0 {name=l136 lab=cm1}
T {cm bypass of R2: matched to C7} 160 660 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R3 w=2e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l45 lab=x1p}
C {devices/lab_pin.sym} 400 430 0 0 {name=l46 lab=zp}
T {nulling: about 1/gm2} 360 460 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R4 w=2e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l47 lab=x1n}
C {devices/lab_pin.sym} 600 430 0 0 {name=l48 lab=zn}
T {nulling: about 1/gm2} 560 460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l49 lab=zp}
C {devices/lab_pin.sym} 800 430 0 0 {name=l50 lab=OUTP}
T {miller: 1 pf for beta x gbw 100 mhz} 760 460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l51 lab=zn}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l52 lab=OUTN}
T {miller: matched to C1} 960 460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l53 lab=vctl}
C {devices/lab_pin.sym} 0 830 0 0 {name=l54 lab=OUTP}
T {cmfb sense: 200 ff} -40 860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l55 lab=vctl}
C {devices/lab_pin.sym} 200 830 0 0 {name=l56 lab=OUTN}
T {cmfb sense: 200 ff} 160 860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l57 lab=brp}
C {devices/lab_pin.sym} 400 830 0 0 {name=l58 lab=arp}
T {cmfb refresh: half of sense} 360 860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l59 lab=brn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l60 lab=arn}
T {cmfb refresh: half of sense} 560 860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=arp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=P1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=VSS}
T {refresh switch: small caps} -40 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l65 lab=arp}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l66 lab=P1B}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l68 lab=VDD}
T {refresh switch: small caps} 160 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 lab=brp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 lab=P1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 lab=IB}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 lab=VSS}
T {refresh switch: small caps} 360 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l73 lab=brp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l74 lab=P1B}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l75 lab=IB}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l76 lab=VDD}
T {refresh switch: small caps} 560 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l77 lab=arp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l78 lab=P2}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l80 lab=VSS}
T {refresh switch: small caps} 760 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l81 lab=arp}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l82 lab=P2B}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l84 lab=VDD}
T {refresh switch: small caps} 960 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l85 lab=brp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 lab=P2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l87 lab=vctl}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l88 lab=VSS}
T {refresh switch: small caps} 1160 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l89 lab=brp}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l90 lab=P2B}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l91 lab=vctl}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l92 lab=VDD}
T {refresh switch: small caps} 1360 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l93 lab=arn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l94 lab=P1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l96 lab=VSS}
T {refresh switch: small caps} -40 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l97 lab=arn}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l98 lab=P1B}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l99 lab=VCM}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l100 lab=VDD}
T {refresh switch: small caps} 160 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l101 lab=brn}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l102 lab=P1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l103 lab=IB}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l104 lab=VSS}
T {refresh switch: small caps} 360 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l105 lab=brn}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l106 lab=P1B}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l107 lab=IB}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l108 lab=VDD}
T {refresh switch: small caps} 560 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l109 lab=arn}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l110 lab=P2}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l111 lab=OUTN}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l112 lab=VSS}
T {refresh switch: small caps} 760 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l113 lab=arn}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l114 lab=P2B}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l116 lab=VDD}
T {refresh switch: small caps} 960 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l117 lab=brn}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l118 lab=P2}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l119 lab=vctl}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l120 lab=VSS}
T {refresh switch: small caps} 1160 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l121 lab=brn}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l122 lab=P2B}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l123 lab=vctl}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l124 lab=VDD}
T {refresh switch: small caps} 1360 1560 0 0 0.2 0.2 {}
