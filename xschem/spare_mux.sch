v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=P2}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=P2B}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=D0}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=D1}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=D2}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=D3}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=D4}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=D5}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=D6}
C {devices/ipin.sym} -300 20 0 0 {name=p12 lab=SEL0}
C {devices/ipin.sym} -300 40 0 0 {name=p13 lab=SEL1}
C {devices/ipin.sym} -300 60 0 0 {name=p14 lab=SEL2}
C {devices/ipin.sym} -300 80 0 0 {name=p15 lab=SEL3}
C {devices/ipin.sym} -300 100 0 0 {name=p16 lab=SEL4}
C {devices/ipin.sym} -300 120 0 0 {name=p17 lab=SEL5}
C {devices/ipin.sym} -300 140 0 0 {name=p18 lab=SEL6}
C {devices/ipin.sym} -300 160 0 0 {name=p19 lab=SEL7}
C {devices/opin.sym} -240 -140 0 0 {name=p20 lab=Q0}
C {devices/opin.sym} -240 -120 0 0 {name=p21 lab=Q1}
C {devices/opin.sym} -240 -100 0 0 {name=p22 lab=Q2}
C {devices/opin.sym} -240 -80 0 0 {name=p23 lab=Q3}
C {devices/opin.sym} -240 -60 0 0 {name=p24 lab=Q4}
C {devices/opin.sym} -240 -40 0 0 {name=p25 lab=Q5}
C {devices/opin.sym} -240 -20 0 0 {name=p26 lab=Q6}
C {devices/opin.sym} -240 0 0 0 {name=p27 lab=Q7}
C {devices/opin.sym} -240 20 0 0 {name=p28 lab=ISOS}
C {devices/opin.sym} -240 40 0 0 {name=p29 lab=DS}
T {select latches: open only while p2 is low, so a swap starts with a sampling phase} 60 -140 0 0 0.25 0.25 {}
T {minimum switches and inverters: the latch only holds a static select} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=la0 lab=SEL0}
C {devices/lab_pin.sym} 80 0 0 0 {name=lb0 lab=P2B}
C {devices/lab_pin.sym} 120 30 0 1 {name=lc0 lab=A0}
C {devices/lab_pin.sym} 120 0 0 1 {name=ld0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=le0 lab=SEL0}
C {devices/lab_pin.sym} 180 0 0 0 {name=lf0 lab=P2}
C {devices/lab_pin.sym} 220 30 0 1 {name=lg0 lab=A0}
C {devices/lab_pin.sym} 220 0 0 1 {name=lh0 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 0 0 0 {name=xa0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 0 0 0 {name=li0 lab=A0}
C {devices/lab_pin.sym} 400 0 0 1 {name=lj0 lab=B0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=xb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 0 0 0 {name=lk0 lab=B0}
C {devices/lab_pin.sym} 540 0 0 1 {name=ll0 lab=Q0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=lm0 lab=Q0}
C {devices/lab_pin.sym} 620 0 0 0 {name=ln0 lab=P2}
C {devices/lab_pin.sym} 660 30 0 1 {name=lo0 lab=A0}
C {devices/lab_pin.sym} 660 0 0 1 {name=lp0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MPF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=lq0 lab=Q0}
C {devices/lab_pin.sym} 720 0 0 0 {name=lr0 lab=P2B}
C {devices/lab_pin.sym} 760 30 0 1 {name=ls0 lab=A0}
C {devices/lab_pin.sym} 760 0 0 1 {name=lt0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=la1 lab=SEL1}
C {devices/lab_pin.sym} 80 160 0 0 {name=lb1 lab=P2B}
C {devices/lab_pin.sym} 120 190 0 1 {name=lc1 lab=A1}
C {devices/lab_pin.sym} 120 160 0 1 {name=ld1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=le1 lab=SEL1}
C {devices/lab_pin.sym} 180 160 0 0 {name=lf1 lab=P2}
C {devices/lab_pin.sym} 220 190 0 1 {name=lg1 lab=A1}
C {devices/lab_pin.sym} 220 160 0 1 {name=lh1 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 160 0 0 {name=xa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 160 0 0 {name=li1 lab=A1}
C {devices/lab_pin.sym} 400 160 0 1 {name=lj1 lab=B1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 160 0 0 {name=xb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 160 0 0 {name=lk1 lab=B1}
C {devices/lab_pin.sym} 540 160 0 1 {name=ll1 lab=Q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=MNF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 1 {name=lm1 lab=Q1}
C {devices/lab_pin.sym} 620 160 0 0 {name=ln1 lab=P2}
C {devices/lab_pin.sym} 660 190 0 1 {name=lo1 lab=A1}
C {devices/lab_pin.sym} 660 160 0 1 {name=lp1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 160 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 130 0 1 {name=lq1 lab=Q1}
C {devices/lab_pin.sym} 720 160 0 0 {name=lr1 lab=P2B}
C {devices/lab_pin.sym} 760 190 0 1 {name=ls1 lab=A1}
C {devices/lab_pin.sym} 760 160 0 1 {name=lt1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=la2 lab=SEL2}
C {devices/lab_pin.sym} 80 320 0 0 {name=lb2 lab=P2B}
C {devices/lab_pin.sym} 120 350 0 1 {name=lc2 lab=A2}
C {devices/lab_pin.sym} 120 320 0 1 {name=ld2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=le2 lab=SEL2}
C {devices/lab_pin.sym} 180 320 0 0 {name=lf2 lab=P2}
C {devices/lab_pin.sym} 220 350 0 1 {name=lg2 lab=A2}
C {devices/lab_pin.sym} 220 320 0 1 {name=lh2 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 320 0 0 {name=xa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 320 0 0 {name=li2 lab=A2}
C {devices/lab_pin.sym} 400 320 0 1 {name=lj2 lab=B2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 320 0 0 {name=xb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 320 0 0 {name=lk2 lab=B2}
C {devices/lab_pin.sym} 540 320 0 1 {name=ll2 lab=Q2}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=MNF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=lm2 lab=Q2}
C {devices/lab_pin.sym} 620 320 0 0 {name=ln2 lab=P2}
C {devices/lab_pin.sym} 660 350 0 1 {name=lo2 lab=A2}
C {devices/lab_pin.sym} 660 320 0 1 {name=lp2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 320 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 1 {name=lq2 lab=Q2}
C {devices/lab_pin.sym} 720 320 0 0 {name=lr2 lab=P2B}
C {devices/lab_pin.sym} 760 350 0 1 {name=ls2 lab=A2}
C {devices/lab_pin.sym} 760 320 0 1 {name=lt2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=la3 lab=SEL3}
C {devices/lab_pin.sym} 80 480 0 0 {name=lb3 lab=P2B}
C {devices/lab_pin.sym} 120 510 0 1 {name=lc3 lab=A3}
C {devices/lab_pin.sym} 120 480 0 1 {name=ld3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MPI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=le3 lab=SEL3}
C {devices/lab_pin.sym} 180 480 0 0 {name=lf3 lab=P2}
C {devices/lab_pin.sym} 220 510 0 1 {name=lg3 lab=A3}
C {devices/lab_pin.sym} 220 480 0 1 {name=lh3 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 480 0 0 {name=xa3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 480 0 0 {name=li3 lab=A3}
C {devices/lab_pin.sym} 400 480 0 1 {name=lj3 lab=B3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 480 0 0 {name=xb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 480 0 0 {name=lk3 lab=B3}
C {devices/lab_pin.sym} 540 480 0 1 {name=ll3 lab=Q3}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MNF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 1 {name=lm3 lab=Q3}
C {devices/lab_pin.sym} 620 480 0 0 {name=ln3 lab=P2}
C {devices/lab_pin.sym} 660 510 0 1 {name=lo3 lab=A3}
C {devices/lab_pin.sym} 660 480 0 1 {name=lp3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 480 0 0 {name=MPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 450 0 1 {name=lq3 lab=Q3}
C {devices/lab_pin.sym} 720 480 0 0 {name=lr3 lab=P2B}
C {devices/lab_pin.sym} 760 510 0 1 {name=ls3 lab=A3}
C {devices/lab_pin.sym} 760 480 0 1 {name=lt3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 610 0 1 {name=la4 lab=SEL4}
C {devices/lab_pin.sym} 80 640 0 0 {name=lb4 lab=P2B}
C {devices/lab_pin.sym} 120 670 0 1 {name=lc4 lab=A4}
C {devices/lab_pin.sym} 120 640 0 1 {name=ld4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MPI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=le4 lab=SEL4}
C {devices/lab_pin.sym} 180 640 0 0 {name=lf4 lab=P2}
C {devices/lab_pin.sym} 220 670 0 1 {name=lg4 lab=A4}
C {devices/lab_pin.sym} 220 640 0 1 {name=lh4 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 640 0 0 {name=xa4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 640 0 0 {name=li4 lab=A4}
C {devices/lab_pin.sym} 400 640 0 1 {name=lj4 lab=B4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 640 0 0 {name=xb4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 640 0 0 {name=lk4 lab=B4}
C {devices/lab_pin.sym} 540 640 0 1 {name=ll4 lab=Q4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=MNF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 610 0 1 {name=lm4 lab=Q4}
C {devices/lab_pin.sym} 620 640 0 0 {name=ln4 lab=P2}
C {devices/lab_pin.sym} 660 670 0 1 {name=lo4 lab=A4}
C {devices/lab_pin.sym} 660 640 0 1 {name=lp4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 640 0 0 {name=MPF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 610 0 1 {name=lq4 lab=Q4}
C {devices/lab_pin.sym} 720 640 0 0 {name=lr4 lab=P2B}
C {devices/lab_pin.sym} 760 670 0 1 {name=ls4 lab=A4}
C {devices/lab_pin.sym} 760 640 0 1 {name=lt4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=la5 lab=SEL5}
C {devices/lab_pin.sym} 80 800 0 0 {name=lb5 lab=P2B}
C {devices/lab_pin.sym} 120 830 0 1 {name=lc5 lab=A5}
C {devices/lab_pin.sym} 120 800 0 1 {name=ld5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=le5 lab=SEL5}
C {devices/lab_pin.sym} 180 800 0 0 {name=lf5 lab=P2}
C {devices/lab_pin.sym} 220 830 0 1 {name=lg5 lab=A5}
C {devices/lab_pin.sym} 220 800 0 1 {name=lh5 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 800 0 0 {name=xa5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 800 0 0 {name=li5 lab=A5}
C {devices/lab_pin.sym} 400 800 0 1 {name=lj5 lab=B5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 800 0 0 {name=xb5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 800 0 0 {name=lk5 lab=B5}
C {devices/lab_pin.sym} 540 800 0 1 {name=ll5 lab=Q5}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=lm5 lab=Q5}
C {devices/lab_pin.sym} 620 800 0 0 {name=ln5 lab=P2}
C {devices/lab_pin.sym} 660 830 0 1 {name=lo5 lab=A5}
C {devices/lab_pin.sym} 660 800 0 1 {name=lp5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 800 0 0 {name=MPF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 770 0 1 {name=lq5 lab=Q5}
C {devices/lab_pin.sym} 720 800 0 0 {name=lr5 lab=P2B}
C {devices/lab_pin.sym} 760 830 0 1 {name=ls5 lab=A5}
C {devices/lab_pin.sym} 760 800 0 1 {name=lt5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 930 0 1 {name=la6 lab=SEL6}
C {devices/lab_pin.sym} 80 960 0 0 {name=lb6 lab=P2B}
C {devices/lab_pin.sym} 120 990 0 1 {name=lc6 lab=A6}
C {devices/lab_pin.sym} 120 960 0 1 {name=ld6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=MPI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=le6 lab=SEL6}
C {devices/lab_pin.sym} 180 960 0 0 {name=lf6 lab=P2}
C {devices/lab_pin.sym} 220 990 0 1 {name=lg6 lab=A6}
C {devices/lab_pin.sym} 220 960 0 1 {name=lh6 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 960 0 0 {name=xa6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 960 0 0 {name=li6 lab=A6}
C {devices/lab_pin.sym} 400 960 0 1 {name=lj6 lab=B6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 960 0 0 {name=xb6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 960 0 0 {name=lk6 lab=B6}
C {devices/lab_pin.sym} 540 960 0 1 {name=ll6 lab=Q6}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MNF6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 1 {name=lm6 lab=Q6}
C {devices/lab_pin.sym} 620 960 0 0 {name=ln6 lab=P2}
C {devices/lab_pin.sym} 660 990 0 1 {name=lo6 lab=A6}
C {devices/lab_pin.sym} 660 960 0 1 {name=lp6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 960 0 0 {name=MPF6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 930 0 1 {name=lq6 lab=Q6}
C {devices/lab_pin.sym} 720 960 0 0 {name=lr6 lab=P2B}
C {devices/lab_pin.sym} 760 990 0 1 {name=ls6 lab=A6}
C {devices/lab_pin.sym} 760 960 0 1 {name=lt6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1090 0 1 {name=la7 lab=SEL7}
C {devices/lab_pin.sym} 80 1120 0 0 {name=lb7 lab=P2B}
C {devices/lab_pin.sym} 120 1150 0 1 {name=lc7 lab=A7}
C {devices/lab_pin.sym} 120 1120 0 1 {name=ld7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=MPI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=le7 lab=SEL7}
C {devices/lab_pin.sym} 180 1120 0 0 {name=lf7 lab=P2}
C {devices/lab_pin.sym} 220 1150 0 1 {name=lg7 lab=A7}
C {devices/lab_pin.sym} 220 1120 0 1 {name=lh7 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 1120 0 0 {name=xa7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 1120 0 0 {name=li7 lab=A7}
C {devices/lab_pin.sym} 400 1120 0 1 {name=lj7 lab=B7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1120 0 0 {name=xb7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 1120 0 0 {name=lk7 lab=B7}
C {devices/lab_pin.sym} 540 1120 0 1 {name=ll7 lab=Q7}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1120 0 0 {name=MNF7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1090 0 1 {name=lm7 lab=Q7}
C {devices/lab_pin.sym} 620 1120 0 0 {name=ln7 lab=P2}
C {devices/lab_pin.sym} 660 1150 0 1 {name=lo7 lab=A7}
C {devices/lab_pin.sym} 660 1120 0 1 {name=lp7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1120 0 0 {name=MPF7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1090 0 1 {name=lq7 lab=Q7}
C {devices/lab_pin.sym} 720 1120 0 0 {name=lr7 lab=P2B}
C {devices/lab_pin.sym} 760 1150 0 1 {name=ls7 lab=A7}
C {devices/lab_pin.sym} 760 1120 0 1 {name=lt7 lab=VDD}
T {spare idle unless a unit is out} 900 -60 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 40 0 0 {name=xn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 -20 0 0 {name=m1 lab=B0}
C {devices/lab_pin.sym} 940 20 0 0 {name=m2 lab=B1}
C {devices/lab_pin.sym} 940 60 0 0 {name=m3 lab=B2}
C {devices/lab_pin.sym} 940 100 0 0 {name=m4 lab=B3}
C {devices/lab_pin.sym} 1060 40 0 1 {name=m5 lab=SOME_LOW}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 200 0 0 {name=xn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 160 0 0 {name=m6 lab=B4}
C {devices/lab_pin.sym} 940 200 0 0 {name=m7 lab=B5}
C {devices/lab_pin.sym} 940 240 0 0 {name=m8 lab=B6}
C {devices/lab_pin.sym} 1060 200 0 1 {name=m9 lab=SOME_HIGH}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 120 0 0 {name=xn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 100 0 0 {name=m10 lab=SOME_LOW}
C {devices/lab_pin.sym} 1140 140 0 0 {name=m11 lab=SOME_HIGH}
C {devices/lab_pin.sym} 1260 120 0 1 {name=m12 lab=ISOS}
T {spare takes the bit of the unit it stands in for} 900 340 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1000 460 0 0 {name=xs0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 920 400 0 0 {name=m13 lab=Q0}
C {devices/lab_pin.sym} 920 440 0 0 {name=m14 lab=D0}
C {devices/lab_pin.sym} 920 480 0 0 {name=m15 lab=Q1}
C {devices/lab_pin.sym} 920 520 0 0 {name=m16 lab=D1}
C {devices/lab_pin.sym} 1080 460 0 1 {name=m17 lab=PICK01}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1000 660 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 920 600 0 0 {name=m18 lab=Q2}
C {devices/lab_pin.sym} 920 640 0 0 {name=m19 lab=D2}
C {devices/lab_pin.sym} 920 680 0 0 {name=m20 lab=Q3}
C {devices/lab_pin.sym} 920 720 0 0 {name=m21 lab=D3}
C {devices/lab_pin.sym} 1080 660 0 1 {name=m22 lab=PICK23}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1000 860 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 920 800 0 0 {name=m23 lab=Q4}
C {devices/lab_pin.sym} 920 840 0 0 {name=m24 lab=D4}
C {devices/lab_pin.sym} 920 880 0 0 {name=m25 lab=Q5}
C {devices/lab_pin.sym} 920 920 0 0 {name=m26 lab=D5}
C {devices/lab_pin.sym} 1080 860 0 1 {name=m27 lab=PICK45}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 1040 0 0 {name=xs3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 1020 0 0 {name=m28 lab=Q6}
C {devices/lab_pin.sym} 940 1060 0 0 {name=m29 lab=D6}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=m30 lab=PICK6}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1200 760 0 0 {name=xs4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 700 0 0 {name=m31 lab=PICK01}
C {devices/lab_pin.sym} 1140 740 0 0 {name=m32 lab=PICK23}
C {devices/lab_pin.sym} 1140 780 0 0 {name=m33 lab=PICK45}
C {devices/lab_pin.sym} 1140 820 0 0 {name=m34 lab=PICK6}
C {devices/lab_pin.sym} 1260 760 0 1 {name=m35 lab=DS}
