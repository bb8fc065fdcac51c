v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VBOOST}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 200 0 1 {name=l2 lab=CK1}
T {input buffer} -40 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l3 lab=CK1}
C {devices/lab_pin.sym} 40 300 0 1 {name=l4 lab=CK2}
T {second phase} -40 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 160 200 0 0 {name=l5 lab=CK1}
C {devices/lab_pin.sym} 240 200 0 1 {name=l6 lab=PHA}
T {drives pump cap a} 160 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 300 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 160 300 0 0 {name=l7 lab=CK2}
C {devices/lab_pin.sym} 240 300 0 1 {name=l8 lab=PHB}
T {drives pump cap b} 160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 1 {name=l9 lab=PA}
C {devices/lab_pin.sym} 400 280 0 1 {name=l10 lab=PHA}
T {300 ff pump: start-up within about 20 clocks} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 600 280 0 1 {name=l12 lab=PHB}
T {300 ff pump: start-up within about 20 clocks} 620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=PA}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
T {precharge: vgs = vdd when on} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=PA}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=PB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
T {precharge: vgs = vdd when on} 540 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l21 lab=PA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l23 lab=VBOOST}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l24 lab=VBOOST}
T {transfer: vsg = vdd when on} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=PA}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l27 lab=VBOOST}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l28 lab=VBOOST}
T {transfer: vsg = vdd when on} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l29 lab=VBOOST}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l30 lab=VSS}
T {1.35 pf reservoir: 20 mv dip at a shifter edge} 820 -100 0 0 0.2 0.2 {}
