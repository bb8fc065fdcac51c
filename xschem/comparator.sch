v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=REFP}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=REFN}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} -300 -600 0 0 {name=p8 lab=OUT}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=VBN}
T {differential-difference preamp} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=ML1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=AN}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=AN}
T {diode load: cm 0.4 v at ss_cold, vsg for the latch} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MX1 l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l5 lab=AP}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l8 lab=AN}
T {cross pair: 0.8 of diode, gain about 4} 240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MX2 l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 lab=AN}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l12 lab=AP}
T {cross pair: 0.8 of diode, gain about 4} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=ML2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l13 lab=AP}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l16 lab=AP}
T {diode load: cm 0.4 v at ss_cold, vsg for the latch} 640 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l18 lab=AN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l20 lab=tail_p}
T {signal: offset 2 mv a device, 39 ff on ff_sum} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l21 lab=INN}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l22 lab=AP}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l24 lab=tail_n}
T {signal: offset 2 mv a device, 39 ff on ff_sum} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l25 lab=REFP}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l26 lab=AP}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l28 lab=tail_p}
T {tap: equal to signal device, else the threshold scales} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 lab=REFN}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l30 lab=AN}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l32 lab=tail_n}
T {tap: equal to signal device, else the threshold scales} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MT1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l34 lab=tail_p}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l36 lab=VSS}
T {tail: 25 ua, 2.5 x vbn unit} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MT2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l38 lab=tail_n}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l40 lab=VSS}
T {tail: 25 ua, 2.5 x vbn unit} 540 -310 0 0 0.2 0.2 {}
T {strongarm latch, pmos input for the low preamp cm} 1000 -800 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 -750 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1060 -750 0 0 {name=l93 lab=CLK}
C {devices/lab_pin.sym} 1140 -750 0 1 {name=l94 lab=clkb}
T {local clock: sharp tail edge, one load on lat} 1060 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -650 0 0 {name=MS0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l81 lab=clkb}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l84 lab=sa_tail}
T {clocked tail: 1 ns decision at ss_hot} 1340 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MI1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l73 lab=AN}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l74 lab=sa_tail}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l76 lab=fp}
T {input pair: wide for speed, offset / preamp gain} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MI2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l77 lab=AP}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l78 lab=sa_tail}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l80 lab=fn}
T {input pair: wide for speed, offset / preamp gain} 1440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l45 lab=sn}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l46 lab=fp}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l48 lab=sp}
T {regeneration: 2x the first cut, 70 ps time constant at ss_hot} 1240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l49 lab=sp}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l50 lab=fn}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l52 lab=sn}
T {regeneration: 2x the first cut, 70 ps time constant at ss_hot} 1440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l58 lab=sp}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l60 lab=VSS}
T {regeneration} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l61 lab=sp}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l62 lab=sn}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l64 lab=VSS}
T {regeneration} 1440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l41 lab=clkb}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l42 lab=sp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l44 lab=VSS}
T {reset} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l53 lab=clkb}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l54 lab=sn}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l56 lab=VSS}
T {reset} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l65 lab=clkb}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l66 lab=fp}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l68 lab=VSS}
T {reset} 1040 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l70 lab=fn}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l72 lab=VSS}
T {reset} 1640 -410 0 0 0.2 0.2 {}
T {buffers, set-reset latch and driver} 1800 -700 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1840 -600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l95 lab=sn}
C {devices/lab_pin.sym} 1880 -600 0 1 {name=l96 lab=snb}
T {buffer: sags 71 mv at most while sn and sp rise together} 1800 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1840 -450 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1800 -450 0 0 {name=l97 lab=sp}
C {devices/lab_pin.sym} 1880 -450 0 1 {name=l98 lab=spb}
T {equal to the sn buffer, so the regeneration nodes see one load} 1800 -510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 -600 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2040 -620 0 0 {name=l85 lab=snb}
C {devices/lab_pin.sym} 2040 -580 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 2160 -600 0 1 {name=l87 lab=q}
T {holds the decision through reset, apart from the regeneration nodes} 2060 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 -450 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2040 -470 0 0 {name=l88 lab=spb}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 2160 -450 0 1 {name=l90 lab=qb}
T {same pin as x1 keeps snb and spb balanced} 2060 -510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 -300 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 2140 -300 0 1 {name=l92 lab=OUT}
T {drives dac logic and pin buffer} 2060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -600 0 0 {name=Cq model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -630 0 0 {name=l111 lab=q}
C {devices/lab_pin.sym} 2300 -570 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 -600 0 0 {name=Cqb model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l113 lab=qb}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l114 lab=VDD}
T {power-on preset: q held low and qb carried up with vdd, so the hold latch never ramps up balanced while the strongarm evaluates with clk low} 2260 -680 0 0 0.2 0.2 {}
