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
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 -600 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l55 lab=ckb}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l56 lab=ckd1}
T {holds phase 2 past clk rise} 460 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 700 -600 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l57 lab=ckd1}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l58 lab=ckd}
T {evens the two phase widths} 660 -640 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 -200 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l14 lab=P1EB}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l15 lab=lead1}
T {lead: 0.5 ns at ff_hot} 60 -240 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 0 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 60 0 0 0 {name=l29 lab=P1B}
C {devices/lab_pin.sym} 140 0 0 1 {name=l30 lab=gap1}
T {gap delay from the late line} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 0 0 0 {name=l31 lab=gap1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l32 lab=gap2}
T {gap delay} 260 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 500 0 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 0 0 0 {name=l33 lab=gap2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l34 lab=gap3}
T {gap delay} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 700 0 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 0 0 0 {name=l59 lab=gap3}
C {devices/lab_pin.sym} 740 0 0 1 {name=l60 lab=p1off}
T {gap: 1 ns at ff_hot with margin} 660 -40 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 200 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 60 200 0 0 {name=l44 lab=P2B}
C {devices/lab_pin.sym} 140 200 0 1 {name=l45 lab=back1}
T {gap delay from the late line} 60 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 200 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 200 0 0 {name=l46 lab=back1}
C {devices/lab_pin.sym} 340 200 0 1 {name=l47 lab=back2}
T {gap delay} 260 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 500 200 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 200 0 0 {name=l48 lab=back2}
C {devices/lab_pin.sym} 540 200 0 1 {name=l49 lab=back3}
T {gap delay} 460 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 700 200 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 660 200 0 0 {name=l61 lab=back3}
C {devices/lab_pin.sym} 740 200 0 1 {name=l62 lab=p2off}
T {gap: 1 ns at ff_hot with margin} 660 160 0 0 0.2 0.2 {}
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
