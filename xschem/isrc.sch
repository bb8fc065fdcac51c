v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode gates share the mirror gate. the wide cascodes sit about 100 mv lower in vgs, which is the mirror's vds} -200 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -240 -160 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=X1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {mirror: weak inversion, 40 um2 for matching} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=X1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=X1}
T {cascode: 40x the mirror w/l, own well} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=X2}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {mirror: weak inversion, 40 um2 for matching} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=X2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=X2}
T {cascode: 40x the mirror w/l, own well} 340 110 0 0 0.2 0.2 {}
