* dac_array in the form of an extraction: renumbered devices, dummies and wiring
.subckt dac_array VSS VMEAS DIS TG_P0 TG_P1 TG_P2 TG_P3 TG_P4 TG_P5 TG_P6 TG_PS TG_N0 TG_N1 TG_N2 TG_N3 TG_N4 TG_N5 TG_N6 TG_NS TOP_P0 TOP_P1 TOP_P2 TOP_P3 TOP_P4 TOP_P5 TOP_P6 TOP_PS TOP_N0 TOP_N1 TOP_N2 TOP_N3 TOP_N4 TOP_N5 TOP_N6 TOP_NS BOT_P0 BOT_P1 BOT_P2 BOT_P3 BOT_P4 BOT_P5 BOT_P6 BOT_PS BOT_N0 BOT_N1 BOT_N2 BOT_N3 BOT_N4 BOT_N5 BOT_N6 BOT_NS
X0 VSS VSS cap_cmim l=12.33u w=12.33u
X1 TOP_NS BOT_NS cap_cmim l=12.33u w=12.33u
X2 TOP_NS TG_NS VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X3 TOP_N6 BOT_N6 cap_cmim l=12.33u w=12.33u
X4 TOP_N6 TG_N6 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X5 TOP_N5 BOT_N5 cap_cmim l=12.33u w=12.33u
X6 TOP_N5 TG_N5 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X7 TOP_N4 BOT_N4 cap_cmim l=12.33u w=12.33u
X8 TOP_N4 TG_N4 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X9 TOP_N3 BOT_N3 cap_cmim l=12.33u w=12.33u
X10 TOP_N3 TG_N3 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X11 TOP_N2 BOT_N2 cap_cmim l=12.33u w=12.33u
X12 TOP_N2 TG_N2 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X13 TOP_N1 BOT_N1 cap_cmim l=12.33u w=12.33u
X14 TOP_N1 TG_N1 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X15 TOP_N0 BOT_N0 cap_cmim l=12.33u w=12.33u
X16 TOP_N0 TG_N0 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X17 TOP_PS BOT_PS cap_cmim l=12.33u w=12.33u
X18 TOP_PS TG_PS VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X19 TOP_P6 BOT_P6 cap_cmim l=12.33u w=12.33u
X20 TOP_P6 TG_P6 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X21 TOP_P5 BOT_P5 cap_cmim l=12.33u w=12.33u
X22 TOP_P5 TG_P5 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X23 TOP_P4 BOT_P4 cap_cmim l=12.33u w=12.33u
X24 TOP_P4 TG_P4 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X25 TOP_P3 BOT_P3 cap_cmim l=12.33u w=12.33u
X26 TOP_P3 TG_P3 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X27 TOP_P2 BOT_P2 cap_cmim l=12.33u w=12.33u
X28 TOP_P2 TG_P2 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X29 TOP_P1 BOT_P1 cap_cmim l=12.33u w=12.33u
X30 TOP_P1 TG_P1 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X31 TOP_P0 BOT_P0 cap_cmim l=12.33u w=12.33u
X32 TOP_P0 TG_P0 VMEAS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X40 VSS VSS cap_cmim l=12.33u w=12.33u
Cw0 BOT_N0 BOT_N5 5.5203e-16
Cw1 TOP_P0 VSS 1.3e-14
.ends
