* rocca-tally modulator: DAC, two integrators, feedforward sum and flash

.subckt modulator VDD VSS INP INN VREFP VREFN VCM IB_OTA1 IB_OTA2 VBN_CMP
+ P1 P1B P1E P1EB P2 P2B LAT
+ D0 D1 D2 D3 D4 D5 D6
+ DU_P0 DU_P1 DU_P2 DU_P3 DU_P4 DU_P5 DU_P6 DU_PS
+ DU_N0 DU_N1 DU_N2 DU_N3 DU_N4 DU_N5 DU_N6 DU_NS
+ ISO_P0 ISO_P1 ISO_P2 ISO_P3 ISO_P4 ISO_P5 ISO_P6 ISO_PS
+ ISO_N0 ISO_N1 ISO_N2 ISO_N3 ISO_N4 ISO_N5 ISO_N6 ISO_NS
+ VMEAS DIS
+ TG_P0 TG_P1 TG_P2 TG_P3 TG_P4 TG_P5 TG_P6 TG_PS
+ TG_N0 TG_N1 TG_N2 TG_N3 TG_N4 TG_N5 TG_N6 TG_NS
+ GUARD LIFT

* unit capacitors, test and discharge switches
xarray VSS VMEAS DIS
+ TG_P0 TG_P1 TG_P2 TG_P3 TG_P4 TG_P5 TG_P6 TG_PS
+ TG_N0 TG_N1 TG_N2 TG_N3 TG_N4 TG_N5 TG_N6 TG_NS
+ TOP_P0 TOP_P1 TOP_P2 TOP_P3 TOP_P4 TOP_P5 TOP_P6 TOP_PS
+ TOP_N0 TOP_N1 TOP_N2 TOP_N3 TOP_N4 TOP_N5 TOP_N6 TOP_NS
+ BOT_P0 BOT_P1 BOT_P2 BOT_P3 BOT_P4 BOT_P5 BOT_P6 BOT_PS
+ BOT_N0 BOT_N1 BOT_N2 BOT_N3 BOT_N4 BOT_N5 BOT_N6 BOT_NS
+ dac_array

* unit switches; the N side swaps its references, so code k gives (2k - 7)/7 of full scale
xunit_P0 VDD VSS INP VREFP VREFN VCM S1P TOP_P0 BOT_P0 DU_P0 ISO_P0 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P1 VDD VSS INP VREFP VREFN VCM S1P TOP_P1 BOT_P1 DU_P1 ISO_P1 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P2 VDD VSS INP VREFP VREFN VCM S1P TOP_P2 BOT_P2 DU_P2 ISO_P2 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P3 VDD VSS INP VREFP VREFN VCM S1P TOP_P3 BOT_P3 DU_P3 ISO_P3 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P4 VDD VSS INP VREFP VREFN VCM S1P TOP_P4 BOT_P4 DU_P4 ISO_P4 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P5 VDD VSS INP VREFP VREFN VCM S1P TOP_P5 BOT_P5 DU_P5 ISO_P5 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_P6 VDD VSS INP VREFP VREFN VCM S1P TOP_P6 BOT_P6 DU_P6 ISO_P6 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_PS VDD VSS INP VREFP VREFN VCM S1P TOP_PS BOT_PS DU_PS ISO_PS P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N0 VDD VSS INN VREFN VREFP VCM S1N TOP_N0 BOT_N0 DU_N0 ISO_N0 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N1 VDD VSS INN VREFN VREFP VCM S1N TOP_N1 BOT_N1 DU_N1 ISO_N1 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N2 VDD VSS INN VREFN VREFP VCM S1N TOP_N2 BOT_N2 DU_N2 ISO_N2 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N3 VDD VSS INN VREFN VREFP VCM S1N TOP_N3 BOT_N3 DU_N3 ISO_N3 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N4 VDD VSS INN VREFN VREFP VCM S1N TOP_N4 BOT_N4 DU_N4 ISO_N4 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N5 VDD VSS INN VREFN VREFP VCM S1N TOP_N5 BOT_N5 DU_N5 ISO_N5 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_N6 VDD VSS INN VREFN VREFP VCM S1N TOP_N6 BOT_N6 DU_N6 ISO_N6 P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit
xunit_NS VDD VSS INN VREFN VREFP VCM S1N TOP_NS BOT_NS DU_NS ISO_NS P1 P1B P1E P1EB P2 P2B GUARD LIFT dac_unit

* first integrator
* Bottom-plate sampling on the units makes this a non-inverting integrator, so v1 is taken
* from the output that faces the P-side summing node through ci1.
* ci1 is seven units in parallel, so a1 = 1 tracks the unit capacitor over corners.
xota1 VDD VSS S1P S1N V1N V1P VCM IB_OTA1 P1 P1B P2 P2B ota
xci1p S1P V1P cap_cmim w=12.33e-6 l=12.33e-6 m=7
xci1n S1N V1N cap_cmim w=12.33e-6 l=12.33e-6 m=7

* second integrator
* non-inverting as well, so v2 is taken from the output that faces the P-side summing node
xint2 VDD VSS V1P V1N S2P S2N VCM P1 P1B P1E P1EB P2 P2B int2_sw
xota2 VDD VSS S2P S2N V2N V2P VCM IB_OTA2 P1 P1B P2 P2B ota
xci2p S2P V2P cap_cmim w=16.3e-6 l=16.3e-6 m=1
xci2n S2N V2N cap_cmim w=16.3e-6 l=16.3e-6 m=1

* feedforward sum: x + 2 v1 + v2, scaled by 1/4
xsum VDD VSS INP INN V1P V1N V2P V2N FP FN VCM P1 P1B P2 P2B ff_sum

* flash: comparator i decides against 2 (i - 3) x 21.43 mV
xladder VSS VREFP VREFN T3P T2P T1P T0 T1N T2N T3N ladder
xcmp0 VDD VSS FP FN T3N T3P LAT D0 VBN_CMP comparator
xcmp1 VDD VSS FP FN T2N T2P LAT D1 VBN_CMP comparator
xcmp2 VDD VSS FP FN T1N T1P LAT D2 VBN_CMP comparator
xcmp3 VDD VSS FP FN T0 T0 LAT D3 VBN_CMP comparator
xcmp4 VDD VSS FP FN T1P T1N LAT D4 VBN_CMP comparator
xcmp5 VDD VSS FP FN T2P T2N LAT D5 VBN_CMP comparator
xcmp6 VDD VSS FP FN T3P T3N LAT D6 VBN_CMP comparator

* estimated wire loads until the core is drawn
cw_s1p S1P VSS 20f
cw_s1n S1N VSS 20f
cw_v1p V1P VSS 15f
cw_v1n V1N VSS 15f
cw_v2p V2P VSS 10f
cw_v2n V2N VSS 10f
cw_fp FP VSS 10f
cw_fn FN VSS 10f
.ends modulator
