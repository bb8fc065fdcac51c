v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -150 0 0 {name=p3 lab=VMEAS}
C {devices/ipin.sym} -300 100 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 950 -150 0 0 {name=p5 lab=GUARD}
C {devices/opin.sym} 950 -30 0 0 {name=p6 lab=LIFT}
T {The guard line must reach VSS with the plate, so the output stage is an NMOS sink whose gate can rise above the tail. The input wells sit at VDD, which lifts the tail enough for that at 0 V.} -300 -560 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l2 lab=VDD}
T {pmos diode: 2.5 ua from mn0} -330 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 100 0 1 {name=l4 lab=VSS}
T {quarter of the bias diode} -330 160 0 0 0.2 0.2 {}
N -180 -270 -180 -240 {lab=PB}
N -180 -240 -180 70 {lab=PB}
N -220 -300 -220 -240 {lab=PB}
N -220 -240 -180 -240 {lab=PB}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l5 lab=PB}
N -300 100 -220 100 {lab=VBN}

C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=PB}
T {tail: 0.6 ua, weak inversion} 280 -330 0 0 0.2 0.2 {}
N 260 -270 260 -220 {lab=TAIL}
N 160 -220 260 -220 {lab=TAIL}
N 260 -220 300 -220 {lab=TAIL}
N 160 -220 160 -180 {lab=TAIL}
N 300 -220 300 -180 {lab=TAIL}

C {sg13g2_pr/sg13_lv_pmos.sym} 140 -150 0 0 {name=MP3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -150 0 1 {name=l9 lab=VDD}
T {input: 0.3 um2 of gate on vmeas} 0 -200 0 0 0.2 0.2 {}
N -100 -150 120 -150 {lab=VMEAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -150 0 1 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l10 lab=VDD}
T {feedback input: matches mp3} 340 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 160 100 0 1 {name=l12 lab=VSS}
T {mirror load: long for gain} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 1 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 300 100 0 0 {name=l14 lab=VSS}
T {mirror diode: matches mn2} 300 180 0 0 0.2 0.2 {}
N 160 -120 160 0 {lab=A2}
N 160 0 160 70 {lab=A2}
N 300 -120 300 40 {lab=A1}
N 300 40 300 70 {lab=A1}
N 340 100 340 40 {lab=A1}
N 340 40 300 40 {lab=A1}
N 120 100 120 160 {lab=A1}
N 120 160 340 160 {lab=A1}
N 340 160 340 100 {lab=A1}

C {sg13g2_pr/cap_cmim.sym} 440 -30 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {miller: 0.4 pf, 60 degrees} 460 -50 0 0 0.2 0.2 {}
N 160 0 440 0 {lab=A2}
N 440 0 520 0 {lab=A2}
N 520 0 520 100 {lab=A2}
N 520 100 560 100 {lab=A2}
N 440 -60 440 -100 {lab=GUARD}
N 440 -100 600 -100 {lab=GUARD}

C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MP4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l17 lab=PB}
T {pull-up: 0.3 ua, the leakage sinks into the line} 620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MN3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 600 100 0 1 {name=l19 lab=VSS}
T {sink: 5 mv above vss at 0 v, ff_hot} 620 130 0 0 0.2 0.2 {}
N 600 -270 600 -150 {lab=GUARD}
N 600 -150 600 -100 {lab=GUARD}
N 600 -100 600 70 {lab=GUARD}
N 340 -150 600 -150 {lab=GUARD}
N 600 -150 700 -150 {lab=GUARD}
N 700 -150 950 -150 {lab=GUARD}

C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MP5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l22 lab=PB}
T {lift current: 0.6 ua} 820 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 100 0 0 {name=MP6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 800 100 0 1 {name=l24 lab=LIFT}
T {lift: vsg 0.32 v at ff_hot, own well} 820 130 0 0 0.2 0.2 {}
N 800 -270 800 -30 {lab=LIFT}
N 800 -30 800 70 {lab=LIFT}
N 800 -30 950 -30 {lab=LIFT}
N 700 -150 700 100 {lab=GUARD}
N 700 100 760 100 {lab=GUARD}
