* hf_core replica and column 0 read path

.subckt hf_core BL_REP BL0 S_REP S0 RDEN SRST SAEN_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5
+ Q_REP DOUT0 VDD VSS

* replica column
xrsw_rep BL_REP RDEN S_REP VSS hf_rsw
xpu_rep VDD S_REP PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 hf_pullup
xsense_rep S_REP SRST SAEN_B Q_REP VDD VSS hf_sense

* column 0
xrsw0 BL0 RDEN S0 VSS hf_rsw
xpu0 VDD S0 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 hf_pullup
xsense0 S0 SRST SAEN_B DOUT0 VDD VSS hf_sense
.ends hf_core
