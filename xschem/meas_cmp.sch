v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the input pair sits in its own well at tail, so its vsg and its gate current into vin stay small} -300 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -240 -320 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -300 -300 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} -300 -280 0 0 {name=p8 lab=DIS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode for 10 ua} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {1:1 to the pmos diode} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
T {pmos diode, matches the tail} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=VDD}
T {tail 10 ua: 0.15 v vsd at ss_cold} 440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l19 lab=OA}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l20 lab=TAIL}
T {input: small gate area, about 10 pa gate current} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 lab=VREF}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l23 lab=OB}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l24 lab=TAIL}
T {input: matches the vin side} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l25 lab=OA}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 lab=OA}
C {devices/lab_pin.sym} 620 130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l28 lab=VSS}
T {diode load} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MN3 l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l29 lab=OA}
C {devices/lab_pin.sym} 730 200 0 0 {name=l30 lab=OB}
C {devices/lab_pin.sym} 770 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 770 200 0 1 {name=l32 lab=VSS}
T {cross load: 0.7 of the diode, gain about 3x} 790 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l33 lab=OB}
C {devices/lab_pin.sym} 880 100 0 0 {name=l34 lab=OB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l36 lab=VSS}
T {diode load} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MN5 l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l37 lab=OB}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l38 lab=OA}
C {devices/lab_pin.sym} 1070 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l40 lab=VSS}
T {cross load: 0.7 of the diode, gain about 3x} 1090 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 -300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l42 lab=CK}
T {latch clock: evaluates while clk is low} 1360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l47 lab=ST}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 lab=CK}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l50 lab=VSS}
T {latch tail: decision within 1 ns} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN7 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l51 lab=DA}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l52 lab=OB}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l53 lab=ST}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l54 lab=VSS}
T {latch input: offset over preamp gain} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MN8 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l55 lab=DB}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l56 lab=OA}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l57 lab=ST}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l58 lab=VSS}
T {latch input: offset over preamp gain} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l59 lab=QA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l60 lab=QB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l61 lab=DA}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l62 lab=VSS}
T {regeneration} 1440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l63 lab=QB}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l64 lab=QA}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l65 lab=DB}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l66 lab=VSS}
T {regeneration} 1740 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l68 lab=QB}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l69 lab=QA}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l70 lab=VDD}
T {regeneration} 1440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l72 lab=QA}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l73 lab=QB}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l74 lab=VDD}
T {regeneration} 1740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l76 lab=CK}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l77 lab=QA}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l78 lab=VDD}
T {reset} 2040 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l80 lab=CK}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l81 lab=QB}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l82 lab=VDD}
T {reset} 2240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l84 lab=CK}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l85 lab=DA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l86 lab=VDD}
T {reset} 2040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l88 lab=CK}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l89 lab=DB}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l90 lab=VDD}
T {reset} 2240 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2500 -100 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 2440 -120 0 0 {name=l91 lab=QA}
C {devices/lab_pin.sym} 2440 -80 0 0 {name=l92 lab=QN}
C {devices/lab_pin.sym} 2560 -100 0 1 {name=l93 lab=Q}
T {hold latch, set by qa} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 2500 100 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 2440 60 0 0 {name=l99 lab=DIS}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 2440 140 0 0 {name=l95 lab=Q}
C {devices/lab_pin.sym} 2560 100 0 1 {name=l96 lab=QN}
T {hold latch, reset by qb; while dis is high q follows qa alone, so the latch never powers up balanced} 2440 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2700 -100 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 2740 -100 0 1 {name=l98 lab=OUT}
T {output drive} 2660 -70 0 0 0.2 0.2 {}
