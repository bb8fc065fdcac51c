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
T {48 equal units of 2u x 2.25u, 12.5 mv each at 40 ua, so every tap is a ratio} -400 -1340 0 0 0.3 0.3 {}
T {The step is 12.5 mv rather than 21.43 mv because the seven comparator gates take about 42 % of the
ff_sum charge: the thresholds follow the attenuated sum and the quantizer gain stays near one.} -400 -1300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R1 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=la1 lab=VREFN}
C {devices/lab_pin.sym} 0 -110 0 0 {name=lb1 lab=s1}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R2 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=la2 lab=s1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=lb2 lab=s2}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R3 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=la3 lab=s2}
C {devices/lab_pin.sym} 0 -270 0 0 {name=lb3 lab=s3}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R4 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -290 0 0 {name=la4 lab=s3}
C {devices/lab_pin.sym} 0 -350 0 0 {name=lb4 lab=s4}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R5 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -370 0 0 {name=la5 lab=s4}
C {devices/lab_pin.sym} 0 -430 0 0 {name=lb5 lab=s5}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R6 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=la6 lab=s5}
C {devices/lab_pin.sym} 0 -510 0 0 {name=lb6 lab=s6}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R7 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=la7 lab=s6}
C {devices/lab_pin.sym} 0 -590 0 0 {name=lb7 lab=s7}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=R8 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -610 0 0 {name=la8 lab=s7}
C {devices/lab_pin.sym} 0 -670 0 0 {name=lb8 lab=s8}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R9 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -690 0 0 {name=la9 lab=s8}
C {devices/lab_pin.sym} 0 -750 0 0 {name=lb9 lab=s9}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R10 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -770 0 0 {name=la10 lab=s9}
C {devices/lab_pin.sym} 0 -830 0 0 {name=lb10 lab=s10}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R11 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -850 0 0 {name=la11 lab=s10}
C {devices/lab_pin.sym} 0 -910 0 0 {name=lb11 lab=s11}
C {sg13g2_pr/rppd.sym} 0 -960 0 0 {name=R12 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=la12 lab=s11}
C {devices/lab_pin.sym} 0 -990 0 0 {name=lb12 lab=s12}
C {sg13g2_pr/rppd.sym} 0 -1040 0 0 {name=R13 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1010 0 0 {name=la13 lab=s12}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=lb13 lab=s13}
C {sg13g2_pr/rppd.sym} 0 -1120 0 0 {name=R14 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1090 0 0 {name=la14 lab=s13}
C {devices/lab_pin.sym} 0 -1150 0 0 {name=lb14 lab=s14}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R15 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=la15 lab=s14}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=lb15 lab=s15}
C {sg13g2_pr/rppd.sym} 0 -1280 0 0 {name=R16 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1250 0 0 {name=la16 lab=s15}
C {devices/lab_pin.sym} 0 -1310 0 0 {name=lb16 lab=s16}
C {sg13g2_pr/rppd.sym} 0 -1360 0 0 {name=R17 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1330 0 0 {name=la17 lab=s16}
C {devices/lab_pin.sym} 0 -1390 0 0 {name=lb17 lab=s17}
C {sg13g2_pr/rppd.sym} 0 -1440 0 0 {name=R18 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1410 0 0 {name=la18 lab=s17}
C {devices/lab_pin.sym} 0 -1470 0 0 {name=lb18 lab=s18}
C {sg13g2_pr/rppd.sym} 0 -1520 0 0 {name=R19 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1490 0 0 {name=la19 lab=s18}
C {devices/lab_pin.sym} 0 -1550 0 0 {name=lb19 lab=s19}
C {sg13g2_pr/rppd.sym} 0 -1600 0 0 {name=R20 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1570 0 0 {name=la20 lab=s19}
C {devices/lab_pin.sym} 0 -1630 0 0 {name=lb20 lab=s20}
C {sg13g2_pr/rppd.sym} 0 -1680 0 0 {name=R21 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1650 0 0 {name=la21 lab=s20}
C {devices/lab_pin.sym} 0 -1710 0 0 {name=lb21 lab=T3N}
C {sg13g2_pr/rppd.sym} 0 -1760 0 0 {name=R22 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1730 0 0 {name=la22 lab=T3N}
C {devices/lab_pin.sym} 0 -1790 0 0 {name=lb22 lab=T2N}
C {sg13g2_pr/rppd.sym} 0 -1840 0 0 {name=R23 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1810 0 0 {name=la23 lab=T2N}
C {devices/lab_pin.sym} 0 -1870 0 0 {name=lb23 lab=T1N}
C {sg13g2_pr/rppd.sym} 0 -1920 0 0 {name=R24 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1890 0 0 {name=la24 lab=T1N}
C {devices/lab_pin.sym} 0 -1950 0 0 {name=lb24 lab=T0}
C {sg13g2_pr/rppd.sym} 0 -2000 0 0 {name=R25 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1970 0 0 {name=la25 lab=T0}
C {devices/lab_pin.sym} 0 -2030 0 0 {name=lb25 lab=T1P}
C {sg13g2_pr/rppd.sym} 0 -2080 0 0 {name=R26 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2050 0 0 {name=la26 lab=T1P}
C {devices/lab_pin.sym} 0 -2110 0 0 {name=lb26 lab=T2P}
C {sg13g2_pr/rppd.sym} 0 -2160 0 0 {name=R27 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2130 0 0 {name=la27 lab=T2P}
C {devices/lab_pin.sym} 0 -2190 0 0 {name=lb27 lab=T3P}
C {sg13g2_pr/rppd.sym} 0 -2240 0 0 {name=R28 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2210 0 0 {name=la28 lab=T3P}
C {devices/lab_pin.sym} 0 -2270 0 0 {name=lb28 lab=s28}
C {sg13g2_pr/rppd.sym} 0 -2320 0 0 {name=R29 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2290 0 0 {name=la29 lab=s28}
C {devices/lab_pin.sym} 0 -2350 0 0 {name=lb29 lab=s29}
C {sg13g2_pr/rppd.sym} 0 -2400 0 0 {name=R30 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2370 0 0 {name=la30 lab=s29}
C {devices/lab_pin.sym} 0 -2430 0 0 {name=lb30 lab=s30}
C {sg13g2_pr/rppd.sym} 0 -2480 0 0 {name=R31 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2450 0 0 {name=la31 lab=s30}
C {devices/lab_pin.sym} 0 -2510 0 0 {name=lb31 lab=s31}
C {sg13g2_pr/rppd.sym} 0 -2560 0 0 {name=R32 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2530 0 0 {name=la32 lab=s31}
C {devices/lab_pin.sym} 0 -2590 0 0 {name=lb32 lab=s32}
C {sg13g2_pr/rppd.sym} 0 -2640 0 0 {name=R33 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2610 0 0 {name=la33 lab=s32}
C {devices/lab_pin.sym} 0 -2670 0 0 {name=lb33 lab=s33}
C {sg13g2_pr/rppd.sym} 0 -2720 0 0 {name=R34 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2690 0 0 {name=la34 lab=s33}
C {devices/lab_pin.sym} 0 -2750 0 0 {name=lb34 lab=s34}
C {sg13g2_pr/rppd.sym} 0 -2800 0 0 {name=R35 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2770 0 0 {name=la35 lab=s34}
C {devices/lab_pin.sym} 0 -2830 0 0 {name=lb35 lab=s35}
C {sg13g2_pr/rppd.sym} 0 -2880 0 0 {name=R36 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2850 0 0 {name=la36 lab=s35}
C {devices/lab_pin.sym} 0 -2910 0 0 {name=lb36 lab=s36}
C {sg13g2_pr/rppd.sym} 0 -2960 0 0 {name=R37 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -2930 0 0 {name=la37 lab=s36}
C {devices/lab_pin.sym} 0 -2990 0 0 {name=lb37 lab=s37}
C {sg13g2_pr/rppd.sym} 0 -3040 0 0 {name=R38 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3010 0 0 {name=la38 lab=s37}
C {devices/lab_pin.sym} 0 -3070 0 0 {name=lb38 lab=s38}
C {sg13g2_pr/rppd.sym} 0 -3120 0 0 {name=R39 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3090 0 0 {name=la39 lab=s38}
C {devices/lab_pin.sym} 0 -3150 0 0 {name=lb39 lab=s39}
C {sg13g2_pr/rppd.sym} 0 -3200 0 0 {name=R40 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3170 0 0 {name=la40 lab=s39}
C {devices/lab_pin.sym} 0 -3230 0 0 {name=lb40 lab=s40}
C {sg13g2_pr/rppd.sym} 0 -3280 0 0 {name=R41 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3250 0 0 {name=la41 lab=s40}
C {devices/lab_pin.sym} 0 -3310 0 0 {name=lb41 lab=s41}
C {sg13g2_pr/rppd.sym} 0 -3360 0 0 {name=R42 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3330 0 0 {name=la42 lab=s41}
C {devices/lab_pin.sym} 0 -3390 0 0 {name=lb42 lab=s42}
C {sg13g2_pr/rppd.sym} 0 -3440 0 0 {name=R43 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3410 0 0 {name=la43 lab=s42}
C {devices/lab_pin.sym} 0 -3470 0 0 {name=lb43 lab=s43}
C {sg13g2_pr/rppd.sym} 0 -3520 0 0 {name=R44 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3490 0 0 {name=la44 lab=s43}
C {devices/lab_pin.sym} 0 -3550 0 0 {name=lb44 lab=s44}
C {sg13g2_pr/rppd.sym} 0 -3600 0 0 {name=R45 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3570 0 0 {name=la45 lab=s44}
C {devices/lab_pin.sym} 0 -3630 0 0 {name=lb45 lab=s45}
C {sg13g2_pr/rppd.sym} 0 -3680 0 0 {name=R46 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3650 0 0 {name=la46 lab=s45}
C {devices/lab_pin.sym} 0 -3710 0 0 {name=lb46 lab=s46}
C {sg13g2_pr/rppd.sym} 0 -3760 0 0 {name=R47 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3730 0 0 {name=la47 lab=s46}
C {devices/lab_pin.sym} 0 -3790 0 0 {name=lb47 lab=s47}
C {sg13g2_pr/rppd.sym} 0 -3840 0 0 {name=R48 w=2e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -3810 0 0 {name=la48 lab=s47}
C {devices/lab_pin.sym} 0 -3870 0 0 {name=lb48 lab=VREFP}
