* dac_array as the schematic netlists it, test switches and units
.subckt dac_array VSS VMEAS DIS TG_P0 TG_P1 TG_P2 TG_P3 TG_P4 TG_P5 TG_P6 TG_PS TG_N0 TG_N1 TG_N2 TG_N3 TG_N4 TG_N5 TG_N6 TG_NS TOP_P0 TOP_P1 TOP_P2 TOP_P3 TOP_P4 TOP_P5 TOP_P6 TOP_PS TOP_N0 TOP_N1 TOP_N2 TOP_N3 TOP_N4 TOP_N5 TOP_N6 TOP_NS BOT_P0 BOT_P1 BOT_P2 BOT_P3 BOT_P4 BOT_P5 BOT_P6 BOT_PS BOT_N0 BOT_N1 BOT_N2 BOT_N3 BOT_N4 BOT_N5 BOT_N6 BOT_NS
XMTP0 TOP_P0 TG_P0 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP0 TOP_P0 BOT_P0 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP1 TOP_P1 TG_P1 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP1 TOP_P1 BOT_P1 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP2 TOP_P2 TG_P2 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP2 TOP_P2 BOT_P2 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP3 TOP_P3 TG_P3 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP3 TOP_P3 BOT_P3 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP4 TOP_P4 TG_P4 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP4 TOP_P4 BOT_P4 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP5 TOP_P5 TG_P5 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP5 TOP_P5 BOT_P5 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTP6 TOP_P6 TG_P6 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCP6 TOP_P6 BOT_P6 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTPS TOP_PS TG_PS VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCPS TOP_PS BOT_PS cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN0 TOP_N0 TG_N0 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN0 TOP_N0 BOT_N0 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN1 TOP_N1 TG_N1 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN1 TOP_N1 BOT_N1 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN2 TOP_N2 TG_N2 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN2 TOP_N2 BOT_N2 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN3 TOP_N3 TG_N3 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN3 TOP_N3 BOT_N3 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN4 TOP_N4 TG_N4 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN4 TOP_N4 BOT_N4 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN5 TOP_N5 TG_N5 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN5 TOP_N5 BOT_N5 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTN6 TOP_N6 TG_N6 VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCN6 TOP_N6 BOT_N6 cap_cmim w=12.33e-6 l=12.33e-6 m=1
XMTNS TOP_NS TG_NS VMEAS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCNS TOP_NS BOT_NS cap_cmim w=12.33e-6 l=12.33e-6 m=1
.ends
