v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The cascode gate comes from its own diode mb, 1/50 of the cascode's w/l, so each mirror device keeps n ut ln 50 (0.11 v at ss_cold) of drain-source voltage and the output stays saturated to about 0.2 v below VDD.} -300 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 700 140 0 0 {name=p4 lab=OUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
T {mirror: weak inversion, 40 um2 for matching} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=PC}
T {cascode: 10x the mirror w/l, own well} 40 110 0 0 0.2 0.2 {}
N 20 -70 20 0 {lab=X1}
N 20 0 20 70 {lab=X1}
N 20 100 60 100 {lab=X1}
N 60 100 60 0 {lab=X1}
N 60 0 20 0 {lab=X1}
C {devices/lab_pin.sym} 60 0 0 1 {name=lx1 lab=X1}
N -20 -100 -100 -100 {lab=IREF}
N -100 -100 -100 180 {lab=IREF}
N -100 180 20 180 {lab=IREF}
N 20 130 20 180 {lab=IREF}
N -200 180 -100 180 {lab=IREF}
C {devices/lab_pin.sym} -200 180 0 0 {name=l4 lab=IREF}
N -100 -100 -100 -180 {lab=IREF}
N -100 -180 260 -180 {lab=IREF}
N 260 -180 260 -100 {lab=IREF}
N 260 -100 280 -100 {lab=IREF}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l6 lab=VDD}
T {mirror: 1:1 with mp1} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l7 lab=PC}
T {cascode: as mp3, 1 um of drain on vmeas} 340 110 0 0 0.2 0.2 {}
N 320 -70 320 0 {lab=X2}
N 320 0 320 70 {lab=X2}
N 320 100 360 100 {lab=X2}
N 360 100 360 0 {lab=X2}
N 360 0 320 0 {lab=X2}
C {devices/lab_pin.sym} 360 0 0 1 {name=lx2 lab=X2}
N 320 130 320 140 {lab=OUT}
N 320 140 700 140 {lab=OUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP5 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=IREF}
T {copy of iref for the cascode bias} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l12 lab=VSS}
T {diode: weak inversion} 640 320 0 0 0.2 0.2 {}
N 620 -70 620 240 {lab=VN}
N 620 240 620 270 {lab=VN}
N 580 300 580 240 {lab=VN}
N 580 240 620 240 {lab=VN}
N 580 300 540 300 {lab=VN}
N 540 300 540 380 {lab=VN}
N 540 380 920 380 {lab=VN}
C {devices/lab_pin.sym} 540 380 0 0 {name=lvn lab=VN}
N 920 380 920 300 {lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 1 {name=MN2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 330 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l14 lab=VSS}
T {sink for the cascode bias} 900 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 1 {name=MB l=20u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l16 lab=VDD}
T {cascode bias diode: 1/50 of the cascode w/l} 900 -140 0 0 0.2 0.2 {}
N 880 -70 880 0 {lab=PC}
N 880 0 880 270 {lab=PC}
N 920 -100 960 -100 {lab=PC}
N 960 -100 960 0 {lab=PC}
N 960 0 880 0 {lab=PC}
C {devices/lab_pin.sym} 960 0 0 1 {name=l17 lab=PC}
