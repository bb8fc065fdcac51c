v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -900 -340 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -900 -310 0 0 {name=p4 lab=IB_OTA1}
C {devices/iopin.sym} -900 -280 0 0 {name=p5 lab=IB_OTA2}
C {devices/iopin.sym} -900 -250 0 0 {name=p6 lab=IB_MEAS}
C {devices/iopin.sym} -900 -220 0 0 {name=p7 lab=VBN_CMP}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode: same unit as comparators} -40 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {1:1 into the pmos diode} 160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VBN_CMP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VBN_CMP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {comparator reference diode, 2u/1u} 360 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l13 lab=pgate}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l16 lab=VDD}
T {pmos diode: vsg about 0.6 v at ss_cold} -40 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l17 lab=IB_OTA1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l20 lab=VDD}
T {10 ua to int1 ota, long l for psrr} 160 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l21 lab=IB_OTA2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 lab=VDD}
T {10 ua to int2 ota} 360 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l25 lab=IB_MEAS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
T {10 ua to meas_cmp} 560 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l29 lab=VBN_CMP}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l30 lab=pgate}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l32 lab=VDD}
T {10 ua into the comparator diode} 760 -340 0 0 0.2 0.2 {}
