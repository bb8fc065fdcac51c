v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=VREFN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VCM}
T {Each node has a direct capacitor for the switching charge and a second one behind about sqrt(L/C) of the direct one, which damps the ring of the bond wire against it.} -400 -700 0 0 0.25 0.25 {}
N -60 -200 220 -200 {lab=VDD}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -60 0 220 0 {lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -100 0 0 {name=Mvddd w=20u l=1u ng=4 m=1000 model=sg13_lv_nmos spiceprefix=X}
N 0 -100 0 -200 {lab=VDD}
N 40 -130 40 -100 {lab=VSS}
N 40 -100 40 -70 {lab=VSS}
N 40 -70 40 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=Mvddb w=20u l=1u ng=4 m=2000 model=sg13_lv_nmos spiceprefix=X}
N 200 -130 200 -100 {lab=VSS}
N 200 -100 200 -70 {lab=VSS}
N 200 -70 200 0 {lab=VSS}
C {sg13g2_pr/rsil.sym} 160 -130 0 0 {name=Rvdd w=10u l=2u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 160 -160 160 -200 {lab=VDD}
T {direct: 250 pf of gate holds VDD within 10 mv against the 5 pc of each clock edge} -60 40 0 0 0.2 0.2 {}
T {1 um channels answer within about 50 ps} -60 65 0 0 0.2 0.2 {}
T {damping: 500 pf behind about 2 ohm, near sqrt(1 nh / 250 pf)} -60 90 0 0 0.2 0.2 {}
N 440 -200 720 -200 {lab=VREFP}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l3 sig_type=std_logic lab=VREFP}
N 440 0 720 0 {lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=Cvrefpd model=cap_cmim w=30e-6 l=30e-6 m=15 spiceprefix=X}
N 500 -130 500 -200 {lab=VREFP}
N 500 -70 500 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -70 0 0 {name=Cvrefpb model=cap_cmim w=30e-6 l=30e-6 m=30 spiceprefix=X}
N 660 -40 660 0 {lab=VSS}
C {sg13g2_pr/rsil.sym} 660 -130 0 0 {name=Rvrefp w=4u l=3u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 660 -160 660 -200 {lab=VREFP}
T {direct: 20 pf of mim, linear at every reference level} 440 40 0 0 0.2 0.2 {}
T {and free of gate leakage, takes the charge of one dac phase} 440 65 0 0 0.2 0.2 {}
T {damping: 40 pf behind about 7 ohm, near sqrt(1 nh / 20 pf)} 440 90 0 0 0.2 0.2 {}
N 940 -200 1220 -200 {lab=VREFN}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l5 sig_type=std_logic lab=VREFN}
N 940 0 1220 0 {lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=Cvrefnd model=cap_cmim w=30e-6 l=30e-6 m=15 spiceprefix=X}
N 1000 -130 1000 -200 {lab=VREFN}
N 1000 -70 1000 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 -70 0 0 {name=Cvrefnb model=cap_cmim w=30e-6 l=30e-6 m=30 spiceprefix=X}
N 1160 -40 1160 0 {lab=VSS}
C {sg13g2_pr/rsil.sym} 1160 -130 0 0 {name=Rvrefn w=4u l=3u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1160 -160 1160 -200 {lab=VREFN}
T {direct: 20 pf of mim, linear at every reference level} 940 40 0 0 0.2 0.2 {}
T {and free of gate leakage, takes the charge of one dac phase} 940 65 0 0 0.2 0.2 {}
T {damping: 40 pf behind about 7 ohm, near sqrt(1 nh / 20 pf)} 940 90 0 0 0.2 0.2 {}
N 1440 -200 1720 -200 {lab=VCM}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l7 sig_type=std_logic lab=VCM}
N 1440 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=Cvcmd model=cap_cmim w=30e-6 l=30e-6 m=15 spiceprefix=X}
N 1500 -130 1500 -200 {lab=VCM}
N 1500 -70 1500 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1660 -70 0 0 {name=Cvcmb model=cap_cmim w=30e-6 l=30e-6 m=30 spiceprefix=X}
N 1660 -40 1660 0 {lab=VSS}
C {sg13g2_pr/rsil.sym} 1660 -130 0 0 {name=Rvcm w=4u l=3u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1660 -160 1660 -200 {lab=VCM}
T {direct: 20 pf of mim, linear at every reference level} 1440 40 0 0 0.2 0.2 {}
T {and free of gate leakage, takes the charge of one dac phase} 1440 65 0 0 0.2 0.2 {}
T {damping: 40 pf behind about 7 ohm, near sqrt(1 nh / 20 pf)} 1440 90 0 0 0.2 0.2 {}
