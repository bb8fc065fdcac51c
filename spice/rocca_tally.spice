* rocca-tally: the whole IP at its pins
* The sequencer runs in Icarus through d_cosim; the deck that includes this file
* supplies .model seq_cosim (d_cosim with the compiled rtl/seq.sv) and .param vdd.

.subckt rocca_tally VDD VSS INP INN VREFP VREFN VCM IBIAS CLK
+ D0 D1 D2 D3 D4 D5 D6
+ TEST_EN RST_N IREF VREF_MEAS CNT_SDO CNT_VALID TEST_DONE

* supply and reference decoupling
xrefcap VDD VSS VREFP VREFN VCM refcap

* bias and clocks
xbias VDD VSS IBIAS IB_OTA1 IB_OTA2 IB_MEAS VBN_CMP bias
xclkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B LAT clkgen
xclkbuf CLKI CLK VDD VSS sg13g2_buf_4

* converter
xmod VDD VSS INP INN VREFP VREFN VCM IB_OTA1 IB_OTA2 VBN_CMP
+ P1 P1B P1E P1EB P2 P2B LAT
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DS_P
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DS_N
+ Q_P0 Q_P1 Q_P2 Q_P3 Q_P4 Q_P5 Q_P6 ISOS_P
+ Q_N0 Q_N1 Q_N2 Q_N3 Q_N4 Q_N5 Q_N6 ISOS_N
+ VMEAS DIS
+ TG_P0 TG_P1 TG_P2 TG_P3 TG_P4 TG_P5 TG_P6 TG_PS
+ TG_N0 TG_N1 TG_N2 TG_N3 TG_N4 TG_N5 TG_N6 TG_NS
+ GUARD LIFT
+ modulator

* code outputs
xdout0 D0 DQ0 VDD VSS sg13g2_buf_2
xdout1 D1 DQ1 VDD VSS sg13g2_buf_2
xdout2 D2 DQ2 VDD VSS sg13g2_buf_2
xdout3 D3 DQ3 VDD VSS sg13g2_buf_2
xdout4 D4 DQ4 VDD VSS sg13g2_buf_2
xdout5 D5 DQ5 VDD VSS sg13g2_buf_2
xdout6 D6 DQ6 VDD VSS sg13g2_buf_2

* spare swap, one per side
xmux_p VDD VSS P2 P2B DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ Q_P0 Q_P1 Q_P2 Q_P3 Q_P4 Q_P5 Q_P6 Q_PS ISOS_P DS_P
+ spare_mux
xmux_n VDD VSS P2 P2B DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ Q_N0 Q_N1 Q_N2 Q_N3 Q_N4 Q_N5 Q_N6 Q_NS ISOS_N DS_N
+ spare_mux

* test-switch gates at the pump level
xboost VDD VSS CLKI VBOOST boost
xls_P0 VDD VSS VBOOST Q_P0 TG_P0 lshift
xls_P1 VDD VSS VBOOST Q_P1 TG_P1 lshift
xls_P2 VDD VSS VBOOST Q_P2 TG_P2 lshift
xls_P3 VDD VSS VBOOST Q_P3 TG_P3 lshift
xls_P4 VDD VSS VBOOST Q_P4 TG_P4 lshift
xls_P5 VDD VSS VBOOST Q_P5 TG_P5 lshift
xls_P6 VDD VSS VBOOST Q_P6 TG_P6 lshift
xls_PS VDD VSS VBOOST Q_PS TG_PS lshift
xls_N0 VDD VSS VBOOST Q_N0 TG_N0 lshift
xls_N1 VDD VSS VBOOST Q_N1 TG_N1 lshift
xls_N2 VDD VSS VBOOST Q_N2 TG_N2 lshift
xls_N3 VDD VSS VBOOST Q_N3 TG_N3 lshift
xls_N4 VDD VSS VBOOST Q_N4 TG_N4 lshift
xls_N5 VDD VSS VBOOST Q_N5 TG_N5 lshift
xls_N6 VDD VSS VBOOST Q_N6 TG_N6 lshift
xls_NS VDD VSS VBOOST Q_NS TG_NS lshift

* charge current and threshold
xisrc VDD VSS IREF VMEAS isrc
xguard VDD VSS VMEAS VBN_CMP GUARD LIFT guard_drive
xmcmp VDD VSS VMEAS VREF_MEAS CLKI CMP IB_MEAS DIS meas_cmp

* sequencer
xin_rst RSTI RST_N VDD VSS sg13g2_buf_1
xin_ten TENI TEST_EN VDD VSS sg13g2_buf_1
ain [CLKI RSTI TENI CMP] [clk_d rst_d ten_d cmp_d] seq_in
aseq [clk_d rst_d ten_d cmp_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ dis_d sdo_d valid_d done_d] seq_cosim
aout [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d
+ dis_d sdo_d valid_d done_d]
+ [SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7
+ SELA8 SELA9 SELA10 SELA11 SELA12 SELA13 SELA14 SELA15
+ DISA SDOA VALIDA DONEA] seq_out
.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* The bridges drive only these buffers, so every select reaches the analog blocks through a transistor stage.
xsel0 SEL0 SELA0 VDD VSS sg13g2_buf_1
xsel1 SEL1 SELA1 VDD VSS sg13g2_buf_1
xsel2 SEL2 SELA2 VDD VSS sg13g2_buf_1
xsel3 SEL3 SELA3 VDD VSS sg13g2_buf_1
xsel4 SEL4 SELA4 VDD VSS sg13g2_buf_1
xsel5 SEL5 SELA5 VDD VSS sg13g2_buf_1
xsel6 SEL6 SELA6 VDD VSS sg13g2_buf_1
xsel7 SEL7 SELA7 VDD VSS sg13g2_buf_1
xsel8 SEL8 SELA8 VDD VSS sg13g2_buf_1
xsel9 SEL9 SELA9 VDD VSS sg13g2_buf_1
xsel10 SEL10 SELA10 VDD VSS sg13g2_buf_1
xsel11 SEL11 SELA11 VDD VSS sg13g2_buf_1
xsel12 SEL12 SELA12 VDD VSS sg13g2_buf_1
xsel13 SEL13 SELA13 VDD VSS sg13g2_buf_1
xsel14 SEL14 SELA14 VDD VSS sg13g2_buf_1
xsel15 SEL15 SELA15 VDD VSS sg13g2_buf_1
xdis DIS DISA VDD VSS sg13g2_buf_2
xsdo CNT_SDO SDOA VDD VSS sg13g2_buf_2
xvalid CNT_VALID VALIDA VDD VSS sg13g2_buf_2
xdone TEST_DONE DONEA VDD VSS sg13g2_buf_2
.ends rocca_tally
