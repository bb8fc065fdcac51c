v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=V1P}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=V1N}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=SUMP}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=SUMN}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=P1B}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=P1E}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=P1EB}
C {devices/ipin.sym} -300 20 0 0 {name=p12 lab=P2}
C {devices/ipin.sym} -300 40 0 0 {name=p13 lab=P2B}
T {all switches: transmission gates, 0.4 pf to 0.1% in a few ns at ss_cold} 0 -140 0 0 0.25 0.25 {}
T {sample v1} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1a lab=V1P}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1b lab=P1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1c lab=LP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l1d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1e lab=V1P}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1f lab=P1B}
C {devices/lab_pin.sym} 220 130 0 1 {name=l1g lab=LP}
C {devices/lab_pin.sym} 220 100 0 1 {name=l1h lab=VDD}
T {left plate to vcm} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l2a lab=VCM}
C {devices/lab_pin.sym} 380 100 0 0 {name=l2b lab=P2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l2c lab=LP}
C {devices/lab_pin.sym} 420 100 0 1 {name=l2d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l2e lab=VCM}
C {devices/lab_pin.sym} 480 100 0 0 {name=l2f lab=P2B}
C {devices/lab_pin.sym} 520 130 0 1 {name=l2g lab=LP}
C {devices/lab_pin.sym} 520 100 0 1 {name=l2h lab=VDD}
T {right plate released early} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l3a lab=VCM}
C {devices/lab_pin.sym} 680 100 0 0 {name=l3b lab=P1E}
C {devices/lab_pin.sym} 720 130 0 1 {name=l3c lab=RP}
C {devices/lab_pin.sym} 720 100 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l3e lab=VCM}
C {devices/lab_pin.sym} 780 100 0 0 {name=l3f lab=P1EB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l3g lab=RP}
C {devices/lab_pin.sym} 820 100 0 1 {name=l3h lab=VDD}
T {dump into the summing node} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l4a lab=SUMP}
C {devices/lab_pin.sym} 980 100 0 0 {name=l4b lab=P2}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l4c lab=RP}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l4d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l4e lab=SUMP}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l4f lab=P2B}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l4g lab=RP}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l4h lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l5a lab=V1N}
C {devices/lab_pin.sym} 80 300 0 0 {name=l5b lab=P1}
C {devices/lab_pin.sym} 120 330 0 1 {name=l5c lab=LN}
C {devices/lab_pin.sym} 120 300 0 1 {name=l5d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l5e lab=V1N}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5f lab=P1B}
C {devices/lab_pin.sym} 220 330 0 1 {name=l5g lab=LN}
C {devices/lab_pin.sym} 220 300 0 1 {name=l5h lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l6a lab=VCM}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6b lab=P2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l6c lab=LN}
C {devices/lab_pin.sym} 420 300 0 1 {name=l6d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MP6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l6e lab=VCM}
C {devices/lab_pin.sym} 480 300 0 0 {name=l6f lab=P2B}
C {devices/lab_pin.sym} 520 330 0 1 {name=l6g lab=LN}
C {devices/lab_pin.sym} 520 300 0 1 {name=l6h lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l7a lab=VCM}
C {devices/lab_pin.sym} 680 300 0 0 {name=l7b lab=P1E}
C {devices/lab_pin.sym} 720 330 0 1 {name=l7c lab=RN}
C {devices/lab_pin.sym} 720 300 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l7e lab=VCM}
C {devices/lab_pin.sym} 780 300 0 0 {name=l7f lab=P1EB}
C {devices/lab_pin.sym} 820 330 0 1 {name=l7g lab=RN}
C {devices/lab_pin.sym} 820 300 0 1 {name=l7h lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l8a lab=SUMN}
C {devices/lab_pin.sym} 980 300 0 0 {name=l8b lab=P2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l8c lab=RN}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MP8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l8e lab=SUMN}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l8f lab=P2B}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l8g lab=RN}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l8h lab=VDD}
T {cs2 0.4 pf: a2 = 1 with ci2, kt/c shaped by the first integrator} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CSP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lcp1 lab=RP}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lcp2 lab=LP}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CSN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=lcn1 lab=RN}
C {devices/lab_pin.sym} 1300 330 0 1 {name=lcn2 lab=LN}
T {pmos twice the nmos width for a flat on-resistance at mid-rail} 60 380 0 0 0.2 0.2 {}
