v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -600 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -300 -560 0 0 {name=p5 lab=P1B}
C {devices/opin.sym} -300 -520 0 0 {name=p6 lab=P1E}
C {devices/opin.sym} -300 -480 0 0 {name=p7 lab=P1EB}
C {devices/opin.sym} -300 -440 0 0 {name=p8 lab=P2}
C {devices/opin.sym} -300 -400 0 0 {name=p9 lab=P2B}
C {devices/opin.sym} -300 -360 0 0 {name=p10 lab=LAT}
T {clock input} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -600 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 140 -600 0 1 {name=l2 lab=ckb}
T {one input load on clk} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 -600 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l4 lab=ck}
T {drives two gates} 260 -640 0 0 0.2 0.2 {}
T {early phase 1} 0 -500 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -400 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l5 lab=p2off}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l7 lab=p1en}
T {late input on the fast pin} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -400 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l8 lab=p1en}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l9 lab=P1E}
T {line driver: 150 ff plus wire} 260 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -400 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l10 lab=p1en}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l11 lab=p1eb0}
T {complement stage} 460 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -400 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l12 lab=p1eb0}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l13 lab=P1EB}
T {line driver} 660 -440 0 0 0.2 0.2 {}
T {phase 1, held 0.5 ns past phase 1e} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -200 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l18 lab=lead1}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l19 lab=p1ed}
T {polarity} 460 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 -200 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l20 lab=p1ed}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l21 lab=P1E}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l22 lab=p1n}
T {phase 1 = 1e or its delayed copy} 660 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 -200 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l23 lab=p1n}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l24 lab=P1}
T {line driver} 860 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -200 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l25 lab=p1n}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l26 lab=p1b0}
T {complement stage} 1060 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1300 -200 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l27 lab=p1b0}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l28 lab=P1B}
T {line driver} 1260 -240 0 0 0.2 0.2 {}
T {phase 2 after the 1 ns gap} 0 -100 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 60 0 0 0 {name=l29 lab=P1B}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 0 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l35 lab=p1off}
C {devices/lab_pin.sym} 840 20 0 0 {name=l36 lab=ckd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l37 lab=p2n}
T {late input on the fast pin} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 0 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l38 lab=p2n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l39 lab=P2}
T {line driver} 1060 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 0 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l40 lab=p2n}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l41 lab=p2b0}
T {complement stage} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 0 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l42 lab=p2b0}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l43 lab=P2B}
T {line driver} 1460 -40 0 0 0.2 0.2 {}
T {phase 1 waits for phase 2 off} 0 100 0 0 0.4 0.4 {}
T {flash latch clock} 0 300 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 400 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 40 380 0 0 {name=l50 lab=P1E}
C {devices/lab_pin.sym} 40 420 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} 160 400 0 1 {name=l52 lab=lat0}
T {high from phase 1e fall to clk rise} 60 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 400 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 400 0 0 {name=l53 lab=lat0}
C {devices/lab_pin.sym} 340 400 0 1 {name=l54 lab=LAT}
T {seven comparator clocks} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -630 0 0 {name=Rckd w=0.5e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -660 0 0 {name=ld1 lab=ck}
C {sg13g2_pr/cap_cmim.sym} 500 -570 0 0 {name=Cckd model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -540 0 0 {name=ld2 lab=VSS}
N 500 -600 600 -600 {lab=ckd_rc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -600 0 0 {name=xickd VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 680 -600 0 1 {name=ld3 lab=ckd}
T {holds phase 2 about 0.6 ns past clk rise} 520 -710 0 0 0.2 0.2 {}
T {rc delay: one smooth node instead of a gate chain} 520 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -230 0 0 {name=Rlead w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -260 0 0 {name=ld4 lab=P1EB}
C {sg13g2_pr/cap_cmim.sym} 100 -170 0 0 {name=Clead model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -140 0 0 {name=ld5 lab=VSS}
C {devices/lab_pin.sym} 100 -200 0 1 {name=ld6 lab=lead1}
T {lead: rc of 10 kohm and 50 ff, at least 0.5 ns at ff_hot} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -30 0 0 {name=Rgap w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -60 0 0 {name=ld7 lab=P1}
C {sg13g2_pr/cap_cmim.sym} 100 30 0 0 {name=Cgap model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 60 0 0 {name=ld8 lab=VSS}
N 100 0 200 0 {lab=gap_rc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 0 0 0 {name=xigap VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 280 0 0 1 {name=ld9 lab=p1off}
T {gap: rc of 24 kohm and 50 ff, at least 1 ns at ff_hot} 120 -110 0 0 0.2 0.2 {}
T {poly and mim track each other over corners better than gate delays} 120 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 170 0 0 {name=Rback w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 140 0 0 {name=ld10 lab=P2}
C {sg13g2_pr/cap_cmim.sym} 100 230 0 0 {name=Cback model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 260 0 0 {name=ld11 lab=VSS}
N 100 200 200 200 {lab=back_rc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 200 0 0 {name=xiback VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 280 200 0 1 {name=ld12 lab=p2off}
T {gap back to phase 1, as the forward gap} 120 90 0 0 0.2 0.2 {}
