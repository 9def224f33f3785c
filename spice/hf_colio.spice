* hf_colio column periphery

.subckt hf_colio BL PRE SRST SAEN_B RDEN PSEL_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 DOUT VDD VPP VSS
xpre BL PRE VSS hf_pre
xpsw VPP PSEL_B BL hf_psw
xrsw BL RDEN S VSS hf_rsw
xpu VDD S PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 hf_pullup
xsense S SRST SAEN_B DOUT VDD VSS hf_sense

* S wire, estimated
cs S VSS 30f
.ends hf_colio
