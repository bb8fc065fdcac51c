v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VREFP}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=VREFN}
C {devices/opin.sym} -300 -1200 0 0 {name=p4 lab=T3P}
C {devices/opin.sym} -300 -1160 0 0 {name=p5 lab=T2P}
C {devices/opin.sym} -300 -1120 0 0 {name=p6 lab=T1P}
C {devices/opin.sym} -300 -1080 0 0 {name=p7 lab=T0}
C {devices/opin.sym} -300 -1040 0 0 {name=p8 lab=T1N}
C {devices/opin.sym} -300 -1000 0 0 {name=p9 lab=T2N}
C {devices/opin.sym} -300 -960 0 0 {name=p10 lab=T3N}
T {The step is 12.5 mv rather than 21.43 mv because the seven comparator gates take about 42 % of the
ff_sum charge: the thresholds follow the attenuated sum and the quantizer gain stays near one.} -400 -1340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R1 w=2e-6 l=52.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=la1 lab=VREFN}
C {devices/lab_pin.sym} 0 -110 0 0 {name=lb1 lab=T3N}
T {21 units in one strip, length set for 21 unit resistances with the contacts, equal to the top strip so t0 sits at vcm} 30 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R2 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=la2 lab=T3N}
C {devices/lab_pin.sym} 0 -190 0 0 {name=lb2 lab=T2N}
T {tap step: 12.5 mv at 40 ua} 30 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R3 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=la3 lab=T2N}
C {devices/lab_pin.sym} 0 -270 0 0 {name=lb3 lab=T1N}
T {tap step: 12.5 mv at 40 ua} 30 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R4 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -290 0 0 {name=la4 lab=T1N}
C {devices/lab_pin.sym} 0 -350 0 0 {name=lb4 lab=T0}
T {tap step: 12.5 mv at 40 ua} 30 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R5 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -370 0 0 {name=la5 lab=T0}
C {devices/lab_pin.sym} 0 -430 0 0 {name=lb5 lab=T1P}
T {tap step: 12.5 mv at 40 ua} 30 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R6 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=la6 lab=T1P}
C {devices/lab_pin.sym} 0 -510 0 0 {name=lb6 lab=T2P}
T {tap step: 12.5 mv at 40 ua} 30 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R7 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=la7 lab=T2P}
C {devices/lab_pin.sym} 0 -590 0 0 {name=lb7 lab=T3P}
T {tap step: 12.5 mv at 40 ua} 30 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R8 w=2e-6 l=52.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -690 0 0 {name=la8 lab=T3P}
C {devices/lab_pin.sym} 0 -750 0 0 {name=lb8 lab=VREFP}
T {21 units in one strip} 30 -730 0 0 0.2 0.2 {}
