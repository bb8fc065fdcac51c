v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VBOOST}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -240 -140 0 0 {name=p5 lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 40 200 0 1 {name=l2 lab=INB}
T {complement for the output side} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l3 lab=XN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=IN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l6 lab=VSS}
T {pull-down: beats the pmos at 1.08 v gate} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=INB}
C {devices/lab_pin.sym} 520 130 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 520 100 0 1 {name=l10 lab=VSS}
T {pull-down: beats the pmos at 1.08 v gate} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=XN}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=VBOOST}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l14 lab=VBOOST}
T {weak latch load, small pump charge} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l16 lab=XN}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l17 lab=VBOOST}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l18 lab=VBOOST}
T {weak latch load, small pump charge} 540 -90 0 0 0.2 0.2 {}
