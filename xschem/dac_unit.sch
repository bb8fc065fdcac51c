v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -900 -340 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -900 -310 0 0 {name=p4 lab=REFH}
C {devices/iopin.sym} -900 -280 0 0 {name=p5 lab=REFL}
C {devices/iopin.sym} -900 -250 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -900 -220 0 0 {name=p7 lab=SUM}
C {devices/iopin.sym} -900 -190 0 0 {name=p8 lab=TOP}
C {devices/iopin.sym} -900 -160 0 0 {name=p9 lab=BOT}
C {devices/ipin.sym} -900 -130 0 0 {name=p10 lab=D}
C {devices/ipin.sym} -900 -100 0 0 {name=p11 lab=ISO}
C {devices/ipin.sym} -900 -70 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -900 -40 0 0 {name=p13 lab=P1B}
C {devices/ipin.sym} -900 -10 0 0 {name=p14 lab=P1E}
C {devices/ipin.sym} -900 20 0 0 {name=p15 lab=P1EB}
C {devices/ipin.sym} -900 50 0 0 {name=p16 lab=P2}
C {devices/ipin.sym} -900 80 0 0 {name=p17 lab=P2B}
C {devices/iopin.sym} -900 110 0 0 {name=p18 lab=GUARD}
C {devices/ipin.sym} -900 140 0 0 {name=p19 lab=LIFT}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1d lab=INR}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=vcm_onb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1s lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=VDD}
T {inner node to vcm: as the guard, so the plate settles after a falling input step at ss_cold} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM2d lab=INR}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2g lab=sum_onb}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM2s lab=SUM}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM2b lab=VDD}
T {inner node to sum: 2x, in series with the guard} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM3d lab=IN}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM3g lab=in_on}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM3s lab=BOT}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM3b lab=VSS}
T {input gate n: low half of swing} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM4d lab=BOT}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM4g lab=in_onb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM4s lab=IN}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM4b lab=VDD}
T {input gate p: 2x n for mobility} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lM5d lab=MID}
C {devices/lab_pin.sym} 780 0 0 0 {name=lM5g lab=ref_on}
C {devices/lab_pin.sym} 820 30 0 1 {name=lM5s lab=BOT}
C {devices/lab_pin.sym} 820 0 0 1 {name=lM5b lab=VSS}
T {phase-2 gate n: in series, so twice the input gate} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lM6d lab=BOT}
C {devices/lab_pin.sym} 980 0 0 0 {name=lM6g lab=ref_onb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lM6s lab=MID}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lM6b lab=VDD}
T {phase-2 gate p: 2x n} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lM7d lab=REFH}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM7g lab=D}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lM7s lab=MID}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lM7b lab=VSS}
T {refh select n: in series, twice the input gate} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lM8d lab=MID}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lM8g lab=DB}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lM8s lab=REFH}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lM8b lab=VDD}
T {refh select p: 0.9 v at vdd 1.08 v} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lM9d lab=REFL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lM9g lab=DB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lM9s lab=MID}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lM9b lab=VSS}
T {refl select n: as refh} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lM10d lab=MID}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lM10g lab=D}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lM10s lab=REFL}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lM10b lab=VDD}
T {refl select p: as refh} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lM11d lab=BOT}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lM11g lab=ISO}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lM11s lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lM11b lab=VSS}
T {bottom to vss: static in test mode} 1960 60 0 0 0.2 0.2 {}
T {The reference is chosen by D alone and passed by one phase-2 gate, so the unit needs no decoding of D with the phases.} -40 200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=g1a lab=ISO}
C {devices/lab_pin.sym} 40 300 0 1 {name=g1y lab=ISOB}
T {logic: unit size} -40 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 160 300 0 0 {name=g2a lab=D}
C {devices/lab_pin.sym} 240 300 0 1 {name=g2y lab=DB}
T {logic: unit size} 160 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 300 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 280 0 0 {name=g3a lab=P1B}
C {devices/lab_pin.sym} 340 320 0 0 {name=g3b lab=ISO}
C {devices/lab_pin.sym} 460 300 0 1 {name=g3y lab=in_on}
T {logic: unit size} 360 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 300 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 300 0 0 {name=g4a lab=in_on}
C {devices/lab_pin.sym} 640 300 0 1 {name=g4y lab=in_onb}
T {logic: unit size} 560 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 300 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 280 0 0 {name=g5a lab=P2B}
C {devices/lab_pin.sym} 740 320 0 0 {name=g5b lab=ISO}
C {devices/lab_pin.sym} 860 300 0 1 {name=g5y lab=ref_on}
T {logic: unit size} 760 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 300 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 300 0 0 {name=g6a lab=ref_on}
C {devices/lab_pin.sym} 1040 300 0 1 {name=g6y lab=ref_onb}
T {logic: unit size} 960 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 500 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 480 0 0 {name=g7a lab=P1E}
C {devices/lab_pin.sym} -60 520 0 0 {name=g7b lab=ISOB}
C {devices/lab_pin.sym} 60 500 0 1 {name=g7y lab=vcm_onb}
T {logic: unit size} -40 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 500 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 480 0 0 {name=g8a lab=P2}
C {devices/lab_pin.sym} 140 520 0 0 {name=g8b lab=ISOB}
C {devices/lab_pin.sym} 260 500 0 1 {name=g8y lab=sum_onb}
T {logic: unit size} 160 540 0 0 0.2 0.2 {}
T {In test mode the selected unit's inner node is held at vmeas by the guard line and the guard's gate sits at the lift level, so the plate sees neither the leakage of m1 and m2 nor a biased junction or oxide.} 2160 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 1 {name=MG l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=lMGs lab=INR}
C {devices/lab_pin.sym} 2180 30 0 0 {name=lMGd lab=TOP}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMGb lab=INR}
T {guard: 24 um keeps ss_cold settle, 14 pa of gate leak} 2140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=MGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=lMGPs lab=LIFT}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=lMGPg lab=ISOB}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=lMGPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 1 {name=lMGNs lab=VSS}
C {devices/lab_pin.sym} 2380 60 0 0 {name=lMGNg lab=ISOB}
C {devices/lab_pin.sym} 2420 60 0 1 {name=lMGNb lab=VSS}
N 2420 -30 2420 0 {}
N 2420 0 2420 30 {}
N 2220 0 2420 0 {}
C {devices/lab_pin.sym} 2320 0 0 0 {name=lGG lab=guard_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -60 0 0 {name=MGT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=lMGTd lab=LIFT}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=lMGTg lab=ISO}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=lMGTb lab=VSS}
N 2420 0 2520 0 {}
N 2520 -30 2520 0 {}
T {lift pass n: settles the guard gate within the discharge while lift is low} 2360 -160 0 0 0.2 0.2 {}
T {guard gate: vss, or lift when isolated; static} 2360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lMFd lab=INR}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lMFg lab=ISO}
C {devices/lab_pin.sym} 2620 30 0 1 {name=lMFs lab=GUARD}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lMFb lab=VSS}
T {inner node to guard line: carries only leakage} 2560 60 0 0 0.2 0.2 {}
